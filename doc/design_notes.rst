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

The bench photodiode keeps the charge that TX spills back, so the dark level of a read depends on the reads before it. Started at the sense node's level, the photodiode moved the first read's COL by 150 to 300 mV. Started 0.9 V above it, the first read lands within 25 mV of the steady dark level at the four corners in the cg deck. In the whole column the first read still differs from the second by about 50 counts at typical, so the code of 200 e- is 67 counts instead of about 116, and 7 counts at slow. The function row at slow and the supply-ripple row stay open on this. A shutter phase that pulses TX with RST before the first read, or two leading reads in each deck, would remove it. The first costs a sequencer change, the second about 20 CPU minutes a corner.
