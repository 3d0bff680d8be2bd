* whole channel at 30 MS/s over full-scale steps, with an overdriven pixel
.include spice/channel.spice
.include benches/sequencer.spice

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK AND SEQUENCER
* Track phases start on every second rising clock edge from 33.3 ns on.
vclk clk 0 pulse(0 {vdd} 0 100p 100p 8.233n 16.667n)
vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
xsequencer clk rst_n trk valid vdd sequencer

* PIXEL AND LINE
* The line sits at the top of the range from power-up. Sixteen levels follow,
* ordered from the ends inwards, then one sample overdriven to the supply and
* two back at mid-range. A full-scale rise and a full-scale fall follow, each
* held for six samples, so the first sample after each step can be compared
* with the sample five periods later.
vpixel pixel 0 pwl(0 0.52 300.000n 0.52 300.500n 0.1200 333.333n 0.1200 333.833n 0.5200
+ 366.667n 0.5200 367.167n 0.1467 400.000n 0.1467 400.500n 0.4933 433.333n 0.4933 433.833n 0.1733
+ 466.667n 0.1733 467.167n 0.4667 500.000n 0.4667 500.500n 0.2000 533.333n 0.2000 533.833n 0.4400
+ 566.667n 0.4400 567.167n 0.2267 600.000n 0.2267 600.500n 0.4133 633.333n 0.4133 633.833n 0.2533
+ 666.667n 0.2533 667.167n 0.3867 700.000n 0.3867 700.500n 0.2800 733.333n 0.2800 733.833n 0.3600
+ 766.667n 0.3600 767.167n 0.3067 800.000n 0.3067 800.500n 0.3333 833.333n 0.3333 833.833n {vdd}
+ 866.667n {vdd} 867.167n 0.3200 933.333n 0.3200 933.833n 0.1200 1000.000n 0.1200 1000.500n 0.5200
+ 1200.000n 0.5200 1200.500n 0.1200)
rpixel pixel col 1k
cline col 0 2p

* CONVERTER SAMPLING CAPACITOR
cload out 0 1p

xchannel col out trk vdd 0 channel

.control
set num_threads=1
tran 100p 1400n
let levels = vector(16)
compose levels values 0.12 0.52 0.146667 0.493333 0.173333 0.466667 0.2 0.44 0.226667 0.413333 0.253333 0.386667 0.28 0.36 0.306667 0.333333
let err_worst = 0
let index = 0
while index < 16
  let sample_time = 333.333e-9 + 33.3333e-9*index - 0.2e-9
  meas tran held find v(xchannel.hold) at=$&sample_time
  let err = abs(held - levels[index])
  if err > err_worst
    let err_worst = err
  end
  let index = index + 1
end
meas tran held_back find v(xchannel.hold) at=933.133n
let err_mv = err_worst*1e3
let recovery_mv = abs(held_back - 0.32)*1e3
echo "err_mv = $&err_mv"
echo "recovery_mv = $&recovery_mv"

* FIRST SAMPLE AFTER A FULL-SCALE STEP
meas tran rise_first find v(xchannel.hold) at=1033.133n
meas tran rise_settled find v(xchannel.hold) at=1199.8n
meas tran fall_first find v(xchannel.hold) at=1233.133n
meas tran fall_settled find v(xchannel.hold) at=1399.8n
let rise_mv = abs(rise_first - rise_settled)*1e3
let fall_mv = abs(fall_first - fall_settled)*1e3
let step_sample_mv = rise_mv
if fall_mv > rise_mv
  let step_sample_mv = fall_mv
end
echo "rise_sample_mv = $&rise_mv"
echo "fall_sample_mv = $&fall_mv"
echo "step_sample_mv = $&step_sample_mv"
.endc
.end
