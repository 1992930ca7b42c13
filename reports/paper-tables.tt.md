# Buffer tables of the paper at tt

Written by `python -m tocsin.paper_tables models/tt reports/paper-tables.tt.md` from the buffer models of run 20261220T005826Z-264846e4, whose device fit is `models/tt/alpha.json` (run 20261219T215321Z-a365bcb9).

We apply Sections II and III of *New Approach to VLSI Buffer Modeling, Considering Overshooting Effect* to the output stage of each cell, an inverter of the kit's nmos_rvt and pmos_rvt (L = 20 nm) with the stage's fin counts, at 0.70 V and 25 C. Every figure is from that run. The tables are reported, never pass marks.

- Rout: ramps of tr = 20, 40, 80, 160 ps (the whole 0 to VDD time) into CL = 0.72, 2.88, 11.52 fF. |Vds/Id| of the conducting device is averaged from tr·Vth/VDD + ε to tr, with ε = 1% of tr and Vth from the device fit (0.334 V NMOS, 0.307 V PMOS). RNMOS comes from the rising input and RPMOS from the falling one, and a table entry is the mean over the 12 points.
- (6) and (7) take each device at the same resistance on both edges, as (4) and (5) do, so Rout,fall equals Rout,rise.
- Cout and Cin: a 0.1 ps input step, unloaded for (8) and into a copy for (9). The falling output comes from the rising input. Cin is checked against the charge a copy's gate draws over a 20 ps ramp.
- (4) and (5) use the fitted ks, kl, alpha and Vth, with Vdsat at Vgs = VDD, scaled by the fin count. They have no lambda term.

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
