* DC window of the neutraliser and the buffer over the signal range

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vbn vbp vdd 0 bias

* LINE AND HOLD LEVEL
vline in 0 0.32
xnic in x x vbn vbp vdd 0 nic
xbuffer in out vbp vdd 0 buffer
cload out 0 1p

.control
set num_threads=1
dc vline 0.12 0.52 0.01
let offset = abs(v(x) - v(in))
let tail_headroom = v(vdd) - v(xnic.x1.tail)
let fold_low = v(xnic.x1.fold2)
let pair_headroom = v(xnic.x1.tail) - v(xnic.x1.fold2) - (v(xnic.x1.tail) - v(in))
let buffer_headroom = v(vdd) - v(out)
let offset_max_mv = vecmax(offset)*1e3
let tail_vsd_min_mv = vecmin(tail_headroom)*1e3
let buffer_vsd_min_mv = vecmin(buffer_headroom)*1e3
let fold_min_mv = vecmin(fold_low)*1e3
echo "offset_max_mv = $&offset_max_mv"
echo "tail_vsd_min_mv = $&tail_vsd_min_mv"
echo "buffer_vsd_min_mv = $&buffer_vsd_min_mv"
echo "fold_min_mv = $&fold_min_mv"
.endc
.end
