* buffer parameters of the channel model

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vbn vbp vbt vbx vbcn vdd 0 bias

vhold hold 0 0.32
xbuffer hold out vbp vdd 0 buffer
cload out 0 1p

.control
set num_threads=1

* LEVELS
foreach point 0.12 0.22 0.32 0.42 0.52
  alter vhold $point
  op
  let output = v(out)
  echo "out_at_$point = $&output"
end
.endc
.end
