readout noise of the column, cds-weighted
vdda vdda 0 {vdd}
xload col vdda 0 column_load
xpixel pd sn col col rst 0 sel 0 pixel
xcin col cin cap_cmim w=14.1u l=14.1u
xcpre cin 0 cparasitic c=50f
rcin cin 0 1g noisy=0
vpd pd 0 0.9

* the floating sense node is held at its reset level through a noiseless
* 1 TOhm once RST opens, so .noise has a DC path there
vhold hold 0 dc 0.9 ac 0
rhold hold sn 1t noisy=0
iprobe 0 sn dc 0 ac 1

vrst rst 0 {vdd}
vsel sel 0 {vdd}

.control
op
let level = v(sn)
alter vhold dc = level
alter vpd dc = level
alter vrst dc = 0
op

* conversion gain from a charge into the held sense node
ac lin 1 2k 2k
let gain_uv_per_e = 1e6 * abs(v(col)) * 2 * pi * 2e3 * 1.602177e-19
print gain_uv_per_e

alter @iprobe[acmag] = 0
alter @vhold[acmag] = 1
noise v(col) vhold dec 20 1 10g 1
setplot previous
wrdata noise_total.txt onoise_spectrum
wrdata noise_mamp.txt onoise_n.xpixel.xamp.nsg13_hv_nmos
.endc
.end
