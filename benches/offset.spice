* column offset from the neutraliser's DC current through the pixel
.param range_bottom=0.12 range_top=0.52
.csparam range_bottom={range_bottom}
.csparam range_top={range_top}
.include spice/channel.spice

* SUPPLY
vdd vdd 0 {vdd}

* SWITCH IN HOLD
vtrack track 0 0
rtrack track trk 100

* PIXEL AND LINE
vpixel pixel 0 {range_top}
rpixel pixel col 1k
cline col 0 2p

cload out 0 1p
xchannel col out trk vdd 0 channel

.control
set num_threads=1

* The sweep runs down from the top so that each point starts from the one
* above it. A fresh operating point at the range bottom needs ngspice's
* transient fallback in some mismatch samples.
let step = (range_bottom - range_top)/40
dc vpixel $&range_top $&range_bottom $&step
let offset = (v(col) - v(pixel))*1e3

* WORST OF THREE LEVELS
* Points 0, 20 and 40 are the top, middle and bottom, and a sweep one point
* short stops the run at offset[40]. The worst keeps its sign, so the spread
* over samples is that of the offset itself.
let col_offset_top_mv = offset[0]
let col_offset_middle_mv = offset[20]
let col_offset_bottom_mv = offset[40]
let col_offset_mv = col_offset_bottom_mv
if abs(col_offset_middle_mv) > abs(col_offset_mv)
  let col_offset_mv = col_offset_middle_mv
end
if abs(col_offset_top_mv) > abs(col_offset_mv)
  let col_offset_mv = col_offset_top_mv
end

echo "col_offset_bottom_mv = $&col_offset_bottom_mv"
echo "col_offset_middle_mv = $&col_offset_middle_mv"
echo "col_offset_top_mv = $&col_offset_top_mv"
echo "col_offset_mv = $&col_offset_mv"
.endc
.end
