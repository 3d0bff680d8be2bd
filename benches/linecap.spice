* line node after a small source step, in track and in hold, with the line under test
.include spice/channel.spice
.param line=2p
.param tracking=1

* SUPPLY
vdd vdd 0 {vdd}

* PHASES
* Hold, track and hold charge the boost capacitor, then track or hold stays.
vtrack track 0 pwl(0 0 16.667n 0 16.767n {vdd} 33.333n {vdd} 33.433n 0 50n 0 50.1n {vdd*tracking})
rtrack track trk 100

* PIXEL AND LINE
* A 10 mV step at 100 ns, after the line has settled at mid-range.
vpixel pixel 0 pwl(0 0.32 100n 0.32 100.5n 0.33)
rpixel pixel col 1k
cline col 0 {line}

cload out 0 1p
xchannel col out trk vdd 0 channel

.control
set num_threads=1

* The peak-to-peak swing of the line in two late windows tells a node that
* still rings or grows from one that has settled.
foreach phase 1 0
  alterparam tracking=$phase
  reset
  tran 20p 600n
  meas tran early_high max v(col) from=400n to=500n
  meas tran early_low min v(col) from=400n to=500n
  meas tran late_high max v(col) from=500n to=600n
  meas tran late_low min v(col) from=500n to=600n
  meas tran settled avg v(col) from=500n to=600n
  let early_mv = (early_high - early_low)*1e3
  let late_mv = (late_high - late_low)*1e3
  let offset_mv = (settled - 0.33)*1e3
  echo "early_mv_$phase = $&early_mv"
  echo "late_mv_$phase = $&late_mv"
  echo "offset_mv_$phase = $&offset_mv"
end
.endc
.end
