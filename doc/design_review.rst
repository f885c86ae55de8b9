Design review
=============

The plan was reviewed before design work started, and its findings R1 to R13 were fixed in the plan. A second reading of the plan and the specification added the cases C1 and C2. A review of the first whole-column circuit found D1 to D11, and a review of the plan as revised after it found S1 to S4. A review of the corners and the drawn core found E1 to E11 and T1 to T4, of which this table holds those that concern the whole-column codes, the transfer gate, the bench photodiode, the cost of CI, the calibration's failure flag, the comparator core and the settling prints. The table gives each failing case, its severity, the fix, and the test or run that covers it. Where no test covers a fix yet, the entry says so and why.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A divider of a few microamperes could not return the ramp to its reset level within a trial, so the search ended on a code set by the unsettled ramp.
     - serious
     - C_RAMP of 2 pF, reset through a 10 uA source follower from the V_AZ and V_START taps, a 16-clock trial reset.
     - The ramp bench prints the start level's error of six back-to-back excursions at every corner. The column deck has a bright read followed by two dark reads and prints the first dark read after the bright one less the second (after_bright_shift).
   * - R2
     - No sequence converted the reference step, so the calibration row could not be measured.
     - serious
     - STEP makes a read convert CAL_LO and then CAL_HI. TRIM_WR held at the release of RST_N loads TRIM_IN and skips the search.
     - The sequencer's self-checking bench checks the step read and the skipped search. The model bench converts the step on the whole column at the searched code at every corner (calibration row), and prints the unquantized count beside it.
   * - R3
     - The 512-count signal window could not hold 128 mV above the pedestal and a dark offset.
     - serious
     - A longer signal window (704 counts after C2).
     - The sequencer bench checks the window. The model bench sweeps 128 mV through the sequencer above a dark level of 128 counts at every corner (inl row).
   * - R4
     - The first crossing fell inside the comparator's start-up lag, and the ramp bench loaded the ramp with the wrong capacitance.
     - serious
     - Preamp time constant at most 50 ns and a 24-count pedestal. The ramp bench loads the ramp with the comparator's input.
     - The comparator bench prints the delay at count 24 and count 152 at every corner (difference under 0.01 count). The ramp bench still loads the ramp with a capacitor stand-in of the comparator's input.
   * - R5
     - The trim could not cover the untrimmed spread at slow.
     - serious
     - A switched-capacitor reference makes the slope k VDDA f_S C_S/C_RAMP. The trim is linear from 0.69 to 1.30 of the code-32 slope.
     - The ramp bench's cover rows at every corner and its monotonic row with 8 mismatch samples. The crossings outside the corners have not been run.
   * - R6
     - The column was still settling when counting started.
     - serious
     - 300-clock settles, and M_AMP and R_L sized for a hold time constant near 0.2 us.
     - The column deck prints COL's movement over the 80 ns from AZ opening to the reset conversion and over the 300 ns before the signal conversion At slow_cold these are 34 and 42 uV, under the 60 uV that the review asks there. At fast they are 149 and 139 uV.
   * - R7
     - The power bench would not finish, and the sequencer's power was underestimated.
     - serious
     - Clock gating of idle registers. The power command combines the counter's energy per clock with the analog currents of one read.
     - The power command at typical.
   * - R8
     - M_AMP's 1/f noise was underestimated.
     - minor
     - The noise budget was changed.
     - The noise deck prints the M_AMP share.
   * - R9
     - The column's supply gain is 0.33 to 0.48.
     - minor
     - The ramp's capacitor is split between VDDA and VSSA at 0.4.
     - The supply-ripple deck at every corner. The row is not met yet, because the deck's first read is off its steady dark level.
   * - R10
     - The phase table left controls out of some phases, and a level test for the second trip ended every trial at once.
     - minor
     - Every control is given in every phase, and a trip counts only as a rising edge after a low.
     - The sequencer bench checks every control on every clock of a read and a step read.
   * - R11
     - The photodiode model left part of the packet on PD.
     - minor
     - The bench sink draws the packet from the sense node through TX.
     - The cg deck integrates the TX current and prints the transferred charge (100.0 e- for a packet of 100 e- at every corner).
   * - R12
     - The search could wait for ever for a trip that never comes.
     - minor
     - A trial gives up after 64 clocks and sets CAL_FAIL.
     - The sequencer bench has cases with COMP stuck low, stuck high and tripping at once.
   * - R13
     - The supply-ripple deck could not state its error in electrons.
     - minor
     - The deck makes its own 200 e- read.
     - The supply-ripple deck.
   * - C1
     - RST_N stopped the ramp's reference clock, so the first trial could start on an unsettled ramp.
     - serious
     - The ramp clock's divider, now CLK/32, has its own reset, DIV_RST_N, released with CLK running at least 10 us before RST_N.
     - The sequencer bench checks that PH1 and PH2 run across RST_N pulses. The start-up bench prints the slope 10 us after the supply against a settled one (within 0.2 % at every corner), with its clocks from bench sources, not yet from the sequencer.
   * - C2
     - The 576-count signal window clipped the 128 mV range with the allowed dark offset.
     - serious
     - The signal window is 704 counts.
     - The sequencer bench checks the window. The model bench's INL sweep runs through the sequencer with a dark offset of 128 counts at every corner, and its highest code stays inside the 704-count window (inl row).
   * - D1
     - A whole-column read cost about 10 CPU minutes, most of its time points set by the four breakpoints of every period of the 100 MHz pulse clock, so CI needed about 100 minutes on a 2-core machine.
     - serious
     - The bench clock is a sine from 500 Ohm that the sequencer's input squares, with the time step capped at 2 ns, and every deck starts with a shutter instead of leading reads. A 3 us stretch took 4757 time points instead of 10488. The ramp's two-phase clock set most of the remaining time points, about 90 a clock edge at the charge tolerance that D6 needs, so it now runs at CLK/32 with a fourfold switched capacitor and a filter on the copy mirror's gate (design notes, Ramp clock set the cost of a read). The budget of 30 minutes and 150 CPU minutes is not reached (README.md, Run times).
     - The first 3 us of a read with either bench clock, run alone, and the first 4 us at chgtol 1e-18 with the ramp clock at CLK/8, stopped, and at CLK/32. The README records the CPU time of the whole-column decks in the clean-clone run.
   * - D2
     - The bench photodiode sat 0.9 V below the sense node, so the first read's dark code was 14 to 112 counts off the steady one, which failed the function row at slow and the supply-ripple row.
     - serious
     - The bench photodiode follows the sense node until its release before the shutter, and the sequencer's SHUTTER empties it through the sense node before the first read. Its hold after release is 1 fS, because 1 pS leaked about 80 e- in a read. The shutter ends with a read's transfer on the floating sense node, because TX's spill into the photodiode depends on the sense node's impedance (design notes).
     - benches/first_read.sp, the shortest run, reproduced the shift that remained with the earlier shutter (-3.2 to -9.9 counts) and gives 0.09 to 0.46 counts with the present one at the four corners (first_read_pixel row, reltol 1e-4 and chgtol 1e-18). The column deck prints first_dark_shift at every corner. With the transfer gate's slower fall and the pinned bench photodiode (E6, T3), the clean-clone run puts it at 0, 0, -1 and -1 counts at typical, slow, fast and slow_cold. The function and dark-level rows use the second dark read, and the supply-ripple deck a dark read on a clean supply right after the shutter.
   * - D3
     - The ramp's held reset level followed VDDA by 0.13 to 0.15 while the column followed it by 0.27 to 0.37 and the running ramp by 0.40, which left 27 to 42 e- of ripple error.
     - serious
     - The reset taps hang from two pmos diodes below VDDA and follow it by 0.29 to 0.31, and the ramp capacitor's split puts about 0.3 of it on the running ramp.
     - An AC run of the pixel, comparator and ramp in reset at 100 kHz at the four corners (held_level_tracking row). The supply-ripple deck at every corner, against a clean dark read. The clean-clone run gives 6.4, 11.0, 6.4 and 4.9 e- at typical, slow, fast and slow_cold (supply_ripple row), and the same deck with no ripple 3.2, 1.4, 2.1 and 2.7 e- (E10). At the earlier default chgtol a run with no ripple at fast gave the same 563-count split as with ripple (design notes).
   * - D4
     - The ramp dropped 7 to 17 mV when RAMP_RST opened, so the reset trip landed at count 123 to 127 of 128 at slow.
     - serious
     - The reset switch is 2 um wide instead of 8 um, and the taps are 5 mV apart, so the ramp starts about 8 mV below V_AZ.
     - The ramp bench prints the kick and the pedestal with the kick at every corner. The column deck prints the trip counts of both conversions of the first dark read.
   * - D5
     - Noise was 3.03 to 3.15 e- at three crossings of the specification's ranges.
     - serious
     - M_AMP is 1.2 by 0.7 um instead of 1.5 by 0.8 um.
     - The crossings configuration runs the noise deck at those crossings (doc/crossings.rst).
   * - D6
     - The whole-column decks used a relative tolerance of 2e-3, and no run showed the codes converged.
     - serious
     - The default chgtol of 1e-14 C left the charge that TX spills into the photodiode outside the truncation-error control. The whole-column decks now run at reltol 2e-3 with chgtol 1e-18. A tighter reltol alone did not help (design notes, Charge tolerance let the spilled charge wander). The tighter charge tolerance made every edge of the ramp clock cost about 90 time points, so the ramp clock now runs at CLK/32 (D1).
     - The first-read deck with its read period at 17.5 us at six settings and four corners. The whole column with a shutter and two dark reads gave codes 1 and 1 at typical both at reltol 1e-4 and at reltol 2e-3 with chgtol 1e-18, against -10 and 0 at reltol 2e-3 with the default chgtol. These runs used the ramp clock at CLK/8. With the ramp clock at CLK/32 the same deck gave 2 and 0 at reltol 1e-4 and 3 and 2 at reltol 2e-3 with chgtol 1e-18, so the second read was 2 counts off. With the transfer gate's slower fall and the pinned bench photodiode every code of the column deck now lies within one count of the tight run at the four corners (E1).
   * - D7
     - The sequencer bench measured the search from 1.01 us after the release of RST_N, and the worst case allowed 13.01 us.
     - serious
     - The bench measures from the release and drives the worst case. A trial reset of 8 clocks, a first-trip limit of 56 clocks and a 4-clock end bound the search to 1189 clocks (11.89 us).
     - The sequencer bench (search_time row).
   * - D8
     - The ramp, startup and ramp_loop benches loaded the ramp with capacitors in place of comparator_core.
     - minor
     - The three benches load the ramp with comparator_core, which is the extracted layout.
     - The ramp and ramp_loop benches at every corner. The startup row runs the whole column with its sequencer, so PH1 and PH2 come through their level shifters, and the crossings sweep runs the ramp-only startup deck.
   * - D9
     - The power figure left out the sequencer, about 40 of whose 52 flip-flops ran on every clock.
     - serious
     - The power command adds the sequencer's energy per clock from its gate netlist at transistor level. The state and control registers are clocked only when the state changes.
     - The power command at typical, and the tests of its arithmetic (tests/power.test.tcl).
   * - D10
     - The cg deck counted the transferred charge from the bench source on PD, which equals the packet whatever reaches the sense node.
     - minor
     - The deck compares the packet's column swing with that of a known 100 e- drawn straight out of the sense node.
     - The cg deck prints transferred_e. The short_load_resistor fault fails the conversion-gain row.
   * - D11
     - At fast COL moved 139 to 149 uV over the last 300 ns before a signal conversion.
     - minor
     - Bounded by a print. In the clean-clone run COL moves 0 to 2 uV over the 300 ns before the signal conversion at every corner, with the photodiode's leak removed (design notes). The 430 to 516 uV that the earlier print gave over the 80 ns between AZ opening and the reset conversion was the AZ switch's kick through C_IN1, not the pixel's settling (E7).
     - The column deck (settle_az_uv, reset_trip_residue_uv, settle_signal_uv).
   * - S1
     - The ramp's kick put the first trip of a trial past the 64-clock limit at slow, so CAL_FAIL ended the search.
     - serious
     - The kick is cut (D4), and the ramp starts about 8 mV below CAL_LO, so a first trip lands near count 40 at the slowest slope of a search, inside the limit of 56 clocks.
     - The ramp bench prints the pedestal with the kick. The sequencer bench covers a first trip at the 56th clock. The full search on transistors is not run yet.
   * - S2
     - Pedestal, kick and lag put the dark reset trip at count 99 to 101 of 128.
     - serious
     - As D4.
     - The column deck prints the reset trip count of the first dark read at every corner.
   * - S3
     - Six to eight reads a corner at 6 CPU minutes did not fit CI's budget.
     - serious
     - A shutter replaces the leading reads, the clock has no breakpoints, and the ramp clock runs at CLK/32 (D1). The column deck has four reads and the supply-ripple deck five. The budget is not reached.
     - README.md records the wall time and CPU time of the clean-clone run.
   * - S4
     - A shutter before the first read would act on a photodiode that the bench still held.
     - serious
     - The bench photodiode is released 50 ns before the shutter request.
     - The first-read deck (first_read_pixel row) and the column deck's first_dark_shift at every corner.
   * - E1
     - The whole column cut to a shutter and two dark reads gave codes 2 to 3 counts from a run at reltol 1e-4 with chgtol 1e-18, and no deck had a convergence record.
     - serious
     - TX falls through a slew-limited driver and the bench photodiode is a pinned well (E6, T3). ``make convergence`` runs the column deck at the four corners at its own setting and at reltol 1e-4 with chgtol 1e-18, and doc/convergence_table.tcl writes the table of both codes and their differences. The decks' setting is chosen from it.
     - ``make convergence`` (Convergence of the whole-column codes). Not run in CI, because the tight run took 29 to 31 minutes of analysis time a corner with the stock ngspice and eight runs side by side.
   * - E1 (cont.)
     - The ramp clock's edges set about two thirds of a read's time points.
     - serious
     - Measured by phase and weighed (design notes, Ramp clock still sets the cost of a read). KLU, slower bridge edges and the default chgtol were tried. The first two changed nothing and the third breaks the convergence. A reference that holds while the conversions run would remove most of the ramp clock's points and is not built.
     - The column deck's run time in the clean-clone run (README.md, Run times).
   * - E2
     - CAL_FAIL rose only when a first trip timed out. The sequencer bench with the new cases at untrimmed slopes of 0.5 and 2.0, run against the earlier RTL in Icarus, ended at trim codes 63 and 0 with 197 and 93 counts a step and CAL_FAIL 0, and the search at 0.75 ended at code 63 with 131 counts and CAL_FAIL 0.
     - serious
     - A search that ends at code 0 or 63 sets CAL_FAIL, because its last trial pointed beyond that end. A search in which no trial saw its second trip ends at code 63 and fails with it.
     - The sequencer bench's searches at 0.5, 0.75 and 2.0, its longest search, and the longest search that does not fail (logic_bench row). The fault missing_trim_end_check drops the check and the logic bench catches it.
   * - E3
     - The decks released DIV_RST_N while VDDD still rose and RST_N 1 us after VDDA, inside the ramp bank's settling, against the datasheet's start-up rules.
     - serious
     - Every whole-column deck releases DIV_RST_N at 0.2 us and RST_N at 10.3 us. The power row's read deck uses the same bench and start, checks both releases against the rules, and checks that the gate of the ramp's current bank moves by under 0.3 mV over its row.
     - Every whole-column deck and the power row.
   * - E4
     - The preamp's output time constant on the extracted core was 49.998 ns at slow_cold against its row's 50 ns, and the wire from the core's outputs to the gain stage was in no deck. The core_tau bench at slow_cold with 2 fF added on each output (``signoff sim`` with a copy of the bench, extracted core) gave 50.49 ns.
     - serious
     - The gain stage's cell carries 2 fF on each input, the estimate of 20 um of metal3 from the core's output pins, so every deck with the gain stage has it. The output capacitors are 9.3 um square instead of 10.5 um. The time constant is 28.3, 34.0, 21.7 and 41.9 ns at typical, slow, fast and slow_cold.
     - The preamp_tau row in ``signoff run signoff/comparator_core.toml``, extracted core. The row's limit stays at 50 ns, and the datasheet states the 45 ns that the design keeps.
   * - E5
     - The pair's gate tracks ran at y 30.5 and 31.1 um and its output tracks at 17.4 and 18.0 um, one a net. Extracted, gate to VDDA was 2.08 against 2.37 fF and output to VSSA 7.21 against 6.22 fF. The substrate had two 1 um taps and none in the lower 35 um of the core, and the input pair had no guard ring.
     - minor
     - Each pair of nets runs on two levels that swap at the axis, so the two nets' tracks are mirror images except for the change of level. Extracted, gate to VDDA is 2.25 against 2.29 fF and output to VSSA 6.34 against 6.00 fF. An n+ ring on VDDA encloses the pair and the tail, and a p+ ring on VSSA surrounds the well and continues to a strip along the bottom edge.
     - DRC and LVS in ``signoff run signoff/comparator_core.toml``. The capacitances are read from its extraction, which no row judges. The layout picture is made again by layout/plot_layout.py.
   * - E6
     - The bench photodiode was a floating node of well under a femtofarad that ended every transfer at the sense node's level, and the packet never sat in it.
     - serious
     - A pinned bench photodiode, a 2 fF well that is empty at 0.4 V and holds about 4700 e- at 0 V, with 0.1 fF above the pinning level. A photocurrent puts the packet into the well during the exposure.
     - The full-well deck shows that the transfer empties a full well at every corner (full_well_transfer row) and prints the lag it leaves.
   * - E7
     - settle_az_uv took COL at the AZ edge, inside the kick that AZ's switch puts on COL through C_IN1. A copy of the column deck cut after the second read's signal settle (37 us, typical, ``signoff sim``, schematic with the extracted comparator core) gave 499 uV on the earlier print, and COL 720 uV below its level before AZ 6 ns after AZ fell, 497 uV below at 80 ns, 41 uV below at 400 ns and 24 uV above at 1 us.
     - minor
     - settle_az_uv now takes COL just before AZ falls and at the end of the reset conversion, 1.35 us later, when the pixel's hold loop has restored the kick. It gave 27 uV in the same run. The deck also prints reset_trip_residue_uv, COL at the reset trip less COL at the end of the reset conversion, which gave -16 uV (0.06 counts) with the trip 497 ns after AZ fell.
     - The column deck at every corner (settle_az_uv, reset_trip_residue_uv).
   * - E8
     - The first-read deck drove TX from an ideal source through 1 kOhm with 5 ns edges, unlike the column.
     - minor
     - The first-read deck drives TX through tx_rail and tx_driver onto the 20 fF row line, as the column does.
     - first_read_pixel row.
   * - E9
     - The transfer-gate rail of about 1.3 MOhm with 150 fF of decoupling drooped by about 0.27 V at a TX rise.
     - serious
     - 40 by 40 um of decoupling and a divider of half the resistance. The droop is 19 to 25 mV and the rail settles within 4.8 us of VDDA at every corner.
     - The column deck prints rail_droop_mv at every corner.
   * - E10
     - The supply-ripple figure stood without a run at zero ripple, while the numerical spread was as large as the figure at fast.
     - minor
     - ``make ripple-zero`` runs the supply-ripple deck with no ripple at the four corners, and the datasheet gives that figure beside the rippled one. The deck's dark reference is read on a clean supply, and the ripple runs for 8.6 us before the first rippled conversion.
     - ``make ripple-zero``, recorded in the datasheet. The supply_ripple row in CI.
   * - E11
     - The sequencer bench counted unknown outputs only after the first reset, after the release and in each reset of a search. The earlier bench with CODE_VALID forced to Z for 20 ns at 100 us printed 0 unknown outputs.
     - minor
     - The bench counts unknown outputs on every clock from the first reset onward. The same forced Z now gives 2.
     - The reset_unknowns row.
   * - T1
     - The budget left out the model fault, which reruns the model bench with its transistor reads at every corner.
     - minor
     - README.md counts it. In the clean-clone run with the model the fault phase took 1420 s, because signoff gives each of the four faults a quarter of the cores and the fault read two corners at a time. The column configuration now runs with twice the machine's cores, and the fault phase took 806, 748 and 721 s in the three clean-clone runs since.
     - README.md, Run times, from the two clean-clone runs.
   * - T3
     - Nothing bounded a TX fall set by a pull-down, which is 1.6 to 3 times shorter at fast than at typical.
     - serious
     - tx_driver sinks a copy of a tenth of the bias reference, and the fall takes 63 ns at fast (datasheet, Operation).
     - tx_fall row, at least 50 ns at each of the four corners.
   * - T4
     - With dark, 200 e- and dark reads, the first dark read was compared with a read after a bright one.
     - minor
     - The column deck reads dark, dark and 200 e-, and compares the first dark read with the second. The first-read deck carries the bright-then-dark check at reltol 1e-4 with chgtol 1e-18 (after_bright_counts). It shows 2.4 to 4.6 counts of lag, which is not mended yet (design notes, Bright read leaves charge in the photodiode).
     - The column deck (first_dark_shift) and the first-read deck (after_bright_counts).
