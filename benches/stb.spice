* conveyor follower loop gain, broken at xs
.param level=0.32

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vbn vbp vbt vbx vbcn vdd 0 bias

* LINE FROM A DC SOURCE
* The line is held by a source, so the Z to Y loop stays out of the measurement.
vline in 0 {level}

* LOOP BREAK
* xs is a gate, so injecting a voltage there is exact. The 1 kH path closes
* the loop at DC only.
xnic in x xs vbn vbt vbx vbcn vdd 0 nic
lclose x xs 1k
cinject xs drive 1
vdrive drive 0 dc 0 ac 1

.control
set num_threads=1
let pm_worst = 180
let ugb_worst = 1e12
foreach point 0.12 0.22 0.32 0.42 0.52
  alterparam level=$point
  reset
  ac dec 100 1meg 20g
  let loop = -v(x)/v(xs)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac ugb when loop_db=0 fall=1
  meas ac phase_ugb find loop_phase at=ugb
  let pm = 180 + phase_ugb - 360*floor((loop_phase[0] + 180)/360)
  if pm < pm_worst
    let pm_worst = pm
  end
  if ugb < ugb_worst
    let ugb_worst = ugb
  end
end
let ugb_mhz = ugb_worst/1e6
print pm_worst ugb_mhz
echo "pm_deg = $&pm_worst"
echo "ugb_mhz = $&ugb_mhz"
.endc
.end
