first dark read after the shutter and after a bright read against a steady dark read, pixel on its column with bench controls
.include $ROOT/benches/photodiode.inc

* The charge that TX spills at its edges is a few hundred electrons, so the
* deck needs a charge tolerance near one electron as well as a tight reltol.
.option reltol=1e-4 chgtol=1e-18

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xload col vdda 0 column_load
xpixel pd sn col col rst tx sel 0 pixel
xbias vbn vbp vdda 0 bias
xcore col 0 0 ramp sel 0 0 az outp outn vbn vbp vdda 0 comparator_core
xgain outp outn comp vbn vbp vdda 0 comparator_gain
vramp ramp_source 0 1.2
rramp ramp_source ramp 1k

* TX as in the column, through the transfer-gate rail, its driver and the row line
xtx_rail vtx vdda 0 tx_rail
xtx_driver tx_lv tx vtx vbn vdda vddd 0 tx_driver
xwire_tx tx 0 cparasitic c=20f

* driver's latch with TX low, a hint for the operating point
.nodeset v(xtx_driver.pulled)={vdd} v(xtx_driver.released)=0

* photodiode, released before the shutter, and 200 e- in the exposure of the fourth read
xdiode pd photodiode release=1.15u
xpacket pd packet electrons=200 start=52.7u

* The sense node is held in reset and the comparator in auto-zero until the
* shutter, because either left floating stopped the operating point.
* The shutter at 1.2 us and five reads from 3.1 us follow the sequencer's
* phase table: the shutter holds RST and TX for 58 clocks, RST for 20, then
* floats the sense node for 30 and repeats a read's transfer. Three dark
* reads, a read of 200 e- and a dark read.
.param s=1.2u r0=3.1u p=15.8u tx_on=4.86u tx_width=0.58u
vrst rst_source 0 pwl(0 {vdd} {s+0.78u} {vdd} {s+0.785u} 0
+ {r0} 0 {r0+5n} {vdd} {r0+0.5u} {vdd} {r0+0.505u} 0
+ {r0+p} 0 {r0+p+5n} {vdd} {r0+p+0.5u} {vdd} {r0+p+0.505u} 0
+ {r0+2*p} 0 {r0+2*p+5n} {vdd} {r0+2*p+0.5u} {vdd} {r0+2*p+0.505u} 0
+ {r0+3*p} 0 {r0+3*p+5n} {vdd} {r0+3*p+0.5u} {vdd} {r0+3*p+0.505u} 0
+ {r0+4*p} 0 {r0+4*p+5n} {vdd} {r0+4*p+0.5u} {vdd} {r0+4*p+0.505u} 0)
rrst rst_source rst 1k
vtx tx_source 0 pwl(0 0 {s} 0 {s+0.1n} {vddd} {s+tx_width} {vddd} {s+tx_width+0.1n} 0
+ {s+1.08u} 0 {s+1.0801u} {vddd} {s+1.66u} {vddd} {s+1.6601u} 0
+ {r0+tx_on} 0 {r0+tx_on+0.1n} {vddd} {r0+tx_on+tx_width} {vddd} {r0+tx_on+tx_width+0.1n} 0
+ {r0+p+tx_on} 0 {r0+p+tx_on+0.1n} {vddd} {r0+p+tx_on+tx_width} {vddd} {r0+p+tx_on+tx_width+0.1n} 0
+ {r0+2*p+tx_on} 0 {r0+2*p+tx_on+0.1n} {vddd} {r0+2*p+tx_on+tx_width} {vddd} {r0+2*p+tx_on+tx_width+0.1n} 0
+ {r0+3*p+tx_on} 0 {r0+3*p+tx_on+0.1n} {vddd} {r0+3*p+tx_on+tx_width} {vddd} {r0+3*p+tx_on+tx_width+0.1n} 0
+ {r0+4*p+tx_on} 0 {r0+4*p+tx_on+0.1n} {vddd} {r0+4*p+tx_on+tx_width} {vddd} {r0+4*p+tx_on+tx_width+0.1n} 0)
rtx tx_source tx_lv 500
vsel sel_source 0 pwl(0 0 {s} 0 {s+5n} {vdd} {s+1.76u} {vdd} {s+1.765u} 0
+ {r0} 0 {r0+5n} {vdd} {r0+15.68u} {vdd} {r0+15.685u} 0
+ {r0+p} 0 {r0+p+5n} {vdd} {r0+p+15.68u} {vdd} {r0+p+15.685u} 0
+ {r0+2*p} 0 {r0+2*p+5n} {vdd} {r0+2*p+15.68u} {vdd} {r0+2*p+15.685u} 0
+ {r0+3*p} 0 {r0+3*p+5n} {vdd} {r0+3*p+15.68u} {vdd} {r0+3*p+15.685u} 0
+ {r0+4*p} 0 {r0+4*p+5n} {vdd} {r0+4*p+15.68u} {vdd} {r0+4*p+15.685u} 0)
rsel sel_source sel 1k
vaz az_source 0 pwl(0 {vdd} {s} {vdd} {s+5n} 0 {r0} 0 {r0+5n} {vdd} {r0+3.5u} {vdd} {r0+3.505u} 0
+ {r0+p} 0 {r0+p+5n} {vdd} {r0+p+3.5u} {vdd} {r0+p+3.505u} 0
+ {r0+2*p} 0 {r0+2*p+5n} {vdd} {r0+2*p+3.5u} {vdd} {r0+2*p+3.505u} 0
+ {r0+3*p} 0 {r0+3*p+5n} {vdd} {r0+3*p+3.5u} {vdd} {r0+3*p+3.505u} 0
+ {r0+4*p} 0 {r0+4*p+5n} {vdd} {r0+4*p+3.5u} {vdd} {r0+4*p+3.505u} 0)
raz az_source az 1k

.control
save v(col) v(pd) v(xdiode.electrons)
tran 2n 82.6u
rusage all

* column swing across each transfer, from 60 ns before it to 3 us after it
foreach k 0 1 2 3 4
  let start = 3.1u + 15.8u * $k
  let before = start + 4.8u
  let after = start + 8.4u
  meas tran col_before find v(col) at=$&before
  meas tran col_after find v(col) at=$&after
  meas tran pd_before find v(pd) at=$&before
  meas tran well_before find v(xdiode.electrons) at=$&before
  let swing_$k = col_after - col_before
  let pd_$k = pd_before
  let well_$k = well_before
end

* in counts of 250 uV at the column
let shift_counts = (swing_0 - swing_2) / 250e-6
let steady_counts = (swing_1 - swing_2) / 250e-6
let bright_counts = (swing_3 - swing_2) / 250e-6
let after_bright_counts = (swing_4 - swing_2) / 250e-6
print pd_0 pd_1 pd_2 pd_3 pd_4 well_0 well_1 well_2 well_3 well_4
print shift_counts steady_counts bright_counts after_bright_counts
.endc
.end
