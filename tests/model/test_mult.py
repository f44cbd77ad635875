#!/usr/bin/env python3
"""Checks of model/mult.py, the modelled cp_mult loops, on a test fixture.

Run: python3 tests/model/test_mult.py   (plain asserts; prints each check's figures; about 5 s)

The fixture is not a block run: it is built by hand from docs/blocks.md's tt figures of cp_vco and
cp_pump on the real bias (blk_cp_vco_bias: f at vctrl 0.10 / 0.15 / 0.20 / 0.25 / 0.50 V =
143.2 / 260.5 / 385.9 / 502.7 / 704.8 MHz; UP / DN at 0.15, 0.30 and 0.50 V = 18.8 / 17.5,
18.62 / 18.62 and 17.4 / 19.1 uA; ib 9.50 uA), cp_filter's netlist values (7 kOhm, 30 pF, 1.2 pF at
rfac = cfac = 1), cp_lock's design figures (window 50 ps, count 32: its header), cp_div's start
(docs/failures/100: the cleared chain's first three intervals are 2 clocks) and blk_cp_mult's
timing (ref25's first edge 20 ns after en), with these choices of the fixture, not measurements:
the PFD's reset delay 125 ps (the middle of cp_pfd's 100-150 ps), the ring standing still until
vctrl reaches 0.10 V (the curve's lowest point), the divider's delay 35 ps, jitter 3 ps rms (the
architecture's cp_mult budget).
  1. both multipliers lock from en within the 4 us budget, in under 3 s of Python each;
  2. at the right frequency: the locked clock's edges (clock_edges, jitter off) repeat with a mean
     period of 40 ns / N within 1 ppm, and the VCO at the final vctrl runs within 0.2 % of N x 25 MHz;
  3. the lock counter rises after the settling: the lock port rises 32 PFD events (one a ref25
     period) after the last wide one, within one period; no event after settle_s is wide; lock
     never falls once it has risen;
  4. the filter's difference equation is exact: filter_at against a 1 ps Euler integration of the
     same R1, C1, C2 under a constant current, within 1e-4 of the change;
  5. the PFD's pulses: in lock each event's phase error is within the lock window, and it equals
     the static offset that balances the pump's mismatch over the reset delay, within 2 ps;
  6. clock_edges' jitter: 3 ps rms within 10 % over 20 us, and a fixed seed gives the same edges.
"""

import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent / "model"))
import mult  # noqa: E402

T_REF25 = 40e-9


def fixture():
    """p with p["mult"] at tt, by hand (module docstring)."""
    vco = {"vc_v": [0.10, 0.15, 0.20, 0.25, 0.50], "f_hz": [143.2e6, 260.5e6, 385.9e6, 502.7e6, 704.8e6]}
    pump = {"vc_v": [0.15, 0.30, 0.50], "i_up_a": [18.8e-6, 18.62e-6, 17.4e-6], "i_dn_a": [17.5e-6, 18.62e-6, 19.1e-6]}
    out = {}
    for key, n in (("375", 15), ("425", 17)):
        out[key] = {"ratio": n, "ib_a": 9.50e-6, "vco": vco, "pump": pump, "vc_start_v": 0.10, "vc0_v": 0.0,
                    "reset_delay_s": 125e-12, "pfd_cq_s": 60e-12, "lock_count": 32, "lock_width_s": 50e-12,
                    "lock_width_dn_s": 50e-12, "filter": {"r1_ohm": 7e3, "c1_f": 30e-12, "c2_f": 1.2e-12},
                    "div_first_clocks": [2, 4, 6, 8, 8 + n], "div_delay_s": 35e-12,
                    "t_ref25_s": T_REF25, "t_ref25_first_s": 20e-9, "jitter_s": 3e-12}
    return {"corner": "tt", "mult": out}


def check_lock(p):
    results = {}
    for key in ("375", "425"):
        t0 = time.process_time()
        r = mult.cold_lock(p, key)
        cpu = time.process_time() - t0
        results[key] = r
        n = p["mult"][key]["ratio"]
        print(f"1. x{n}: lock {r['lock_s'] * 1e6:.3f} us, settled {r['settle_s'] * 1e6:.3f} us, ring started "
              f"{r['t_start_s'] * 1e9:.1f} ns after en; {cpu:.2f} s of Python")
        assert np.isfinite(r["lock_s"]) and r["lock_s"] <= 4e-6, r["lock_s"]
        assert cpu < 3.0, cpu
    return results


def check_frequency(p, results):
    for key in ("375", "425"):
        n = p["mult"][key]["ratio"]
        m = mult.prepared(p, key)
        quiet = dict(p["mult"][key], jitter_s=0.0)
        edges = mult.clock_edges({"mult": {key: quiet}}, key, 0.0, 1e-6, np.random.default_rng(1))
        k = np.arange(len(edges))
        period = np.polyfit(k, edges, 1)[0]
        f_vco = float(mult.vco_f_hz(m, results[key]["vctrl_v"]))
        print(f"2. x{n}: {len(edges)} edges in 1 us, mean period {period * 1e12:.4f} ps "
              f"({(T_REF25 / n / period - 1) * 1e6:+.3f} ppm); f(vctrl {results[key]['vctrl_v']:.4f} V) "
              f"{f_vco / 1e6:.3f} MHz")
        assert len(edges) == 25 * n, len(edges)
        assert abs(T_REF25 / n / period - 1) < 1e-6
        assert abs(f_vco / (n / T_REF25) - 1) < 2e-3


def check_counter(p, results):
    for key in ("375", "425"):
        n = p["mult"][key]["ratio"]
        r = results[key]
        wide_after = [t for t, e in r["events"] if t > r["settle_s"] + 1e-12
                      and (e > p["mult"][key]["lock_width_s"] or -e > p["mult"][key]["lock_width_dn_s"])]
        gap = (r["lock_s"] - r["settle_s"]) / T_REF25
        print(f"3. x{n}: lock rose {gap:.2f} ref25 periods after the last wide event; wide events after it: "
              f"{len(wide_after)}; lock fell {r['lock_falls']} times")
        assert abs(gap - 32) <= 1.0, gap
        assert not wide_after
        assert r["lock_falls"] == 0


def check_filter(p):
    m = mult.prepared(p, "425")
    v1, v2, i_a, h = 0.18, 0.21, 18e-6, 30e-9
    e1, e2 = mult.filter_at(m, v1, v2, i_a, h)
    x1, x2, dt = v1, v2, 1e-12
    for _ in range(int(round(h / dt))):
        i_r = (x2 - x1) / m["_r1"]
        x2 += (i_a - i_r) / m["_c2"] * dt
        x1 += i_r / m["_c1"] * dt
    err = max(abs(e1 - x1) / abs(e1 - v1), abs(e2 - x2) / abs(e2 - v2))
    print(f"4. filter: exact ({e1:.6f}, {e2:.6f}) V, Euler 1 ps ({x1:.6f}, {x2:.6f}) V: {err:.1e} of the change")
    assert err < 1e-4


def check_pfd(p, results):
    for key in ("375", "425"):
        m = mult.prepared(p, key)
        r = results[key]
        locked = [e for t, e in r["events"] if t > r["lock_s"]]
        v = r["vctrl_v"]
        i_up = float(np.interp(v, m["_pv"], m["_iup"]))
        i_dn = float(np.interp(v, m["_pv"], m["_idn"]))
        # charge balance: i_up (rd + max(0, e)) = i_dn (rd + max(0, -e)), e = t(div) - t(ref25)
        rd = m["reset_delay_s"]
        expect = rd * (i_dn - i_up) / i_up if i_dn > i_up else -rd * (i_up - i_dn) / i_dn
        print(f"5. x{m['ratio']}: locked phase error {np.mean(locked) * 1e12:+.2f} ps "
              f"({np.min(locked) * 1e12:+.2f} to {np.max(locked) * 1e12:+.2f}), balance {expect * 1e12:+.2f} ps")
        assert max(abs(e) for e in locked) < m["lock_width_s"]
        assert abs(np.mean(locked[-5:]) - expect) < 2e-12


def check_jitter(p):
    key = "425"
    one, f_c, m = mult.locked_pattern(p, key)
    edges = mult.clock_edges(p, key, 0.0, 20e-6, np.random.default_rng(7))
    again = mult.clock_edges(p, key, 0.0, 20e-6, np.random.default_rng(7))
    k = np.arange(len(edges))
    ideal = (k // m["ratio"]) * T_REF25 + one[k % m["ratio"]]
    rms = float(np.std(edges - ideal))
    print(f"6. x17 jitter over 20 us: {rms * 1e12:.3f} ps rms (correlation time {1 / (2 * np.pi * f_c) * 1e9:.1f} ns); "
          f"same seed, same edges: {np.array_equal(edges, again)}")
    assert abs(rms / m["jitter_s"] - 1) < 0.10
    assert np.array_equal(edges, again)


def main():
    p = fixture()
    results = check_lock(p)
    check_frequency(p, results)
    check_counter(p, results)
    check_filter(p)
    check_pfd(p, results)
    check_jitter(p)
    print("test_mult: all checks passed")


if __name__ == "__main__":
    main()
