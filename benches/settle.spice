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
* The pixel starts at mid-range and moves to the range bottom at 5 ns. The
* operating point at 0.12 V is not found at ss_cold, where the X and Z signal
* devices sit at their knee, and the line needs most of the 95 ns that follow
* to settle at the bottom before the first step.
vpixel pixel 0 pwl(0 0.32 5n 0.32 5.5n 0.12 100n 0.12 100.5n 0.52 200n 0.52 200.5n 0.12)
rpixel pixel col 1k
cline col 0 2p

cload out 0 1p
xchannel col out trk vdd 0 channel

.control
set num_threads=1
set wr_singlescale
tran 20p 270n
wrdata settle.dat v(xchannel.hold)
.endc
.end
