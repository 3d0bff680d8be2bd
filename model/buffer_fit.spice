* buffer parameters of the channel model

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vbn vbp vdd 0 bias

vhold hold 0 0.32
xbuffer hold out vbp vdd 0 buffer
cload out 0 1p

.control
set num_threads=1

* Gain over the middle half of the range, offset at its centre.
dc vhold 0.22 0.42 0.1
let gain = (v(out)[2] - v(out)[0])/0.2
let offset = v(out)[1] - gain*0.32
echo "gain = $&gain"
echo "offset = $&offset"
.endc
.end
