# Crosstalk at tt

Written by `tocsin run` (tocsin/cli.py), run `20261220T204951Z-ab70f0d9-669df49a`.

## Quiet victim

Each cell holds a victim line from its output while a parallel aggressor switches. The reference is ngspice on the kit's extracted cell, and the prediction solves the same lines with the output held by the holding device's Id(Vds) table (table) or by its simulated RON (linear). Peak errors are in % of VDD. Width errors are over max(5%, 2 ps) of the reference's width, so 1 is the bound. The peak bound is 3% of VDD.

| cell | held | list | model | points | worst peak error | at | worst width ratio | at |
|---|---|---|---|---|---|---|---|---|
| DFFHQNx1_ASAP7_75t_R | low/high | training | table | 12 | -0.22 | held low, pi M2 40 um, share 0.5, 80 ps, 1000 ohm | 0.19 | held low, pi M3 100 um, share 0.3, 20 ps, 400 ohm |
| DFFHQNx1_ASAP7_75t_R | low/high | held-out | table | 20 | -0.49 | held high, rc M2 20 um, share 0.75, 10 ps, 200 ohm | 0.24 | held low, pi M2 70 um, share 0.6, 30 ps, 200 ohm |
| DFFHQNx1_ASAP7_75t_R | low/high | training | linear | 12 | +0.70 | held high, pi M2 40 um, share 0.5, 80 ps, 1000 ohm | 0.64 | held high, rc M2 100 um, share 0.5, 40 ps, 400 ohm |
| DFFHQNx1_ASAP7_75t_R | low/high | held-out | linear | 20 | -2.71 | held low, rc M2 20 um, share 0.75, 10 ps, 200 ohm | 1.18 | held high, rc M2 20 um, share 0.75, 10 ps, 200 ohm |
| DFFHQNx3_ASAP7_75t_R | low/high | training | table | 12 | -0.22 | held low, pi M2 40 um, share 0.5, 80 ps, 1000 ohm | 0.16 | held low, rc M2 100 um, share 0.5, 40 ps, 400 ohm |
| DFFHQNx3_ASAP7_75t_R | low/high | held-out | table | 20 | -0.41 | held low, rc M2 20 um, share 0.6, 10 ps, 200 ohm | 0.19 | held low, rc M2 70 um, share 0.4, 30 ps, 600 ohm |
| DFFHQNx3_ASAP7_75t_R | low/high | training | linear | 12 | +0.27 | held high, pi M2 40 um, share 0.5, 80 ps, 1000 ohm | 0.21 | held high, rc M2 100 um, share 0.5, 40 ps, 400 ohm |
| DFFHQNx3_ASAP7_75t_R | low/high | held-out | linear | 20 | +1.33 | held high, rc M2 20 um, share 0.75, 10 ps, 200 ohm | 0.25 | held high, rc M2 70 um, share 0.4, 30 ps, 600 ohm |
| DFFLQx4_ASAP7_75t_R | low/high | training | table | 12 | -0.21 | held low, pi M2 40 um, share 0.5, 80 ps, 1000 ohm | 0.16 | held low, rc M2 40 um, share 0.3, 20 ps, 400 ohm |
| DFFLQx4_ASAP7_75t_R | low/high | held-out | table | 20 | -0.61 | held low, rc M2 20 um, share 0.75, 10 ps, 200 ohm | 0.19 | held low, rc M2 70 um, share 0.4, 30 ps, 600 ohm |
| DFFLQx4_ASAP7_75t_R | low/high | training | linear | 12 | +0.27 | held high, rc M2 100 um, share 0.5, 40 ps, 400 ohm | 0.20 | held high, rc M2 40 um, share 0.3, 20 ps, 400 ohm |
| DFFLQx4_ASAP7_75t_R | low/high | held-out | linear | 20 | +1.30 | held high, rc M2 20 um, share 0.75, 10 ps, 200 ohm | 0.23 | held high, rc M2 70 um, share 0.4, 30 ps, 600 ohm |
| DHLx2_ASAP7_75t_R | low/high | training | table | 12 | +0.22 | held high, pi M2 40 um, share 0.5, 80 ps, 1000 ohm | 0.19 | held high, rc M2 100 um, share 0.5, 40 ps, 400 ohm |
| DHLx2_ASAP7_75t_R | low/high | held-out | table | 20 | -0.26 | held low, rc M2 20 um, share 0.6, 10 ps, 200 ohm | 0.26 | held high, pi M2 70 um, share 0.6, 30 ps, 200 ohm |
| DHLx2_ASAP7_75t_R | low/high | training | linear | 12 | +0.43 | held high, pi M2 40 um, share 0.5, 80 ps, 1000 ohm | 0.34 | held high, rc M2 100 um, share 0.5, 40 ps, 400 ohm |
| DHLx2_ASAP7_75t_R | low/high | held-out | linear | 20 | +2.01 | held high, rc M2 20 um, share 0.75, 10 ps, 200 ohm | 0.40 | held high, rc M2 70 um, share 0.4, 30 ps, 600 ohm |
| SDFHx2_ASAP7_75t_R | low | training | table | 6 | -0.32 | held low, pi M2 40 um, share 0.5, 80 ps, 1000 ohm | 0.24 | held low, rc M2 100 um, share 0.5, 40 ps, 400 ohm |
| SDFHx2_ASAP7_75t_R | low | held-out | table | 10 | -0.44 | held low, rc M2 20 um, share 0.6, 10 ps, 200 ohm | 0.29 | held low, rc M2 70 um, share 0.4, 30 ps, 600 ohm |
| SDFHx2_ASAP7_75t_R | low | training | linear | 6 | -0.41 | held low, pi M2 40 um, share 0.5, 80 ps, 1000 ohm | 0.30 | held low, rc M2 100 um, share 0.5, 40 ps, 400 ohm |
| SDFHx2_ASAP7_75t_R | low | held-out | linear | 10 | -2.02 | held low, rc M2 20 um, share 0.75, 10 ps, 200 ohm | 0.36 | held low, rc M2 70 um, share 0.4, 30 ps, 600 ohm |
| ICGx1_ASAP7_75t_R | low | training | table | 6 | -0.19 | held low, pi M2 40 um, share 0.5, 80 ps, 1000 ohm | 0.17 | held low, rc M2 40 um, share 0.3, 20 ps, 400 ohm |
| ICGx1_ASAP7_75t_R | low | held-out | table | 10 | -0.17 | held low, pi M2 70 um, share 0.6, 30 ps, 200 ohm | 0.16 | held low, rc M2 70 um, share 0.4, 30 ps, 600 ohm |
| ICGx1_ASAP7_75t_R | low | training | linear | 6 | -0.54 | held low, pi M2 40 um, share 0.5, 80 ps, 1000 ohm | 0.47 | held low, rc M2 40 um, share 0.3, 20 ps, 400 ohm |
| ICGx1_ASAP7_75t_R | low | held-out | linear | 10 | -3.15 | held low, rc M2 20 um, share 0.75, 10 ps, 200 ohm | 0.90 | held low, rc M2 20 um, share 0.75, 10 ps, 200 ohm |

Held high is not simulated for these cells:

- SDFHx2_ASAP7_75t_R: with its slave node stored low by .ic, the operating point stops on a singular matrix at the gate net N_M5_g.
- ICGx1_ASAP7_75t_R: GCLK is high only while CLK is high, and the enable latch's node that holds it is not traced.

## Switching victim

The cell's output switches from a settled route while the aggressor is quiet, switches against it (push-out) or with it (speed-up). The aggressor's offset is searched on both sides, the latest far-end arrival kept for push-out and the earliest for speed-up. The prediction drives the output from both device tables, its input a straight ramp through a resistance fitted on the training list, and the linear macromodel of (17) to (19) is solved on the same stage input beside it. Ratios are errors over max(5%, 2 ps) of the reference, so 1 is the bound. A held-out row of the table model passes when every point has figures, every ratio is at most 1, and the least push-out and speed-up are positive.

| cell | edge | list | model | points | quiet delay ratio | push-out ratio | speed-up ratio | least push-out | least speed-up | passes |
|---|---|---|---|---|---|---|---|---|---|---|
| DFFHQNx1_ASAP7_75t_R | rise | training | table | 6 of 6 | 0.01 | 0.08 | 0.21 | +19.86 ps | +18.44 ps |  |
| DFFHQNx1_ASAP7_75t_R | rise | training | linear | 6 of 6 | 8.03 | 35.86 | 18.07 | +46.77 ps | +30.98 ps |  |
| DFFHQNx1_ASAP7_75t_R | rise | held-out | table | 10 of 10 | 0.11 | 0.43 | 0.65 | +8.61 ps | +7.40 ps | yes |
| DFFHQNx1_ASAP7_75t_R | rise | held-out | linear | 9 of 10 | 8.68 | 119.47 | 18.43 | +15.55 ps | +12.32 ps |  |
| DFFHQNx1_ASAP7_75t_R | fall | training | table | 6 of 6 | 0.02 | 0.27 | 0.33 | +16.28 ps | +16.65 ps |  |
| DFFHQNx1_ASAP7_75t_R | fall | training | linear | 6 of 6 | 7.62 | 41.19 | 18.73 | +39.85 ps | +28.01 ps |  |
| DFFHQNx1_ASAP7_75t_R | fall | held-out | table | 10 of 10 | 0.18 | 0.32 | 1.22 | +8.22 ps | +7.93 ps | no |
| DFFHQNx1_ASAP7_75t_R | fall | held-out | linear | 9 of 10 | 8.45 | 66.61 | 18.64 | +13.59 ps | +11.70 ps |  |
| DFFHQNx3_ASAP7_75t_R | rise | training | table | 6 of 6 | 0.11 | 0.40 | 0.29 | +9.05 ps | +9.91 ps |  |
| DFFHQNx3_ASAP7_75t_R | rise | training | linear | 6 of 6 | 1.83 | 20.24 | 10.36 | +18.01 ps | +16.95 ps |  |
| DFFHQNx3_ASAP7_75t_R | rise | held-out | table | 10 of 10 | 0.26 | 0.59 | 1.38 | +3.90 ps | +3.99 ps | no |
| DFFHQNx3_ASAP7_75t_R | rise | held-out | linear | 10 of 10 | 2.63 | 24.38 | 10.03 | +6.05 ps | +6.19 ps |  |
| DFFHQNx3_ASAP7_75t_R | fall | training | table | 6 of 6 | 0.10 | 0.43 | 0.55 | +9.08 ps | +10.66 ps |  |
| DFFHQNx3_ASAP7_75t_R | fall | training | linear | 6 of 6 | 2.58 | 21.99 | 12.47 | +20.54 ps | +21.25 ps |  |
| DFFHQNx3_ASAP7_75t_R | fall | held-out | table | 10 of 10 | 0.25 | 0.62 | 2.39 | +4.70 ps | +5.11 ps | no |
| DFFHQNx3_ASAP7_75t_R | fall | held-out | linear | 10 of 10 | 3.03 | 26.31 | 14.34 | +7.66 ps | +7.79 ps |  |
| DFFLQx4_ASAP7_75t_R | rise | training | table | 6 of 6 | 0.08 | 0.49 | 0.14 | +4.12 ps | +3.62 ps |  |
| DFFLQx4_ASAP7_75t_R | rise | training | linear | 6 of 6 | 2.15 | 13.87 | 6.77 | +7.54 ps | +6.22 ps |  |
| DFFLQx4_ASAP7_75t_R | rise | held-out | table | 10 of 10 | 0.13 | 0.44 | 0.43 | +1.03 ps | +1.04 ps | yes |
| DFFLQx4_ASAP7_75t_R | rise | held-out | linear | 10 of 10 | 2.54 | 14.23 | 7.11 | +1.73 ps | +1.77 ps |  |
| DFFLQx4_ASAP7_75t_R | fall | training | table | 6 of 6 | 0.09 | 0.52 | 0.16 | +3.59 ps | +3.30 ps |  |
| DFFLQx4_ASAP7_75t_R | fall | training | linear | 6 of 6 | 2.22 | 13.93 | 5.94 | +6.35 ps | +5.40 ps |  |
| DFFLQx4_ASAP7_75t_R | fall | held-out | table | 10 of 10 | 0.12 | 0.37 | 0.52 | +0.94 ps | +0.94 ps | yes |
| DFFLQx4_ASAP7_75t_R | fall | held-out | linear | 10 of 10 | 2.57 | 12.63 | 6.39 | +1.44 ps | +1.46 ps |  |
| DHLx2_ASAP7_75t_R | rise | training | table | 6 of 6 | 0.09 | 0.42 | 0.15 | +9.51 ps | +8.16 ps |  |
| DHLx2_ASAP7_75t_R | rise | training | linear | 6 of 6 | 5.81 | 26.32 | 15.30 | +19.90 ps | +14.21 ps |  |
| DHLx2_ASAP7_75t_R | rise | held-out | table | 10 of 10 | 0.18 | 0.49 | 0.31 | +2.61 ps | +2.35 ps | yes |
| DHLx2_ASAP7_75t_R | rise | held-out | linear | 9 of 10 | 5.87 | 34.97 | 13.52 | +4.88 ps | +4.25 ps |  |
| DHLx2_ASAP7_75t_R | fall | training | table | 6 of 6 | 0.10 | 0.44 | 0.10 | +7.92 ps | +8.09 ps |  |
| DHLx2_ASAP7_75t_R | fall | training | linear | 6 of 6 | 5.50 | 29.79 | 14.37 | +17.11 ps | +12.86 ps |  |
| DHLx2_ASAP7_75t_R | fall | held-out | table | 10 of 10 | 0.26 | 0.42 | 0.45 | +2.66 ps | +2.55 ps | yes |
| DHLx2_ASAP7_75t_R | fall | held-out | linear | 10 of 10 | 6.28 | 36.47 | 12.85 | +4.23 ps | +3.90 ps |  |

Held-out points where the table model misses its bound:

- DFFHQNx1_ASAP7_75t_R fall, rc M2 20 um, share 0.6, 10 ps, 200 ohm: speed-up simulated -27.22 ps at -36.6 ps, predicted -24.78 ps at -33.8 ps, ratio 1.22
- DFFHQNx3_ASAP7_75t_R rise, rc M2 20 um, share 0.75, 10 ps, 200 ohm: speed-up simulated -21.78 ps at -28.1 ps, predicted -24.53 ps at -30.9 ps, ratio 1.38
- DFFHQNx3_ASAP7_75t_R fall, rc M2 20 um, share 0.75, 10 ps, 200 ohm: speed-up simulated -25.56 ps at -31.9 ps, predicted -30.34 ps at -36.6 ps, ratio 2.39
- DFFHQNx3_ASAP7_75t_R fall, rc M2 20 um, share 0.6, 10 ps, 200 ohm: speed-up simulated -18.15 ps at -25.3 ps, predicted -20.34 ps at -27.2 ps, ratio 1.09
- DFFHQNx3_ASAP7_75t_R fall, pi M2 70 um, share 0.6, 30 ps, 200 ohm: speed-up simulated -36.94 ps at -64.7 ps, predicted -39.47 ps at -68.4 ps, ratio 1.27

These points have no figures, for the reason given:

- DFFHQNx1_ASAP7_75t_R rise, linear model, rc M2 200 um, share 0.6, 10 ps, 200 ohm: rc M2 200 um, share 0.6, 10 ps, 200 ohm: push-out: the far end still moves +685.6 ps at offset +360 ps, 20 offsets past the list
- DFFHQNx1_ASAP7_75t_R fall, linear model, rc M2 200 um, share 0.6, 10 ps, 200 ohm: rc M2 200 um, share 0.6, 10 ps, 200 ohm: push-out: the far end still moves +639.9 ps at offset +360 ps, 20 offsets past the list
- DHLx2_ASAP7_75t_R rise, linear model, rc M2 200 um, share 0.6, 10 ps, 200 ohm: rc M2 200 um, share 0.6, 10 ps, 200 ohm: push-out: the far end still moves +491.7 ps at offset +360 ps, 20 offsets past the list

The switching victim is not simulated for these cells, whose clock and data set-up for an output edge is not written yet:

- SDFHx2_ASAP7_75t_R
- ICGx1_ASAP7_75t_R
