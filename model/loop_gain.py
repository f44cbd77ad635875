#!/usr/bin/env python3
"""The main loop's linear gain, as the flaxlock architecture writes it (Main loop).

Type-II sampled loop, in time error (s) at the detector:
    detector and pump:  i_avg = Gm * S * tau_p * f_ref * dt          (A per s of error)
    filter:             Z(s)  = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))
    ring:               d(dt)/dt = (Kv / f0) * v_ctrl                  (Kv in Hz/V)
    sampling delay:     exp(-s T_ref / 2)
    L(s) = Gm S tau_p f_ref (Kv / f0) Z(s) exp(-s T_ref / 2) / s
With Z ~ R1 between the zero and the pole, the crossover is
    omega_c ~ Gm R1 S tau_p f_ref (Kv / f0),
the zero sits at omega_c / 4 (R1 C1 = 4 / omega_c) and C2's pole at 4 omega_c (R1 C2 ~ 1 / (4 omega_c)).
The bandwidth row is the closed-loop -3 dB point of H = L / (1 + L). The filter is placed from
f_c = 6.1 MHz, then Gm is set so that H's -3 dB point is 10 MHz, the middle of the row's 7-13 MHz:
the approximate omega_c above reads about 7 % high against the exact crossing of this L.

This is the design arithmetic behind docs/loop.md; the edge-by-edge model of the architecture's
Model section, and the rows, are model/main_loop.py. Its exact sampled loop reads the -3 dB point
about 4.5 % below this file's half-cycle form, since the pulsed pump's delay is about tau_p/2, not
T_ref/2 (docs/failures/220).
Run: python3 model/loop_gain.py [--fc-mhz 6.1] [--kv-hz-per-v ...] [--s-v-per-s ...] [--tau-p-s ...]
"""

import argparse

import numpy as np

F_REF = 400e6


def filter_impedance(s, r1, c1, c2):
    return (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))


def open_loop(f_hz, gm, r1, c1, c2, s_slope, tau_p, kv_over_f0, f_ref=F_REF):
    s = 2j * np.pi * f_hz
    return gm * s_slope * tau_p * f_ref * kv_over_f0 * filter_impedance(s, r1, c1, c2) * np.exp(-s / (2 * f_ref)) / s


def figures(gm, r1, c1, c2, s_slope, tau_p, kv_over_f0, f_ref=F_REF):
    """(crossover Hz, phase margin deg, closed-loop -3 dB Hz, closed-loop peaking dB)."""
    f = np.logspace(4, 9, 20001)
    loop = open_loop(f, gm, r1, c1, c2, s_slope, tau_p, kv_over_f0, f_ref)
    cross = np.nonzero(np.abs(loop) < 1)[0][0]
    f_c = f[cross]
    margin = 180 + np.degrees(np.angle(loop[cross]))
    closed = np.abs(loop / (1 + loop))
    bw = f[np.nonzero(closed < 1 / np.sqrt(2))[0][0]]
    return f_c, margin, bw, 20 * np.log10(closed.max())


def design(f_c, s_slope, tau_p, kv_over_f0, r1, f_ref=F_REF):
    """Gm, C1, C2 for a crossover f_c with the zero at f_c/4 and C2's pole at 4 f_c, R1 chosen."""
    omega_c = 2 * np.pi * f_c
    gm = omega_c / (r1 * s_slope * tau_p * f_ref * kv_over_f0)
    c1 = 4 / (omega_c * r1)
    c2 = 1 / (4 * omega_c * r1)
    return gm, c1, c2


def step_response(step_s, cycles, gm, r1, c1, c2, s_slope, tau_p, kv_over_f0, f_ref=F_REF, dt=5e-12):
    """Phase error at each sampling instant after the reference is delayed by step_s, from lock.

    e = t(crossing) - t(sample). The pump injects Gm*S*e into vctrl for tau_p after each sample
    (the sampled voltage is -S*e, the pump's current Gm*(vsn - vsp)); the ring's crossing moves by
    de/dt = -(Kv/f0) * (vctrl - v_lock); delaying the reference lowers e by the step at once.
    Integrated with the filter's two capacitor voltages by forward Euler at dt."""
    per_cycle = int(round(1 / (f_ref * dt)))
    pulse = int(round(tau_p / dt))
    v2 = v1 = 0.0  # vctrl and C1's voltage, about the locked point
    e = -step_s
    errors = []
    for _ in range(cycles):
        errors.append(e)
        current = gm * s_slope * e
        for step in range(per_cycle):
            into = current if step < pulse else 0.0
            through_r1 = (v2 - v1) / r1
            v2 += (into - through_r1) / c2 * dt
            v1 += through_r1 / c1 * dt
            e -= kv_over_f0 * v2 * dt
    return np.array(errors)


def gain_for_bandwidth(bw_target, r1, c1, c2, s_slope, tau_p, kv_over_f0, gm_start):
    """The Gm that puts the closed-loop -3 dB point at bw_target, the filter held (bisection)."""
    low, high = gm_start / 3, gm_start * 3
    for _ in range(60):
        middle = np.sqrt(low * high)
        if figures(middle, r1, c1, c2, s_slope, tau_p, kv_over_f0)[2] < bw_target:
            low = middle
        else:
            high = middle
    return np.sqrt(low * high)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--fc-mhz", type=float, default=6.1)
    parser.add_argument("--s-v-per-s", type=float, default=7.04e9, help="sampler slope S, V/s")
    parser.add_argument("--tau-p-s", type=float, default=200e-12)
    parser.add_argument("--kv-over-f0", type=float, default=0.099, help="Kv/f0, 1/V")
    parser.add_argument("--r1-ohm", type=float, default=5e3)
    parser.add_argument("--bw-mhz", type=float, default=10.0, help="closed-loop -3 dB target; Gm is set for it")
    parser.add_argument("--spread", type=float, default=0.22, help="gain product spread for the range (+-)")
    args = parser.parse_args()
    gm, c1, c2 = design(args.fc_mhz * 1e6, args.s_v_per_s, args.tau_p_s, args.kv_over_f0, args.r1_ohm)
    gm = gain_for_bandwidth(args.bw_mhz * 1e6, args.r1_ohm, c1, c2, args.s_v_per_s, args.tau_p_s, args.kv_over_f0, gm)
    print(f"Gm = {gm * 1e6:.1f} uS, R1 = {args.r1_ohm / 1e3:.2f} kohm, C1 = {c1 * 1e12:.2f} pF, C2 = {c2 * 1e12:.3f} pF")
    print(f"S = {args.s_v_per_s / 1e9:.3g} V/ns, tau_p = {args.tau_p_s * 1e12:.0f} ps, Kv/f0 = {args.kv_over_f0:.3g} /V "
          f"(Kv = {args.kv_over_f0 * 5.6:.3g} GHz/V at 5.6 GHz)")
    for scale in (1 - args.spread, 1.0, 1 + args.spread):
        f_c, margin, bw, peak = figures(gm * scale, args.r1_ohm, c1, c2, args.s_v_per_s, args.tau_p_s, args.kv_over_f0)
        print(f"gain x{scale:.2f}: f_c = {f_c / 1e6:.2f} MHz, PM = {margin:.1f} deg, -3 dB = {bw / 1e6:.2f} MHz, "
              f"peaking = {peak:.2f} dB")


if __name__ == "__main__":
    main()
