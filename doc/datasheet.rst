daylight-column datasheet
=========================

daylight-column is one readout column of a low-light CMOS image sensor on IHP SG13G2. An amplifying 4T pixel with feedback reset drives a column line loaded by an rhigh resistor. A single-slope converter with digital CDS converts the reset and signal levels, and its ramp is trimmed at start-up against a 32 mV reference step. All figures in this datasheet come from the schematic with estimated wire loads. No block is drawn yet.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - VDDA, VSSA
     - supply
     - 3.3 V
     - analog supply and ground
   * - VDDD, VSSD
     - supply
     - 1.2 V
     - logic supply and ground
   * - PD
     - analog
     -
     - photodiode node
   * - CAL_LO, CAL_HI
     - input
     - 3.3 V domain
     - calibration levels, CAL_HI = CAL_LO + 32 mV
   * - CLK
     - input
     - 1.2 V
     - 100 MHz clock
   * - DIV_RST_N
     - input
     - 1.2 V
     - reset of the CLK/8 divider for the ramp's reference, released with CLK running at least 10 us before RST_N
   * - RST_N
     - input
     - 1.2 V
     - sequencer reset, released at least 10 us after VDDA is up; its release starts the calibration
   * - READ, STEP
     - input
     - 1.2 V
     - READ starts one row read; with STEP high the read converts CAL_LO and then CAL_HI; both are ignored until CAL_DONE
   * - TRIM_WR, TRIM_IN[5:0]
     - input
     - 1.2 V
     - loads a stored trim code when idle; held high at the release of RST_N it loads TRIM_IN and sets CAL_DONE without a search
   * - CODE[10:0], CODE_VALID
     - output
     - 1.2 V
     - CDS code of the last read, two's complement
   * - TRIM[5:0], CAL_DONE, CAL_FAIL
     - output
     - 1.2 V
     - trim code in use, end of the search, a trial that saw no trip in time

Operation
---------

A read takes 1568 clocks (15.68 us). The pixel is reset through its feedback switch, the comparator is auto-zeroed on the reset level, and both conversions start from V_START, 6 mV (24 counts) below the auto-zero level. The counter counts down in the reset conversion and up in the signal conversion, so CODE is the signal count less the reset count. A trip counts only as a rising edge of the synchronised comparator output after it was seen low.

.. list-table::
   :header-rows: 1

   * - Phase
     - Clocks
     - SEL
     - RST
     - TX
     - AZ
     - SEL_COL
     - RAMP_RST
     - RAMP_START
     - Counter
   * - reset
     - 50
     - 1
     - 1
     - 0
     - 1
     - 1
     - 1
     - 0
     - hold
   * - settle
     - 300
     - 1
     - 0
     - 0
     - 1
     - 1
     - 1
     - 0
     - clear
   * - pedestal
     - 8
     - 1
     - 0
     - 0
     - 0
     - 1
     - 1
     - 1
     - hold
   * - reset conversion
     - 128
     - 1
     - 0
     - 0
     - 0
     - 1
     - 0
     - 1
     - down to the trip
   * - transfer
     - 58
     - 1
     - 0
     - 1
     - 0
     - 1
     - 1
     - 1
     - hold
   * - settle
     - 300
     - 1
     - 0
     - 0
     - 0
     - 1
     - 1
     - 1
     - hold
   * - signal conversion
     - 704
     - 1
     - 0
     - 0
     - 0
     - 1
     - 0
     - 1
     - up to the trip
   * - end
     - 20
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1
     - 0
     - CODE latched

A step read uses the same table without RST and TX, with SEL_LO in place of SEL_COL up to the end of the reset conversion and SEL_HI from the transfer phase on.

TX swings from VSSA to a transfer-gate rail at 0.55 VDDA (tx_rail). A 3.3 V gate over a sense node near 0.9 V would hold enough channel charge to move the dark level by more than 100 mV.

Calibration
-----------

The release of RST_N starts a six-trial binary search of the ramp trim, MSB first, which drives the step between CAL_LO and CAL_HI toward 128 counts. The sequencer's Icarus bench ends the search 10.15 us after the release of RST_N, within the 12 us of the specification. The worst case allowed by the 64-clock first-trip limit is 13.0 us, which the bench does not reach. The trim spans 0.68 to 1.31 of the code-32 slope at every corner (ramp bench).

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - typ
     - slow
     - fast
     - slow_cold
     - Bench
   * - conversion gain (uV/e-)
     - 146.6
     - 133.9
     - 159.1
     - 163.3
     - cg
   * - readout noise with quantization (e- rms)
     - 2.51
     - 2.74
     - 2.38
     - 2.13
     - noise
   * - analog readout noise (e- rms)
     - 2.41
     - 2.64
     - 2.28
     - 2.03
     - noise
   * - dark code, first read (LSB)
     - 53
     - 127
     - 15
     - 97
     - column
   * - code of 200 e- less the dark code (LSB)
     - 67
     - 7
     - 100
     - 53
     - column
   * - COL movement before the signal conversion (uV)
     - 73
     - 36
     - 139
     - 42
     - column
   * - supply-ripple error, 10 mV at 100 kHz (e-)
     - 240
     - 12351
     - 113
     - 496
     - psrr
   * - ramp slope at trim code 32 (mV/us)
     - 25.09
     - 22.46
     - 27.88
     - 22.43
     - ramp
   * - slope at code 0 over code 32
     - 0.676
     - 0.677
     - 0.676
     - 0.676
     - ramp
   * - slope at code 63 over code 32
     - 1.313
     - 1.313
     - 1.313
     - 1.313
     - ramp
   * - slope 10 us after the supply, over 25 mV/us
     - 1.002
     - 0.898
     - 1.113
     - 0.895
     - startup
   * - phase margin, pixel reset loop (deg)
     - 95.9
     - 96.8
     - 95.3
     - 94.8
     - pixel_loop
   * - phase margin, preamp in auto-zero (deg)
     - 95.4
     - 97.2
     - 94.1
     - 95.7
     - comparator_loop
   * - phase margin, ramp reference loop (deg)
     - 96.7
     - 96.0
     - 92.8
     - 108.7
     - ramp_loop
   * - power, VDDA and VDDD (uW)
     - 215.6
     -
     -
     -
     - power

The figures come from the schematic, from one run of ``.ci/run`` on a clean clone. The supply-ripple error and the 200 e- code at slow do not meet the specification. Both are dominated by the first read of the deck, whose dark level is off its steady state.

The noise figures are CDS-weighted .noise estimates with the quantization of both conversions added, because ngspice has no periodic noise analysis. Power is stated at typical only. The area of the drawn comparator core is not available, because the core is not drawn yet.
