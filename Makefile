# flaxlock: the project's commands.
# On a fresh machine two commands do all the set-up:
#   make lock   the transistor loop at tt, 5.6 GHz: its figures and docs/plots/lock_tt.png
#   make test   signoff run signoff/flaxlock.toml, then the pending list (what CI runs)
# The rest are design aids: block decks, the behavioural loop, the channel locks and the plots.

SIGNOFF ?= signoff
CONFIG  := signoff/flaxlock.toml
PYTHON  ?= python3
VENV    := build/venv
SIM     := build/signoff/flaxlock-1x.sim
BLOCKS  := cgm_bias ldo ring out_buffer ss_pulser ss_sampler gm_pump loop_filter vc_monitor sa_latch sa_latch_mult ref_div16 cp_vco cp_vco_bias cp_mult
BEHAV   := cgm_bias,ldo,ring,out_buffer,ss_pulser,ss_sampler,gm_pump,loop_filter
export PDK_ROOT ?= /opt/pdk

.PHONY: test lock channels standby logic blocks behav plots tuning-plots phase-noise deps

# The README's test command: the model's own checks (tests/model: the main loop, the multipliers, the
# latches, the cold start, standby), every check of the configuration,
# then the list of open items. A failed model check fails the command after signoff has run.
test:
	@status=0; $(PYTHON) tests/model/test_model.py || status=$$?; \
	for check in mult latch acquire standby; do $(PYTHON) tests/model/test_$$check.py || status=$$?; done; \
	$(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo; echo "== signoff/pending: what is not met or not built yet =="; cat signoff/pending; exit $$status

# The main job: the whole transistor loop at tt, locking at 5.6 GHz, and its plot.
# signoff sim exits non-zero while any row of the bench is open, so the lock is judged by its own
# row's line.
lock: deps
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) loop --corner tt > build/lock_tt.txt || true
	@cat build/lock_tt.txt
	@grep -q "^row lock_tt, met" build/lock_tt.txt || { echo "make lock: the loop did not lock at tt"; exit 1; }
	$(VENV)/bin/python benches/plot_lock.py $(SIM).loop/spec/loop/tt docs/plots/lock_tt.png

# Lock at the other two channels, 4.8 and 5.2 GHz, at tt: figures for the README, not rows.
channels:
	@mkdir -p build
	$(PYTHON) benches/loop.py --corner tt --n 12 --out build/bench/loop-tt-n12 | tee build/lock_tt_n12.txt
	$(PYTHON) benches/loop.py --corner tt --n 13 --out build/bench/loop-tt-n13 | tee build/lock_tt_n13.txt

# Standby on transistors at tt: the loop locked at 5.6 GHz, 1 us of standby, wake on a reference
# edge (benches/standby.py), and its plot docs/plots/standby_tt.png. About 75 CPU-minutes.
standby: deps
	@mkdir -p build/standby_tt
	$(PYTHON) benches/standby.py --corner tt --out build/standby_tt > build/standby_tt/figures.txt; \
	  status=$$?; cat build/standby_tt/figures.txt; exit $$status
	$(VENV)/bin/python benches/plot_standby.py build/standby_tt docs/plots/standby_tt.png

# The logic bench by hand (the rtl bench of signoff/flaxlock.toml): flaxlock_ctrl in Verilator.
logic:
	$(PYTHON) benches/rtl.py

# Each block's deck at tt (ldo and cgm_bias also at the slow corners), its figures in build/blocks/.
blocks:
	@mkdir -p build/blocks
	@for block in $(BLOCKS); do \
	  corners=tt; case $$block in ldo|cgm_bias) corners=tt,ss_hot,ss_cold;; esac; \
	  echo "== $$block ($$corners)"; \
	  $(SIGNOFF) sim $(CONFIG) blk_$$block --corner $$corners | tee build/blocks/$$block.txt; \
	done

# The loop on behavioural blocks: lock and phase-step response (docs/loop.md).
behav:
	$(PYTHON) benches/loop.py --corner tt --behav $(BEHAV)
	$(PYTHON) benches/behav/step.py --corner tt

# Tuning curves at tt and at the two frequency extremes, and the lock transient.
plots: deps
	$(SIGNOFF) sim $(CONFIG) tuning --corner tt,ss_hot,ff_cold
	$(VENV)/bin/python benches/plot_tuning.py $(SIM).tuning/spec/tuning docs/plots

# Phase noise by source at 5.6 GHz (the jitter row's worst gain) at tt and ss_cold, from model bench
# runs of their own: docs/plots/phase_noise_tt.png and docs/plots/phase_noise_ss_cold.png.
phase-noise: deps
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss_cold -j 2 || true
	@for corner in tt ss_cold; do \
	  $(VENV)/bin/python model/plot_phase_noise.py $(SIM).model/spec/model/$$corner/params.json --out docs/plots/phase_noise_$$corner.png || exit 1; \
	done

# numpy and matplotlib for the plots, in a venv of the project's (PyPI).
deps: $(VENV)/ok
$(VENV)/ok:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy matplotlib
	touch $@
