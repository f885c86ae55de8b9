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

Every figure below comes from the schematic (no block is drawn yet), at the typical corner (tt, 3.3 V, 1.2 V, 27 C), from the run named in its row. `signoff run` is the whole sign-off run of `make test`; `signoff sim` is a single bench run of `signoff sim signoff/column.toml BENCH --corner typ`.

| Row | Limit | Figure | Run |
|---|---|---|---|
| conversion_gain | at least 100 uV/e- | RESULT_CG | signoff run, bench cg |
| function_typ | 50 to 500 LSB | RESULT_FUNCTION | signoff run, bench column |
| dark_level | -32 to 128 LSB | RESULT_DARK | signoff run, bench column |
| noise | at most 3.0 e- rms | RESULT_NOISE | signoff run, bench noise (CDS-weighted .noise estimate) |
| noise_analog (stretch) | at most 1.5 e- rms | RESULT_NOISE_ANALOG | signoff run, bench noise (CDS-weighted .noise estimate) |
| trim_span_low | at most 0.70 | RESULT_SPAN_LOW | signoff run, bench ramp |
| trim_span_high | at least 1.30 | RESULT_SPAN_HIGH | signoff run, bench ramp |
| trim_cover_low | at most 1.0 | RESULT_COVER_LOW | signoff run, bench ramp |
| trim_cover_high | at least 1.0 | RESULT_COVER_HIGH | signoff run, bench ramp |
| trim_monotonic | at least 0.1 % over 8 mismatch samples | RESULT_MONOTONIC | signoff run, bench ramp |
| supply_ripple | at most 20 e- | RESULT_PSRR | signoff run, bench psrr |
| power | at most 400 uW | RESULT_POWER | signoff run, bench power |
| pixel_loop | at least 60 deg | RESULT_PIXEL_LOOP | signoff run, bench pixel_loop |
| comparator_loop | at least 60 deg | RESULT_COMPARATOR_LOOP | signoff run, bench comparator_loop |
| ramp_loop | at least 60 deg | RESULT_RAMP_LOOP | signoff run, bench ramp_loop |
| startup | 0.5 to 2.0 | RESULT_STARTUP | signoff run, bench startup |
| logic_bench | 0 failures | RESULT_LOGIC | signoff run, bench logic (Icarus) |
| search_time | at most 12 us | RESULT_SEARCH | signoff run, bench logic (Icarus) |
| reset_unknowns | 0 | RESULT_UNKNOWNS | signoff run, bench logic (Icarus) |

The rows that are not met yet, and the parts of the specification that are not built yet, are listed with their reasons in `signoff/pending`, which the sign-off run prints. The figures at the slow, fast and slow_cold corners are in the run's `build/signoff/column/spec/table.md`.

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

One whole-column read of 1568 clocks at typical costs about RESULT_READ_CPU CPU minutes (power command, run RESULT_READ_RUN). A CI run of `.ci/run` on 8 cores took RESULT_CI_WALL of wall time.

## Notes on the benches

- The whole-column decks run the sequencer in ngspice through d_cosim (Icarus). The pins that drive the level shifters and the pin that takes COMP_LV pass through kit cells at transistor level (sg13g2_buf_2 and sg13g2_buf_1). The clock, the bench-facing inputs and CODE meet the XSPICE bridges directly, because kit cells on them doubled the CPU time of a read and they touch no analog block.
- The whole-column decks skip the operating point (`uic`), because at time zero the ramp runs and several nodes float while the controls are at their reset levels. RST_N is released 1 us after the supplies.
- The bench photodiode and its packet are described in `benches/photodiode.inc`. The design notes explain why it keeps the charge that TX spills back.
- The logic bench drives the sequencer with a behavioural comparator. The column's real-number model is not written yet.

## Documents

- doc/design_review.rst: the review table of the plan.
- doc/design_notes.rst: the design failures met, with their causes and fixes.
