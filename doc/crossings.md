# Crossings

Each short bench was run once outside CI at crossings of the specification's supply and temperature
ranges, with `signoff sim signoff/shoal.toml BENCH --corner C --at X` on the schematic, after the
calibration OTA took its cascoded mirror load. The corners themselves already put the slow process cold
and the fast process hot, so the crossings put the fast process at the low supply, the slow process at
the high supply, and typical process at each end of the temperature range. vref follows the supply at a
quarter of vdd. The ota bench draws three mismatch samples at each crossing, and its cells give the
lowest and highest offset.

For passives against transistors, a private copy of the configuration added two corners, fast
transistors with high resistance and capacitance and slow transistors with low ones, each at the supply
and temperature of its process corner (1.98 V and 70 C, 1.62 V and 0 C). The calibration loop, step,
droop and log response benches ran there, and calloop_ac was added as a check on the loop.

| Bench, figure | fast, 1.62 V | slow, 1.98 V | tt, 0 C | tt, 70 C | Limit |
|---|---|---|---|---|---|
| calloop, settle_us | 28.1 | 22.6 | 24.8 | 29.6 | at most 40 |
| calloop_ac, phase_margin_deg | 63.6 | 69.4 | 68.1 | 65.2 | at least 45 |
| step, settle_ns | 77.5 | 80.2 | 74.3 | 82.1 | at most 125 |
| step, sample_margin_ns | 39.6 | 37.0 | 42.9 | 35.1 | above 0 |
| buffer_ac, phase_margin_deg | 66.8 | 70.8 | 69.1 | 67.4 | at least 45 |
| droop, droop_mv | 0.044 | 0.003 | 0.003 | 0.032 | at most 2 |
| startup, settle_us | 119.4 | 169.4 | 150.9 | 122.4 | at most 200 |
| logresp, deviation_pct | 30.1 | 3.3 | 2.6 | 8.4 | at most 10 |
| logresp, Vds of M2 at 10 pA (mV) | 93 | 301 | 265 | 129 | at least 3 UT (89 / 71 / 71 / 89 mV) |
| logresp, Vds of M1 at 10 pA (mV) | 332 | 335 | 266 | 401 | at least 4 UT (118 / 94 / 94 / 118 mV) |
| logresp, leakage out of pd at 10 pA (pA) | 1.85 | 0.0046 | 0.0046 | 1.85 | reported |
| ota, offset_mv | -2.55 to 1.69 | -2.18 to 1.50 | -2.12 to 1.54 | -2.56 to 1.68 | reported |

| Bench, figure | fast, high RC | slow, low RC | Limit |
|---|---|---|---|
| calloop, settle_us | 29.9 | 25.0 | at most 40 |
| calloop_ac, phase_margin_deg | 66.5 | 67.7 | at least 45 |
| step, settle_ns | 89.0 | 71.4 | at most 125 |
| step, sample_margin_ns | 28.2 | 45.8 | above 0 |
| droop, droop_mv | 0.038 | 0.009 | at most 2 |
| logresp, deviation_pct | 6.3 | 3.8 | at most 10 |
| logresp, Vds of M2 at 10 pA (mV) | 102 | 292 | at least 3 UT (89 / 71 mV) |
| logresp, Vds of M1 at 10 pA (mV) | 578 | 92.5 | at least 4 UT (118 / 94 mV) |
| logresp, leakage out of pd at 10 pA (pA) | 1.85 | 0.0046 | reported |

## Limits missed

The log response misses its limit at the fast process and 1.62 V, at 30.1%. There the column falls to
37 mV at 1 uA (step prints it as column_bright_v), under the 0.1 V that the column sink needs, so the
sink stops working as a current source and the top decade shrinks to 80 mV against 112 to 124 mV for the
others. The headroom page puts the fast corner's bright column at 0.10 V, and 1.62 V takes another
90 mV off vref. The circuit was not changed, and the case stands in signoff/pending.

No vref that depends on the supply alone fits both processes at 1.62 V. The bright column needs
vref at least 0.1 V plus three decades above it, 0.475 V at the fast process and 70 C. M1's drain
needs vref at most vdd less 1.22 V at the slow process and 0 C (the stack from vref up to b at
10 pA, plus 4 UT), 0.40 V at 1.62 V. A vref that falls as the thresholds rise, taken from a replica
of the pixel's stack, would fit both, and is left for later work.

At the slow process with low resistance and capacitance, M1's drain keeps 92.5 mV at 10 pA against 4 UT
of 94 mV. The slow corner itself gives the same figure (design review, row 20), and the log response
there meets its limit at 3.8%.

Every other figure meets its limit. The correction is lowest at the fast process and 1.62 V, at 0.55 V,
about 80 mV above the cascoded load's floor as the headroom page estimates it at the fast corner, and the
loop still settles there in 28.1 us.

## Passives against transistors

Against the fast and slow corners, which carry low and high passives, the skew lengthens the fast
process's step settling from 78.8 to 89.0 ns and its loop settling from 27.0 to 29.9 us, and shortens
the slow process's step settling from 80.2 to 71.4 ns. The slow process's loop settles later with low
passives, 25.0 us against 18.7 us, because it overshoots by 0.8 mV, past the 0.5 mV band, while its phase
margin stays at 67.7 deg. The log response is a DC bench with no passives in its path and reads the same
as at those corners.
