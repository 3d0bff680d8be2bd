* track settling of full-scale steps, rising then falling
.include spice/channel.spice

* SUPPLY
vdd vdd 0 {vdd}

* TRACK PHASES
* One 30 MS/s track phase at 16.7 ns charges both boost capacitors, so the
* measured track phases follow at least two hold phases. Each measured track
* phase lasts 60 ns, so the settled value is taken long after a slow tail
* would have ended. Both steps start with track.
vtrack track 0 pwl(0 0 16.667n 0 16.767n {vdd} 33.333n {vdd} 33.433n 0
+ 100n 0 100.1n {vdd} 160n {vdd} 160.1n 0 200n 0 200.1n {vdd} 260n {vdd} 260.1n 0)
rtrack track trk 100

* PIXEL AND LINE
vpixel pixel 0 pwl(0 0.12 100n 0.12 100.5n 0.52 200n 0.52 200.5n 0.12)
rpixel pixel col 1k
cline col 0 2p

cload out 0 1p
xchannel col out trk vdd 0 channel

* X STAGE CURRENT PROBE
* A copy of the X pull-down sees its gate and drain voltages, so its current
* is the X device's own.
ecopy_gate copy_gate 0 xchannel.xnic.x1.comp 0 1
ecopy_drain copy_drain 0 xchannel.x 0 1
vcopy copy_drain copy_sense 0
xcopy copy_sense copy_gate 0 0 sg13_lv_nmos w=160u l=0.13u ng=32

.control
set num_threads=1
set wr_singlescale
tran 20p 270n
wrdata settle.dat v(xchannel.hold)
meas tran x_current_min min i(vcopy) from=95n to=270n
let x_current_min_ua = x_current_min*1e6
echo "x_current_min_ua = $&x_current_min_ua"
.endc
.end
