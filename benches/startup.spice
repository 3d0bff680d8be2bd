* bias start-up after slow and fast supply ramps
.include spice/channel.spice
.param ramp=10u

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 {ramp} {vdd})

* CHANNEL AT REST
* The line sits at mid-range through the pixel's 1 kOhm. The switch holds
* from power-up and is clocked at 30 MS/s from 29.45 us, so the currents are
* measured over whole sample periods of normal operation. A clock through the
* whole run would take minutes.
vpixel pixel 0 0.32
rpixel pixel col 1k
cline col 0 2p
vtrack track 0 pulse(0 {vdd} 29.45u 100p 100p 16.567n 33.333n)
rtrack track trk 100
cload out 0 1p
xchannel col out trk vdd 0 channel

* REFERENCE CURRENT PROBE
* A unit NMOS on vbn copies the reference current, at the drain voltage of
* the reference diode.
vprobe probe 0 0.4
xcopy probe xchannel.vbn 0 0 sg13_lv_nmos w=8u l=1u ng=2

* KICKER CURRENT PROBE
* A copy of the start-up kicker sees its gate and drain voltages, so its
* current is the kicker's own.
ekick_gate kick_gate 0 xchannel.xbias.start 0 1
ekick_drain kick_drain 0 xchannel.vbp 0 1
vkick kick_drain kick_sense 0
xkick kick_sense kick_gate 0 0 sg13_lv_nmos w=1u l=0.5u ng=1

.control
set num_threads=1
let iref_worst = 1e9
let kick_worst = 0
foreach time 10u 10n
  alterparam ramp=$time
  reset
  tran 10n 30u uic
  meas tran iref_end avg i(vprobe) from=29.5u to=30u
  meas tran kick_end avg i(vkick) from=29.5u to=30u
  let ratio = -iref_end/20u
  if ratio < iref_worst
    let iref_worst = ratio
  end
  if abs(kick_end) > kick_worst
    let kick_worst = abs(kick_end)
  end
end
let kick_na = kick_worst*1e9
echo "iref_ratio = $&iref_worst"
echo "kicker_na = $&kick_na"
.endc
.end
