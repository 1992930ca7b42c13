# Buffer tables of the paper at tt

Written by `python -m tocsin.stage.paper_tables models/tt reports/paper-tables.tt.md` from the buffer models of run 20261221T005909Z-dcc7696f-b6d70112, whose device fit is `models/tt/alpha.json` (run 20261219T215321Z-a365bcb9). The sizing laws are `models/tt/sizing.json` (run 20261221T021252Z-5a980017-7f4f7ed3).

We apply Sections II and III of *New Approach to VLSI Buffer Modeling, Considering Overshooting Effect* to the output stage of each cell, an inverter of the kit's nmos_rvt and pmos_rvt (L = 20 nm) with the stage's fin counts, at 0.70 V and 25 C. Every figure is from those runs. The tables are reported, never pass marks.

- Rout: ramps of tr = 20, 40, 80, 160 ps (the whole 0 to VDD time) into CL = 0.72, 2.88, 11.52 fF. |Vds/Id| of the conducting device is averaged from tr·Vth/VDD + ε to tr, with ε = 1% of tr and Vth from the device fit (0.334 V NMOS, 0.307 V PMOS). RNMOS comes from the rising input and RPMOS from the falling one, and a table entry is the mean over the 12 points.
- (6) and (7) take each device at the same resistance on both edges, as (4) and (5) do, so Rout,fall equals Rout,rise.
- Cout and Cin: a 0.1 ps input step, unloaded for (8) and into a copy for (9). The falling output comes from the rising input. Cin is checked against the charge a copy's gate draws over a 20 ps ramp.
- (4) and (5) use the fitted ks, kl, alpha and Vth, with Vdsat at Vgs = VDD, scaled by the fin count. They have no lambda term.
- The sizing laws are fitted to the kit's inverters, simulated from the extracted `.sp` with its parasitics by the same ramps and loads, with a 0 V source in every drain.
- RON: each device of the stage with its gate at the on rail and Vds swept from -0.35 V to 0.7 V in 7 mV steps. RON is the slope dVds/dId at 0 V from the points either side.

## Table II, simulated

|  | DFFHQNx1 | DFFHQNx3 | DFFLQx4 | DHLx2 | SDFHx2 | ICGx1 |
|---|---:|---:|---:|---:|---:|---:|
| fins NMOS/PMOS | 3/3 | 9/9 | 12/12 | 6/6 | 6/6 | 3/3 |
| Cout,fall (fF) | 0.0323 | 0.0989 | 0.1324 | 0.0655 | 0.0655 | 0.0323 |
| Cout,rise (fF) | 0.0339 | 0.1036 | 0.1387 | 0.0686 | 0.0686 | 0.0339 |
| Cout,buffer (fF) | 0.0331 | 0.1013 | 0.1355 | 0.0671 | 0.0671 | 0.0331 |
| Cin,fall (fF) | 0.0033 | 0.0101 | 0.0135 | 0.0067 | 0.0067 | 0.0033 |
| Cin,rise (fF) | 0.0086 | 0.0262 | 0.0351 | 0.0174 | 0.0174 | 0.0086 |
| Cin,buffer (fF) | 0.0059 | 0.0181 | 0.0243 | 0.0120 | 0.0120 | 0.0059 |
| Cin from gate charge, fall (fF) | 0.3233 | 0.9701 | 1.2935 | 0.6467 | 0.6467 | 0.3233 |
| Cin from gate charge, rise (fF) | 0.3240 | 0.9722 | 1.2964 | 0.6481 | 0.6481 | 0.3240 |
| RNMOS (kohm) | 26.06 | 8.37 | 6.22 | 12.73 | 12.73 | 26.06 |
| RPMOS (kohm) | 45.99 | 15.18 | 11.37 | 22.83 | 22.83 | 45.99 |
| Rbuffer (kohm) | 36.03 | 11.78 | 8.80 | 17.78 | 17.78 | 36.03 |
| RNMOS over the points (kohm) | 21.13 to 30.37 | 6.51 to 10.11 | 4.77 to 7.57 | 10.09 to 15.18 | 10.09 to 15.18 | 21.13 to 30.37 |
| RPMOS over the points (kohm) | 37.22 to 58.02 | 12.30 to 19.55 | 9.17 to 14.80 | 18.50 to 29.11 | 18.50 to 29.11 | 37.22 to 58.02 |

## Table III, analytic

|  | DFFHQNx1 | DFFHQNx3 | DFFLQx4 | DHLx2 | SDFHx2 | ICGx1 |
|---|---:|---:|---:|---:|---:|---:|
| RNMOS,fall = RNMOS,rise (kohm) | 20.63 | 6.88 | 5.16 | 10.32 | 10.32 | 20.63 |
| RPMOS,fall = RPMOS,rise (kohm) | 56.85 | 18.95 | 14.21 | 28.43 | 28.43 | 56.85 |
| Rout,fall (kohm) | 38.74 | 12.91 | 9.69 | 19.37 | 19.37 | 38.74 |
| Rout,rise (kohm) | 38.74 | 12.91 | 9.69 | 19.37 | 19.37 | 38.74 |

## Table IV, (4) to (7) against simulation

The error is (simulated − analytic) / simulated, as in the paper.

|  | DFFHQNx1 | DFFHQNx3 | DFFLQx4 | DHLx2 | SDFHx2 | ICGx1 |
|---|---:|---:|---:|---:|---:|---:|
| RNMOS | +20.8% | +17.8% | +17.1% | +18.9% | +18.9% | +20.8% |
| RPMOS | -23.6% | -24.8% | -25.0% | -24.5% | -24.5% | -23.6% |
| Rbuffer | -7.5% | -9.7% | -10.1% | -9.0% | -9.0% | -7.5% |

## Delay at one load (finding O1)

ln 2·Rout·(CL + Cout) against the simulated delay of a 0.1 ps step into 2.88 fF. The last rows give the Rout that the step delays imply, (delay at 2.88 fF − tpd-self) / (ln 2·CL).

|  | DFFHQNx1 | DFFHQNx3 | DFFLQx4 | DHLx2 | SDFHx2 | ICGx1 |
|---|---:|---:|---:|---:|---:|---:|
| simulated, fall (ps) | 10.80 | 4.27 | 3.45 | 5.90 | 5.90 | 10.80 |
| model, fall (ps) | 72.73 | 24.31 | 18.37 | 36.29 | 36.29 | 72.73 |
| error, fall | +573.3% | +469.8% | +432.7% | +514.9% | +514.9% | +573.3% |
| simulated, rise (ps) | 12.77 | 5.00 | 4.03 | 6.95 | 6.95 | 12.77 |
| model, rise (ps) | 72.77 | 24.35 | 18.41 | 36.33 | 36.33 | 72.77 |
| error, rise | +469.9% | +386.6% | +356.7% | +422.9% | +422.9% | +469.9% |
| Rout implied, fall (kohm) | 5.01 | 1.73 | 1.32 | 2.55 | 2.55 | 5.01 |
| Rout implied, rise (kohm) | 5.97 | 2.08 | 1.60 | 3.06 | 3.06 | 5.97 |

## Cin by (9) against the gate charge

|  | DFFHQNx1 | DFFHQNx3 | DFFLQx4 | DHLx2 | SDFHx2 | ICGx1 |
|---|---:|---:|---:|---:|---:|---:|
| error, fall | -99.0% | -99.0% | -99.0% | -99.0% | -99.0% | -99.0% |
| error, rise | -97.4% | -97.3% | -97.3% | -97.3% | -97.3% | -97.4% |

## Table V, sizing laws on the kit's inverters

Each law is fitted with its own Rout0 and a by least squares on the relative error over the 11 inverters. The error is (law − simulated) / simulated, and the minimum, maximum and average are of its size.

|  | (10) | (12) | (13) | (14) |
|---|---:|---:|---:|---:|
| law | Rout0 / k | Rout0 / (k + a sqrt(k)) | Rout0 / sqrt(k^2 + a k) | Rout0 / k * exp(a k) |
| a | none | 0.1086 | 0.07509 | 0.02415 |
| Rout0 (kohm) | 38.10 | 41.00 | 39.05 | 34.26 |
| min error | 2.01% at k = 6 | 0.14% at k = 8 | 0.96% at k = 0.667 | 0.05% at k = 2 |
| max error | 27.30% at k = 13 | 24.05% at k = 13 | 25.71% at k = 13 | 10.53% at k = 13 |
| average error | 7.30% | 7.11% | 7.30% | 4.57% |

The least average error is that of (14).

### Rout of each inverter and the error of each law

| inverter | fins | k | RNMOS (kohm) | RPMOS (kohm) | Rbuffer (kohm) | k·Rbuffer (kohm) | (10) | (12) | (13) | (14) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| INVxp33 | 1/1 | 0.333 | 81.84 | 140.88 | 111.36 | 37.12 | +2.6% | -7.0% | -5.0% | -7.0% |
| INVxp67 | 2/2 | 0.667 | 40.10 | 69.90 | 55.00 | 36.67 | +3.9% | -1.3% | +1.0% | -5.1% |
| INVx1 | 3/3 | 1 | 26.38 | 46.39 | 36.39 | 36.39 | +4.7% | +1.6% | +3.5% | -3.6% |
| INVx2 | 6/6 | 2 | 12.88 | 23.10 | 17.99 | 35.97 | +5.9% | +5.9% | +6.6% | -0.1% |
| INVx3 | 9/9 | 3 | 8.52 | 15.44 | 11.98 | 35.95 | +6.0% | +7.3% | +7.3% | +2.5% |
| INVx4 | 12/12 | 4 | 6.39 | 11.70 | 9.05 | 36.18 | +5.3% | +7.5% | +6.9% | +4.3% |
| INVx5 | 15/15 | 5 | 5.16 | 9.51 | 7.34 | 36.68 | +3.9% | +6.6% | +5.7% | +5.4% |
| INVx6 | 18/18 | 6 | 4.35 | 8.10 | 6.22 | 37.35 | +2.0% | +5.1% | +3.9% | +6.0% |
| INVx8 | 24/24 | 8 | 3.41 | 6.45 | 4.93 | 39.43 | -3.4% | +0.1% | -1.4% | +5.4% |
| INVx11 | 33/33 | 11 | 2.74 | 5.43 | 4.09 | 44.94 | -15.2% | -11.7% | -13.4% | -0.6% |
| INVx13 | 39/39 | 13 | 2.54 | 5.52 | 4.03 | 52.41 | -27.3% | -24.1% | -25.7% | -10.5% |

### Each law against the six output stages

The stages are the bare devices of Table II, without the inverters' parasitics. The error is (law − simulated) / simulated.

|  | DFFHQNx1 | DFFHQNx3 | DFFLQx4 | DHLx2 | SDFHx2 | ICGx1 |
|---|---:|---:|---:|---:|---:|---:|
| k | 1 | 3 | 4 | 2 | 2 | 1 |
| simulated Rbuffer (kohm) | 36.03 | 11.78 | 8.80 | 17.78 | 17.78 | 36.03 |
| (10) (kohm) | 38.10 | 12.70 | 9.53 | 19.05 | 19.05 | 38.10 |
| (10) error | +5.8% | +7.9% | +8.3% | +7.2% | +7.2% | +5.8% |
| (12) (kohm) | 36.99 | 12.86 | 9.72 | 19.04 | 19.04 | 36.99 |
| (12) error | +2.7% | +9.2% | +10.5% | +7.1% | +7.1% | +2.7% |
| (13) (kohm) | 37.66 | 12.86 | 9.67 | 19.17 | 19.17 | 37.66 |
| (13) error | +4.5% | +9.2% | +9.9% | +7.8% | +7.8% | +4.5% |
| (14) (kohm) | 35.10 | 12.28 | 9.43 | 17.98 | 17.98 | 35.10 |
| (14) error | -2.6% | +4.3% | +7.2% | +1.1% | +1.1% | -2.6% |
| best law | (14) | (14) | (14) | (14) | (14) | (14) |

## Table VI, RON against (15) and (16)

The error is (analytic − simulated) / simulated, as in the paper. Vds/Id at 5% and 20% of VDD shows how far the holding device departs from RON (finding O3).

|  | DFFHQNx1 | DFFHQNx3 | DFFLQx4 | DHLx2 | SDFHx2 | ICGx1 |
|---|---:|---:|---:|---:|---:|---:|
| RON_N simulated (kohm) | 1.938 | 0.646 | 0.484 | 0.969 | 0.969 | 1.938 |
| RON_N by (15) (kohm) | 1.986 | 0.662 | 0.497 | 0.993 | 0.993 | 1.986 |
| RON_N error | +2.5% | +2.5% | +2.5% | +2.5% | +2.5% | +2.5% |
| NMOS Vds/Id at 5% of VDD (kohm) | 1.988 | 0.663 | 0.497 | 0.994 | 0.994 | 1.988 |
| NMOS Vds/Id at 20% of VDD (kohm) | 2.328 | 0.776 | 0.582 | 1.164 | 1.164 | 2.328 |
| RON_P simulated (kohm) | 2.660 | 0.887 | 0.665 | 1.330 | 1.330 | 2.660 |
| RON_P by (16) (kohm) | 2.853 | 0.951 | 0.713 | 1.426 | 1.426 | 2.853 |
| RON_P error | +7.2% | +7.2% | +7.2% | +7.2% | +7.2% | +7.2% |
| PMOS Vds/Id at 5% of VDD (kohm) | 2.744 | 0.915 | 0.686 | 1.372 | 1.372 | 2.744 |
| PMOS Vds/Id at 20% of VDD (kohm) | 3.174 | 1.058 | 0.793 | 1.587 | 1.587 | 3.174 |

## Section IV, Cgd and the overshoot of (17) to (22)

Cgd is the zero-ramp intercept of the charge that the clamped drain draws over gate ramps of 10 and 20 ps, over the swing. The drain is held at 0 V with the gate falling, for the rising output, and at VDD with the gate rising, for the falling one. The .ac figure is the mean of Im(I)/ω at 21 gate biases over the swing, at 1 GHz.

The stage is driven by a 0.1 ps input edge, and (17) and (18) count from the end of the edge. Here we depart from (19) as printed. Its k = Cout/(Cout + CL + Cgd) makes the output's jump follow a fitted Cout, and no single Cout follows the simulated peaks from the training loads to the smallest held-out load once Cgd is large. The input edge shares its charge between Cgd and the whole output node before either device moves it, so we take (17) and (18) with k = Cgd/(Cgd + Cx + CL), b = 1/(R (Cgd + Cx + CL)) and a at its limit above b. The peak of (21) and (22) is then k·VDD, and (20) places it at the end of the edge. The paper takes a, b and k by intuition and curve fitting, and (17), (18) and (20) to (22) are used as printed.

R is the driving device's resistance over the half swing at full gate, the integral of dV/Id from VDD/2 to VDD over ln 2, read from its holding table (the NMOS for the falling output, the PMOS for the rising one). It sets b alone and moves no peak. Cx is the one fitted figure of each edge, fitted to the simulated peaks at the training loads (1, 2, 4, 8, 16, 32 fF) only, and is given as it comes out. It stands for whatever else the step's charge meets at the output: the drain junctions, which add to it, and any gate-drain charge that the fast edge couples beyond the Cgd of the ramps, which takes from it. A negative Cx says that the second outweighs the first.

Rout and Cout of (19) as printed are fitted as before, Cout to the simulated peaks and Rout to the simulated outputs at the training loads, and are reported beside the derived form. The held-out loads are the Liberty grid's (0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08 fF). A peak error is (model − simulated) in % of VDD, and its bound is 3%.

|  | DFFHQNx1 | DFFHQNx3 | DFFLQx4 | DHLx2 | SDFHx2 | ICGx1 |
|---|---:|---:|---:|---:|---:|---:|
| Cgd, drain at 0 V (fF) | 0.1141 | 0.3422 | 0.4563 | 0.2282 | 0.2282 | 0.1141 |
| Cgd by .ac, drain at 0 V (fF) | 0.1141 | 0.3423 | 0.4565 | 0.2282 | 0.2282 | 0.1141 |
| Cgd, drain at VDD (fF) | 0.1140 | 0.3420 | 0.4560 | 0.2280 | 0.2280 | 0.1140 |
| Cgd by .ac, drain at VDD (fF) | 0.1140 | 0.3421 | 0.4562 | 0.2281 | 0.2281 | 0.1140 |
| Cx, fall (fF) | +0.0001 | -0.0737 | -0.1080 | -0.0372 | -0.0372 | +0.0001 |
| R, fall (kohm) | 4.91 | 1.64 | 1.23 | 2.45 | 2.45 | 4.91 |
| k at 2.88 fF, fall | 0.0381 | 0.1086 | 0.1413 | 0.0742 | 0.0742 | 0.0381 |
| b at 2.88 fF, fall (1/ps) | 0.0681 | 0.1942 | 0.2525 | 0.1327 | 0.1327 | 0.0681 |
| Rout of (19) as printed, fall (kohm) | 8.08 | 2.37 | 1.68 | 3.77 | 3.77 | 8.08 |
| Cout of (19) as printed, fall (fF) | 0.3221 | 1.1871 | 1.6966 | 0.7247 | 0.7247 | 0.3221 |
| a, b and k of (19) as printed at 2.88 fF, fall (1/ps) | 4.154, 0.0773, 0.0971 | 5.524, 0.2077, 0.2692 | 6.166, 0.2603, 0.3371 | 4.867, 0.1473, 0.1891 | 4.867, 0.1473, 0.1891 | 4.154, 0.0773, 0.0971 |
| simulated peak at 0.72 fF, fall (% of VDD) | 13.88 | 34.98 | 42.77 | 25.39 | 25.39 | 13.88 |
| derived peak at 0.72 fF, fall (% of VDD) | 13.67 | 34.60 | 42.70 | 25.03 | 25.03 | 13.67 |
| peak of (19) as printed at 0.72 fF, fall (% of VDD) | 11.15 | 23.73 | 28.07 | 18.31 | 18.31 | 11.15 |
| Cx, rise (fF) | -0.0060 | -0.0812 | -0.1172 | -0.0440 | -0.0440 | -0.0060 |
| R, rise (kohm) | 5.83 | 1.94 | 1.46 | 2.91 | 2.91 | 5.83 |
| k at 2.88 fF, rise | 0.0382 | 0.1090 | 0.1417 | 0.0745 | 0.0745 | 0.0382 |
| b at 2.88 fF, rise (1/ps) | 0.0574 | 0.1639 | 0.2133 | 0.1120 | 0.1120 | 0.0574 |
| Rout of (19) as printed, rise (kohm) | 9.57 | 2.79 | 1.98 | 4.44 | 4.44 | 9.57 |
| Cout of (19) as printed, rise (fF) | 0.3231 | 1.1919 | 1.7044 | 0.7273 | 0.7273 | 0.3231 |
| a, b and k of (19) as printed at 2.88 fF, rise (1/ps) | 3.512, 0.0653, 0.0974 | 4.700, 0.1763, 0.2700 | 5.245, 0.2205, 0.3381 | 4.135, 0.1249, 0.1896 | 4.135, 0.1249, 0.1896 | 3.512, 0.0653, 0.0974 |
| simulated peak at 0.72 fF, rise (% of VDD) | 13.96 | 35.23 | 43.27 | 25.54 | 25.54 | 13.96 |
| derived peak at 0.72 fF, rise (% of VDD) | 13.78 | 34.88 | 43.08 | 25.23 | 25.23 | 13.78 |
| peak of (19) as printed at 0.72 fF, rise (% of VDD) | 11.22 | 23.86 | 28.24 | 18.41 | 18.41 | 11.22 |

### Held-out peak errors

Every error in % of VDD, by cell, output edge and form, with the run whose step simulation and fit it compares. The time error is that of (20), in ps.

| cell | edge | form | 0.72 fF | 1.44 fF | 2.88 fF | 5.76 fF | 11.52 fF | 23.04 fF | 46.08 fF | worst | time error | run |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| DFFHQNx1 | fall | derived | -0.21 | +0.06 | +0.08 | +0.05 | +0.03 | +0.02 | +0.01 | -0.21 at 0.72 fF | +0.000 | 20261221T005909Z-dcc7696f-b6d70112 |
| DFFHQNx1 | fall | (19) as printed | -2.73 | +0.26 | +0.80 | +0.62 | +0.38 | +0.21 | +0.11 | -2.73 at 0.72 fF | +0.404 | 20261221T005909Z-dcc7696f-b6d70112 |
| DFFHQNx1 | rise | derived | -0.18 | +0.05 | +0.07 | +0.05 | +0.03 | +0.01 | +0.01 | -0.18 at 0.72 fF | +0.000 | 20261221T005909Z-dcc7696f-b6d70112 |
| DFFHQNx1 | rise | (19) as printed | -2.75 | +0.27 | +0.81 | +0.63 | +0.38 | +0.21 | +0.11 | -2.75 at 0.72 fF | +0.480 | 20261221T005909Z-dcc7696f-b6d70112 |
| DFFHQNx3 | fall | derived | -0.38 | +0.13 | +0.21 | +0.15 | +0.09 | +0.05 | +0.02 | -0.38 at 0.72 fF | +0.000 | 20261221T005909Z-dcc7696f-b6d70112 |
| DFFHQNx3 | fall | (19) as printed | -11.26 | -0.41 | +3.51 | +3.56 | +2.46 | +1.44 | +0.78 | -11.26 at 0.72 fF | +0.366 | 20261221T005909Z-dcc7696f-b6d70112 |
| DFFHQNx3 | rise | derived | -0.35 | +0.11 | +0.18 | +0.13 | +0.07 | +0.04 | +0.02 | -0.35 at 0.72 fF | +0.000 | 20261221T005909Z-dcc7696f-b6d70112 |
| DFFHQNx3 | rise | (19) as printed | -11.37 | -0.41 | +3.53 | +3.58 | +2.47 | +1.45 | +0.79 | -11.37 at 0.72 fF | +0.432 | 20261221T005909Z-dcc7696f-b6d70112 |
| DFFLQx4 | fall | derived | -0.07 | +0.11 | +0.25 | +0.19 | +0.11 | +0.06 | +0.03 | +0.25 at 2.88 fF | +0.000 | 20261221T005909Z-dcc7696f-b6d70112 |
| DFFLQx4 | fall | (19) as printed | -14.70 | -1.41 | +4.49 | +5.13 | +3.76 | +2.29 | +1.26 | -14.70 at 0.72 fF | +0.347 | 20261221T005909Z-dcc7696f-b6d70112 |
| DFFLQx4 | rise | derived | -0.19 | +0.11 | +0.21 | +0.16 | +0.10 | +0.05 | +0.03 | +0.21 at 2.88 fF | +0.000 | 20261221T005909Z-dcc7696f-b6d70112 |
| DFFLQx4 | rise | (19) as printed | -15.03 | -1.41 | +4.52 | +5.17 | +3.79 | +2.30 | +1.27 | -15.03 at 0.72 fF | +0.409 | 20261221T005909Z-dcc7696f-b6d70112 |
| DHLx2 | fall | derived | -0.36 | +0.10 | +0.15 | +0.10 | +0.06 | +0.03 | +0.02 | -0.36 at 0.72 fF | +0.000 | 20261221T005909Z-dcc7696f-b6d70112 |
| DHLx2 | fall | (19) as printed | -7.08 | +0.20 | +2.21 | +1.98 | +1.28 | +0.72 | +0.39 | -7.08 at 0.72 fF | +0.386 | 20261221T005909Z-dcc7696f-b6d70112 |
| DHLx2 | rise | derived | -0.31 | +0.09 | +0.13 | +0.09 | +0.05 | +0.03 | +0.01 | -0.31 at 0.72 fF | +0.000 | 20261221T005909Z-dcc7696f-b6d70112 |
| DHLx2 | rise | (19) as printed | -7.13 | +0.20 | +2.23 | +1.99 | +1.29 | +0.73 | +0.39 | -7.13 at 0.72 fF | +0.455 | 20261221T005909Z-dcc7696f-b6d70112 |
| SDFHx2 | fall | derived | -0.36 | +0.10 | +0.15 | +0.10 | +0.06 | +0.03 | +0.02 | -0.36 at 0.72 fF | +0.000 | 20261221T005909Z-dcc7696f-b6d70112 |
| SDFHx2 | fall | (19) as printed | -7.08 | +0.20 | +2.21 | +1.98 | +1.28 | +0.72 | +0.39 | -7.08 at 0.72 fF | +0.386 | 20261221T005909Z-dcc7696f-b6d70112 |
| SDFHx2 | rise | derived | -0.31 | +0.09 | +0.13 | +0.09 | +0.05 | +0.03 | +0.01 | -0.31 at 0.72 fF | +0.000 | 20261221T005909Z-dcc7696f-b6d70112 |
| SDFHx2 | rise | (19) as printed | -7.13 | +0.20 | +2.23 | +1.99 | +1.29 | +0.73 | +0.39 | -7.13 at 0.72 fF | +0.455 | 20261221T005909Z-dcc7696f-b6d70112 |
| ICGx1 | fall | derived | -0.21 | +0.06 | +0.08 | +0.05 | +0.03 | +0.02 | +0.01 | -0.21 at 0.72 fF | +0.000 | 20261221T005909Z-dcc7696f-b6d70112 |
| ICGx1 | fall | (19) as printed | -2.73 | +0.26 | +0.80 | +0.62 | +0.38 | +0.21 | +0.11 | -2.73 at 0.72 fF | +0.404 | 20261221T005909Z-dcc7696f-b6d70112 |
| ICGx1 | rise | derived | -0.18 | +0.05 | +0.07 | +0.05 | +0.03 | +0.01 | +0.01 | -0.18 at 0.72 fF | +0.000 | 20261221T005909Z-dcc7696f-b6d70112 |
| ICGx1 | rise | (19) as printed | -2.75 | +0.27 | +0.81 | +0.63 | +0.38 | +0.21 | +0.11 | -2.75 at 0.72 fF | +0.480 | 20261221T005909Z-dcc7696f-b6d70112 |
