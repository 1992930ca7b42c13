# tocsin

tocsin characterises the sequential cells of the ASAP7 kit for a low-voltage design whose
flip-flops drive long parallel routes. It models the output stage of each cell as the buffer of
"New Approach to VLSI Buffer Modeling, Considering Overshooting Effect" (IEEE TVLSI, vol. 21,
no. 8, 2013), and it writes the Liberty and Verilog views that OpenSTA, Yosys and Icarus read.
Every number comes from our own ngspice runs on the kit's models and its `.sp` netlist. No table
value of a shipped library is read.

The design is described in `doc/` and in the project's architecture notes. This release builds the
kit reader, the deck runner with its cache, the device fit of equation (1), the clock-to-output
timing of DFFHQNx1 and DFFHQNx3 at the nominal corner, and Rout, Cout, Cin, RON, the holding
tables, Cgd and the overshoot waveform of (17) to (22) of the output stage of all six cells at
that corner, with the sizing laws of the paper fitted on the kit's inverters. The
crosstalk predictor gives the glitch on a quiet victim for every cell, and the delay, push-out
and speed-up of a switching victim for DFFHQNx1, DFFHQNx3, DFFLQx4 and DHLx2, on parallel M2
and M3 routes.
Power (leakage and internal energy) is not
characterised in this release, and the libraries carry no power groups.

## Set-up

Two commands cover normal use. Both create a virtual environment in `build/venv` first.

| command | what it does |
|---|---|
| `make run` | installs tocsin and runs `tocsin run` on every cell and corner built so far, and rewrites the files in `models/`, `lib/` and `verilog/` whose values changed |
| `make test` | installs tocsin with pytest and pytest-xdist and runs the test suite, one worker for each core it may use; `.ci/run` calls it |

The kit is found through two environment variables, which must both be set.

| variable | must hold |
|---|---|
| `PDK_ROOT` | `asap7/` with `models/ngspice/7nm_TT.pm`, `models/osdi/bsimcmg.osdi` and `netlist/asap7sc7p5t_28_R.sp` and `.cdl` |
| `FLOW_HOME` | `platforms/asap7/` of OpenROAD-flow-scripts, with the NLDM libraries, the cell LEF and `setRC.tcl` |

`make run` first installs tocsin and its packages into `build/venv`, which took 24 s on a clean
clone with an empty HOME. A full `tocsin run` with an empty cache took 5 min 17 s on 8 cores
before the switching victim (run `20261220T070646Z-25140d01-8f9c915d`, see Benchmark). The
switching victim's decks then took about 19 minutes more, and its fit and predictions take 6 to
9 minutes on 8 cores.
`tocsin run --help` lists the corners, the cells built at each and the two variables. Arguments
are checked before the kit is read, and a missing kit file, a folder that cannot be written or an
interrupt ends the run with one line that names the item and its path.

`bash .ci/run` is the whole CI: the tests, the CI sample built afresh, `signoff run` on every
configuration in `signoff/`, the view checks and the pending list.

## Tools

| tool | used for |
|---|---|
| Python 3.11 with numpy, scipy, lmfit, matplotlib, tqdm, liberty-parser, pytest, pytest-xdist | the package and its tests |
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
| `models/<corner>/<cell>.json` | the output-stage buffer: Rout simulated and by (4) to (7), Cout, Cin, RON simulated and by (15) and (16), the holding tables Id(Vds) of both devices, each sizing law at the stage's k and the one closest to it, Cgd, for each output edge Cx and R of the derived overshoot form and Rout and Cout of (19) as printed, each with b and k at 2.88 fF and its peak errors at every training and held-out load, `cout_hold`, `verdicts` (each overshoot, glitch and switching model edge with its verdict and worst held-out ratio), `lists` (the crosstalk lists the model was built from), the ramps and loads used, and the run; for DFFHQNx1, DFFHQNx3, DFFLQx4 and DHLx2 also `switching`, the Id(Vgs, Vds) tables of both devices (131 by 131 points, one line a gate voltage) and each edge's fitted stage input |
| `models/<corner>/sizing.json` | Rout of the kit's inverters INVxp33 to INVx13 and the laws (10), (12), (13) and (14) fitted to them |
| `lib/<corner>/<cell>.lib` | Liberty, one library per cell and corner |
| `lib/sample/<corner>/<cell>.lib` | the same Liberty on the first, middle and last index of each axis, from the decks that the CI sample runs |
| `verilog/<corner>/<cell>.v` | behavioural model with a `specify` block |
| `benches/buffer.py` | signoff's bench `buffer`: for every cell model of `models/<corner>/` and each output edge whose overshoot verdict passes, the stage traced from the CDL and held to the fins of the netlist signoff gives, simulated by `decks/buffer_step.sp` at the held-out loads against the committed derived form; it prints `overshoot_err_pct_vdd`, `overshoot_time_err_ps` and its transient count |
| `reports/paper-tables.tt.md` | the paper's Tables II to VI recomputed for the six output stages and the kit's inverters, written by `python -m tocsin.stage.paper_tables models/tt reports/paper-tables.tt.md` |
| `reports/xtalk.tt.md` | the quiet-victim glitch of every cell on both lists, the table model beside the linear RON, and the switching victim's quiet delay, push-out and speed-up of DFFHQNx1, DFFHQNx3, DFFLQx4 and DHLx2 on both lists, the device tables beside the linear macromodel, written by `tocsin run` |
| `benches/xtalk.py` | signoff's bench `xtalk`: DFFHQNx1 held low and high on the held-out list, and switching with the quiet delay on every held-out point and push-out and speed-up searched on three, simulated from the netlist signoff gives against the prediction from the committed model; it prints `glitch_err_pct_vdd`, `glitch_width_err_ratio`, `delay_err_ratio`, `delta_err_ratio`, `pushout_least_ps`, `speedup_least_ps` and its transient and network counts |
| `reports/kit-compare.tt.md` | our tables against the kit's, from signoff's reference table, and the driven-clock study |
| `build/` | rewritten netlists, rendered decks, the cache (unless `--cache` or `TOCSIN_CACHE` names another folder), and under `runs/failed/` the run folder of each deck that failed, kept until the deck has values (not committed) |

Every generated file names the command and run that wrote it. A run id is the UTC time, a short
hash of the kit files, the deck templates, the package source and the ngspice binary, and eight
random hex digits that keep apart two runs started in the same second.

A run writes its outputs at its end, all or none. A file whose values are unchanged is left as it
is, so its banner names the run that made its values. On an interrupt (Ctrl-C) the running ngspice
processes are ended, every deck that finished stays in the cache, nothing is written, and the run
exits with 130. A pool worker and its ngspice end with the run, even when the run is killed.

## Package

| folder | contents |
|---|---|
| `tocsin/` | the kit reader, the corners and the cells built at each (`corners`), the deck runner and its cache (`spice`), the command line, the benches, the view checks and the pending list |
| `tocsin/stage/` | the paper's output-stage model: device fit, buffer, Cgd and the overshoot waveform, sizing laws, RON and holding tables, device tables, the paper's tables and each model edge's verdict |
| `tocsin/cell/` | the timing views: clock-to-Q, pin capacitance, Liberty, Verilog, the kit comparison and the deck cost study |
| `tocsin/xtalk/` | crosstalk: the nets and lists, the glitch, the switching reference (`delay`) and prediction (`switch`), the second-simulation networks and the users' pairs |

No module of the three wings imports the command line or the benches, and
`tests/test_layout.py` holds the package free of import circles.

## Cache

The cache folder holds one JSON entry per deck, named by the deck's key, and is `<build>/cache`
unless `--cache DIR` or the variable `TOCSIN_CACHE` names another. The key holds the deck text
with each included file replaced by its position and digest, and the ngspice release and binary,
so runs in other build folders that name the same cache folder share its entries. Only the
entries are shared. Netlists, rendered decks and failed run folders stay in each build folder.

- An entry is written under a scratch name and renamed, so a run reading it sees all of it or
  none, and two runs that store one key leave one whole entry.
- An entry carries the SHA-256 of its values. An entry that does not parse, lacks a value, or
  whose values no longer match that digest is dropped, and its deck runs again.
- A rendered deck whose text is unchanged is left as it is.

## Method

- The kit's `.sp` is rewritten per cell under `build/netlist/`, because the OSDI model takes no
  `M` device and no `W=`.
- Every deck carries `.option klu`, `.temp` of its corner and a stated start state. Clock-to-Q
  and pin-capacitance decks start from the DC operating point with the stored state set by `.ic`
  on the gate nets of the output stage in the extracted netlist, so no initialising edge is
  simulated. Each transient reads its output at t = 0, which must lie within 10% of VDD of the
  stored level.
- Delay and slew are measured at the levels of the shipped header (input and output thresholds,
  lower and upper slew thresholds, each for its edge), which are 50%, 10% and 90% for this kit.
  An input ramp is straight, and its time between the header's slew levels is the index value.
  A level outside 0 to 100%, or a lower slew level not under its upper one, stops the run.
- One deck serves one row of the 7×7 grid (one clock slew, seven loads) and gives both output
  edges. The output is stored low, the first capturing edge makes it rise, D toggles as the clock
  returns to idle, and the second capturing edge makes it fall. Each transient's vectors are
  freed after its measures.
- Each transient has its own phase after each capturing edge: the input ramp plus twice the
  slowest delay plus output slew at its load, rounded up to 10 ps. The slowest figure is
  interpolated in load between two probe points run first, the largest slew at the smallest and
  at the largest load. D settles 0.15 ns·V²/VDD² before the second edge (310 ps at tt), which
  `test_setup_allowance_relaxed` holds to a 700 ps allowance.
- Decks are submitted to the pool longest first, by their time points (stop over step).
- The maximum time step is 0.999 times the smaller of 1 ps and a fifth of the input slew. With
  exactly 1 ps and KLU, the DFFHQNx1 row at 10 ps slew stopped with "timestep too small" at a
  clock corner on every load.
- Pin capacitance is the charge drawn from the pin's source over its own 25 ps ramp (20 ps slew),
  divided by VDD. Charge drawn after the pin has reached its rail cannot slow the driver's edge, so
  it is left out. D is ramped with the master latch open and again with it closed, and the larger
  figure is written. CLK is ramped with D at the stored level. The output must stay within 10% of
  VDD of its stored level over the whole deck.
- The output stage of a cell is traced from the CDL (DFFHQNx1 and ICGx1 3/3 fins, DHLx2 and
  SDFHx2 6/6, DFFHQNx3 9/9, DFFLQx4 12/12). Its buffer is an inverter of `nmos_rvt` and
  `pmos_rvt` with those fins and L = 20 nm, without the cell's extracted parasitics.
- Rout is simulated as the paper does it. `decks/buffer_ramp.sp` drives the buffer with ramps of
  tr = 20, 40, 80 and 160 ps (the whole 0 to VDD time) into 0.72, 2.88 and 11.52 fF. The drain
  current of the conducting device is read through a 0 V source, and |Vds/Id| is averaged from
  tr·Vth/VDD + ε to tr, with ε = 1% of tr and Vth from `alpha.json`. The current must flow in the
  conducting sense over the whole window. RNMOS comes from the rising input, RPMOS from the
  falling one, each the mean over its 12 points. (6) and (7) then give one Rout for both edges,
  because (4) and (5) take each device at the same resistance on both.
- Cout is (8) with tpd-self of the unloaded buffer, and Cin is (9) with the delay of the buffer
  into its copy (`decks/buffer_self.sp`, `decks/buffer_chain.sp`). The input is a 0.1 ps step,
  so the falling output comes from the rising input. Each phase lasts 150 ps, and the output must
  end it within 1% of VDD of its rail. Cin is checked against the charge that a copy's gate draws
  over a 20 ps ramp, divided by VDD.
- (4) and (5) use the fitted ks, kl, alpha and Vth, scaled by the fin count, and Vdsat at
  Vgs = VDD. They have no lambda term.
- The sizing laws are fitted on the kit's eleven inverters, INVxp33 to INVx13 (1 to 39 fins,
  k = fins/3). Each inverter is simulated from the `.sp` with the extraction's parasitics, by the
  same ramp deck, ramps and loads as the output stages. The netlist is rewritten with a 0 V
  source in every drain (`build/netlist/<cell>.probed.sp`), and the probe currents are summed
  for each polarity. (10), (12), (13) and (14) are each fitted with their own Rout0 and a, by
  least squares on the relative error (scipy). A cell's model names the law that comes closest
  to its own simulated Rbuffer.
- `decks/device_triode.sp` holds each device of the stage at Vgs = VDD and sweeps Vds from
  −VDD/2 to VDD in steps of 1% of VDD. RON is the slope dVds/dId at 0 V from the points either
  side, and (15) and (16) use the fitted kl, alpha and Vth scaled by the fin count. The sampled
  Id(Vds) of each device is its holding table, which must pass through zero and rise at every
  point. The sweep stops at −VDD/2, because below about −0.65 V the current of the 3-fin NMOS
  falls as |Vds| grows.
- Cgd is measured by `decks/device_cgd.sp` on the bare stage. The gate is ramped over the
  swing in 10 ps and in 20 ps with the drain held by a source, at 0 V with the gate falling and at
  VDD with the gate rising, as the input moves for the output edge that starts from that level.
  The device that is on before the ramp has no Vds, and the charge is taken over the ramp alone.
  The charge through the drain source over the ramp is a capacitive part plus a conduction part that grows with the ramp
  time, and Cgd is the zero-ramp intercept over the swing. The same deck takes Im(I)/ω of an
  `.ac` run at 21 gate biases, whose mean over the swing is the second figure.
- The overshoot is simulated by `decks/buffer_step.sp`: the bare stage, a 0.1 ps input edge (the
  step of (8) and (9)) and a load from the lists below, both output edges. (17) and (18) count
  from the end of the input edge. The peak is the largest excursion beyond the rail the output
  starts from, and the output must sit within 1% of VDD of that rail before the edge.
- The overshoot model departs from (19) as printed. The input edge shares its charge between
  Cgd and the whole output node before either device moves it, so the output jumps by
  VDD·Cgd/(Cgd + Cx + CL) and then relaxes through the stage. We take (17) and (18) with

  | coefficient | derived form | (19) as printed |
  |---|---|---|
  | a | taken to its limit above b | (1 + Cout/Cgd)/(Rout·Cgd) |
  | b | 1/(R·(Cgd + Cx + CL)) | 1/((Rout/2)(Cout + CL)) |
  | k | Cgd/(Cgd + Cx + CL) | Cout/(Cout + CL + Cgd) |

  so the peak of (21) and (22) is k·VDD and (20) places it at the end of the edge. The printed k
  lets the jump follow a fitted Cout, and fitted on the training loads it misses the smallest
  held-out load by up to 15% of VDD (see Overshoot). A finite a is no neutral choice, because it
  lowers the peak (a/b = 100 gives 8.4% of VDD where k·VDD is 12.2%). The paper takes a, b and k
  by intuition and curve fitting, and (17), (18) and (20) to (22) are used as printed.
- Cgd is that of the drain's starting level. R is the driving device's resistance over the half
  swing, the integral of dV/Id from VDD/2 to VDD over ln 2, read from its holding table at full
  gate (the NMOS for the falling output, the PMOS for the rising one). It sets b alone. Cx is the
  one fitted figure of each stage and edge, by least squares on the simulated peaks at the
  training loads 1, 2, 4, 8, 16 and 32 fF only, and it is kept as it comes out, negative or not.
  It stands for the rest of what the step's charge meets at the output: the drain junctions add
  to it, and any gate-drain charge that the 0.1 ps edge couples beyond the Cgd of the 10 ps and
  20 ps ramps takes from it. The held-out loads are the Liberty grid's, 0.72 fF to 46.08 fF.
- (19) as printed is fitted beside it for the paper's tables. The ramp-averaged Rout is 5 to 7
  times the resistance the step delays imply, and Cout of (8) is too small by as much (see
  Output-stage buffer), so Rout and Cout of (19) are fitted for each output edge. Cout is fitted
  to the simulated peaks and then Rout to the simulated outputs, at the training loads. The
  linear macromodel of the switching victim takes these two.
- A cell's Liberty and Verilog are written once its arcs are built. Its overshoot, glitch and
  switching models are each judged by their own bounds, per output edge or held level, and the
  run writes each verdict with its worst held-out ratio into the cell's model file under
  `verdicts`. The benches read that entry and leave out a model edge that misses, and
  `tocsin xtalk` refuses a row on one, naming the miss and its ratio. The timing views stay.
- The kit's model cards carry `version`, `coremod`, `capmod` and `nseg`, which the OSDI model
  ignores with a warning in every log.
- Crosstalk routes are parallel victim and aggressor lines of one length on M2 or M3 of
  `setRC.tcl`, whose figures are per um in the header's `pulling_resistance_unit` (1 kohm) and
  `capacitive_load_unit` (1 fF), so 100 um of M2 is 4623 ohm and 18.45 fF. A listed share of each
  line's capacitance couples to the other. A `pi` line has one resistor with half of each
  capacitance at either end, and an `rc` line 10 segments. Each far end carries the D pin
  capacitance of our DFFHQNx1 Liberty (0.5119 fF at tt).
- The aggressor is a straight ramp of the listed slew, 0 to 100%, behind the listed driver
  resistance. The quiet victim is held low (the NMOS holds, the aggressor rises) or high (the
  PMOS holds, the aggressor falls). The inputs of each cell are set to a state that keeps its
  output (`HOLD_PINS` in `tocsin/xtalk/glitch.py`), and `.ic` sets the gate nets of the node that
  stores it, the output stage's input or, on DFFLQx4, the node one inverter before it.
- `decks/xtalk_glitch.sp` runs every point of one route form in one deck, each transient from
  the operating point. The far end must lie within 1% of VDD of its rail at t = 0 and within 10%
  of the peak's excursion at the end of the window. The peak is the far end's extreme, and the
  width the time between the first and the last crossing of half the peak, both by ngspice's
  `meas`. The window is the ramp plus five of the slower of the victim's and the aggressor's
  time constants, with RON sizing the victim's.
- `cout_hold` is the cell's output capacitance in its held state. The output is driven with a
  5 mV sine about its level from the operating point that `.ic` sets, at 0.1 GHz and 1 GHz, and
  the current in phase with the sine's slope gives C, where the conductance's part integrates to
  zero. The two frequencies must agree within 2%, and the mean current must stay under 1 uA. An
  `.ac` run cannot take the stored state, because `.ic` does not set its operating point, and a
  latch left to itself resolved the wrong way on DFFHQNx1.
- The prediction solves the same two lines with scipy (Radau, relative tolerance 1e-6), with
  `cout_hold` at the near end and the near end held by the device's Id(Vds) holding table from
  the model file, read linearly between points. A voltage outside the table is an error, never an
  extrapolation. Peak and width come from the solution sampled every 0.05 ps. The same network
  written as an ngspice deck with the holding device as a `pwl()` B source
  (`decks/xtalk_network.sp`) is the second simulation.
- The held-out list has ten points between and beyond the six training points in length (20 to
  200 um), share (0.2 to 0.75), slew (10 to 160 ps) and driver resistance (200 to 2000 ohm).
  The quiet victim fits nothing, so for it the training list only reports. The switching
  victim's stage input is fitted on the training list alone. The held-out list holds a glitch
  above 20% of VDD and the 20 um, share 0.75, 10 ps point where the NMOS and PMOS tables part
  most.
- The switching victim is built for the cells whose clock and data pins are known
  (`SWITCHING` in `tocsin/xtalk/delay.py`: DFFHQNx1, DFFHQNx3, DFFLQx4, which captures on the
  falling clock, and the latch DHLx2, clocked into transparency). `decks/xtalk_delay.sp` starts
  the cell from its operating point with the old output level stored by `.ic`, D at the new
  level and the clock idle, and clocks it 200 ps after t = 0 by a straight 20 ps ramp
  (10%–90%) on its clock pin, so that an aggressor can switch well before the victim. An
  arrival is the far end's last 50% crossing, from CLK 50%. The far end must lie within 1% of
  VDD of its old rail at t = 0 and within 10% of VDD of its new one at the end of the window.
- The quiet case also gives the far end's settle time, its last entry into 2% of VDD around the
  new rail, with its peak and its end held inside that band. A push-out or speed-up case then
  runs one quiet response (settle time less CLK 50%) past the later of the settle time and the
  aggressor's ramp end, and never longer than the quiet window. DFFHQNx1's 450 offset decks of
  both lists, each run with both stops side by side, printed the same arrivals to every digit,
  every kept offset of its 64 searches stayed where it was, and the offset decks took 2055 s of
  ngspice CPU against 2326 s.
- The aggressor's offset is its 50% point from the case's quiet far-end arrival. The sweep runs
  from −120 ps to +60 ps in 15 ps steps and grows at its late end until the change is under
  0.1 ps, and at its early end while the kept offset is the first, up to 20 offsets each way.
  Four rounds then simulate the offsets halfway between the kept offset and both its
  neighbours, which ends 0.94 ps from the extreme. The kept offset has the latest far-end
  arrival for push-out and the earliest for speed-up, and one at either end of the sweep is an
  error that names the case. The searches of every point run side by side, one batch of decks a
  round.
- The prediction drives the output node from both devices' Id(Vgs, Vds) tables
  (`decks/device_table.sp`, both axes from −0.8·VDD to 1.8·VDD in steps of 2% of VDD, read
  bilinearly; a point outside is an error). The stage input node carries the gate charge of
  the stage and Cgd to the output, and is driven through a resistance from a straight ramp. The
  output carries `cout_hold` of its new level less Cgd, so Cgd is counted once. The ramp is
  drawn through the stage input's last crossings of 80% and 20% of VDD in the quiet runs of the
  training list, averaged, for each cell and edge.
- The resistance is fitted on the training list alone: for each resistance tried, the ramp's
  start is moved until the predicted quiet far-end arrivals meet the simulated ones on their
  mean, and the push-out and speed-up are predicted at the simulated kept offsets (from each
  side's own quiet arrival). The resistance with the least root mean square error is kept,
  from a log grid of 1.25 to 80 kohm refined by a bounded search of at most 6 steps, and a
  resistance under which a training case cannot be predicted is not used. The stage input of
  each edge goes in the model file with the error of each resistance tried.
- The prediction then searches its own offsets by the reference's rule, with scipy's Radau at
  a relative tolerance of 1e-5 and 1 uV. The linear macromodel of (17) to (19), the output
  pulled towards VDD less the input node through the fitted Rout and carrying the fitted Cout,
  is solved on the same stage input beside it and reported only. The predictions run in a pool
  of worker processes, one a core.
- The second simulation of the switching prediction is `decks/xtalk_switch_network.sp`, the
  same network in ngspice with each device an XSPICE `table2d` current source read from the
  model's table. `table2d` gives the bilinear current of the cell and does not extrapolate, so
  the deck measures the range of the stage's input and output and the reader holds it to the
  tables.

## Results at tt

Figures from the Liberty of DFFHQNx1 of run `20261220T001324Z-8c13eb1e` and of DFFHQNx3 of run
`20261220T204951Z-ab70f0d9-669df49a` (both `tocsin run`), judged by
`signoff run signoff/tocsin.toml` (signoff 1.6c) in the workspace, with the models of run
`20261220T204951Z-ab70f0d9-669df49a`. Runs `20261220T054527Z-99b8b357-735acd92` and
`20261220T204951Z-ab70f0d9-669df49a` rebuilt the Liberty of DFFHQNx1 with the same values.
Run `20261221T005909Z-dcc7696f-b6d70112` rewrote every model file with its `lists` added and
every figure the same, and wrote `lib/sample/tt/` from the split clock-to-Q decks, which left
`lib/tt/` as it was. Run `20261221T021252Z-5a980017-7f4f7ed3` simulated every switching deck
again with the shorter offset windows (1566 decks, 5764 transients, 6064.8 s of ngspice CPU on
4 cores) and left every model, library and report as it was but `sizing.json`.

| figure | value |
|---|---|
| signoff arcs (5% or 2 ps against ngspice) | 20 of 20 items pass on DFFHQNx1 and DFFHQNx3, the largest error 1.6 ps (0.4%, DFFHQNx1 rise slew at 80 ps and 46.08 fF) and the largest share 1.4% (DFFHQNx1 fall slew between grid points) |
| signoff reference, median error against the kit's tables (at most 10%) | 3.99% over 364 entries, DFFHQNx3 furthest at 4.02% |
| signoff logic | 4 of 4 items pass |
| signoff spec `overshoot_peak` (at most 3% of VDD) | 0.378% of VDD over the six stages and both edges, and fault `no_cgd_zero` is caught at 32.42% |
| signoff pin capacitance (within a factor of 1.35 of its own charge figure) | D 0.5119 fF against 0.469 to 0.513 fF, CLK 0.4003 fF against 0.469 fF (DFFHQNx1) |
| pin capacitance against a constant-current drive of the same pin | within 2.0% on both pins and edges (`tests/test_pin_cap.py`) |
| a grid point (5 ps, 0.72 fF) against its own waveform, read with numpy | within 0.1 ps on delay and slew (`tests/test_grid_point.py`) |

The kit's `.sp` carries the extraction's R and C (the `PM_` subcircuits), so the locked limits
hold the reference median to the extracted bound of 10%. signoff names the item `tt/plain`
because we give it no other netlist.

Our CLK figure lies 15% under signoff's. Integrated over the ramp and 100 ps after it, as the
libraries of run `20261219T215321Z-a365bcb9` were, the charge deck gave 0.4698 fF, inside
signoff's range, so the gap is the
charge drawn after the pin has reached its rail. That charge is left out by design (see Method),
and the gap lies within the factor that signoff allows.

Setup and hold are not characterised yet, and signoff notes them as left out.

### Output-stage buffer

Figures of run `20261220T015009Z-52f35cf8` (`tocsin run`), from `reports/paper-tables.tt.md`.
Runs `20261220T005826Z-264846e4` and `20261220T043835Z-f292c1b2` gave the same figures. They are
reported against the paper's method and are not judged by signoff.

| figure | value |
|---|---|
| simulated Rbuffer, 3 fins to 12 fins | 36.03 kohm to 8.80 kohm |
| (4) to (7) against simulation (Table IV) | RNMOS +17.1% to +20.8%, RPMOS −23.6% to −25.0%, Rbuffer −7.5% to −10.1% |
| ln 2·Rout·(CL + Cout) against the step delay into 2.88 fF (bound 10%) | +357% to +573%, every cell and edge |
| Cin by (9) against the gate charge (bound 30%) | −97.3% to −99.0%, every cell and edge |

The window of (4) and (5) starts just above threshold, where |Vds/Id| is largest, and ends when
the input does. With that window the 3-fin stage averages 30.3 kohm at 20 ps and 2.88 fF, against
843 kohm when the average starts at ε (finding O1), but the step delays of the same stage imply
5.0 kohm falling and 6.0 kohm rising. Rbuffer is therefore a ramp average 5.5 to 7.2 times the
resistance the delays imply, and (8) gives a Cout that many times too small. (9) then subtracts
2 Cout from a chain delay that is about twice tpd-self (1.70 ps against 0.81 ps for the falling
output of DFFHQNx1), so Cin comes out near zero. Both misses stand in `signoff/pending` under
`release:rout` and `release:cout_cin`.

### Overshoot

Figures of run `20261220T204951Z-ab70f0d9-669df49a` (`tocsin run`), from
`reports/paper-tables.tt.md`, which lists every held-out error with its run. Spec row
`overshoot_peak` of signoff judges the derived form on every stage and edge whose verdict passes,
through bench `buffer` (84 transients).

| figure | value |
|---|---|
| Cgd, intercept against the `.ac` mean, every stage and drain level | within 0.05% (0.1141 fF against 0.1141 fF on 3/3 fins) |
| simulated peak at 0.72 fF and 46.08 fF, 3/3 fins | 13.9% to 14.0% and 0.24% of VDD |
| simulated peak at 0.72 fF, 6/6, 9/9 and 12/12 fins | 25.4% to 25.5%, 35.0% to 35.2% and 42.8% to 43.3% of VDD |
| fitted Cx, 3/3, 6/6, 9/9 and 12/12 fins (falling and rising output) | +0.0001 and −0.0060, −0.0372 and −0.0440, −0.0737 and −0.0812, −0.1080 and −0.1172 fF |
| R from the holding tables, 3/3 fins, falling and rising output | 4.91 kohm and 5.83 kohm, where the step delays into 2.88 fF imply 5.0 and 6.0 kohm |
| worst held-out peak error of the derived form, every stage and edge | −0.38% of VDD (DFFHQNx3 falling output at 0.72 fF), 0.21% to 0.38% by stage |
| the same for bench `buffer` under signoff | 0.378% of VDD |
| worst held-out peak error of (19) as printed, 3/3 fins (DFFHQNx1, ICGx1) | −2.75% of VDD at 0.72 fF |
| the same, 6/6 (DHLx2, SDFHx2), 9/9 (DFFHQNx3) and 12/12 (DFFLQx4) | −7.13%, −11.37% and −15.03% of VDD at 0.72 fF |
| held-out time error of (20), derived form and (19) as printed | 0.000 ps (the simulated peak sits at the end of the edge), +0.35 ps to +0.48 ps |

The 0.1 ps edge couples the input through Cgd before either device conducts, so the simulated
peak sits at the end of the edge and follows the charge shared between Cgd and the load. The
stage's other output capacitance is small beside Cgd, and on 3/3 fins VDD·Cgd/(Cgd + CL) is
13.7% at 0.72 fF against the simulated 13.9%. As printed, (19) reaches such a peak only through
the Cout above the line of k, and no single fitted Cout follows the peak from the training loads
to 0.72 fF once Cgd is large. Its worst miss on every stage is at 0.72 fF, below the training
list, where it comes out low, and on 9/9 and 12/12 fins it also misses between 2.88 fF and 11.52 fF by
+3.5% to +5.2% of VDD. These misses stand in `signoff/pending` under `release:waveform`.

The derived form takes the charge sharing as it is, so its only fitted figure, Cx, stays small
beside Cgd and CL. Cx comes out negative on every stage but the 3/3-fin falling output, so the
fast edge couples a little more than the Cgd of the ramps (13.9% simulated against 13.7% from
Cgd alone at 0.72 fF on 3/3 fins).

### Quiet-victim crosstalk

Figures of run `20261220T064017Z-ae8ffe1a-c4834c9b` (`tocsin run`), from `reports/xtalk.tt.md`,
and of bench `xtalk` under `signoff run signoff/tocsin.toml`, which judges DFFHQNx1 on the
held-out list with spec rows `glitch_peak` (at most 3% of VDD) and `glitch_width` (at most 1, the
width error over max(5%, 2 ps) of the simulated width).

| figure | value |
|---|---|
| `cout_hold` of DFFHQNx1, held low and high | 0.295 fF and 0.302 fF (0.111 fF for the bare stage) |
| bench `xtalk`, DFFHQNx1, 10 held-out points held low and high (20 transients) | worst peak error −0.49% of VDD, worst width ratio 0.24 |
| fault `pmos_ron_low` (the PMOS table holds a victim held low) | caught by `glitch_peak` at 4.14% of VDD |
| held-out worst peak error of the table model, six cells | −0.17% to −0.61% of VDD |
| the same with the simulated RON as a linear holding resistor | 1.30% to 3.15% of VDD in size |
| largest held-out glitch, DFFHQNx1 | 43.0% of VDD (held high, 20 um of M2 at share 0.75, 10 ps) |

The linear RON misses most where the glitch is largest, because the holding device leaves its
linear region there. Its worst error, −3.15% of VDD on ICGx1 held low, would fail the gate, where
the table model's worst on any cell is −0.61% of VDD.

### Switching-victim crosstalk

Figures of run `20261220T151633Z-ce694ac2-d048afb4` (`tocsin run`), from `reports/xtalk.tt.md`,
and of bench `xtalk` under `signoff run signoff/tocsin.toml`, every one for a straight 20 ps
clock ramp (10%–90%) at the cell's clock pin. The bench judges DFFHQNx1 with spec rows
`xtalk_delay` (the quiet far-end delay error over max(5%, 2 ps), at most 1), `xtalk_delta` (the
push-out and speed-up error over max(5%, 2 ps) of the simulated change, at most 1),
`pushout_sign` and `speedup_sign` (the least predicted push-out and speed-up, each positive when
its sign is right). A ratio of 1 is the bound.

| figure | value |
|---|---|
| fitted stage input of DFFHQNx1, rising and falling output | 25.5 kohm and 35.7 kohm, training root mean square error 0.26 ps and 0.58 ps |
| fitted stage input of DFFHQNx3, rising and falling output | 17.3 kohm and 24.6 kohm, 0.50 ps and 0.60 ps |
| DFFHQNx1 rising output, held-out list, quiet delay, push-out and speed-up ratios | 0.11, 0.43 and 0.65, least push-out +8.61 ps and speed-up +7.40 ps |
| DFFHQNx1 falling output, the same | 0.18, 0.32 and 1.22 |
| DFFHQNx3 rising and falling output, the same | 0.26, 0.59, 1.38 and 0.25, 0.62, 2.39 |
| fitted stage input of DFFLQx4 and DHLx2, rising and falling output | 2.14 and 2.94 kohm, 8.09 and 10.0 kohm |
| DFFLQx4 rising and falling output, held-out quiet delay, push-out and speed-up ratios | 0.13, 0.44, 0.43 and 0.12, 0.37, 0.52 |
| DHLx2 rising and falling output, the same | 0.18, 0.49, 0.31 and 0.26, 0.42, 0.45 |
| the linear macromodel of (17) to (19) on the same stage input, DFFHQNx1 held-out | quiet delay ratios 8.76 and 8.52, push-out up to 124 and 68 (rising, falling) |
| bench `xtalk`, DFFHQNx1 rising output (the edge whose verdict passes), quiet delay on 10 held-out points, push-out and speed-up on 3 (183 cell transients with the glitch, 162 predicted networks) | `xtalk_delay` 0.110, `xtalk_delta` 0.653, least push-out 39.41 ps and speed-up 36.79 ps |
| fault `aggressor_swapped` (the aggressor reversed in the prediction alone) | caught by `xtalk_delta` at 20.0, the predicted push-out 0.000001 ps and speed-up −0.0013 ps |
| second simulation, `decks/xtalk_switch_network.sp` against scipy, DFFHQNx1 rc M2 70 um push-out | far end within 0.006 ps rising and 0.004 ps falling (`tests/test_xtalk_switch_network.py`) |

Every miss is a speed-up on a strongly coupled route (share 0.6 or 0.75) behind a 200 ohm
driver, four of the five on 20 um with a 10 ps aggressor, which switches as the stage's input
starts to move. There the transistor-level input first dips
with the clock's feedthrough and then rises at about 22 mV/ps, where the fitted straight ramp
behind its resistance starts earlier and rises more slowly, so the kick lands on a different
part of the stage's switching. A ramp through the 10% and 50% crossings of the input, and a
ground capacitance at the input node less twice Cgd, were both tried in workspace runs and
missed by more. The misses stand in `signoff/pending` under `release:victim_rc` and
`release:victim_pi`. Each missed switching model edge carries a failed verdict in its model
file, so bench `xtalk` judges DFFHQNx1's rising output alone and `tocsin xtalk` refuses rows on
DFFHQNx1's falling output and on both edges of DFFHQNx3, naming the ratio.

The linear macromodel misses by far more, because a constant Rout cannot follow a saturated
device (finding R3). On 200 um of M2 at share 0.6 its push-out still moved DFFHQNx1's far end
by +687 ps rising and +641 ps falling 20 offsets past the list, and DHLx2's by +495 ps rising, so
that point has no linear figures there. A predicted search whose kept offset is an end of its sweep keeps it as a value, so
that a prediction whose change never peaks is compared, where the reference's search fails.

The bench figures are from `signoff run signoff/tocsin.toml` in the workspace, with the model
files of run `20261220T204951Z-ab70f0d9-669df49a`, whose stage inputs and table-model figures
are those of run `20261220T151633Z-ce694ac2-d048afb4`. Until that run the bench also judged the
quiet delay of the falling output, and read `xtalk_delay` 0.178 on the clean clone of 33ed834.
The linear macromodel's figures moved by up to 4% with the refit of (19) as printed, whose time
now counts from the end of the input edge. DFFLQx4 and DHLx2 pass every bound on the held-out
list, and neither is benched.

### Sizing laws and holding resistance

Figures of the buffer models of run `20261220T015009Z-52f35cf8` and of `models/tt/sizing.json`
from run `20261220T015553Z-66eaf778` (both `tocsin run`), from `reports/paper-tables.tt.md`. Run
`20261220T044926Z-b34fb27b` rewrote `sizing.json` with the same figures to four digits, one
error of (12) at 0.00143449 where other runs of the same decks gave 0.0014345. The fit of (12)
to (14) stopped where its cost no longer fell measurably, which moved that error by up to
5e-9 with the order of the inverters or one Rout changed by one ulp. Each law's a is now taken
where the cost's slope in a changes sign, to 1e-15, over the inverters sorted by k, and run
`20261221T021252Z-5a980017-7f4f7ed3` wrote `sizing.json` so: (12) at k = 8 reads 0.0014345, and
two errors moved in their sixth digit (0.240516 to 0.240515 at k = 13 for (12), 0.000507268 to
0.000507266 at k = 2 for (14)). They are reported against the paper's method and are not
judged by signoff.

| figure | value |
|---|---|
| k·Rbuffer of the kit's inverters | 35.95 kohm (INVx3) to 52.41 kohm (INVx13) |
| (10), average and largest error over the 11 inverters | 7.30%, 27.3% at k = 13 |
| (12), a = 0.109 | 7.11%, 24.1% at k = 13 |
| (13), a = 0.075 | 7.30%, 25.7% at k = 13 |
| (14), a = 0.0241 | 4.57%, 10.5% at k = 13 |
| the laws at the six output stages (k = 1 to 4) | (14) −2.6% to +7.2%, (10) +5.8% to +8.3%, (12) +2.7% to +10.5%, (13) +4.5% to +9.9% |
| RON_N against (15), 3 fins | 1.938 kohm against 1.986 kohm, +2.5% on every stage |
| RON_P against (16), 3 fins | 2.660 kohm against 2.853 kohm, +7.2% on every stage |
| Vds/Id of the 3-fin NMOS at 5% and 20% of VDD | 1.988 kohm and 2.328 kohm |

k·Rbuffer stays within 3.9% of 36 kohm from INVxp33 to INVx6 and rises to 52.4 kohm at INVx13,
so every law misses most at k = 13 and (14), which alone grows with k, fits best. Most of the
rise is in the 20 ps ramps. The RPMOS of INVx13 averages 11.0 kohm there against 4.6 kohm at
40 ps, where INVx1 moves from 58.8 to 46.6 kohm. We have not traced the cause. The bare stage of
DFFHQNx1 (36.03 kohm) and the extracted INVx1 (36.39 kohm), both 3/3 fins, agree within 1%.

RON is a small-signal figure. A 20% glitch sees the 3-fin NMOS at 2.33 kohm, 20% above RON, which
is why the crosstalk predictor will hold the victim with the holding table (finding O3).

### Kit comparison

`reports/kit-compare.tt.md` is written by `python -m tocsin.cell.kit_compare build/signoff/tocsin lib/tt
reports/kit-compare.tt.md` after a signoff run, for the libraries of run
`20261220T054527Z-99b8b357-735acd92`. Every one of the 196 entries of DFFHQNx1 lies above the
kit's, and the largest errors (+11.0% on `cell_fall`) stand at 320 ps and the smallest load.

The same report runs DFFHQNx1 at 0.72 fF with CLK driven by a kit inverter whose output slew at
the pin equals each index slew. With the inverter, the delay error at 320 ps falls from +11.0% to
+4.9%, and from 5 ps to 320 ps the mean delay error moves by −1.9 points where the straight ramp
moves it by +5.6 points (run `20261220T054719Z-99b8b357-2e6ecb6c`). The slew term therefore comes largely from the shape of the input edge,
and the kit's header names a pre-driver waveform. The Liberty keeps the straight ramp, because
signoff simulates each arc with a straight ramp unless the library gives a driver waveform, and
the median stays within its bound.

### Listed misses

These checks miss their bound. Each stays in as a listed miss, and its test holds the miss to its
measured size.

| check | case | bound | error |
|---|---|---|---|
| pin capacitance, charge through 20 kohm over the whole 300 ps phase, against the charge figure (`tests/test_pin_cap.py`) | D rise, D fall (latch open), CLK rise, CLK fall | 5% | +6.9%, +9.3%, +17.3%, +20.6% |
| ln 2·Rout·(CL + Cout) against the step delay into 2.88 fF (`tests/test_buffer.py`) | six cells, both edges | 10% | +357% to +573% |
| Cin by (9) against the gate charge (`tests/test_buffer.py`) | six cells, both edges | 30% | −97.3% to −99.0% |

For pin capacitance, the resistor's charge also counts the Miller charge drawn after the pin has reached its rail,
while the clock inverter and the master's input stage are still switching. The charge deck's
window ends with the ramp.

## Crosstalk on your own routes

`tocsin xtalk PAIRS.csv --out PREDICTED.csv` predicts the glitch for each victim and aggressor
pair of a CSV file, from the committed model files, and with `--reference` simulates each pair on
the kit's cell beside it. A value outside the lists' span of length or share, an unknown column,
cell, corner, form or layer, or a missing value ends the command with one line naming the row and
the column.

| column | holds |
|---|---|
| `cell` | a cell name, such as DFFHQNx1_ASAP7_75t_R |
| `corner` | a built corner (`tt`) |
| `form` | `pi` or `rc` |
| `layer` | `M2` or `M3` |
| `length_um` | line length, 20 to 200 |
| `share` | part of the capacitance that couples, 0.2 to 0.75 |
| `slew_ps` | the aggressor's ramp, 0 to 100% |
| `driver_ohm` | the aggressor's driver resistance |
| `held` | `low` or `high`, the victim's level |

The output repeats the columns and adds `predicted_peak_pct_vdd` and `predicted_width_ps`, and
with `--reference` the simulated peak and width and the two errors. With the model files of run
`20261220T064017Z-ae8ffe1a-c4834c9b`, `tocsin xtalk tests/cases/pairs.csv --out predicted.csv
--reference` gave this for the first row (rc M2, 70 um, share 0.4, 30 ps, 600 ohm, held low).

| predicted peak | predicted width | simulated peak | simulated width |
|---|---|---|---|
| 20.63% of VDD | 77.75 ps | 20.74% of VDD | 78.59 ps |

A row can instead ask for the delay of a switching victim. It leaves `held` empty and gives
`edge`, the cell output's edge, and `aggressor`, the aggressor's move. A file may mix both kinds
of row, and a file of glitch rows needs neither column. A row that fills `held` together with
`edge` or `aggressor`, or gives only one of the two, is refused with a line naming the row and
the column. Switching rows take the cells in `SWITCHING` of `tocsin/xtalk/delay.py` (DFFHQNx1
DFFHQNx3, DFFLQx4 and DHLx2), whose model file holds the `switching` entry that `tocsin run`
writes. A glitch row on a held level, or a switching row on an output edge, whose verdict in the
model file misses is refused before anything runs. Every such row is named in one message with
the model edge and its worst held-out ratio, for example DFFHQNx1's falling switching model at
ratio 1.22.

| column | holds |
|---|---|
| `edge` | `rise` or `fall`, the cell output's edge |
| `aggressor` | `quiet`, `against` (push-out) or `with` (speed-up) |

For a switching row the output adds `predicted_delay_ps`, the far end's last 50% crossing from
CLK 50% with a quiet aggressor. It holds for a straight 20 ps ramp (10%–90%) at the clock pin,
the clock edge of the reference decks. The model has no clock input, and with 80 ps and 160 ps
clock edges the predicted delay misses max(5%, 2 ps). For `against` and `with` it also adds
`predicted_change_ps` and `predicted_offset_ps`, the kept arrival less the quiet one and the
kept aggressor's 50% time from the quiet arrival, searched as in the reference. With
`--reference` the cell is simulated with the same searches, and the output adds
`reference_delay_ps`, `reference_change_ps`, `reference_offset_ps`, `delay_error_ps` and
`change_error_ps` (prediction less reference). A column that does not apply to a row's kind is
left empty, and a file of glitch rows gets the same columns as before.

## Benchmark

`tocsin run` on every built cell at tt (the Liberty of DFFHQNx1, the timing decks of DFFHQNx1
and DFFHQNx3, the buffer models of all six cells and the sizing model), with a fresh build folder:

| run | workers | decks | transients | ngspice CPU | wall | ngspice processes |
|---|---|---|---|---|---|---|
| `20261220T070646Z-25140d01-8f9c915d`, empty cache, with the quiet-victim decks | 8 | 97 | 884 | 865.5 s | 5 min 17 s | 98 |
| `20261220T054527Z-99b8b357-735acd92`, empty cache, before the quiet-victim decks | 8 | 67 | 704 | 116.7 s | 22 s | 68 |
| `20261220T052046Z-6dbaefbd-74333762`, empty cache, before the decks started from the operating point | 8 | 67 | 702 | 281.0 s | 50 s | 68 |
| `20261220T052201Z-71da1f6a-b03ec8ef`, warm cache | 8 | 0 | 0 | 0 s | 4.5 s | 0 |

The switching victim adds a third part. Run `20261220T132714Z-9e45f15a-1eda8169` simulated
its decks for DFFHQNx1 and DFFHQNx3 on both lists, 128 offset searches side by side, and then
stopped in the fit, where one resistance of its grid could not predict a training case (such a
resistance is now left out of the fit); it took 19 min 38 s and 92 min of CPU on 8 cores. With every
deck in the cache, run `20261220T141347Z-76cbdb4d-fb830167` took 5 min 51 s and run
`20261220T143617Z-320b3d7f-599ecfaf` 6 min 50 s while pytest shared the cores, all of it the fit
and the predictions of both lists with the linear macromodel beside them.

Run `20261220T144803Z-0f14079d-c9091bfe`, on 6 cores, added the switching decks of DFFLQx4 and
DHLx2: 755 decks and 2857 transients in 4034.5 s of ngspice CPU, 21 min 42 s in all. Its fit of
DFFLQx4 stopped at the grid's lower end, 5 kohm, so the grid now starts at 1.25 kohm, and run
`20261220T151633Z-ce694ac2-d048afb4`, with every deck in the cache, took 12 min 14 s on the
same 6 cores for the fits and predictions of the four cells.

The decks run in two batches for each corner. The window decks lead the first, with the pin
capacitance, buffer, Cgd, step and inverter decks behind them, and the clock-to-Q rows, whose
phases the window decks size, make up the second. Each progress bar names the corner and the
cells, and shows the last deck finished.

The quiet-victim decks are the 30 added to the 67 of the earlier run: a `cout_hold` deck and a
glitch deck for each route form at each level the cell can hold. Those of SDFHx2 and ICGx1 take
most of the added CPU, because ngspice's step shrinks on them. In the same run SDFHx2's `rc`
glitch deck held low took 255 s, its `cout_hold` deck 145 s and ICGx1's `rc` glitch deck 113 s,
where the other cells take 1 s to 9 s a deck.

The 67 decks are the two device sweeps, for each flop the window deck (two transients), seven grid
rows and the pin capacitance deck, for each of the six cells the four buffer decks (ramp, tpd-self, chain and the
DC holding sweeps), the Cgd deck (4 transients and 42 `.ac` points) and the step deck (26
transients), and one ramp deck for each of the eleven inverters. On a warm cache the
ngspice release is read from the cache by the digest of the binary, so no ngspice process starts.
A run whose values are unchanged leaves every file as it was. The earlier cold run
`20261220T010916Z-c72fd7fd`, without the holding and inverter decks, took 789.3 s of ngspice CPU
for 38 decks, so the CPU time of a run depends on the load on the machine as well as on its decks.

### Clock-to-Q decks

`python -m tocsin.cell.cost --before DIR --jobs 2` runs three sets of DFFHQNx1's clock-to-Q decks at tt
in one pool with a cache of its own, so every deck runs on the same cores at the same time: the
row decks of an earlier commit (DIR holds the decks its `tocsin run` rendered), today's row decks,
and one deck per point cut from today's rows, with the load and phase set by `.param` and no
`reset`. Run `20261220T053529Z-e361ff74-407f893d` under `taskset -c 0,1`, with the rows of commit
c5d2f33 as the earlier set, gave these figures.

| set | decks | transients | ngspice CPU | a transient |
|---|---|---|---|---|
| rows of c5d2f33 (`uic`, an initialising edge, 1.42 ns phases from the grid's slowest point) | 7 | 49 | 144.3 s | 2.944 s |
| rows from the operating point, a phase for each load | 7 | 49 | 37.1 s | 0.758 s |
| one process per point | 49 | 49 | 37.2 s | 0.759 s |

A new row takes 0.758 s of CPU a transient, 3.9 times less than a row of c5d2f33 and under the
1.2 s that the plan budgets. The rows take 0.998 times the CPU of one process per point, and give
the same 343 values exactly. The rebuilt DFFHQNx1 Liberty (run
`20261220T054527Z-99b8b357-735acd92`) moved by at most 0.087 ps (cell_rise at 5 ps and 2.88 fF, −0.14%), and its pin capacitances did not move. The
first edge now starts from the operating point rather than after a full clock cycle, which moves
cell_rise most. DFFHQNx3's tables from the same run, which are not written, moved by at
most 0.112 ps (cell_rise at 5 ps and 11.52 fF, −0.13%) against its last Liberty, from commit
444d0dd.

### Other decks

The inverter decks alone, run `20261220T020151Z-8f5f3c53` (`tocsin run` with every other deck in
the cache), ran 11 decks and 264 transients in 24.2 s of ngspice CPU. Each has the 24 transients
of an output stage's ramp deck. The buffer step of run `20261220T005826Z-264846e4` (3 workers)
ran 18 decks and 156 transients in 26.7 s.

## CI

`.ci/run` installs what it uses and runs `make test`. It then builds the CI sample with
`tocsin run --sample` into `build/sample/`: DFFHQNx1 at tt, its device fit, sizing model and
buffer model, the switching victim's fit from the training lists alone, and its Liberty on the
first, middle and last index of each axis. The device fit, the buffer model and the sizing model
are compared with the committed ones within 1%, all but the held-out verdicts, which the sample
does not build. `signoff run` then judges every configuration in `signoff/`. The `[[rebuilt]]`
entry holds `lib/sample/tt/DFFHQNx1_ASAP7_75t_R.lib`, which a full run writes from the same
decks, to the sample's, and `tests/test_sample.py` holds each committed sample library to the
full library at the shared indices. The held-out lists are the benches' alone. signoff's spec
check runs bench `buffer` (84 transients, the six stages at the held-out loads) and bench `xtalk`
(183 transients and 162 predicted networks), and its faults check runs each again on a copy with
a patch applied: `tests/faults/no_cgd_zero.patch` must fail `overshoot_peak`,
`tests/faults/pmos_ron_low.patch` must fail `glitch_peak`, and
`tests/faults/aggressor_swapped.patch` must fail `xtalk_delta`. OpenSTA then reads every Liberty
with no warning, Yosys maps the shift register with each library, and Icarus compiles each model.
Each part prints its time.

`make test` starts one pytest-xdist worker for each core that `nproc` counts, so it follows
`taskset`, and hands out tests with `--dist loadgroup`. We keep the suite safe to split in these
ways:

- Tests that read the same decks, those of one module fixture or of a planted-fault run that
  repeats them, carry one `xdist_group` mark, so one worker simulates the decks once.
- Fixtures and tests that need values, not a fresh run, take the session's `deck_cache`. It is
  one folder under pytest's base temporary folder, shared by the workers and, through
  `TOCSIN_TEST_CACHE`, by the test runs that a planted fault starts in a copy of the package.
  A test of the runner, the cache or an interrupt keeps its own build folder and cache.
- A fixture runs at most `spice_share` ngspice jobs, the worker's share of the cores.
- A test that counts ngspice processes counts only those working under its own build folder.

Under `taskset -c 6,7` with an empty HOME, three runs of `make test` (2061 tests, two workers)
took 228 s, 282 s and 248 s while other work loaded the remaining cores. The suite before the
split, run one test at a time on the same two cores, took 608 s and 488 s.

The budget is 60 minutes on two cores for both configurations, of which the tests may take
5 minutes and the tt part (the sample, its compares and `signoff run signoff/tocsin.toml`) 15.
On a clean clone of commit 956fb42 with an empty HOME, `taskset -c 0,1 bash .ci/run` was green
in 1117 s (18 min 37 s), while a `tocsin run` of DFFHQNx1 loaded four other cores for part of it.
Its parts:

| part | time |
|---|---|
| `make test`: the virtual environment, then 2165 tests in 288 s | 363 s |
| the tt sample (run `20261221T030431Z-5a980017-d31d91b4`, 176 decks, 877 transients, 738.0 s of ngspice CPU) | 488 s |
| its three compares | 5 s |
| `signoff run signoff/tocsin.toml` (spec 199 s and faults 55 s, partly side by side) | 255 s |
| the view checks (five libraries, two models) | 5 s |
| the tt part | 748 s (12 min 28 s) |

The sample runs the training lists alone. The last sample of both lists ran 1914 transients in
2409.4 s of ngspice CPU and took about 28 minutes, and the whole CI took 44 min 26 s on a clean
clone of 39a99af. About 40 minutes of the 60 are left for the 0.50 V configuration, the four
more cells in signoff and the constraints. In a clone outside this
workspace signoff finds no lock to compare and reports its lock check as not applicable.

The 0.50 V configuration is not written yet. With no Liberty at that corner, signoff stops its
logic, arcs and reference checks with "no [[corner]] has a lib", and those accuracy checks may not
stand on the pending list. Its rows stay in `signoff/pending` until the corner is built.

## Not built yet

Everything not yet built or not yet met stands in `signoff/pending`, a row each: the Liberty of
DFFLQx4, DHLx2, SDFHx2 and ICGx1, the misses of (19) as printed, the 0.50 V
corner (with its sizing laws, RON, Cgd, the overshoot waveform and the crosstalk gates), setup
and hold, the switching victim on SDFHx2 and ICGx1 (and the quiet victim held
high on SDFHx2 and ICGx1), the speed-up misses of DFFHQNx1's falling output and of DFFHQNx3, the
flop-to-flop design, the reports and the datasheets.
