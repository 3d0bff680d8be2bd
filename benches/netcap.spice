* net capacitance at the sampling node in hold, at five line levels
.include spice/channel.spice
.param level=0.32

* SUPPLY
vdd vdd 0 {vdd}

* SWITCH OPEN
* A fixed phase, so the bench drives trk itself instead of the sequencer.
vtrack track 0 0
rtrack track trk 100

* PIXEL, LINE AND PROBE
vpixel pixel 0 {level}
rpixel pixel col 1k
cline col 0 2p
iprobe 0 col dc 0 ac 1

cload out 0 1p
xchannel col out trk vdd 0 channel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach point 0.32 0.12 0.52 0.22 0.42
  alterparam level=$point
  reset
  ac dec 50 100k 1g
  wrdata netcap_$point v(col)
end
.endc
.end
