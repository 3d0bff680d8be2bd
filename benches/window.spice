* DC window of the neutraliser and the buffer over the signal range

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vbn vbp vbt vbx vbcn vdd 0 bias

* LINE AND HOLD LEVEL
vline in 0 0.32
xnic in x x vbn vbt vbx vbcn vdd 0 nic
xbuffer in out vbp vdd 0 buffer
cload out 0 1p

* THERMAL VOLTAGE
* A behavioural source reads the simulator's temperature, so the margins can
* be given in Ut at the corner as well as in mV.
btemp temp 0 v=temper
rtemp temp 0 1meg

.control
set num_threads=1
save v(in) v(x) v(out) v(temp) v(vdd) @n.xnic.x1.xmt.nsg13_lv_pmos[vds] @n.xnic.x1.xmt.nsg13_lv_pmos[vdss] @n.xnic.x1.xm2.nsg13_lv_pmos[vds] @n.xnic.x1.xm2.nsg13_lv_pmos[vdss] @n.xnic.x1.xm4.nsg13_lv_nmos[vds] @n.xnic.x1.xm4.nsg13_lv_nmos[vdss] @n.xnic.x1.xm6.nsg13_lv_nmos[vds] @n.xnic.x1.xm6.nsg13_lv_nmos[vdss] @n.xnic.x1.xm8.nsg13_lv_pmos[vds] @n.xnic.x1.xm8.nsg13_lv_pmos[vdss] @n.xnic.x1.xmxp.nsg13_lv_pmos[vds] @n.xnic.x1.xmxp.nsg13_lv_pmos[vdss] @n.xnic.x1.xmxn.nsg13_lv_nmos[vds] @n.xnic.x1.xmxn.nsg13_lv_nmos[vdss] @n.xnic.x1.xmzp.nsg13_lv_pmos[vds] @n.xnic.x1.xmzp.nsg13_lv_pmos[vdss] @n.xnic.x1.xmzn.nsg13_lv_nmos[vds] @n.xnic.x1.xmzn.nsg13_lv_nmos[vdss] @n.xbuffer.xm1.nsg13_lv_pmos[vds] @n.xbuffer.xm1.nsg13_lv_pmos[vdss] @n.xbuffer.xm2.nsg13_lv_pmos[vds] @n.xbuffer.xm2.nsg13_lv_pmos[vdss]
dc vline 0.12 0.52 0.01
let ut_mv = 1e3*8.617333e-5*(v(temp)[0] + 273.15)
let offset_max_mv = 1e3*vecmax(abs(v(x) - v(in)))
echo "ut_mv = $&ut_mv"
echo "offset_max_mv = $&offset_max_mv"

* MARGINS
* Each margin is |vds| - |vdss| at the device's worst level of the range.
let margin = 1e3*(abs(@n.xnic.x1.xmt.nsg13_lv_pmos[vds]) - abs(@n.xnic.x1.xmt.nsg13_lv_pmos[vdss]))
let tail_mv = vecmin(margin)
let tail_ut = tail_mv/ut_mv
let index = 0
let tail_at = v(in)[0]
while index < length(margin)
  if margin[index] = tail_mv
    let tail_at = v(in)[index]
  end
  let index = index + 1
end
echo "tail_level_v = $&tail_at"
echo "tail_margin_mv = $&tail_mv"
echo "tail_margin_ut = $&tail_ut"
let margin = 1e3*(abs(@n.xnic.x1.xm2.nsg13_lv_pmos[vds]) - abs(@n.xnic.x1.xm2.nsg13_lv_pmos[vdss]))
let pair_mv = vecmin(margin)
let pair_ut = pair_mv/ut_mv
let index = 0
let pair_at = v(in)[0]
while index < length(margin)
  if margin[index] = pair_mv
    let pair_at = v(in)[index]
  end
  let index = index + 1
end
echo "pair_level_v = $&pair_at"
echo "pair_margin_mv = $&pair_mv"
echo "pair_margin_ut = $&pair_ut"
let margin = 1e3*(abs(@n.xnic.x1.xm4.nsg13_lv_nmos[vds]) - abs(@n.xnic.x1.xm4.nsg13_lv_nmos[vdss]))
let fold_sink_mv = vecmin(margin)
let fold_sink_ut = fold_sink_mv/ut_mv
let index = 0
let fold_sink_at = v(in)[0]
while index < length(margin)
  if margin[index] = fold_sink_mv
    let fold_sink_at = v(in)[index]
  end
  let index = index + 1
end
echo "fold_sink_level_v = $&fold_sink_at"
echo "fold_sink_margin_mv = $&fold_sink_mv"
echo "fold_sink_margin_ut = $&fold_sink_ut"
let margin = 1e3*(abs(@n.xnic.x1.xm6.nsg13_lv_nmos[vds]) - abs(@n.xnic.x1.xm6.nsg13_lv_nmos[vdss]))
let fold_cascode_mv = vecmin(margin)
let fold_cascode_ut = fold_cascode_mv/ut_mv
let index = 0
let fold_cascode_at = v(in)[0]
while index < length(margin)
  if margin[index] = fold_cascode_mv
    let fold_cascode_at = v(in)[index]
  end
  let index = index + 1
end
echo "fold_cascode_level_v = $&fold_cascode_at"
echo "fold_cascode_margin_mv = $&fold_cascode_mv"
echo "fold_cascode_margin_ut = $&fold_cascode_ut"
let margin = 1e3*(abs(@n.xnic.x1.xm8.nsg13_lv_pmos[vds]) - abs(@n.xnic.x1.xm8.nsg13_lv_pmos[vdss]))
let mirror_mv = vecmin(margin)
let mirror_ut = mirror_mv/ut_mv
let index = 0
let mirror_at = v(in)[0]
while index < length(margin)
  if margin[index] = mirror_mv
    let mirror_at = v(in)[index]
  end
  let index = index + 1
end
echo "mirror_level_v = $&mirror_at"
echo "mirror_margin_mv = $&mirror_mv"
echo "mirror_margin_ut = $&mirror_ut"
let margin = 1e3*(abs(@n.xnic.x1.xmxp.nsg13_lv_pmos[vds]) - abs(@n.xnic.x1.xmxp.nsg13_lv_pmos[vdss]))
let x_source_mv = vecmin(margin)
let x_source_ut = x_source_mv/ut_mv
let index = 0
let x_source_at = v(in)[0]
while index < length(margin)
  if margin[index] = x_source_mv
    let x_source_at = v(in)[index]
  end
  let index = index + 1
end
echo "x_source_level_v = $&x_source_at"
echo "x_source_margin_mv = $&x_source_mv"
echo "x_source_margin_ut = $&x_source_ut"
let margin = 1e3*(abs(@n.xnic.x1.xmxn.nsg13_lv_nmos[vds]) - abs(@n.xnic.x1.xmxn.nsg13_lv_nmos[vdss]))
let x_signal_mv = vecmin(margin)
let x_signal_ut = x_signal_mv/ut_mv
let index = 0
let x_signal_at = v(in)[0]
while index < length(margin)
  if margin[index] = x_signal_mv
    let x_signal_at = v(in)[index]
  end
  let index = index + 1
end
echo "x_signal_level_v = $&x_signal_at"
echo "x_signal_margin_mv = $&x_signal_mv"
echo "x_signal_margin_ut = $&x_signal_ut"
let margin = 1e3*(abs(@n.xnic.x1.xmzp.nsg13_lv_pmos[vds]) - abs(@n.xnic.x1.xmzp.nsg13_lv_pmos[vdss]))
let z_source_mv = vecmin(margin)
let z_source_ut = z_source_mv/ut_mv
let index = 0
let z_source_at = v(in)[0]
while index < length(margin)
  if margin[index] = z_source_mv
    let z_source_at = v(in)[index]
  end
  let index = index + 1
end
echo "z_source_level_v = $&z_source_at"
echo "z_source_margin_mv = $&z_source_mv"
echo "z_source_margin_ut = $&z_source_ut"
let margin = 1e3*(abs(@n.xnic.x1.xmzn.nsg13_lv_nmos[vds]) - abs(@n.xnic.x1.xmzn.nsg13_lv_nmos[vdss]))
let z_signal_mv = vecmin(margin)
let z_signal_ut = z_signal_mv/ut_mv
let index = 0
let z_signal_at = v(in)[0]
while index < length(margin)
  if margin[index] = z_signal_mv
    let z_signal_at = v(in)[index]
  end
  let index = index + 1
end
echo "z_signal_level_v = $&z_signal_at"
echo "z_signal_margin_mv = $&z_signal_mv"
echo "z_signal_margin_ut = $&z_signal_ut"
let margin = 1e3*(abs(@n.xbuffer.xm1.nsg13_lv_pmos[vds]) - abs(@n.xbuffer.xm1.nsg13_lv_pmos[vdss]))
let buffer_follower_mv = vecmin(margin)
let buffer_follower_ut = buffer_follower_mv/ut_mv
let index = 0
let buffer_follower_at = v(in)[0]
while index < length(margin)
  if margin[index] = buffer_follower_mv
    let buffer_follower_at = v(in)[index]
  end
  let index = index + 1
end
echo "buffer_follower_level_v = $&buffer_follower_at"
echo "buffer_follower_margin_mv = $&buffer_follower_mv"
echo "buffer_follower_margin_ut = $&buffer_follower_ut"
let margin = 1e3*(abs(@n.xbuffer.xm2.nsg13_lv_pmos[vds]) - abs(@n.xbuffer.xm2.nsg13_lv_pmos[vdss]))
let buffer_source_mv = vecmin(margin)
let buffer_source_ut = buffer_source_mv/ut_mv
let index = 0
let buffer_source_at = v(in)[0]
while index < length(margin)
  if margin[index] = buffer_source_mv
    let buffer_source_at = v(in)[index]
  end
  let index = index + 1
end
echo "buffer_source_level_v = $&buffer_source_at"
echo "buffer_source_margin_mv = $&buffer_source_mv"
echo "buffer_source_margin_ut = $&buffer_source_ut"
.endc
.end
