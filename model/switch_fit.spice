* switch and hold node parameters of the channel model
.param level=0.32

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vbn vbp vbt vbx vbcn vdd 0 bias

* TRACK PHASES
* Two hold phases charge the boost capacitor before track from 50 ns to
* 100 ns, and hold follows.
vtrack track 0 pwl(0 0 16.667n 0 16.767n {vdd} 33.333n {vdd} 33.433n 0
+ 50n 0 50.1n {vdd} 100n {vdd} 100.1n 0)
rtrack track trk 100

* PIXEL, LINE AND PROBES
* 20 uA drawn from the hold node from 70 ns to 90 ns gives the on-resistance.
vpixel pixel 0 {level}
rpixel pixel col 1k
cline col 0 2p
idrain hold 0 pwl(0 0 70n 0 70.1n 20u 90n 20u 90.1n 0)
icol 0 col dc 0 ac 1
ihold 0 hold dc 0 ac 0

xswitch col hold trk vdd 0 switch
xbuffer hold out vbp vdd 0 buffer
cload out 0 1p

.control
set num_threads=1

* ON-RESISTANCE AND PEDESTAL
foreach point 0.12 0.22 0.32 0.42 0.52
  alterparam level=$point
  reset
  tran 20p 120n
  let drop = v(col) - v(hold)
  meas tran drop_before avg drop from=65n to=70n
  meas tran drop_during avg drop from=85n to=90n
  meas tran tracked find v(hold) at=99.8n
  meas tran held find v(hold) at=116n
  let r_on = (drop_during - drop_before)/20e-6
  let pedestal = held - tracked
  echo "r_on_at_$point = $&r_on"
  echo "pedestal_at_$point = $&pedestal"
end

* CAPACITANCES IN HOLD
* At mid-range. The line's own 2 pF is taken out of the switch input.
alterparam level=0.32
reset
ac lin 1 10meg 10meg
let c_switch_in = imag(1/v(col))/(2*pi*10e6) - 2e-12
echo "c_switch_in = $&c_switch_in"
alter @ihold[acmag]=1
alter @icol[acmag]=0
ac lin 1 10meg 10meg
let c_hold = imag(1/v(hold))/(2*pi*10e6)
echo "c_hold = $&c_hold"
.endc
.end
