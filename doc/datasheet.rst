daylight-column datasheet
=========================

daylight-column is one readout column of a low-light CMOS image sensor on IHP SG13G2. An amplifying 4T pixel with feedback reset drives a column line loaded by an rhigh resistor. A single-slope converter with digital CDS converts the reset and signal levels, and its ramp is trimmed at start-up against a 32 mV reference step. The comparator core is drawn in Magic, and every deck that contains it simulates its extraction. The other blocks are simulated from their schematics with estimated wire loads.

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
     - reset of the CLK/32 divider for the ramp's reference, released with CLK running at least 10 us before RST_N
   * - RST_N
     - input
     - 1.2 V
     - sequencer reset, released at least 10 us after VDDA is up; its release starts the calibration
   * - READ, STEP
     - input
     - 1.2 V
     - READ starts one row read; with STEP high the read converts CAL_LO and then CAL_HI; both are ignored until CAL_DONE
   * - SHUTTER
     - input
     - 1.2 V
     - a rising edge while the sequencer is idle starts a shutter, which empties the photodiode and starts the exposure; ignored until CAL_DONE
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
     - trim code in use, end of the search, a failed search (Calibration)

Operation
---------

A read takes 1568 clocks (15.68 us). The pixel is reset through its feedback switch, the comparator is auto-zeroed on the reset level, and both conversions start from V_START, about 8 mV (32 counts) below the auto-zero level once the reset switch has opened. The counter counts down in the reset conversion and up in the signal conversion, so CODE is the signal count less the reset count. A trip counts only as a rising edge of the synchronised comparator output after it was seen low.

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

TX swings from VSSA to a transfer-gate rail at 0.55 VDDA (tx_rail). A 3.3 V gate over a sense node near 0.9 V would hold enough channel charge to move the dark level by more than 100 mV. TX has its own driver (tx_driver). It rises straight from the rail, and it falls through a switch into a current sink that mirrors a tenth of the bias reference, so the row line falls at I/C and TX's channel charge returns to the sense node rather than to the photodiode. The fall is fastest at fast, where it must take at least 50 ns (tx_fall row). The rail's divider draws about 4.4 uA at typical, and its 40 by 40 um of cmim holds the droop at a TX rise near 20 mV. The rail comes within 0.1 % of its level 2.4 to 4.8 us after VDDA rises at the four corners, inside the 10 us that the start-up rules give.

Electronic shutter
------------------

A shutter empties the photodiode and starts its exposure, which the transfer phase of the next read ends. SEL, RST and TX first rise together, so the charge of the photodiode flows into the sense node while the reset loop, closed through the column, holds the sense node at its reset level. TX stays high for as long as the transfer phase of a read. TX then falls, the sense node is reset again, and RST opens. After 30 clocks TX rises once more for a read's transfer time with the sense node floating, as in a read, and the exposure starts when it falls. A shutter takes 176 clocks (1.76 us), after which the sequencer is idle.

The second transfer is there because TX spills part of its channel charge back into the photodiode when it opens, and that part depends on whether the sense node is held or floating. A shutter that ended with TX opening on the held sense node left the first read 3 to 10 counts off the steady dark level in the first-read deck (benches/first_read.sp, schematic with the extracted comparator core). With the second transfer the first read lies within half a count of the later ones in the first-read deck (first_read_pixel row).

.. list-table::
   :header-rows: 1

   * - Phase
     - Clocks
     - SEL
     - RST
     - TX
     - AZ
     - SEL_COL, SEL_LO, SEL_HI
     - RAMP_RST
     - RAMP_START
     - Counter
   * - empty
     - 58
     - 1
     - 1
     - 1
     - 0
     - 0
     - 1
     - 0
     - hold
   * - reset
     - 20
     - 1
     - 1
     - 0
     - 0
     - 0
     - 1
     - 0
     - hold
   * - hold
     - 30
     - 1
     - 0
     - 0
     - 0
     - 0
     - 1
     - 0
     - hold
   * - transfer
     - 58
     - 1
     - 0
     - 1
     - 0
     - 0
     - 1
     - 0
     - hold
   * - end
     - 10
     - 1
     - 0
     - 0
     - 0
     - 0
     - 1
     - 0
     - hold

During a shutter the ramp is held at its auto-zero level as in idle. The counter, CODE and CODE_VALID keep the result of the last read.

A shutter starts on a clock at which SHUTTER is high after it was low on the clock before, the sequencer is idle and CAL_DONE is set. SHUTTER held high therefore gives one shutter, and a new shutter needs a new rising edge. READ, in contrast, starts a read on every idle clock at which it is high. The sequencer handles the other cases as follows.

.. list-table::
   :header-rows: 1

   * - Case
     - Result
   * - READ and a rising edge of SHUTTER on the same clock
     - The read starts and the shutter request is dropped. The transfer of that read empties the photodiode as well, so the next exposure starts at the end of its transfer phase.
   * - rising edge of SHUTTER during a read or a shutter
     - ignored, and not kept for later
   * - rising edge of SHUTTER before CAL_DONE, or SHUTTER high at the release of RST_N
     - ignored, and not kept for later
   * - READ during a shutter
     - ignored

In an array the shutter of one row and the read of another row share the column, so each row time holds one read and one shutter of 176 clocks.

Calibration
-----------

The ramp's reference current is set by a switched-capacitor resistor that PH1 and PH2 clock in two non-overlapping phases of 15 clocks each, at CLK/32 (3.125 MHz). The divider runs from its own reset, DIV_RST_N, so that the reference and the ramp's current bank have settled before RST_N starts the search. In the whole column at typical, the gate of the bank's mirror, averaged over four ramp clocks, was still 1.6 mV above its final level 8 us after VDDA rose and 0.8 mV above it at 9 us (the power command's read deck, schematic with the extracted comparator core). DIV_RST_N must therefore be released with CLK running at least 10 us before RST_N, and RST_N at least 10 us after VDDA is up. Every whole-column deck and the power row follow these rules.

The release of RST_N starts a six-trial binary search of the ramp trim, MSB first, which drives the step between CAL_LO and CAL_HI toward 128 counts. The comparator is first auto-zeroed on CAL_LO with the ramp at its auto-zero level. Each trial then sets its trial code, resets the ramp to V_START, and starts it. The first trip on CAL_LO starts the counter and switches the comparator's input to CAL_HI. The trial ends at the second trip or at count 128, whichever comes first. A trial without a second trip before count 127 keeps its bit. CAL_DONE is set at the end of the search, and TRIM holds the searched code.

.. list-table::
   :header-rows: 1

   * - Step
     - Clocks
   * - reset synchroniser and start
     - 3
   * - auto-zero on CAL_LO
     - 30
   * - trial reset of the ramp
     - 8
   * - first trip on CAL_LO, counted from the ramp's start
     - 8 to 56
   * - step on CAL_HI
     - up to 128
   * - end of the search
     - 4

A first trip earlier than the eighth clock means that the ramp started at or above CAL_LO, and no first trip within 56 clocks means that the comparator or the ramp does not work. Either case sets CAL_FAIL and ends the search at once. The ramp starts 7 to 9 mV below CAL_LO, so at the slowest slope that a search meets (about 212 uV per clock) the first trip comes about 50 clocks after the ramp's start, comparator lag and synchroniser included.

A search that ends at trim code 0 or 63 also sets CAL_FAIL. Its last trial pointed beyond that end of the trim, so the slope that the trim can reach is still too high at code 0 or too low at code 63. A search in which no trial saw its second trip keeps every bit and ends at code 63, so it fails in the same way. After a failed search CAL_DONE is set, TRIM holds the code that the search ended on, and reads run at that code. The system should then load a stored code with TRIM_WR or repeat the search. The trim spans 0.68 to 1.31 of the code-32 slope at every corner, and a straight line between the ramp bench's slopes at codes 0 and 63, each against the target, puts the searched code near 32, 43, 22 and 43 at typical, slow, fast and slow_cold (trim_cover_low and trim_cover_high in the characteristics, schematic). A working column therefore keeps about 20 codes of reach at either end, and no corner raises CAL_FAIL.

.. list-table::
   :header-rows: 1

   * - Search ends
     - CAL_FAIL
     - TRIM
   * - at codes 1 to 62
     - 0
     - searched code
   * - at code 0 or 63
     - 1
     - 0 or 63
   * - with no first trip within 56 clocks, or one before the eighth clock
     - 1
     - code of the failed trial

The longest search takes 3 + 30 + 6 x (8 + 56 + 128) + 4 = 1189 clocks, with every first trip at the 56th clock and every high phase running to count 128. It ends at code 63 and fails. A search that does not fail must clear at least one bit, and a trial that clears its bit ends at least two clocks earlier, so the longest search that does not fail takes 1187 clocks. In the sequencer's Icarus bench these two searches end 11.887 and 11.867 us after the release of RST_N, within the 12 us of the specification. Searches with a modelled comparator at untrimmed slopes of 0.85 to 1.15 of the target, with the ramp starting 6 to 9 mV below CAL_LO, end 9.96 to 11.10 us after the release and find the expected trim code. At slopes of 0.75 and 0.5 the search ends at code 63 after 10.52 and 11.32 us, and at 2.0 at code 0 after 7.10 us, each with CAL_FAIL. These figures come from the RTL in Icarus. The same bench passes on the synthesised gate netlist in zero-delay simulation.

Comparator core layout
----------------------

The comparator core is drawn by layout/comparator_core.tcl, a Magic script that places the kit's device generators and wires them. The block is mirrored about its vertical axis. The input pair is interdigitated A B B A between dummies with the two tail halves on either side, so each input and each output must cross the axis. Their tracks run on two levels that swap at the axis, so that the wiring of gatep and OUTP on one side is the mirror image of that of gaten and OUTN on the other, and only the short change of level at the axis differs. The input capacitors sit side by side with equal surroundings, and the output loads, output capacitors and auto-zero switches are mirrored. An n+ ring on VDDA inside the n-well encloses the pair, the tail and their tracks. A p+ ring on VSSA surrounds the well and runs on down to a strip along the bottom edge, which ties the substrate under the output capacitors and the loads' ends. A further substrate tap sits between the input switches. The core measures 37.1 by 63.9 um (2370.7 um2) and passes the kit's DRC and LVS in ``signoff run signoff/comparator_core.toml``. Its wiring adds 138.6 fF, most of it coupling between the input lines.

The extraction of that run gives the capacitances below. The outputs' coupling to VDDA still differs by 1 fF, because in the A B B A pattern OUTP's outer drains lie beside the dummies' VDDA sources and OUTN's do not. That is under 1 % of the output's load.

.. list-table::
   :header-rows: 1

   * - Extracted capacitance (fF)
     - gatep or OUTP
     - gaten or OUTN
   * - input gate to VDDA
     - 2.25
     - 2.29
   * - output to VSSA
     - 6.34
     - 6.00
   * - output to VDDA
     - 3.25
     - 2.25

.. image:: comparator_core_layout.png

The preamp's output time constant after auto-zero, from the extracted layout in the core_tau bench with the gain stage and its 2 fF input wires as the load, is at most 45 ns at every corner (comparator_core configuration), which keeps 10 % margin to the 50 ns of its row.

.. list-table::
   :header-rows: 1

   * - Quantity
     - typ
     - slow
     - fast
     - slow_cold
     - Netlist
   * - preamp output time constant (ns)
     - 28.3
     - 34.0
     - 21.7
     - 41.9
     - extracted

.. include:: characteristics.rst

The decks also print figures that no row of the specification judges. The table gives them from the same run, on the schematic with the extracted comparator core. The whole-column decks run at reltol 2e-3 with chgtol 1e-18, which puts every code of the column deck within one count of a run at reltol 1e-4 at the four corners (Convergence of the whole-column codes). The trip counts are those of the first dark read after the shutter, and TX, its rail and COL's movement are those of the second dark read. AZ's switch kicks COL through C_IN1 by several hundred microvolts when it opens, and the pixel's hold loop restores it within about 1 us. COL's settling across the reset conversion is therefore taken from just before AZ falls to the end of the conversion, 1.35 us later, and the kick that remains when the reset conversion trips, about 0.5 us after AZ falls, is given on its own. At 250 uV a count, both are under a quarter of a count. The first-read and full-well decks run the pixel, the comparator core and TX's rail and driver with bench controls at reltol 1e-4 with chgtol 1e-18.

.. list-table::
   :header-rows: 1

   * - Quantity
     - typ
     - slow
     - fast
     - slow_cold
     - Bench
   * - pedestal, V_AZ less V_START (mV)
     - 4.62
     - 3.87
     - 5.63
     - 3.72
     - ramp
   * - kick of the reset switch (mV)
     - 2.77
     - 1.90
     - 3.88
     - 1.99
     - ramp
   * - reset trip, counts after the ramp's release
     - 40.7
     - 41.6
     - 41.7
     - 39.7
     - column
   * - first dark read less the second (counts)
     - 0
     - 0
     - -1
     - -1
     - column
   * - TX fall, 90 to 10 % of the rail (ns)
     - 84.0
     - 102.1
     - 62.8
     - 133.7
     - column
   * - transfer-gate rail's droop at a TX rise (mV)
     - 22.1
     - 19.3
     - 25.2
     - 19.2
     - column
   * - COL's movement from just before AZ falls to the end of the reset conversion (uV)
     - 28
     - 34
     - 24
     - 32
     - column
   * - COL at the reset trip less COL at the end of the reset conversion (uV)
     - -19
     - -57
     - 18
     - -55
     - column
   * - COL's movement over the 300 ns before the signal conversion (uV)
     - 0
     - 2
     - 0
     - 1
     - column
   * - dark read after 200 e- less the steady dark read (counts)
     - 2.61
     - 3.46
     - 2.34
     - 4.58
     - first_read
   * - electrons left in a full well after its transfer
     - 0
     - 0
     - 0
     - 0
     - full_well
   * - lag after a full well (e-)
     - 112
     - 143
     - 92
     - 161
     - full_well
   * - supply-ripple error with no ripple (e-)
     - 3.2
     - 1.4
     - 2.1
     - 2.7
     - psrr, ``make ripple-zero``
   * - supply gain at 100 kHz, column in hold
     - 0.317
     - 0.370
     - 0.285
     - 0.271
     - supply_gains
   * - supply gain at 100 kHz, ramp held in reset
     - 0.296
     - 0.310
     - 0.293
     - 0.288
     - supply_gains

The supply-ripple deck reads its dark reference on a clean supply right after the shutter. The ripple then starts at a zero crossing and has run for 8.6 us when the first rippled conversion starts, and the two rippled reads start at 180 and 90 degrees of it. With no ripple the same deck gives the figures in the table, which are the numerical floor of the supply_ripple row. The pedestal and the kick together give 5.7 to 9.5 mV. A bright read leaves charge for the next read (design notes, Bright read leaves charge in the photodiode). That lag is not mended yet.

The noise figures are CDS-weighted .noise estimates with the quantization of both conversions added, because ngspice has no periodic noise analysis. Power is stated at typical only. It combines the supply currents of one whole-column row, a shutter, a read and idle clocks, with the energies per clock of the sequencer and of the counter. The row's deck starts as the start-up rules ask. The supplies rise in 100 ns, DIV_RST_N is released at 0.2 us as in the whole-column decks, and RST_N at 10.3 us with TRIM_WR held at trim code 32, so that the row begins after the ramp's reference has settled. The sequencer's energy per clock is simulated from its gate netlist with the kit's cells at transistor level, over eight clocks idle and eight clocks of a read's reset phase, and each is weighted by the clocks of its phase in the row. The counter's energy per clock is simulated the same way over eight clocks of counting and is added for every clock of both conversion windows. The rows that are not met, and those not measured yet, are listed in signoff/pending with their reasons.
