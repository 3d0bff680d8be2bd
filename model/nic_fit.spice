* neutraliser parameters of the channel model
.param level=0.32

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vbn vbp vbt vbx vbcn vdd 0 bias

* LINE HELD AT A DC LEVEL
vline line 0 {level}
lfeed line in 1k
iprobe 0 in dc 0 ac 1

xnic in x x vbn vbt vbx vbcn vdd 0 nic

.control
set num_threads=1

* LEVELS
* Read at 90 MHz, the bandwidth row's frequency, with the feed's own
* admittance taken out.
foreach point 0.12 0.22 0.32 0.42 0.52
  alterparam level=$point
  reset
  ac lin 1 90meg 90meg
  let omega = 2*pi*90e6
  let admittance = 1/v(in) - 1/j(omega*1e3)
  let impedance = 1/admittance
  let c_neutral = 1/(omega*imag(impedance))
  let f0 = -1/(real(impedance)*c_neutral*2*pi)
  echo "c_neutral_at_$point = $&c_neutral"
  echo "f0_at_$point = $&f0"
end
.endc
.end
