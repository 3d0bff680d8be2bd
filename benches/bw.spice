* source to hold bandwidth in track at three line levels, from sine runs entered from hold
.include spice/channel.spice
.param centre=0.32
.param amplitude=0.5m

* SUPPLY
vdd vdd 0 {vdd}

* TRACK PHASES
* Hold, track and hold at 30 MS/s charge the boost capacitor, then track stays
* on from 50 ns for the tone. The bench drives trk itself, since the sequencer
* has no long track phase.
vtrack track 0 pwl(0 0 16.667n 0 16.767n {vdd} 33.333n {vdd} 33.433n 0 50n 0 50.1n {vdd})
rtrack track trk 100

* PIXEL AND LINE
* Six tones of 0.5 mV, all whole numbers of periods in the 100 ns window,
* with phases that keep their sum within 2 mV of the centre. The centre is
* 2 mV inside the range bottom, mid-range and 2 mV inside the range top, so
* the tones stay in the range and see the small-signal line at each end.
vpixel pixel tone1 {centre}
vtone1 tone1 tone2 sin(0 {amplitude} 10meg 0 0 30)
vtone2 tone2 tone3 sin(0 {amplitude} 30meg 0 0 30)
vtone3 tone3 tone4 sin(0 {amplitude} 60meg 0 0 30)
vtone4 tone4 tone5 sin(0 {amplitude} 90meg 0 0 150)
vtone5 tone5 tone6 sin(0 {amplitude} 120meg 0 0 60)
vtone6 tone6 0 sin(0 {amplitude} 160meg 0 0 180)
rpixel pixel col 1k
cline col 0 2p

cload out 0 1p
xchannel col out trk vdd 0 channel

.control
set num_threads=1
set numdgt=10
let vgs_worst = 10

* The tones are measured from 30 ns into the last track phase over 100 ns,
* with at least 62 points in a period of the highest. A run without the
* tones comes first at each level, and its Fourier components are taken from
* those of the run with them, so a slow drift of the line after the track
* phase starts does not count. The components of one tone are not touched by
* the others, since every tone has whole periods in the window.
let begin = 80e-9
let stop = 180e-9
let span = stop - begin
let drift_sine = vector(6)
let drift_cosine = vector(6)
foreach level 0.122 0.32 0.518
  alterparam centre=$level
  foreach size 0 0.5m
    alterparam amplitude=$size
    reset
    tran 100p $&stop
    meas tran vgs_mean avg v(xchannel.xswitch.gate) from=$&begin to=$&stop
    meas tran hold_mean avg v(xchannel.hold) from=$&begin to=$&stop
    let vgs_level = vgs_mean - hold_mean
    if vgs_level < vgs_worst
      let vgs_worst = vgs_level
    end
    let index = 0
    foreach tone 10e6 30e6 60e6 90e6 120e6 160e6
      let omega = 2*pi*$tone
      let pixel_sine = v(pixel)*sin(omega*time)
      let pixel_cosine = v(pixel)*cos(omega*time)
      let hold_sine = v(xchannel.hold)*sin(omega*time)
      let hold_cosine = v(xchannel.hold)*cos(omega*time)
      meas tran in_sine integ pixel_sine from=$&begin to=$&stop
      meas tran in_cosine integ pixel_cosine from=$&begin to=$&stop
      meas tran out_sine integ hold_sine from=$&begin to=$&stop
      meas tran out_cosine integ hold_cosine from=$&begin to=$&stop
      if $size = 0
        let drift_sine[index] = out_sine
        let drift_cosine[index] = out_cosine
      else
        let tone_sine = out_sine - drift_sine[index]
        let tone_cosine = out_cosine - drift_cosine[index]
        let in_amplitude = 2*sqrt(in_sine^2 + in_cosine^2)/span
        let out_amplitude = 2*sqrt(tone_sine^2 + tone_cosine^2)/span
        echo "$tone $&in_amplitude $&out_amplitude" >> bw_$level
      end
      let index = index + 1
    end
  end
end

let vgs_switch_v = vgs_worst
echo "vgs_switch_v = $&vgs_switch_v"
.endc
.end
