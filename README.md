# daylight-column

daylight-column is one readout column of a low-light scientific CMOS image sensor on IHP SG13G2. An amplifying 4T pixel drives a column line with an rhigh load. A single-slope converter with an auto-zeroed comparator and an up/down counter subtracts the reset conversion from the signal conversion (digital CDS). A switched-capacitor referenced ramp with a 6-bit current trim is calibrated against a 32 mV reference step at start-up. The analog blocks are hand-written SPICE subcircuits on the kit's 3.3 V sg13_hv devices, rhigh, rppd and cap_cmim. The sequencer is synthesisable SystemVerilog on sg13g2_stdcell at 1.2 V.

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
sequencer --- level_up (1.2 to 3.3 V, one a line) ---> RST TX SEL AZ SEL_COL SEL_LO SEL_HI RAMP_RST RAMP_START PH1 PH2 TRIM[5:0]
```

## Results at typical

Every figure below comes from the schematic with estimated wire loads (no block is drawn yet), at the typical corner (tt, 3.3 V, 1.2 V, 27 C). All of them were made by one run of `.ci/run` on a clean clone, whose `signoff run signoff/column.toml` ran each named bench. The logic rows come from Icarus, not from the schematic.

| Row | Limit | Figure | Run |
|---|---|---|---|
| conversion_gain | at least 100 uV/e- | 146.6 uV/e- | signoff run, bench cg |
| function_typ | 50 to 500 LSB | 67 LSB | signoff run, bench column |
| dark_level | -32 to 128 LSB | 53 LSB | signoff run, bench column |
| noise | at most 3.0 e- rms | 2.51 e- rms | signoff run, bench noise (CDS-weighted .noise estimate) |
| noise_analog (stretch) | at most 1.5 e- rms | 2.41 e- rms, not met | signoff run, bench noise (CDS-weighted .noise estimate) |
| trim_span_low | at most 0.70 | 0.676 | signoff run, bench ramp |
| trim_span_high | at least 1.30 | 1.313 | signoff run, bench ramp |
| trim_cover_low | at most 1.0 | 0.679 | signoff run, bench ramp |
| trim_cover_high | at least 1.0 | 1.318 | signoff run, bench ramp |
| trim_monotonic | at least 0.1 % over 8 mismatch samples | 0.619 % (worst of 8 samples) | signoff run, bench ramp |
| supply_ripple | at most 20 e- | 240 e-, not met | signoff run, bench psrr |
| power | at most 400 uW | 215.6 uW (VDDA 180.8 uW, VDDD 34.8 uW) | signoff run, bench power |
| pixel_loop | at least 60 deg | 95.9 deg | signoff run, bench pixel_loop |
| comparator_loop | at least 60 deg | 95.4 deg | signoff run, bench comparator_loop |
| ramp_loop | at least 60 deg | 96.7 deg | signoff run, bench ramp_loop |
| startup | 0.5 to 2.0 | 1.002 | signoff run, bench startup |
| logic_bench | 0 failures | 0 | signoff run, bench logic (Icarus) |
| search_time | at most 12 us | 10.15 us | signoff run, bench logic (Icarus) |
| reset_unknowns | 0 | 0 | signoff run, bench logic (Icarus) |

The rows that are not met yet, and the parts of the specification that are not built yet, are listed with their reasons in `signoff/pending`, which the sign-off run prints. The figures at the four corners are in the datasheet and in the run's `build/signoff/column/spec/table.md`. The supply-ripple figure is dominated by the first read of the deck, whose dark level is about 50 counts off the steady one (see the design notes), and at fast the two rippled reads also differ from each other by 137 counts.

## Tools

The project needs the tools of the `chip` machine image: ngspice 45 with XSPICE and the Icarus co-simulation shim, Icarus Verilog 13, Yosys with read_slang, Tcl 8.6, Python 3, GNU make, and the IHP SG13G2 kit under `$PDK_ROOT`. It also needs `signoff`, the project's sign-off command, which is installed on that machine. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Use

`make test` builds the logic for the co-simulation and the counter's gate netlist from source, runs the tests of the noise measurement, and then runs `signoff run signoff/column.toml`. CI runs `.ci/run`, which installs the Debian packages it needs and calls `make test` with an empty HOME.

| Target | Result |
|---|---|
| `make logic` | build/logic/column_logic.vvp, the sequencer for ngspice's d_cosim |
| `make synth` | build/synth/, gate netlists of the sequencer and the counter, and the counter in SPICE |
| `make test-logic` | the sequencer's self-checking Icarus bench |
| `make test-measure` | the tests of the CDS noise measurement |
| `make test` | all of the above, then the sign-off run |

## Run times

In the same CI run, the column deck at typical (33.2 us simulated, two reads of 1568 clocks after 1.5 us of start-up) took 21.5 minutes on one thread, so one whole-column read costs about 10 CPU minutes. The supply-ripple deck (four reads) took about 50 minutes at each corner. The whole `.ci/run` took 62 minutes of wall time on 8 cores (342 CPU minutes). A later clean-clone run, which ended SIGNOFF OPEN, took 79 minutes while it shared the machine with another run for its first half hour.

## Notes on the benches

- The whole-column decks run the sequencer in ngspice through d_cosim (Icarus). The pins that drive the level shifters and the pin that takes COMP_LV pass through kit cells at transistor level (sg13g2_buf_2 and sg13g2_buf_1). The clock, the bench-facing inputs and CODE meet the XSPICE bridges directly, because kit cells on them doubled the CPU time of a read and they touch no analog block.
- The whole-column decks skip the operating point (`uic`), because at time zero the ramp runs and several nodes float while the controls are at their reset levels. RST_N is released 1 us after the supplies.
- The bench photodiode and its packet are described in `benches/photodiode.inc`. The design notes explain why it keeps the charge that TX spills back.
- The logic bench drives the sequencer with a behavioural comparator. The column's real-number model is not written yet.

## Documents

- doc/datasheet.rst: ports, operation and the characteristics at the four corners.
- doc/design_review.rst: the review table of the plan.
- doc/design_notes.rst: the design failures met, with their causes and fixes.
