counter energy: the synthesised cds counter at transistor level
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/synth/cds_counter.sp

vddd vddd 0 {vddd}

* clock from a kit buffer on vddd, so that its load is paid by the supply
vclk clk_source 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
rclk clk_source clk_in 500
xclk clk clk_in vddd 0 sg13g2_buf_2

* reset, one clear, 8 clocks of counting, then idle
vrst rst_source 0 pwl(0 0 1n 0 1.1n {vddd})
rrst rst_source rst_n 500
vclear clear_source 0 pwl(0 0 8n 0 8.1n {vddd} 18n {vddd} 18.1n 0)
rclear clear_source clear 500
vup up_source 0 pwl(0 0 18n 0 18.1n {vddd} 98n {vddd} 98.1n 0)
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

* A relative tolerance of 3e-4 kept the energy per clock within about 1 % of
* a run at 1e-5, while 1e-3 moved it by 6 %.
.option reltol=3e-4 klu

.control
save i(vddd) v(vddd) v(count10) v(count9) v(count8) v(count7) v(count6) v(count5) v(count4) v(count3)
+ v(count2) v(count1) v(count0)
* the reset holds every register, so the run starts from zero
tran 1n 145n 0 10n uic

* Whole periods from 2 ns before a rising edge. Counting from 0 to 8 changes
* 15 bits, against 16 in eight clocks of a long count.
meas tran counting_charge integ i(vddd) from=23n to=103n
meas tran idle_charge integ i(vddd) from=103n to=143n

* count reached, read once the counting has stopped
let half = v(vddd)[0] / 2
let count_final = 0
foreach bit 10 9 8 7 6 5 4 3 2 1 0
  let count_final = 2 * count_final + (v(count$bit)[length(v(count0)) - 1] gt half)
end

let energy_per_clock = -counting_charge * v(vddd)[0] / 8 * 1e15
let idle_energy_per_clock = -idle_charge * v(vddd)[0] / 4 * 1e15
echo "count_final = $&count_final"
echo "energy_per_clock_fj = $&energy_per_clock"
echo "idle_energy_per_clock_fj = $&idle_energy_per_clock"
.endc
.end
