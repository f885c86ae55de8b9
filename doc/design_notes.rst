Design notes
============

Each entry is a design failure met while building the column, with its cause and its fix.

Sense node drifts in hold
-------------------------

After RST opened, COL crept up by about 1.2 mV/us at every corner, which is 20 counts over one CDS interval. The cause was ngspice's default gmin of 1 pS from every node to ground, which discharges the floating sense node by about 0.9 pA. Every run now sets gmin to 1e-15 in the configuration's [spice] options, and the drift is gone.

Transfer gate spills charge onto the sense node
-----------------------------------------------

With TX driven to 3.3 V, a dark read moved COL by 140 to 190 mV, far beyond the dark-level row. A 3.3 V gate over a sense node near 0.9 V holds about 1 fC of channel charge. The amplifying pixel multiplies what is left on the sense node by its open-loop gain, and the column saturates while TX is high, so the charge does not return evenly at turn-off. TX now swings to a transfer-gate rail at 0.55 VDDA (tx_rail), which leaves about 5 mV of dark offset once the photodiode is in its steady state. A rail at VDDA/2 was too low at slow_cold, where the packet no longer crossed TX.

Photodiode model loses the spilled charge
-----------------------------------------

A bench photodiode that is pinned firmly between reads gave dark offsets of 120 to 180 mV at COL, because the charge that TX spills into the photodiode at turn-off was removed by the bench instead of returning at the next transfer. The bench photodiode now floats on 1 TOhm after its first microsecond, as a pinned diode keeps its charge, and every deck runs two reads before the ones it measures. A 2 fF capacitor on PD slowed that settling to about four reads and was taken out.

Floating comparator input stops the operating point
---------------------------------------------------

The first pixel loop run reported a loop gain of 4e-6. The stand-in comparator capacitor left a node with no DC path, the operating point failed, and ngspice continued from a transient operating point with the column at VDDA. The loop deck now loads COL with comparator_core in auto-zero, which gives every node a DC path.

Quantization referred through the wrong gain
--------------------------------------------

Once the noise deck took its spectrum at the preamp output, the quantization term fell tenfold, because it was divided by the gain to that output. The 250 uV step belongs to the comparator's input, so the measurement now takes a second gain, from charge to COL, for the quantization of both conversions.

Bias line closes a loop through the ramp
----------------------------------------

With the ramp held in reset on the comparator's ramp input, the noise deck gave 7.0 e- at slow and 5.4 e- at slow_cold, and the sense-node amplifier's share had a peak near 550 kHz. The comparator's tail and the ramp's reset follower shared VBP. The tail node follows the preamp's common mode, couples into VBP, moves the follower's current and so the ramp level, which returns through C_IN2 to the preamp. A 1 pF decoupling capacitor on each bias line lowered the figure to 3.8 e- only, and made the reset levels of consecutive reads at fast differ by 20 mV, so it was taken out again. The follower now takes its own copy of the bias from VBN, which gives 2.7 e- at slow and 2.1 e- at slow_cold.

Whole-column read too slow for CI
---------------------------------

The first whole-column deck had simulated 3 us after 15 CPU minutes. Every pin of the sequencer passed through a kit cell at transistor level, and XSPICE cut trtol to 1. Setting xtrtol to 7, a relative tolerance of 2e-3 in the whole-column decks, and leaving kit cells only on the pins that drive the level shifters and on COMP_LV brought a read of 1568 clocks to about 10 CPU minutes. The pins that meet only the bench (CLK, the resets, READ, STEP, the trim inputs and CODE) go straight to the bridges. A digital clock from d_osc was tried as well and failed, because ngspice rejected time steps that Icarus had already passed.

Whole-column operating point does not converge
----------------------------------------------

With the sequencer's outputs at their reset levels, the ramp runs, the sense node and the comparator's gates float, and the switched capacitor's plates float between open switches. Gmin stepping, source stepping and the transient operating point all failed. The whole-column decks now start from zero with uic, release RST_N 1 us after the supplies, and let the first read's reset phase set the floating nodes.

First read of a deck is off its steady dark level
-------------------------------------------------

The bench photodiode keeps the charge that TX spills back, so the dark level of a read depends on the reads before it. Started at the sense node's level, the photodiode moved the first read's COL by 150 to 300 mV. Started 0.9 V above it, the first read lands within 25 mV of the steady dark level at the four corners in the cg deck. In the whole column the first read still differs from the second by about 50 counts at typical, so the code of 200 e- is 67 counts instead of about 116, and 7 counts at slow. The function row at slow and the supply-ripple row stay open on this. The bench photodiode's offset also had the wrong sign: it held PD 0.9 V below the sense node, not above it. The sequencer now has a SHUTTER input, and every whole-column deck starts with one shutter, which empties the photodiode through the sense node as a read's transfer does. The bench photodiode follows the sense node until just before the shutter and has no offset.

Clock breakpoints set the cost of a read
----------------------------------------

A pulse clock with 100 ps edges puts four breakpoints in every period. After each breakpoint ngspice restarts from a step of a tenth of the distance to the next one, so every clock edge cost about 14 time points, 28 of the 35 points in a clock period. The bench clock is now a 100 MHz sine from a 500 Ohm source, which has no breakpoints, and the whole-column decks cap the time step at 2 ns. The sequencer's input bridge squares it at half VDDD, so each clock edge lands within one time step of its crossing. A 3 us stretch of the start of a read took 4757 time points instead of 10488 and half the CPU time. The remaining points follow the digital events at every clock edge and the edges of PH1 and PH2.

Most of them come from PH1 and PH2. The column deck cut to its first 2.5 us took 3329 time points up to 2.1 us at typical. With DIV_RST_N held low, so that the ramp's two-phase clock stops while the sequencer's clock runs, the same stretch took 1204, and with no clock at all 1130. Each edge of PH1 or PH2 passes a level shifter into the ramp's switches and restarts the time step from about 70 ps (Ramp clock set the cost of a read).

Ramp's held level did not follow the supply
-------------------------------------------

The supply-ripple error was 27 to 42 e- in steady state, because the ramp's held reset level followed VDDA by 0.15 while the column in hold followed it by 0.28 to 0.38 and the running ramp by 0.40. An AC run of the pixel, the comparator and the ramp in reset at 100 kHz measured these gains. The reset taps now hang from two pmos diodes below VDDA instead of from a divider across the whole supply, so they sit near 0.45 V and follow VDDA by about 0.3 (0.29 to 0.31 over the corners). The ramp capacitor's split moved from 0.8 pF to 0.54 pF towards VDDA, so the running ramp follows by about 0.3 as well.

With the whole column started from zero, the diode stack's node at first stopped the transient with a time step too small, because nothing slowed it down. A 10 fF wire load on each of its two nodes mended it.

Reset switch kicked the ramp
----------------------------

The ramp's 8 um reset switch dropped the ramp by 7 to 17 mV when RAMP_RST opened, on top of the 6 mV pedestal. The reset trip then landed near count 123 of 128 at slow, and at slow a calibration trial's first trip came after the 64-clock limit. The switch is now 2 um wide, which gives a kick of 2.8 mV at typical (ramp bench), and the taps are 5 mV apart, so the ramp starts about 8 mV below V_AZ.

Photodiode hold leaked into the photodiode
------------------------------------------

The bench photodiode floated through 1 TOhm after its release. With the photodiode near 0 V after TX's spill and the sense node near 0.9 V, that resistor carried about 0.8 pA, some 80 e- in a read, which made the whole column's dark signal about -13 mV and pushed the signal trip ahead of the ramp's start. The conductance after the release is now 1 fS, the same as gmin.

Charge tolerance let the spilled charge wander
----------------------------------------------

With ngspice's default chgtol of 1e-14 C, which is some 60000 electrons, the truncation-error control ignores the charge that TX spills onto the photodiode, and with it the dark level. In the cg deck it changed by up to 100 e- from read to read at the fast corners, so the cg deck sets chgtol to 1e-18. The whole-column decks ran at reltol 2e-3 with the default chgtol, and there the first read after the shutter lay -10, -10, -16 and 13 counts off the last dark read at typical, slow, fast and slow_cold.

The first-read deck with its read period set to 17.5 us, as in the supply-ripple deck, separates the settings. Its steady reads differ by the counts below (schematic with the extracted comparator core, ``signoff sim`` of each setting at the four corners).

.. list-table::
   :header-rows: 1

   * - Setting
     - typ
     - slow
     - fast
     - slow_cold
   * - reltol 2e-3, default chgtol
     - 35.7
     - 0.8
     - -28.0
     - -0.2
   * - reltol 1e-3, default chgtol
     - 35.4
     - 0.3
     - -28.8
     - -0.2
   * - reltol 5e-4, default chgtol
     - 29.4
     - 0.8
     - -28.0
     - 1.5
   * - reltol 2e-3, chgtol 1e-17
     - 1.8
     - -1.1
     - 6.5
     - -1.3
   * - reltol 2e-3, chgtol 1e-18
     - -0.5
     - -0.3
     - 6.2
     - -1.9
   * - reltol 1e-3, chgtol 1e-18
     - -0.2
     - 0.4
     - -0.6
     - 0.4

A tighter reltol alone does not help, while chgtol does. Two other attempts failed. A grid of breakpoints every 100 ps over 17 ns around each TX edge, at reltol 2e-3 and the default chgtol, gave 8.9, 0.4, 16.2 and 0.0 counts. A photodiode with a storage well, an nmos channel under a fixed gate that holds the spilled charge near a pinning level, gave 11.2, 12.7, -8.0 and 4.4 counts at reltol 2e-3. It was not kept.

In the whole column with a shutter and two dark reads, reltol 2e-3 with chgtol 1e-18 gave codes of 1 and 1 at typical, -1 and 1 at fast and 0 and 1 at slow_cold. The same deck at reltol 1e-4 with chgtol 1e-18 had given 1 and 1 at typical, and at the decks' earlier setting it gave -10 and 0. reltol 1e-3 with chgtol 1e-18 gave 1 at typical too, with 131542 time points against 102634 at reltol 2e-3, and a time reversal in the co-simulation's shim. The whole-column decks therefore run at reltol 2e-3 with chgtol 1e-18. At the ramp clock of that time the tighter charge tolerance cost 3.3 times the time points of a read (Ramp clock set the cost of a read). With the ramp clock at CLK/32, the same deck at typical gave codes of 2 and 0 at reltol 1e-4 and 3 and 2 at reltol 2e-3, both with chgtol 1e-18, in 159962 and 65116 time points. The first read agrees within one count, the second does not.

Ramp clock set the cost of a read
---------------------------------

At chgtol 1e-18 the column deck's first 4 us at typical took 20834 time points, and its last microsecond, with the sequencer idle after the shutter, took 5053. With DIV_RST_N held low, so that PH1 and PH2 stop, the same stretch took 2884 points and the idle microsecond 501, which is the 2 ns cap on the time step. Each edge of PH1 or PH2 restarts the time step after its bridge's breakpoint and passes a level shifter whose fast nodes the charge tolerance now resolves, so it cost about 90 time points, some 90 % of a read's. The ramp clock now runs at CLK/32 instead of CLK/8, and each half of the switched capacitor is four times larger, so the reference current stays. The same stretch then took 7539 points and the idle microsecond 1667, close to the 1574 points a microsecond of a whole read at the earlier tolerance and clock (31486 points over 20 us).

With the larger switched capacitor alone, the ramp at code 32 deviated from its straight-line fit over counts 24 to 152 by 9.4, 17.7, 5.3 and 7.5 uV at typical, fast, slow and slow_cold, against 0.6, 1.2, 0.6 and 0.6 uV at CLK/8 (ramp bench, linearity_uv). A filter capacitor of 8 pF on the summing node instead of 2 pF left it at 7.9 uV at typical, because the ripple reaches the ramp through the copy of the reference current, outside the loop. The copy mirror's output gate now takes its voltage through a rhigh of 0.5 by 220 um onto a 20 by 20 um cmim, about 0.5 us, which gives 1.1, 1.7, 0.8 and 1.0 uV. The filter delays the bank's start, so the bank settled about 7 us after VDDA rose at typical, in a run before the change to the loop's degeneration below. The ramp loop's phase margin fell from 96.7 to 85.1 degrees at typical and from 92.8 to 76.3 at fast, because the half-period sampling delay that the ramp_loop deck subtracts is four times longer, and in the crossings configuration it fell to 56.8 degrees at ff, 2.97 V and 85 C. The loop amplifier's degeneration rhigh went from 121 to 180 um, which lowers its G_m and the crossover to 260 to 290 kHz at the hot crossings. The margin is then 64.9 to 101.3 degrees at the crossings and 82.0 to 98.7 degrees at the corners (ramp_loop deck). The ramp bench takes about 117 CPU seconds a corner instead of about 320.

First read falls in the ramp bank's settling
--------------------------------------------

With the ramp clock at CLK/32 and the filter on the copy mirror's gate, the column deck at slow_cold put the first dark read after the shutter 9 counts below the last dark read, and the supply-ripple deck put it 10 counts below its second read, while at fast the supply-ripple deck's first two reads agreed, and at typical and slow, in a run without the filter, they lay within one count (``signoff sim`` of both decks, schematic with the extracted comparator core). The decks release RST_N 1 us after VDDA and start the first read at 4.1 us, so its conversions come about 7.7 us after VDDA rises. At typical the bank has only just settled then (ramp bench), and at slow_cold it settles later. The datasheet asks for RST_N at least 10 us after VDDA. In the clean-clone run, with the ramp loop's degeneration at 180 um (Ramp clock set the cost of a read), the column deck put the first dark read 0, 1, -3 and -3 counts off the last dark read at typical, slow, fast and slow_cold. The whole-column decks now follow the start-up rules, with DIV_RST_N released at 0.2 us, RST_N at 10.3 us and the first read at 12.4 us. With the transfer gate's slower fall and the pinned bench photodiode, the column deck put the first dark read 0, 0, -1 and 0 counts off the second at typical, slow, fast and slow_cold, and with the comparator core's smaller output capacitors the clean-clone run named in README.md puts it 0, 0, -1 and -1 counts off.

At fast the column deck's three dark reads gave 2, -3 and 6 counts before that change and 3, -2 and 6 in the clean-clone run. The first-read deck at fast shows 6 counts between steady reads at reltol 2e-3 with chgtol 1e-18 and under one count at reltol 1e-3 with chgtol 1e-18, so the decks' reltol still moves the codes at fast.

Ramp bench stopped at one crossing
----------------------------------

After the ramp clock moved to CLK/32, the ramp bench at ff with wcs passives, 3.63 V and -20 C stopped at 40.24 us with a time step too small at VBN. There all six trim bits changed on the same edge as the slot's reset. The bench now changes the code 20 ns into each reset, which leaves 60 ns before the ramp starts. The run at that crossing then completes, and the ramp rows hold at the four corners and the other three crossings (``signoff sim`` of the ramp bench at each). Why the shared edge stopped the run at that crossing only was not found.

Co-simulation shim reported time reversals
------------------------------------------

At chgtol 1e-18 the Icarus shim of d_cosim printed time reversals at fast, 1.7 ps at 32.6 ns while RST_N held the sequencer, and at slow_cold seven of up to 43 ps within the reads. The shim reports a reversal whenever ngspice rejects a time step longer than one unit of the logic's time precision after the logic has advanced, and the precision was 1 ps. The RTL's precision is now 100 ps. The logic has no delays and is clocked every 10 ns, so no clocked decision changes. The column deck's first 300 ns at fast reproduces the report at 1 ps and gives none at 100 ps.

Sense-node gate too large for the noise at the crossings
--------------------------------------------------------

At ss transistors with bcs passives and at ff, both at 2.97 V and 85 C, the noise deck gave 3.15 and 3.11 e-, over the 3.0 e- of the specification. M_AMP's gate is most of the sense node's capacitance, and its 1/f noise in electrons grows as that capacitance over the root of the gate area, so a smaller gate is quieter. M_AMP went from 1.5 by 0.8 um to 1.2 by 0.7 um, which gives 2.79 e- at the worst crossing and raises the conversion gain by about 21 %.

The third crossing of the review's case D5 is ff with bcs passives at 3.63 V and 85 C. With M_AMP back at 1.5 by 0.8 um and the rest of the column as it is now, the noise deck gives 3.08 e- at ss with bcs passives at 2.97 V and 85 C, 3.00 e- and 2.98 e- at ff with bcs passives at 2.97 V and at 3.63 V, both at 85 C, and 2.05 e- at ff with wcs passives at 3.63 V and -20 C (``signoff sim`` of the noise deck, schematic with the extracted comparator core). M_AMP stays at 1.2 by 0.7 um.

Supply step stopped the start at slow
-------------------------------------

With the supplies stepping to their full level at time zero, the column and supply-ripple decks stopped at slow with a time step too small within the first femtoseconds, and the dark reset-trip deck stopped at the diode stack of the ramp's reset taps. The whole-column decks now raise VDDA and VDDD in 100 ns.

Gain stage's offset is not auto-zeroed
--------------------------------------

With 8 mismatch samples at typical, the comparator bench gave residual offsets of -11.5 to 7.5 counts on the schematic and -8.1 to -0.1 counts with the extracted core, against a limit of 8 counts. Runs with mismatch in only some devices traced about 4.7 counts of sigma to the gain stage's nmos mirror (1 by 1 um) and 1.4 counts to its input pair, against under one count for the core after auto-zero. The preamp's gain of about 10 divides the gain stage's offset but does not store it. The mirror is now 3 by 3 um and the pair 8 by 1 um. The comparator bench with the same 8 samples and the extracted core gives -5.2 to -0.8 counts (1.4 counts rms), and the trip delays grow by about 4 counts to 9 to 15 counts over the corners. The dark reset trip from benches/reset_trip.sp with the same samples lands at 38.2 to 41.8 counts, inside the 32 counts that keep it in its window.

First read after the shutter was off its steady dark level
----------------------------------------------------------

In the clean-clone run, the first dark read after the shutter differed from the dark read after the 200 e- read by -16 counts at typical and -14 at slow_cold. At slow and fast its signal conversion saw no trip, because the dark signal lay below the ramp's start, and the code ran to the end of the window (662 and 663 counts off).

benches/first_read.sp reproduces it in under a minute a corner. It runs the pixel, the column load and the comparator core with bench controls that follow the sequencer's phase table, and a shutter followed by three dark reads. At reltol 1e-4 and chgtol 1e-18, with the old shutter, the first read's swing lay -3.2, -5.1, -9.9 and -4.0 counts from the third read's at typical, slow, fast and slow_cold, and the photodiode started the first read 3 to 10 mV above its level before the later reads. TX had opened on a sense node held by the reset loop, which takes a different share of TX's channel charge than the floating sense node of a read, so the photodiode kept a different spill. Opening RST 8 clocks before TX fell, tried in an earlier form of the deck whose comparator took its column only during auto-zero, overshot to 17 to 42 counts the other way, because the kick of RST then landed on the sense node and the photodiode together.

The shutter now repeats a read's pixel sequence after emptying the photodiode: RST and TX together, RST alone, 30 clocks with the sense node floating, then TX for a read's transfer time. The first read lies 0.09 to 0.46 counts from the third at the four corners in the same deck, which is the first_read_pixel row. The deck runs at a tolerance that the whole-column decks cannot afford (Charge tolerance let the spilled charge wander).

Supply-ripple reads are limited by the decks' tolerance
-------------------------------------------------------

The supply-ripple deck takes its second dark read as the reference and reads two dark reads on 10 mV of 100 kHz ripple. At reltol 2e-3 it gave 19.9 e- at typical, 46.9 e- at slow and 11.0 e- at slow_cold. At fast the rippled reads were 98, 661 and 94 counts and the 200 e- read lay below the dark reads, and the same deck with no ripple (``signoff sim signoff/column.toml psrr --corner fast --at ripple_mv=0``) gave 98, 661 and 98. So the split of the rippled reads at fast comes from the simulation and not from the supply. The first-read deck with its read period p set to 17.5 us, as in the supply-ripple deck, shows the same thing on the pixel alone. At reltol 2e-3 its steady reads differ by 36 counts at typical and -28 counts at fast, and the photodiode's level before the reads alternates between two values. At reltol 1e-4 with chgtol 1e-18 they differ by at most 0.28 counts at every corner. The bench photodiode is a floating node of well under a femtofarad, so a small error in the charge that TX spills into it moves its level by tens of millivolts. The whole-column decks now run at chgtol 1e-18 (Charge tolerance let the spilled charge wander), and the clean-clone run gives 11.4, 16.1, 9.3 and 6.1 e- at typical, slow, fast and slow_cold.


Transfer gate fell as fast as its level shifter
-----------------------------------------------

TX went through the same fast level shifter as every other control, so its fall took about a nanosecond, and the charge that its channel spilled into the photodiode depended on how finely ngspice resolved that edge. TX now has its own driver, tx_driver, whose pull-down sinks a copy of a tenth of the bias reference, so the row line falls at I/C. Its fall from 90 to 10 % of the rail takes 84, 102, 63 and 134 ns at typical, slow, fast and slow_cold in the column deck (schematic with the extracted comparator core), well inside the 580 ns transfer phase.

Transfer-gate rail drooped at each rise of TX
---------------------------------------------

With 10 by 10 um of decoupling, the transfer-gate rail dropped by about 300 mV at fast when TX rose and charged the row line. With 40 by 40 um the droop is 19 to 25 mV at the four corners (column deck), but on the old divider of 1.5 MOhm the rail then took 9.5 us after VDDA to come within 0.1 % at slow_cold. The divider's resistors are now half as long, which draws 4.4 uA at typical instead of 2.2 uA, and the rail comes within 0.1 % in 2.4 to 4.8 us over the four corners, inside the 10 us that the start-up rules give.

Function name as a subcircuit parameter
---------------------------------------

The first pinned photodiode named its capacitance above the pinning voltage floor. ngspice stopped with "Cannot compute substitute", because floor is one of its functions in an expression. The parameter is now called depleted.

Bright read leaves charge in the photodiode
-------------------------------------------

In the first-read deck at reltol 1e-4 with chgtol 1e-18, a dark read after a 200 e- read lies 2.6, 3.4, 2.4 and 4.6 counts above the steady dark read at typical, slow, fast and slow_cold, and the full-well deck leaves 112, 143, 92 and 161 e- after a full well (schematic with the extracted comparator core). TX's channel lies above the sense node at the end of a transfer, so the photodiode follows the sense node down, and the pinned well and TX's source diffusion on the photodiode's side keep charge in proportion to how far the signal lowered the sense node. A copy of the pixel without that diffusion gave 1.3 counts at typical and 3.0 counts at slow_cold. A transfer-gate rail that tracks TX's threshold, so that the channel stays between the pinning level and the sense node, would be the fuller fix. Not mended yet.

Slow transfer-gate fall does not free the tolerance
---------------------------------------------------

With TX falling in 63 to 134 ns and the pinned well, the first-read deck (pixel, comparator core and TX through its rail and driver, with bench controls) still depends on the tolerance. Against its run at reltol 1e-4 with chgtol 1e-18, the shift of the first read, the difference of two steady reads and the read after a bright one lie up to 3.7 counts off at reltol 2e-3 with chgtol 1e-18, up to 2.7 counts off at reltol 1e-3 with chgtol 1e-18 and up to 5.9 counts off at reltol 2e-3 with the default chgtol. The 2 ns cap on the time step already forces about 41300 time points in that deck, so the tight setting costs only 1.1 to 1.5 times the loose ones there. The whole-column decks choose their setting from the convergence table (Convergence of the whole-column codes), not from this deck.

Ramp clock still sets the cost of a read
----------------------------------------

The column deck at typical (a shutter, two dark reads and a read of 200 e-, 59.9 us, reltol 2e-3 with chgtol 1e-18, ``signoff sim`` on the schematic with the extracted comparator core and the faster ngspice build) took 108770 time points. Counted by phase, the 10.3 us before the release of RST_N, with the sequencer held in reset and only the ramp's clock running, took 17682 points (1717 a microsecond), and the shutter 4183. Each read took about 28300 points (1790 a microsecond). Its reset phase ran at about 2000 points a microsecond, both settle phases and the transfer at about 1700, the reset conversion at about 2050 and the signal conversion at about 1760. The phases of a read therefore cost about what the idle ramp clock costs, and the 2 ns cap on the time step accounts for 500 points a microsecond. The rest follows the edges of PH1 and PH2.

Three cheaper settings were weighed at typical. On the first 6 us of the column deck as it was before the start-up rules were followed (RST_N released at 1 us, the shutter at 1.2 us), ``.option klu`` gave the same 47344 iterations and 14512 time points, in 51.9 s against 53.1 s with Sparse. Bridge output edges of 500 ps instead of 50 ps gave 10148 time points against 10300 over the first 6 us of the present deck, before the release of RST_N. On the earlier 6 us the default chgtol took 4924 time points against 11274, but the first-read deck shows that it moves the codes by up to 5.9 counts (Slow transfer-gate fall does not free the tolerance). None of them was kept. Holding the ramp's reference while the conversions run, or a slower reference clock with a lower loop crossover, would remove most of the remaining points. Neither is built.

Liberty power report doubled the sequencer's energy
---------------------------------------------------

OpenSTA's power report from the kit's typical Liberty, with the switching activity of an Icarus run of the sequencer's gate netlist over the clocks of the energy deck, gave 1093 fJ a clock idle and 2095 fJ in a read's reset phase. The gate netlist at transistor level gave 576 and 1065 fJ over the same clocks. For a lone flip-flop whose clock toggles with D and Q low, the report gave 54 fJ a clock, while the Liberty's entry for the clock pin in that state gives 21.5 fJ. The report adds the pin's unconditional entry of 31.7 fJ to the entry of the state. The sequencer's energy still comes from the deck at transistor level, now over eight clocks of each phase.

Sine clock stopped the sequencer's energy deck
----------------------------------------------

To rid the sequencer's energy deck of the pulse clock's breakpoints, a sine squared by a kit buffer on its own supply drove the clock buffer. The run stopped at 29.9 ns with a time step too small inside the clock buffer, after 85 CPU seconds on the faster ngspice build, while the whole deck with the pulse clock took 148. The deck keeps the pulse clock.

Power row averaged the ramp's start
-----------------------------------

The power command's read deck released RST_N 1 us after the supplies and averaged the supply currents from the shutter at 1.2 us. In the whole column at typical, the gate of the ramp's current bank, averaged over four ramp clocks, is still 1.6 mV above its final level 8 us after VDDA rises and 0.8 mV above it at 9 us, and VDDA's current in those first microseconds is 40 to 45 uA against about 45 uA once settled. The deck now starts as the start-up rules ask, with DIV_RST_N at 0.3 us (now 0.2 us, the whole-column bench's own value), RST_N at 10.3 us, the shutter at 10.5 us and the read at 12.4 us, and the bank's gate moves by 0.11 mV over the read. VDDA's share rose from 177.7 to 181.2 uW and the total from 303.8 to 307.9 uW.

Short pixel decks found no operating point
------------------------------------------

In the clean-clone run the first-read deck at typical, fast and slow_cold and the full-well deck at slow_cold found their operating points only through ngspice's transient fallback, after gmin and source stepping failed. At time zero the sense node floated between an open RST and an open TX, and in the first-read deck the comparator's inputs floated as well, while gmin is 1e-15. Both decks now hold RST high, and the first-read deck also AZ, until just before the shutter or the first read, and give the driver's latch a node set. The operating point then converges without the fallback at the four corners, and the first-read deck gives 0.38, 0.39, -0.45 and -0.01 counts at typical, slow, fast and slow_cold (``signoff sim``, schematic with the extracted comparator core).

Search at an end of the trim reported success
---------------------------------------------

CAL_FAIL rose only when a trial's first trip timed out. A slope that the trim cannot reach drives every trial the same way, so the search ended at code 63 or 0 and set CAL_DONE alone. The sequencer bench at untrimmed slopes of 0.5 and 2.0 ended at codes 63 and 0 with 197 and 93 counts a step and CAL_FAIL 0, and its longest search, with no second trip in any trial, ended at 63 without CAL_FAIL as well. The last trial decides only bit 0, so a search has pointed beyond the trim exactly when it ends at code 0 or 63. The sequencer now sets CAL_FAIL then, from the last trial's outcome and the five bits above it.

Comparator core's time constant had no margin
---------------------------------------------

The output capacitors were sized for an output time constant just under 50 ns at slow_cold, and the wire from the core's output pins to the gain stage was in no deck. On the extracted core the preamp gave 49.998 ns at slow_cold, and 2 fF on each output gave 50.49 ns (core_tau bench at slow_cold, ``signoff sim``). The gain stage's cell now carries 2 fF on each input, and the output capacitors are 9.3 um square instead of 10.5 um. The preamp then gives 28.3, 34.0, 21.7 and 41.9 ns at typical, slow, fast and slow_cold on the extracted core (``signoff run signoff/comparator_core.toml``).

Comparator core's tracks were not mirrored
------------------------------------------

The A B B A pair makes gatep and gaten, and OUTP and OUTN, cross the axis. Each net ran on one track of its own, gatep at y 30.5 um and gaten at 31.1, OUTP at 17.4 and OUTN at 18.0, so the two sides saw different neighbours. Extracted, gate to VDDA was 2.08 against 2.37 fF and output to VSSA 7.21 against 6.22 fF. Each pair of nets now runs on two levels that swap at the axis, which gives 2.25 against 2.29 fF and 6.34 against 6.00 fF. A first form of the swap crossed gatep over on metal3, about 3 um below the AZ line. It coupled AZ into gatep by 0.203 fF against 0.146 fF into gaten, and the offset that core_tau prints rose from about 0.05 to 0.6 mV, about 10 mV for each femtofarad of imbalance. The crossings are now on metal1 and metal2 below the pair's gate contacts, with AZ at 0.156 and 0.154 fF and an offset of 0.10 to 0.16 mV. The schematic alone gives 0.08 to 0.13 mV, so the earlier layout's 0.05 mV came from an imbalance that happened to cancel it.

AZ settling print measured the switch's kick
--------------------------------------------

The column deck's settle_az_uv took COL at the edge where AZ falls and at the start of the reset conversion, 80 ns later, and gave 396 to 522 uV. AZ's switch puts its charge on COL through C_IN1 when it opens, and the pixel's hold loop takes about 1 us to restore it. In a copy of the column deck cut after the second read (37 us, typical, ``signoff sim``, schematic with the extracted comparator core) COL lay 720 uV below its level before AZ 6 ns after AZ fell, 497 uV below at 80 ns and 41 uV below at 400 ns. The print now takes COL just before AZ falls and at the end of the reset conversion, and a second print gives what is left of the kick at the reset trip. Both are under a quarter of a count at the four corners.

Reset test looked at three instants
-----------------------------------

The sequencer bench counted unknown outputs after the first reset, after the release of RST_N and in each reset of a search, so an output that went unknown between those instants passed. With CODE_VALID forced to Z for 20 ns at 100 us the bench printed 0 unknown outputs. It now counts them on every clock from the first reset onward, and the same forced Z gives 2.

Run times compared two counts of time points
--------------------------------------------

ngspice prints the transient time points with the rejected ones and the accepted ones apart. The run times once set a count with the rejected points (64476 for the column deck cut to its shutter and first dark read, 28.2 us) against an accepted count of an earlier run (50151), and concluded that this machine's ngspice takes more steps. The ratio of the two, 1.29, is that of all to accepted points in the whole column deck at typical (139818 to 108683), whose accepted count matches the earlier ngspice's 108770. README.md now gives accepted counts, and the rejected ones only where it says so. The cut deck took 64499 and 64476 points with the rejected ones before and after the comparator core's output capacitors were cut (``signoff sim``, schematic with the extracted comparator core), so that change left a read's cost as it was.

Symmetric core shows the schematic's own offset
-----------------------------------------------

With the mirrored tracks the comparator bench's residual offset over its 8 mismatch samples at typical went from -5.19 to -0.84 counts to -6.85 to -0.71 counts. Over 32 samples (``signoff sim`` of the comparator bench with ``--samples 32``, extracted core) the earlier layout gave a mean of -2.34 counts with a standard deviation of 1.54, and the mirrored layout -3.03 counts with 1.86. The 2 fF input wires of the gain stage alone left the earlier layout's 8 samples unchanged, and the smaller output capacitors alone left the schematic's 8 samples unchanged within 0.01 counts. The shift of the mean is the schematic's own offset, which the earlier layout's unequal coupling of AZ into the two gates happened to cancel. The two extracted netlists also list the core's devices in another order, so a sample of one need not draw the same values for each device as the same sample of the other. The worst sample stays 1.15 counts inside the comparator_offset row.

Model's comparator run switched the step before the first trip
--------------------------------------------------------------

The model bench's comparator deck first switched the comparator from CAL_LO to CAL_HI 100 ns after the bench ramp crossed the stored level. The chain answers about 116 ns after that crossing at typical, so COMP_LV rose only once, on CAL_HI, and the deck measured no step. The switch now comes 300 ns after the crossing. The same deck with the switch 25 ns after COMP_LV rises, as the sequencer makes it, gave the same time between the two trips to within 0.01 ns, so the step does not depend on when the input switches.

Model's reads were taken during the end of a read
-------------------------------------------------

The model's run bench requested each read as soon as CODE_VALID rose. The sequencer then still runs the 20 clocks of the read's end phase and takes READ only when idle, so the request was dropped and the bench printed the previous read's code again (a dark read of 141 counts after a read of 200 e-). The bench now waits for the end phase after each read and stops with an error when a read or shutter request is not taken within two clocks.

Model's transfer curve came from reads without a shutter
--------------------------------------------------------

The model bench's pixel deck first read its packets in reads that followed one another, with no shutter between them. At fast it gave 37.04 mV for 200 e-, while the whole column moved COL by 36.26 mV for the same packet in the read after its shutter (the model bench's whole-column deck with COL saved, run by hand at fast). The model's code of 200 e- was then 147 against the transistors' 144, at the edge of the agreement row's 3 LSB. In an array every read follows its own row's shutter, so each read of the pixel deck now follows a shutter with the sequencer's times. The same deck then gives 36.29 mV at fast.

Model's run stopped on a failed search
--------------------------------------

In the clean-clone run the trim-cell fault moved the typical ramp so far that the model's search failed after three trials. The model's run treated any search of fewer than six trials as a crash, so the model bench gave no figure at typ and the fault was not judged. The model now prints the number of trials, accepts a short search when CAL_FAIL is set, and reads at the code the search ended on. On the fault's parameter file of that run it ends at code 28 with CAL_FAIL set after three trials. A run of the faults alone after the change (``signoff run signoff/column.toml --only faults``, schematic with the extracted core) caught the fault. The whole-column step read gave 133, 144, 127 and 143 counts at typical, slow, fast and slow_cold, at the codes 28, 31, 23 and 31 where the model's search ended, so the calibration row failed at three corners.

Model's fault read two corners at a time
----------------------------------------

In the first clean-clone run with the column model the faults took 1420 s after the specification rows, and CI took 68.9 minutes. signoff gives each of the column's four faults a quarter of the cores it is given, so with eight the trim-cell fault ran the model bench at two corners at a time while the other three faults had ended within a minute. The column configuration now runs with twice the machine's cores. In a clean-clone run after the change the faults took 806 s with the four corners side by side, and CI took 50.6 minutes.
