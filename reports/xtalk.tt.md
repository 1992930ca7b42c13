# Quiet-victim crosstalk at tt

Written by `tocsin run` (tocsin/cli.py), run `20261220T064017Z-ae8ffe1a-c4834c9b`.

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
