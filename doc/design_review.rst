Design review
=============

The plan was reviewed before design work started, and its findings R1 to R13 were fixed in the plan. A second reading of the plan and the specification added the cases C1 and C2. The table gives each failing case, its severity, the fix, and the test or run that covers it. Where no test covers a fix yet, the entry says so and why.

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
     - The ramp bench prints the start level's error of six back-to-back excursions at every corner. The bright read followed by two dark reads is not in the column deck yet, because each whole-column read costs about 10 CPU minutes.
   * - R2
     - No sequence converted the reference step, so the calibration row could not be measured.
     - serious
     - STEP makes a read convert CAL_LO and then CAL_HI. TRIM_WR held at the release of RST_N loads TRIM_IN and skips the search.
     - The sequencer's self-checking bench checks the step read and the skipped search. The model command that prints the step counts is not written yet.
   * - R3
     - The 512-count signal window could not hold 128 mV above the pedestal and a dark offset.
     - serious
     - A longer signal window (704 counts after C2).
     - The sequencer bench checks the window. The model's INL sweep is not written yet.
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
     - The CLK/8 divider has its own reset, DIV_RST_N, released with CLK running at least 10 us before RST_N.
     - The sequencer bench checks that PH1 and PH2 run across RST_N pulses. The start-up bench prints the slope 10 us after the supply against a settled one (within 0.2 % at every corner), with its clocks from bench sources, not yet from the sequencer.
   * - C2
     - The 576-count signal window clipped the 128 mV range with the allowed dark offset.
     - serious
     - The signal window is 704 counts.
     - The sequencer bench checks the window. The INL sweep through the sequencer with a dark offset of 128 counts needs the model, which is not written yet.
