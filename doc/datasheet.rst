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

TX swings from VSSA to a transfer-gate rail at 0.55 VDDA (tx_rail). A 3.3 V gate over a sense node near 0.9 V would hold enough channel charge to move the dark level by more than 100 mV. TX has its own driver (tx_driver). It rises straight from the rail, and it falls through a switch into a current sink that mirrors a tenth of the bias reference, so the row line falls at I/C and TX's channel charge returns to the sense node rather than to the photodiode. Of the four corners the fall is fastest at fast, where it must take at least 50 ns (tx_fall row). It is faster when hot at high supply, and at fast and hot it falls below 50 ns. The rail's divider draws about 4.4 uA at typical, and its 40 by 40 um of cmim holds the droop at a TX rise near 20 mV. The rail comes within 0.1 % of its level 2.4 to 4.8 us after VDDA rises at the four corners, inside the 10 us that the start-up rules give.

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

A search that ends at trim code 0 or 63 also sets CAL_FAIL. Its last trial pointed beyond that end of the trim, so the slope that the trim can reach is still too high at code 0 or too low at code 63. A search in which no trial saw its second trip keeps every bit and ends at code 63, so it fails in the same way. After a failed search CAL_DONE is set, TRIM holds the code that the search ended on, and reads run at that code. The system should then load a stored code with TRIM_WR or repeat the search. The trim spans 0.68 to 1.31 of the code-32 slope at every corner, and the column model's search ends at codes 32, 44, 23 and 44 at typical, slow, fast and slow_cold (Column model). A working column therefore keeps about 20 codes of reach at either end, and no corner raises CAL_FAIL.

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

The longest search takes 3 + 30 + 6 x (8 + 56 + 128) + 4 = 1189 clocks, with every first trip at the 56th clock and every high phase running to count 128. It ends at code 63 and fails. A search that does not fail must clear at least one bit, and a trial that clears its bit ends at least two clocks earlier, so the longest search that does not fail takes 1187 clocks. In the sequencer's Icarus bench, which runs the sequencer inside the column model on parameter sets of its own (tests/cases/model), these two searches end 11.887 and 11.867 us after the release of RST_N, within the 12 us of the specification. The table gives the bench's other searches. Each expected code comes from the bench's own account of the model's equations, and each CODE of a read is checked against the trips that the model's comparator made. The same bench passes on the synthesised gate netlist in zero-delay simulation.

.. list-table::
   :header-rows: 1

   * - Parameter set
     - Code-32 slope (mV/us)
     - TRIM
     - CAL_FAIL
     - End after the release (us)
   * - typical
     - 26.00
     - 29
     - 0
     - 10.887
   * - fastest slope that the trim still reaches
     - 36.50
     - 1
     - 0
     - 9.848
   * - just beyond it
     - 36.83
     - 0
     - 1
     - 9.768
   * - slowest slope that the trim still reaches
     - 19.40
     - 62
     - 0
     - 11.027
   * - just beyond it
     - 19.22
     - 63
     - 1
     - 11.088
   * - the four ends above with the slowest comparator (tau 71.4 ns, delay 51 ns)
     - 19.22 to 36.83
     - 1, 0, 62, 63
     - 0, 1, 0, 1
     - 10.178 to 11.477
   * - a ramp that never trips, one that trips at once, one that starts 31.2 mV low
     - 
     - 32
     - 1
     - 0.507 to 1.008

The slowest comparator of the bench is the slowest with which the sequencer still works at the slow end of the trim's reach, and it is slower than the comparator core's 50 ns row allows. The searches on the transistors are described under Column model.

Column model
------------

The column model (model/column_model.sv) is a real-number SystemVerilog model of the column. It instantiates the sequencer of rtl/ unchanged and replaces the analog blocks by the equations below, which it steps every nanosecond. Its parameters come from a file that the model bench writes from block runs at the same corner, so the model of a corner describes the transistors of that corner.

- Photodiode. The well collects the photocurrent, and a rise of TX empties it.
- Pixel. A rise of TX in a pixel read moves COL from its reset level by T(N), the pixel's transfer curve at N electrons, taken straight between its points. T(0) is the dark shift of a transfer. A rise of RST returns COL to its reset level.
- Comparator input. The input is COL's shift with SEL_COL, the calibration step V_step with SEL_HI and zero with SEL_LO. AZ stores the input, and the comparator sees the input less the stored level.
- Ramp. From the release of RAMP_RST the ramp at code c is r(t) = r32(0) + (s_c / s_32) (1 + k_V (VDDA / V_corner - 1)) (r32(t) - r32(0)), where r32 is the code-32 ramp from its release against the auto-zero level, s_c the slope at code c, and k_V the slope's relative change over a relative change of VDDA. In reset the ramp sits at the auto-zero level, or at r32(0) with RAMP_START.
- Preamp. Its output y follows x = r(t) - (V_in - V_stored) - n through a single pole of time constant tau, and is held at zero while AZ is high.
- Comparator output. COMP_LV is y > 0, delayed by t_d in whole nanoseconds. tau and t_d together make the comparator's lag behind a ramp.
- Noise. n is drawn once a conversion from a seeded normal distribution of standard deviation sigma_CDS / sqrt(2), so that the difference of a read's two conversions carries sigma_CDS, the CDS-weighted analog noise of the noise deck referred to COL. The model's figures are taken with the noise off, because the transistor runs they are compared with are noiseless.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Block run
   * - slope_mv_per_us_0 to _63
     - ramp slope at each trim code, between counts 24 and 56 of a ramp released after 8 clocks of reset
     - model/ramp.sp, ramp and bias loaded by the comparator core in hold
   * - ramp_mv_0 to _760, ramp_sample_ns
     - the code-32 ramp from 1 ns before its release and then every clock, against the auto-zero level
     - model/ramp.sp
   * - supply_v, slope_per_supply
     - the corner's VDDA and k_V, from the code-63 slope at VDDA and at 1.03 VDDA
     - model/ramp.sp
   * - transfer_e_k, transfer_mv_k
     - COL's shift at 0, 100, 200, 400 and 700 e-, from the reset trip to 0.35 us into the signal conversion
     - model/pixel.sp, pixel and column load with the comparator core, the row drivers and TX's rail and driver, each read after its own shutter at the sequencer's times
   * - step_mv
     - the calibration step that reaches the comparator, from the time between the two trips of a trial
     - model/comparator.sp, comparator core, gain stage, level shifter and the counter's input cell, on a 25 mV/us bench ramp
   * - tau_ns, delay_ns
     - the preamp's time constant, and the rest of the chain's lag behind the bench ramp
     - model/comparator.sp
   * - noise_uv, noise_seed
     - sigma_CDS at COL, and the seed of the draws
     - benches/noise.sp with the CDS weighting of measure/cds_noise.tcl at T_cds = 4.86 us

The model bench (model/model_bench.tcl, bench ``model``) runs the four block decks side by side through the corner's header and netlist, writes the parameter file in its run folder, and runs the model in Icarus (model/model_run.sv). The model first runs the six-trial search from the release of RST_N. It then reads the step at the searched code, reads 200 e- after a shutter, and sweeps a signal of 0 to 128 mV on COL above a dark level of 128 counts in 1025 pixel reads through the sequencer. The INL is the largest distance of a code's transition from the straight line through the first and last transitions, in LSB of that line (model/inl.tcl). The bench then runs one whole-column deck at the searched code, with TRIM_WR holding that code at the release of RST_N, one shutter, a step read and a read of 200 e-, and prints the rows below. Nothing is shared with the other benches.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Source
   * - model.cal_counts
     - calibration
     - CDS code of the whole column's step read at the searched code, transistors (the unquantized count is printed beside it as cal_counts_unquantized)
   * - model.untrimmed_error_pct
     - untrimmed_error
     - step_mv over the code-32 slope of the ramp deck, in counts, against 128, transistor block runs
   * - model.inl_lsb
     - inl
     - the model's sweep, its worst transition in magnitude (inl_signed_lsb keeps the sign)
   * - model.code_error_lsb
     - agreement
     - the model's code of 200 e- less the whole column's, both at the searched code

The table gives the model's search and its parameters at the four corners from the model bench of ``make plot-runs`` (``signoff sim signoff/column.toml model`` at the four corners), schematic with the extracted comparator core. The rows themselves are in the characteristics, from the clean-clone run.

.. list-table::
   :header-rows: 1

   * - Quantity
     - typ
     - slow
     - fast
     - slow_cold
   * - searched trim code
     - 32
     - 44
     - 23
     - 44
   * - search's end after the release of RST_N (us)
     - 10.738
     - 10.898
     - 11.297
     - 10.807
   * - step read at that code, model (counts)
     - 128
     - 127
     - 127
     - 127
   * - step read at that code, transistors, unquantized (counts)
     - 127.99
     - 127.35
     - 127.23
     - 127.14
   * - code of 200 e-, model
     - 138
     - 128
     - 144
     - 147
   * - code of 200 e-, transistors
     - 139
     - 129
     - 144
     - 148
   * - dark code, model
     - 0
     - 1
     - -1
     - 0
   * - signed INL (LSB)
     - -0.523
     - -0.359
     - -0.435
     - -0.587
   * - code-32 slope (mV/us)
     - 25.07
     - 22.49
     - 27.68
     - 22.52
   * - k_V
     - 0.95
     - 1.01
     - 1.01
     - 1.30
   * - step_mv
     - 31.97
     - 31.97
     - 31.97
     - 31.96
   * - tau (ns)
     - 28.2
     - 33.8
     - 21.8
     - 41.4
   * - t_d (ns)
     - 87.5
     - 109.4
     - 73.2
     - 103.4
   * - transfer gain at 200 e- (uV/e-)
     - 173.4
     - 161.4
     - 181.5
     - 185.3
   * - sigma_CDS at COL (uV)
     - 365
     - 386
     - 352
     - 340

.. figure:: transfer_curve.png

   CDS code against electrons at the four corners, from the model bench of ``make plot-runs``. The lines are the model's reads at 0 to 700 e- and the diamonds the whole column's read of 200 e- on transistors at the same trim code, schematic with the extracted comparator core. Drawn by doc/plots/transfer.py.

The full search on transistors is too long for CI and is recorded in runs/full_search_typ.txt by ``make full-search``, which runs benches/full_search.sp at typical beside the model bench (schematic with the extracted comparator core). The whole column's own search ends at trim code 31 after 11.294 us, one code below the model's 32, and its step read at code 31 gives 130 counts, inside the calibration row's 125.44 to 130.56. In that run the first trial's step at code 32 took 126.5 clocks between the two rises of COMP_LV, while the model bench's step read at code 32 took 127.99 counts on the same transistors. A trial switches the comparator's input from CAL_LO to CAL_HI while the ramp runs, and a step read converts the two levels on two ramps. The model gives both the same step, so its trials at code 32 keep their bit where the transistors' clear it. The cause of the 1.5-count difference on the transistors was not found. The model's comparator run shows no dependence of the step on the moment of the switch (design notes, Model's comparator run switched the step before the first trip).

.. figure:: calibration_search.png

   Trial codes and step counts of the six-trial search. The lines are the model's searches at the four corners from the model bench of ``make plot-runs``, and the diamonds the search on transistors at typical from runs/full_search_typ.txt (``make full-search``), schematic with the extracted comparator core. The model counts whole clocks, and the transistor record gives the time between the two rises of COMP_LV in clocks. Drawn by doc/plots/calibration.py.

Sequencer implementation
------------------------

The sequencer with its counter goes through the kit's stock OpenROAD flow (flow/config.mk, driven by flow/sequencer.tcl through ``make flow``) on sg13g2_stdcell. The flow synthesises rtl/ with the slang front end, places the block in a die of 160 by 160 um with a core of 120 by 120 um, builds the clock tree, routes it and fills the rows with fill cells. The constraints (flow/sequencer.sdc) give CLK a period of 10 ns with a derate of 0.95 early and 1.05 late. READ, STEP, SHUTTER, TRIM_WR, TRIM_IN and the outputs have 3 ns outside the block. COMP_LV, RST_N and DIV_RST_N are asynchronous and each meets a synchroniser, so they have a maximum delay of 5 ns and no hold check. The flow repairs setup and hold at its slow and fast corners, and stops before its own LVS, which fails as installed.

After the route, flow/corner.tcl loads the routed block with one Liberty at a time and times it with the flow's extraction and the derate. The flow bench (flow/report.tcl) reads these reports and the detailed router's log. The table gives the figures of ``make flow``, which are also the flow rows of the characteristics.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - cells, without fill
     - 552, of which 67 flip-flops, 4 clock gates and 26 clock-tree cells
   * - cell area
     - 8002 um2, 57 % of the core
   * - detailed-route violations
     - 0
   * - setup and hold slack at slow_1p08V_125C
     - 3.190 ns and 0.177 ns
   * - setup and hold slack at fast_1p32V_m40C
     - 4.840 ns and 0.075 ns
   * - power at typical, OpenROAD, routed
     - 288.8 uW
   * - power of the sequencer and counter at typical, transistor level
     - 126.6 uW (power row)

The flow's power comes from OpenROAD's report at typical on the routed block, with the switching activity of every pin from a gate-level run of flow/activity_tb.sv over one row of 1770 clocks (a shutter, 26 idle clocks and a read). The power row takes the sequencer's and the counter's energy per clock from their gate netlists at transistor level, without the clock tree and the wiring. The report counts the clock pin's unconditional energy on top of its state's, which about doubled the sequencer's energy in an earlier comparison (design notes, Liberty power report doubled the sequencer's energy), so the two figures are not expected to agree. The flow's extraction is used at every corner, not the extremes of the wiring's resistance and capacitance.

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

.. figure:: supply_ripple_phase.png

   Dark CDS code error against the phase of the supply ripple at typical, from the supply-ripple deck of ``make plot-runs`` (``signoff sim signoff/column.toml psrr --corner typ``), schematic with the extracted comparator core. The two rippled reads at 180 and 90 degrees give the error's quadrature pair, and the line is the sinusoid through them with amplitude 6.4 e-. Drawn by doc/plots/supply_ripple.py.

The noise figures are CDS-weighted .noise estimates with the quantization of both conversions added, because ngspice has no periodic noise analysis. Power is stated at typical only. It combines the supply currents of one whole-column row, a shutter, a read and idle clocks, with the energies per clock of the sequencer and of the counter. The row's deck starts as the start-up rules ask. The supplies rise in 100 ns, DIV_RST_N is released at 0.2 us as in the whole-column decks, and RST_N at 10.3 us with TRIM_WR held at trim code 32, so that the row begins after the ramp's reference has settled. The sequencer's energy per clock is simulated from its gate netlist with the kit's cells at transistor level, over eight clocks idle and eight clocks of a read's reset phase, and each is weighted by the clocks of its phase in the row. The counter's energy per clock is simulated the same way over eight clocks of counting and is added for every clock of both conversion windows. The rows that are not met, and those not measured yet, are listed in signoff/pending with their reasons.

.. figure:: noise_spectrum.png

   Input-referred noise density at the sense node at typical, plain and weighted by the CDS transfer |2 sin(pi f T_cds)| with T_cds = 4.86 us, from the noise deck of ``make plot-runs`` (``signoff sim signoff/column.toml noise --corner typ``), schematic. That run gives 2.11 e- rms of analog noise and 2.19 e- rms with quantization. Drawn by doc/plots/noise_spectrum.py.
