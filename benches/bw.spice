* source to hold bandwidth in track, from sine runs
.include spice/channel.spice
.param frequency=10meg

* SUPPLY
vdd vdd 0 {vdd}

* SWITCH IN TRACK
* A fixed phase, so the bench drives trk itself instead of the sequencer.
vtrack track 0 {vdd}
rtrack track trk 100

* PIXEL AND LINE
* A 20 mV tone about mid-range. The run covers 30 ns of start-up and six
* periods, of which the last three are measured.
vpixel pixel 0 sin(0.32 0.02 {frequency} 30n)
rpixel pixel col 1k
cline col 0 2p

cload out 0 1p
xchannel col out trk vdd 0 channel

.control
set num_threads=1
set numdgt=10
foreach tone 10e6 30e6 60e6 90e6 120e6 160e6 220e6 300e6
  alterparam frequency=$tone
  reset
  let period = 1/$tone
  let stop = 30e-9 + 6*period
  let begin = 30e-9 + 3*period
  let step = period/200
  tran $&step $&stop
  meas tran in_pp pp v(pixel) from=$&begin to=$&stop
  meas tran out_pp pp v(xchannel.hold) from=$&begin to=$&stop
  echo "$tone $&in_pp $&out_pp" >> bw.dat
end
.endc
.end
