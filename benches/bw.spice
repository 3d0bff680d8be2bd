* source to hold bandwidth in track, from sine runs entered from hold
.include spice/channel.spice
.param frequency=10meg

* SUPPLY
vdd vdd 0 {vdd}

* TRACK PHASES
* Hold, track and hold at 30 MS/s charge the boost capacitor, then track stays
* on from 50 ns for the tone. The bench drives trk itself, since the sequencer
* has no long track phase.
vtrack track 0 pwl(0 0 16.667n 0 16.767n {vdd} 33.333n {vdd} 33.433n 0 50n 0 50.1n {vdd})
rtrack track trk 100

* PIXEL AND LINE
* A 40 mV peak-to-peak tone about mid-range, running from time zero.
vpixel pixel 0 sin(0.32 0.02 {frequency} 0)
rpixel pixel col 1k
cline col 0 2p

cload out 0 1p
xchannel col out trk vdd 0 channel

.control
set num_threads=1
set numdgt=10
let vgs_worst = 10

* Each tone is measured from 30 ns into the last track phase over whole
* periods that span at least 100 ns. The amplitudes are the tone's own
* Fourier components, so a slow drift of the line does not count.
foreach tone 10e6 30e6 60e6 90e6 120e6 160e6 220e6 300e6
  alterparam frequency=$tone
  reset
  let period = 1/$tone
  let begin = 80e-9
  let stop = begin + period*ceil(100e-9/period)
  let step = period/200
  tran $&step $&stop
  let omega = 2*pi*$tone
  let pixel_sine = v(pixel)*sin(omega*time)
  let pixel_cosine = v(pixel)*cos(omega*time)
  let hold_sine = v(xchannel.hold)*sin(omega*time)
  let hold_cosine = v(xchannel.hold)*cos(omega*time)
  let gate_source = v(xchannel.xswitch.gate) - v(xchannel.hold)
  meas tran in_sine integ pixel_sine from=$&begin to=$&stop
  meas tran in_cosine integ pixel_cosine from=$&begin to=$&stop
  meas tran out_sine integ hold_sine from=$&begin to=$&stop
  meas tran out_cosine integ hold_cosine from=$&begin to=$&stop
  meas tran vgs_mean avg gate_source from=$&begin to=$&stop
  let span = stop - begin
  let in_amplitude = 2*sqrt(in_sine^2 + in_cosine^2)/span
  let out_amplitude = 2*sqrt(out_sine^2 + out_cosine^2)/span
  echo "$tone $&in_amplitude $&out_amplitude" >> bw.dat
  if vgs_mean < vgs_worst
    let vgs_worst = vgs_mean
  end
end

let vgs_switch_v = vgs_worst
echo "vgs_switch_v = $&vgs_switch_v"
.endc
.end
