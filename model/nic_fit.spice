* neutraliser parameters of the channel model
.param level=0.32

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vbn vbp vdd 0 bias

* LINE HELD AT A DC LEVEL
vline line 0 {level}
lfeed line in 1k
iprobe 0 in dc 0 ac 1

xnic in x x vbn vbp vdd 0 nic

.control
set num_threads=1

* Read at 90 MHz, the bandwidth row's frequency, with the feed's own
* admittance taken out.
let frequency = 90e6
ac lin 1 90meg 90meg
let omega = 2*pi*frequency
let admittance = 1/v(in) - 1/j(omega*1e3)
let impedance = 1/admittance
let c_neutral = 1/(omega*imag(impedance))
let f0 = -1/(real(impedance)*c_neutral*2*pi)
echo "c_neutral = $&c_neutral"
echo "f0 = $&f0"
.endc
.end
