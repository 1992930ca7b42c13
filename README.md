# tocsin

tocsin characterises the sequential cells of the ASAP7 kit for a low-voltage design whose
flip-flops drive long parallel routes. It models the output stage of each cell as the buffer of
"New Approach to VLSI Buffer Modeling, Considering Overshooting Effect" (IEEE TVLSI, vol. 21,
no. 8, 2013), and it writes the Liberty and Verilog views that OpenSTA, Yosys and Icarus read.
Every number comes from our own ngspice runs on the kit's models and its `.sp` netlist. No table
value of a shipped library is read.

The design is described in `doc/` and in the project's architecture notes. This release builds the
kit reader, the deck runner with its cache, the device fit of equation (1) and the clock-to-output
timing of DFFHQNx1 and DFFHQNx3 at the nominal corner.

## Set-up

Two commands cover normal use. Both create a virtual environment in `build/venv` first.

| command | what it does |
|---|---|
| `make run` | installs tocsin and runs `tocsin run` on the kit under `$PDK_ROOT` and `$FLOW_HOME`, every cell and corner built so far, and rewrites `models/`, `lib/` and `verilog/` |
| `make test` | installs tocsin with pytest and runs the test suite; `.ci/run` calls it |

`bash .ci/run` is the whole CI: the tests, the CI sample built afresh, `signoff run` on every
configuration in `signoff/`, the view checks and the pending list.

## Tools

| tool | used for |
|---|---|
| Python 3.11 with numpy, scipy, lmfit, matplotlib, tqdm, liberty-parser, pytest | the package and its tests |
| ngspice 45 with KLU and the kit's `bsimcmg.osdi` | every simulation |
| OpenSTA (`sta`) | reads every Liberty written, with no warning allowed |
| Yosys | maps `designs/shift4/shift4.v` onto each library and the kit's gates |
| Icarus Verilog | compiles every Verilog model with `-gspecify` |
| `signoff` | the project's sign-off |

`signoff run signoff/tocsin.toml` judges the views against fresh ngspice runs. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands
in `signoff/pending`, which CI prints.

Every package is served by the registry, so no package is replaced. The libraries are written
through liberty-parser's groups and attributes. liberty-parser writes no comments, so the first
comment of each library (the generator and the run) is written by tocsin.

## Outputs

| path | contents |
|---|---|
| `models/<corner>/alpha.json` | equation (1) fitted to each device, with residuals and the run |
| `lib/<corner>/<cell>.lib` | Liberty, one library per cell and corner |
| `verilog/<corner>/<cell>.v` | behavioural model with a `specify` block |
| `build/` | rewritten netlists, rendered decks, the cache and scratch folders (not committed) |

Every generated file names the command and run that wrote it. A run id is the UTC time and a short
hash of the kit files, the deck templates, the package source and the ngspice binary.

## Method

- The kit's `.sp` is rewritten per cell under `build/netlist/`, because the OSDI model takes no
  `M` device and no `W=`.
- Every deck carries `.option klu`, `.temp` of its corner and a stated start state. Cell decks run
  with `uic` and one initialising clock edge.
- Delay runs from the input 50% to the output 50%, and slew from 10% to 90%. The input is a
  straight ramp whose 10% to 90% time is the index value.
- One deck serves one row of the 7×7 grid (one clock slew, seven loads) and gives both output
  edges.
- The phase of each cell's stimulus is sized from a run of its slowest grid point. It is the input
  ramp plus twice the slowest delay plus output slew.
- The maximum time step is 0.999 times the smaller of 1 ps and a fifth of the input slew. With
  exactly 1 ps and KLU, the DFFHQNx1 row at 10 ps slew stopped with "timestep too small" at a
  clock corner on every load.
- Pin capacitance is the charge drawn from the pin's source over the swing, divided by VDD, at
  20 ps slew. D is ramped with the master latch open, and CLK with D at the stored level.
- The kit's model cards carry `version`, `coremod`, `capmod` and `nseg`, which the OSDI model
  ignores with a warning in every log.

## Results at tt

Figures from the libraries of run `20261219T215321Z-a365bcb9` (`tocsin run`), judged by `signoff
run signoff/tocsin.toml`.

| figure | value |
|---|---|
| signoff arcs, DFFHQNx1 and DFFHQNx3 (5% or 2 ps against ngspice) | 20 of 20 items pass, the largest error 1.6 ps (0.4%) and the largest share 1.8% |
| signoff reference, median error against the kit's tables (plain netlists, at most 25%) | 4.0% over 364 entries |
| signoff logic | 4 of 4 items pass |
| pin capacitance, charge over the swing, against the same charge drawn through 20 kohm from a step | within 5% on both pins and edges (`tests/test_timing.py`) |

Setup and hold are not characterised yet, and signoff notes them as left out.

### Listed misses

Two other estimates of pin capacitance are run in `tests/test_timing.py` and miss the charge figure
by more than 25%. They stay in as listed misses, and their tests hold each miss to its first
measured size.

| estimate | case | error against the charge figure |
|---|---|---|
| 50% delay of an RC drive, C = t50 / (0.69 R) | CLK rise, CLK fall | −30%, −29% |
| constant-current drive, C = I t / VDD up to the far rail | D rise, CLK rise, CLK fall | −27%, −41%, −44% |

The clock input is about 0.33 fF below 0.4 V and about 1 fF between 0.5 V and 0.6 V, where the
internal clock inverter switches. The 50% delay sees only the lower half of the swing, and the
constant current stops counting before the internal nodes have drawn their coupling charge.

## Benchmark

`tocsin run --cell DFFHQNx1_ASAP7_75t_R` on an empty build folder, run `20261219T214631Z-5c7b6136`,
8 workers:

| run | decks | transients | ngspice CPU | wall | ngspice processes |
|---|---|---|---|---|---|
| cold cache | 11 | 51 | 176.6 s | 40 s | 12 |
| warm cache | 0 | 0 | 0 s | 2 s | 0 |

The 11 decks are the two device sweeps, the window run, seven grid rows and the pin capacitance
deck. On a warm cache the ngspice release is read from the cache by the digest of the binary, so no
ngspice process starts.

## CI

`.ci/run` installs what it uses, runs `make test`, builds the CI sample (DFFHQNx1 at tt, its
`alpha.json` and Liberty) into `build/sample/`, compares the device fit with the committed one
within 1%, and runs `signoff run` on every configuration in `signoff/`. The `[[rebuilt]]` entry holds
the committed Liberty to the sample. OpenSTA then reads every Liberty with no warning, Yosys maps
the shift register with each library, and Icarus compiles each model.

On a clean clone of commit 672b3cf with an empty HOME, `taskset -c 0,1 bash .ci/run` took 2 min
38 s, of which the sample (run `20261219T215445Z-a365bcb9`) took 170 s of ngspice CPU on the two
cores. The budget is 60 minutes.

The 0.50 V configuration is not written yet. With no Liberty at that corner, signoff stops its
logic, arcs and reference checks with "no [[corner]] has a lib", and those accuracy checks may not
stand on the pending list. Its rows stay in `signoff/pending` until the corner is built.

## Not built yet

Everything not yet built stands in `signoff/pending`, a row each: the other four cells, the
0.50 V corner, setup and hold, the output-stage buffer, the crosstalk predictor, the flop-to-flop
design, the reports and the datasheets.
