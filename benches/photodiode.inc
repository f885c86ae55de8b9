* bench photodiode: PD follows the sense node's DC level plus offset, firmly
* until settle and through 1 TOhm after it, so it keeps the charge that TX
* spills back at turn-off and returns it at the next transfer, as a pinned
* diode does. With no offset the dark offset reaches its steady state only
* after two reads. Started 0.9 V above the sense node, the first transfer
* leaves COL within 25 mV of its steady dark level at the four corners.
.subckt photodiode PD SN settle=1u offset=0
etrack track 0 SN 0 1
vshift track shifted {offset}
bhold shifted PD i=(v(shifted) - v(PD)) * (time < settle ? 1e-6 : 1e-12)
.ends

* a packet: a sink draws exactly electrons*q out of the sense node through TX
.subckt packet PD electrons=0 start=1u width=400n
isink PD 0 pulse(0 {electrons*1.602177e-19/width} {start} 1n 1n {width-1n} 1)
.ends
