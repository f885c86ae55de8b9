# daylight-column

daylight-column is one readout column of a low-light scientific CMOS image sensor on IHP SG13G2. An amplifying 4T pixel drives a column line with an rhigh load. A single-slope converter with an auto-zeroed comparator and an up/down counter subtracts the reset conversion from the signal conversion (digital CDS). A switched-capacitor referenced ramp with a 6-bit current trim is calibrated against a 32 mV reference step at start-up. The analog blocks are hand-written SPICE subcircuits on the kit's 3.3 V sg13_hv devices, rhigh, rppd and cap_cmim. The sequencer is synthesisable SystemVerilog on sg13g2_stdcell at 1.2 V, and it goes through the kit's stock OpenROAD flow. A real-number SystemVerilog model of the column runs the same sequencer and takes its parameters from block runs at each corner.

```
          VDDA                                      VDDA
           |                                          |
      column_load (rhigh R_L, 2 pF cmim)         ramp (switched-capacitor reference, 6-bit steered trim,
           |                                          |  2 pF cmim, reset follower to V_AZ or V_START)
PD -TX- SN -+- M_AMP -SEL- COL --------- comparator_core --- comparator_gain --- level_down --- sequencer
         |                 |             (input select, cmim     (static, full     3.3 to 1.2 V   up/down counter
         +------ RST ------+              inputs, PMOS preamp      swing COMP)                    CODE[10:0]
CAL_LO, CAL_HI (32 mV apart) -----------^ with auto-zero)
bias (resistor-defined) feeds the ramp and the comparator, tx_rail sets the transfer-gate high level
sequencer (READ, STEP, SHUTTER) --- level_up (1.2 to 3.3 V, one a line) ---> RST SEL AZ SEL_COL SEL_LO SEL_HI RAMP_RST RAMP_START PH1 PH2 TRIM[5:0]
                                 --- tx_driver (level shift onto the rail, slew-limited fall) ---> TX
```

## Results at typical

Every figure below comes from one run of `.ci/run` on a clean clone, whose `signoff run signoff/column.toml` ran each named bench at the typical corner (tt, 3.3 V, 1.2 V, 27 C). The analog figures come from the schematic, with the comparator core simulated from the extraction of its drawn layout wherever a deck contains it. The logic rows come from Icarus. The figures at the four corners are in the datasheet's characteristics, generated from the same run.

| Row | Limit | Figure | Bench |
|---|---|---|---|
| conversion_gain | at least 100 uV/e- | 179.0 uV/e- | cg |
| function_typ | 50 to 500 LSB | 138 LSB | column |
| dark_level | -32 to 128 LSB | 1 LSB | column |
| noise | at most 3.0 e- rms | 2.19 e- rms | noise (CDS-weighted .noise estimate) |
| noise_analog (stretch) | at most 1.5 e- rms | 2.11 e- rms, not met | noise (CDS-weighted .noise estimate) |
| trim_span_low | at most 0.70 | 0.680 | ramp |
| trim_span_high | at least 1.30 | 1.310 | ramp |
| trim_cover_low | at most 1.0 | 0.682 | ramp |
| trim_cover_high | at least 1.0 | 1.314 | ramp |
| trim_monotonic | at least 0.1 % over 8 mismatch samples | 0.667 % (worst of 8 samples) | ramp |
| supply_ripple | at most 20 e- | 6.4 e- (4.9 to 11.0 e- over the four corners) | psrr |
| power | at most 400 uW | 315.8 uW (VDDA 188.8 uW, VDDD 127.0 uW, of which the logic 126.6 uW) | power |
| pixel_loop | at least 60 deg | 96.3 deg | pixel_loop |
| comparator_loop | at least 60 deg | 96.0 deg | comparator_loop |
| ramp_loop | at least 60 deg | 87.8 deg | ramp_loop |
| startup | 0.5 to 2.0 | 1.018 | startup (whole column with its sequencer) |
| logic_bench | 0 failures | 0 | logic (Icarus) |
| search_time | at most 12 us | 11.887 us (worst case the sequencer allows) | logic (Icarus) |
| reset_unknowns | 0 | 0 | logic (Icarus) |
| held_level_tracking (own row) | -0.1 to 0.1 | -0.021 | supply_gains |
| tx_fall (own row) | at least 50 ns | 84.0 ns (62.8 ns at fast) | column |
| first_read_pixel (own row) | -2 to 2 counts | 0.38 counts (-0.44 to 0.39 over the four corners) | first_read |
| full_well_transfer (own row) | at most 1 e- | 0 e- | full_well |
| comparator_offset (own row) | -8 to 8 counts over 8 mismatch samples | -6.85 to -0.71 counts over 8 samples | comparator |
| reset_trip (own row) | at least 32 counts over 8 mismatch samples | 35.5 counts (worst of 8 samples) | reset_trip |
| dark_shift (own row) | -8 to 32 mV over 8 mismatch samples | -0.379 to -0.295 mV over 8 samples | cg |
| calibration | 125.44 to 130.56 counts | 128 counts at the searched code 32 | model (whole-column step read) |
| untrimmed_error (stretch) | -30 to 30 % | -0.383 % | model (ramp and comparator block runs) |
| inl | at most 2 LSB | 0.523 LSB | model (on the model) |
| agreement | -3 to 3 LSB | -1 LSB (model 138, transistors 139) | model (model against whole column) |
| route_violations | 0 | 0 | flow (OpenROAD) |
| setup_slow | at least 0 ns | 3.190 ns | flow (OpenSTA, slow_1p08V_125C, 5 % derate) |
| hold_slow | at least 0 ns | 0.177 ns | flow (OpenSTA, slow_1p08V_125C, 5 % derate) |
| setup_fast | at least 0 ns | 4.840 ns | flow (OpenSTA, fast_1p32V_m40C, 5 % derate) |
| hold_fast | at least 0 ns | 0.075 ns | flow (OpenSTA, fast_1p32V_m40C, 5 % derate) |

In the same run the comparator core passed DRC and LVS with a preamp time constant of at most 41.9 ns at every corner on its extracted layout with the gain stage's input wires as its load (signoff/comparator_core.toml, 2370.7 um2), and every row of the crossings configuration was met. That configuration holds only the rows that failed at a crossing of the specification's ranges and were mended, at those crossings. The full sweep is in doc/crossings.rst. Every row of the specification is met at the four corners, supply_ripple, the model's rows and the flow's rows included. What remains open is listed with its reason in `signoff/pending`, which the sign-off run prints.

The whole-column codes are converged to within one count. The column deck at its own tolerance (reltol 2e-3 with chgtol 1e-18) and at reltol 1e-4 with chgtol 1e-18 gave codes within one count of each other at the four corners (doc/convergence.rst, `make convergence` on the design of the clean-clone run, with the stock ngspice). The supply-ripple deck with no ripple gives 3.2, 1.4, 2.1 and 2.7 e- at typical, slow, fast and slow_cold (`make ripple-zero` on the commit of the clean-clone run), against 6.4, 11.0, 6.4 and 4.9 e- with the ripple.

## Tools

The project needs the tools of the `chip` machine image: ngspice 45 with XSPICE and the Icarus co-simulation shim, Icarus Verilog 13, Yosys with read_slang, Magic 8.3 with the kit's magicrc, Tcl 8.6, Python 3 with the klayout module (`$PYTHON_EXE`), GNU make, OpenROAD-flow-scripts under `$FLOW_HOME` with its ihp-sg13g2 platform, OpenROAD and Yosys, and the IHP SG13G2 kit under `$PDK_ROOT`. The plot scripts of doc/plots need Python 3 with matplotlib, which `make plots` alone uses (`PLOT_PYTHON`). It also needs `signoff`, the project's sign-off command, which is installed on that machine. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Use

`make test` builds the logic for the co-simulation, the gate netlists and the comparator core's layout from source, runs the tests of the noise and power measurements, and then runs `signoff run` on each configuration in signoff/: comparator_core (the drawn core, kind analog), crossings (the rows that failed at a crossing of the specification's ranges and were mended, at those crossings, beside the column) and column (every row of the specification). CI runs `.ci/run`, which installs the Debian packages it needs and calls `make test` with an empty HOME.

| Target | Result |
|---|---|
| `make logic` | build/logic/column_logic.vvp, the sequencer for ngspice's d_cosim |
| `make synth` | build/synth/, gate netlists of the sequencer and the counter, and both in SPICE |
| `make layout` | build/layout/comparator_core.gds, the comparator core from layout/comparator_core.tcl |
| `make layout-picture` | doc/comparator_core_layout.png |
| `make crossings` | `signoff run crossings/sweep.toml`, every short bench at the four crossings, then doc/crossings.rst from its values |
| `make test-logic` | the sequencer's self-checking Icarus bench |
| `make test-gates` | the same bench on the gate netlist, zero delay |
| `make flow` | build/flow/, the sequencer through the kit's stock OpenROAD flow, with its slack at each corner and its power |
| `make test-measure` | the tests of the CDS noise measurement, of the power command and of the flow's report reader |
| `make test-model` | the tests of the model's INL fit and of its parameter file reader |
| `make test` | all of the above but the picture and the gate bench, then the sign-off runs |
| `make full-search` | the six-trial search on transistors at typical beside the model bench, recorded in runs/full_search_typ.txt (not in CI) |
| `make convergence` | the column deck at the four corners at its own tolerance and at reltol 1e-4 with chgtol 1e-18, then doc/convergence.rst from their logs |
| `make ripple-zero` | the supply-ripple deck at the four corners with no ripple |
| `make plot-runs` | the model bench at the four corners and the supply-ripple and noise decks at typical, in build/plots (not in CI) |
| `make plots` | the datasheet's plots from the runs of `make plot-runs` and from runs/full_search_typ.txt, with `PLOT_PYTHON` set to a Python that has matplotlib |

## Run times

In the clean-clone run of `.ci/run` on 8 cores, with the stock ngspice, the whole of CI took 44.5 minutes of wall time and 267 CPU minutes (user and system time of all its processes, from the shell's `times`). The column configuration's specification rows took 1843 s and its four faults 721 s, and the drawn core's and the crossings' configurations ran beside them. Of the faults, the trim-cell fault set the time, with the model bench's block runs and Icarus run taking 2.1 minutes and its whole-column deck 9.3 to 9.9 minutes at each corner.

The column configuration runs with twice the machine's cores (`COLUMN_CORES` in the Makefile), because signoff gives each of the four faults a quarter of the cores it is given. With eight, the trim-cell fault read two corners at a time while the other faults had ended, and the first clean-clone run with the model took 68.9 minutes and 327 CPU minutes, with 2569 s in the specification rows and 1420 s in the faults. A clean-clone run of the same design with the doubled cores, before the model bench and the full-search record shared one number reader, gave the same figures in 50.6 minutes and 309 CPU minutes, and the next clean-clone run in 47.4 minutes and 285 CPU minutes. In the last clean-clone run the supply-ripple deck took 1624 to 1687 s of analysis time a corner and the column deck 1406 to 1459 s, with sixteen runs sharing the eight cores, against 21 to 23 and 15 to 16.5 minutes in earlier runs with eight.

A deck's time points are the same from run to run, and the load and speed of the machine set the seconds they take. The supply-ripple deck accepted 153214 to 157964 time points a corner and the column deck 107955 to 111328, the same counts as in the earlier clean-clone runs. Of a read's accepted time points about 1800 fall in each microsecond, whatever the phase, and the 10.3 us before the release of RST_N take 1717 a microsecond, because the edges of the ramp's clock set them (design notes, Ramp clock still sets the cost of a read).

The budget is CI within 45 minutes on 8 cores with no deck longer than 20 minutes. The last clean-clone run took 44.5 minutes, 0.5 minutes inside it, against 47.4 and 50.6 minutes in the two before it with the same time points. The supply-ripple and column decks each need more than 20 minutes a corner on this machine, so the budget is not met. Three attempts are recorded. The first circuit's reads were cut to one shutter and the ramp's clock to CLK/32 (design review, D1). The column deck then lost a read, the power deck's sequencer deck was cut to 8 clocks a phase, and the KLU solver, 500 ps bridge edges and the default chgtol were weighed and not kept (design notes, Ramp clock still sets the cost of a read). The model's fault then ran every corner at once, as above. In the 47.4-minute run the specification rows took about 230 of the 285 CPU minutes, which need about 29 minutes on eight cores. The faults start only when those rows have ended, and the trim-cell fault then takes 12 to 12.5 minutes with one whole-column deck a corner, so with the build the floor for the design as it stands is about 44 minutes, too close to the budget to hold it from run to run. Only a cheaper read, with a ramp reference that holds during the conversions or runs from a slower clock, would bring CI within the budget. The pending list says so (ci_budget).

## Notes on the benches

- The whole-column decks run the sequencer in ngspice through d_cosim (Icarus). The pins that drive the level shifters and the pin that takes COMP_LV pass through kit cells at transistor level (sg13g2_buf_2 and sg13g2_buf_1). The clock, the bench-facing inputs and CODE meet the XSPICE bridges directly, because kit cells on them doubled the CPU time of a read and they touch no analog block.
- The bench clock is a 100 MHz sine from 500 Ohm, which the sequencer's input bridge squares at half VDDD, and the whole-column decks cap the time step at 2 ns. A pulse clock's breakpoints set most of the time steps of a read (design notes).
- The whole-column decks skip the operating point (`uic`) and follow the datasheet's start-up rules. They raise the supplies in 100 ns, release DIV_RST_N at 0.2 us and RST_N at 10.3 us with TRIM_WR held (trim code 32, no search), and start with one shutter. Their tolerance is chosen from the convergence table (doc/convergence.rst), which compares their codes with a run at reltol 1e-4 with chgtol 1e-18. The first-read deck checks the shutter and the read after a bright one at reltol 1e-4 and chgtol 1e-18 on the pixel, the comparator core and the transfer gate's rail and driver, with bench controls.
- The RTL's time precision is 100 ps. At 1 ps the co-simulation's shim reported every rejected analog step of a few picoseconds as a time reversal (design notes).
- The startup row runs the whole column with its sequencer from the rise of VDDA, so PH1 and PH2 reach the ramp through their level shifters, and reads the slope of the search's first trial. The full crossings sweep runs a ramp-only startup deck with bench clocks.
- The bench photodiode is a pinned well of 2 fF that is empty at 0.4 V and holds about 4700 e- at 0 V (`benches/photodiode.inc`). A photocurrent puts a packet into the well during the exposure, and TX empties it into the sense node. The full-well deck shows a full well emptied within the transfer phase at every corner.
- Every deck that contains comparator_core simulates the extraction of its drawn layout (C only). The other blocks are schematics with estimated wire loads.
- The logic bench runs the sequencer inside the column model (model/column_model.sv) on parameter sets that tests/cases/model/make_cases.tcl writes, and checks every CODE against the trips of the model's comparator.
- The model bench (model/model_bench.tcl) makes its own block runs, writes the model's parameter file, runs the model's search, its INL sweep and its reads in Icarus, and then runs one whole-column deck at the searched code (datasheet, Column model).
- The flow bench reads the reports of `make flow`, which takes the sequencer with its counter through the kit's stock OpenROAD flow and times the routed block with OpenSTA at slow_1p08V_125C and fast_1p32V_m40C, one Liberty at a time, with a 5 % derate. The flow stops before its own LVS, which fails as installed.

## Documents

- doc/datasheet.rst: ports, operation, the shutter, calibration, the drawn core and the characteristics at the four corners.
- doc/crossings.rst: the short benches at the crossings of the specification's ranges (generated).
- doc/convergence.rst: the whole-column codes at the decks' tolerance against a tight one (generated).
- doc/design_review.rst: the review tables of the plan, of the first circuit and of the corners.
- doc/design_notes.rst: the design failures met, with their causes and fixes.
