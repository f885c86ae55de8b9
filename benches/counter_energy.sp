counter energy: the synthesised cds counter at transistor level
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/synth/cds_counter.sp

vddd vddd 0 {vddd}

* clock from a kit buffer on vddd, so that its load is paid by the supply
vclk clk_source 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
rclk clk_source clk_in 500
xclk clk clk_in vddd 0 sg13g2_buf_2

* reset, one clear, 20 clocks of counting, then idle
vrst rst_source 0 pwl(0 0 10n 0 10.1n {vddd})
rrst rst_source rst_n 500
vclear clear_source 0 pwl(0 0 11n 0 11.1n {vddd} 21n {vddd} 21.1n 0)
rclear clear_source clear 500
vup up_source 0 pwl(0 0 21n 0 21.1n {vddd} 221n {vddd} 221.1n 0)
rup up_source count_up 500
rdown 0 count_down 500

xcounter clk rst_n clear count_down count_up
+ count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 vddd 0 cds_counter

* wiring to the output cells
xw0 count0 0 cparasitic c=2f
xw1 count1 0 cparasitic c=2f
xw2 count2 0 cparasitic c=2f
xw3 count3 0 cparasitic c=2f
xw4 count4 0 cparasitic c=2f
xw5 count5 0 cparasitic c=2f
xw6 count6 0 cparasitic c=2f
xw7 count7 0 cparasitic c=2f
xw8 count8 0 cparasitic c=2f
xw9 count9 0 cparasitic c=2f
xw10 count10 0 cparasitic c=2f
xwclk clk 0 cparasitic c=2f

.control
save i(vddd) v(vddd) v(count10) v(count9) v(count8) v(count7) v(count6) v(count5) v(count4) v(count3)
+ v(count2) v(count1) v(count0)
tran 1n 285n

* whole clock periods away from the control edges
* 20 clocks keep the run near 3 CPU minutes, and 50 clocks changed the result by under 2 %
meas tran counting_charge integ i(vddd) from=30n to=210n
meas tran idle_charge integ i(vddd) from=230n to=280n

* count reached, read once the counting has stopped
let half = v(vddd)[0] / 2
let count_final = 0
foreach bit 10 9 8 7 6 5 4 3 2 1 0
  let count_final = 2 * count_final + (v(count$bit)[length(v(count0)) - 1] gt half)
end

let energy_per_clock = -counting_charge * v(vddd)[0] / 18 * 1e15
let idle_energy_per_clock = -idle_charge * v(vddd)[0] / 5 * 1e15
echo "count_final = $&count_final"
echo "energy_per_clock_fj = $&energy_per_clock"
echo "idle_energy_per_clock_fj = $&idle_energy_per_clock"
.endc
.end
