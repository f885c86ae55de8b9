.subckt photodiode PD release=1u vpin=0.4 well=2f
.param soft=50m depleted=0.1f
.func content(v) {well * (v >= vpin ? 0 : v > vpin - soft ? (vpin - v)^2 / (2 * soft) : vpin - v - soft / 2)}

* well charge
* The pinned well holds 2 fF below vpin and 0.1 fF above it, so it is empty at vpin and holds
* some 4700 e- at 0 V. Its charge is a function of V(PD) placed on a 1 fF capacitor, which keeps
* the charge exact at every time step and puts it under chgtol. The capacitance falls to the
* depleted level over the 50 mV below vpin, so Newton meets no corner.
bcharge charge 0 v=1e15 * (depleted * (v(PD) - vpin) - content(v(PD)))
vflow charge stored 0
cstored stored 0 1f
bwell PD 0 i=i(vflow)

* held empty until release
bhold PD 0 i=(v(PD) - vpin) * (time < release ? 1e-6 : 0)

* electrons in the well
belectrons electrons 0 v=content(v(PD)) / 1.602177e-19
.ends

* A photocurrent draws exactly electrons*q out of PD. End it before TX rises.
.subckt packet PD electrons=0 start=1u width=400n
isink PD 0 pulse(0 {electrons*1.602177e-19/width} {start} 1n 1n {width-1n} 1)
.ends
