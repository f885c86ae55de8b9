* bench photodiode: a pinned diode of 2 fF that follows the sense node's DC
* level, firmly until settle and through 1 TOhm after it, so it keeps the
* charge that TX spills back between reads. A sink draws exactly
* electrons*q out of the sense node through TX between start and start+width.
.subckt photodiode PD SN electrons=0 start=1u width=400n settle=1u
etrack track 0 SN 0 1
bhold track PD i=(v(track) - v(PD)) * (time < settle ? 1e-6 : 1e-12)
cdiode PD 0 2f
isink PD 0 pulse(0 {electrons*1.602177e-19/width} {start} 1n 1n {width-1n} 1)
.ends
