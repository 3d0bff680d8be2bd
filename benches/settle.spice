* track settling of full-scale steps, rising then falling
.include spice/channel.spice

* SUPPLY
vdd vdd 0 {vdd}

* TRACK PHASES
* One 30 MS/s track phase at 16.7 ns charges both boost capacitors, so the
* measured track phases follow at least two hold phases. Each measured track
* phase lasts 270 ns and the settled value is the mean of its last 10 ns, so
* a tail with a time constant of tens of nanoseconds counts in the settling
* time rather than in the settled value. Both steps start with track.
vtrack track 0 pwl(0 0 16.667n 0 16.767n {vdd} 33.333n {vdd} 33.433n 0
+ 100n 0 100.1n {vdd} 370n {vdd} 370.1n 0 400n 0 400.1n {vdd} 670n {vdd} 670.1n 0)
rtrack track trk 100

* PIXEL AND LINE
* The pixel starts at mid-range and moves to the range bottom at 5 ns. The
* operating point at 0.12 V is not found at ss_cold, where the X and Z signal
* devices sit at their knee, and the line needs most of the 95 ns that follow
* to settle at the bottom before the first step.
vpixel pixel 0 pwl(0 0.32 5n 0.32 5.5n 0.12 100n 0.12 100.5n 0.52 400n 0.52 400.5n 0.12)
rpixel pixel col 1k
cline col 0 2p

cload out 0 1p
xchannel col out trk vdd 0 channel

.control
set num_threads=1
set wr_singlescale
tran 50p 680n
wrdata settle.dat v(xchannel.hold)
.endc
.end
