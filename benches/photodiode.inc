* bench photodiode: PD follows the sense node's DC level firmly until settle
* and floats after it, so it keeps the charge that TX spills back at turn-off
* and returns it at the next transfer, as a pinned diode does. Release it
* before the first TX edge that the deck measures from. The 1 fS left after
* settle matches gmin. A 1 pS hold leaked about 80 e- into PD over a read.
.subckt photodiode PD SN settle=1u
etrack track 0 SN 0 1
bhold track PD i=(v(track) - v(PD)) * (time < settle ? 1e-6 : 1e-15)
.ends

* a packet: a sink draws exactly electrons*q out of the sense node through TX
.subckt packet PD electrons=0 start=1u width=400n
isink PD 0 pulse(0 {electrons*1.602177e-19/width} {start} 1n 1n {width-1n} 1)
.ends
