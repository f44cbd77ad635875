"""A test fixture of the model's parameter dict p at tt, for tests/model/test_model.py only.

Not a block run: built by hand from docs/loop.md's measured values at tt (S 4.78 V/ns at 5.6 GHz,
tau_p 193.9 ps, Gm 139.1 uS at N = 14, Kv/f0 0.150 /V, R1 5 kohm, C1 20.87 pF, C2 1.305 pF) and
docs/blocks.md's tt figures (vreg 0.5305 V, bands 9/14/18, the ldo's PSRR at 1-100 MHz, sampling
instant -0.046 ps/mV, clock edge 0.105 ps/mV), with these simplifications, each a choice of the
fixture and not a measurement:
  - f(vctrl) = N f_ref exp(Kv/f0 (vctrl - 0.325 V)) on the channel band: Kv/f0 flat at 0.150 /V
    over the drift window (the measured bell is not in it); neighbour bands 1.3 % (72 MHz at
    5.6 GHz, the nominal band step) either side;
  - S the same at every vctrl, and S as f0 at N = 12, 13; Gm as 14/N (gm_pump's nsel table);
  - the sampler's v(e) a triangle of slope -S and peak S T/4 (out_buffer's tap is a triangle whose
    slope is referenced to the ring's period, docs/blocks.md), tabulated over +-90 ps;
  - Kvdd 12 GHz/V (the budget's, blk_ring reads 10.06 at tt); PSR's phase 0 (not measured) and its
    magnitude past 100 MHz extended by the 50-100 MHz slope;
  - noise: ldo 2.3 nV/rtHz white (blk_ldo's 2.27-2.38 mean); the ring at the architecture's FoM
    budget, -157 dB at 2.8 mW (-86.5 dBc/Hz at 1 MHz, 1/f^2, no flicker); the detector at the
    budget's in-band floor, -105 dBc/Hz; out_buffer 0.3 ps rms (its budget line) and the pulser
    0.2 ps rms (an assumed share of the detector line), each white over 1-200 MHz.
"""

import numpy as np

F_REF = 400e6
VC = np.linspace(0.185, 0.465, 8)
BANDS = {12: 9, 13: 14, 14: 18}
KV_OVER_F0 = 0.150
S_N14 = 4.78e9
GM_N14 = 139.1e-6
BAND_STEP = 0.013


def sampler_table(n, s_slope):
    period = 1 / (n * F_REF)
    e = np.linspace(-90e-12, 90e-12, 181)
    dt = -e                                    # sampling instant after the crossing
    wrapped = (dt + period / 2) % period - period / 2
    triangle = np.where(np.abs(wrapped) <= period / 4, s_slope * wrapped,
                        np.sign(wrapped) * s_slope * (period / 2 - np.abs(wrapped)))
    return {"dt_s": e.tolist(), "v": triangle.tolist()}


def params():
    psr_f = np.array([1e6, 10e6, 20e6, 30e6, 50e6, 100e6])
    psr_db = np.array([50.1, 49.2, 47.4, 45.4, 42.2, 37.5])
    f_psr = np.logspace(6, np.log10(200e6), 47)
    slope = (psr_db[-1] - psr_db[-2]) / np.log10(2)
    db = np.where(f_psr <= 100e6, np.interp(np.log10(f_psr), np.log10(psr_f), psr_db),
                  psr_db[-1] + slope * np.log10(f_psr / 100e6))
    f0 = 14 * F_REF
    f_noise = np.logspace(4, 9, 51)
    white_t = lambda rms: np.full_like(f_noise, rms ** 2 / 199e6)
    p = {
        "corner": "tt (test fixture)", "vdd_v": 0.70, "temp_c": 25.0, "rfac": 1.0, "cfac": 1.0,
        "f_ref_hz": F_REF, "r1_ohm": 5e3, "c1_f": 20.87e-12, "c2_f": 1.305e-12,
        "vc_lo_v": 0.185, "vc_hi_v": 0.465,
        "tau_p_s": 193.9e-12, "tau_p_boost_s": 2 * 193.9e-12,
        "pulser_s_per_v": -0.046e-12 / 1e-3, "buffer_s_per_v": 0.105e-12 / 1e-3,
        "psr": {"f_hz": f_psr.tolist(), "mag": (10 ** (-db / 20)).tolist(), "phase_deg": [0.0] * len(f_psr)},
        "vreg_v": 0.5305,
        "channels": {},
        "noise": {
            "f_hz": f_noise.tolist(),
            "ring_phase_rad2_per_hz": (2 * 10 ** (-8.65) * (1e6 / f_noise) ** 2).tolist(),
            "ldo_v2_per_hz": np.full_like(f_noise, 2.3e-9 ** 2).tolist(),
            "detector_s2_per_hz": np.full_like(f_noise, 2 * 10 ** (-10.5) / (2 * np.pi * f0) ** 2).tolist(),
            "buffer_s2_per_hz": white_t(0.3e-12).tolist(),
            "ref_path_s2_per_hz": white_t(0.2e-12).tolist(),
        },
    }
    for n, band in BANDS.items():
        f_lock = n * F_REF
        s_slope = S_N14 * n / 14
        f = {str(b): (f_lock * (1 + BAND_STEP * (b - band)) * np.exp(KV_OVER_F0 * (VC - 0.325))).tolist()
             for b in (band - 1, band, band + 1)}
        p["channels"][str(n)] = {
            "band": band, "vc_v": VC.tolist(), "f_hz": f, "vc_lock_v": 0.325,
            "s_v_per_s": [s_slope] * len(VC), "gm_s": GM_N14 * 14 / n, "kvdd_hz_per_v": 12e9,
            "sampler": sampler_table(n, s_slope),
        }
    return p
