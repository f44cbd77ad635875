# flaxlock

A clock IP for the PHY of a wide stacked-memory interface: a sub-sampling ring PLL at 4.8, 5.2 and
5.6 GHz on ASAP7 (0.7 V ±5 %, 0 to 100 °C, pre-layout), with a divider-less frequency-tracking loop.
Work in progress: the skeleton and the behavioural loop are in; the transistor blocks are being built.

- `make test`: `signoff run signoff/flaxlock.toml`, then the pending list. Only SIGNOFF PASS is signed off.
- `make behav`: the main loop on behavioural blocks (docs/loop.md).
