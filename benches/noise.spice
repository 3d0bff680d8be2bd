* noise at the hold node in track, an estimate from .noise
.include spice/channel.spice

* SUPPLY
vdd vdd 0 {vdd}

* TRACK
* .noise takes one operating point, so trk is held high. The boost capacitor
* then sits at its keeper's level and the switch is on but not boosted.
vtrack track 0 {vdd}
rtrack track trk 100

* PIXEL AND LINE
vpixel pixel 0 dc 0.32 ac 1
rpixel pixel col 1k
cline col 0 2p

cload out 0 1p
xchannel col out trk vdd 0 channel

.control
set num_threads=1

* SWITCH AT THE OPERATING POINT
op
let vgs_switch_v = v(xchannel.xswitch.gate) - v(xchannel.hold)
echo "vgs_switch_v = $&vgs_switch_v"

* OUTPUT NOISE FROM 1 KHZ
* ngspice has no periodic noise analysis and its devices are silent in
* transient, so the figures of this bench are an estimate from .noise.
echo "note: noise at the hold node in track, an estimate from .noise"
noise v(xchannel.hold) vpixel dec 20 1k 20g 1
set filetype=ascii
write noise.raw
setplot noise1
write spectrum.raw
.endc
.end
