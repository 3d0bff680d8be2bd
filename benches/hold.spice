* pedestal and droop at the end of hold over the signal range
.include spice/channel.spice
.include benches/sequencer.spice

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK AND SEQUENCER
vclk clk 0 pulse(0 {vdd} 0 100p 100p 8.233n 16.667n)
vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
xsequencer clk rst_n trk valid vdd sequencer

* PIXEL AND LINE
* Nine DC levels from 0.12 V to 0.52 V, three samples each, changing at the
* start of track. The third sample of each level is measured.
vpixel pixel 0 pwl(0 0.12 233.333n 0.12 233.833n 0.17 333.333n 0.17 333.833n 0.22
+ 433.333n 0.22 433.833n 0.27 533.333n 0.27 533.833n 0.32 633.333n 0.32 633.833n 0.37
+ 733.333n 0.37 733.833n 0.42 833.333n 0.42 833.833n 0.47 933.333n 0.47 933.833n 0.52)
rpixel pixel col 1k
cline col 0 2p

cload out 0 1p
xchannel col out trk vdd 0 channel

.control
set num_threads=1
tran 100p 1035n
let err_worst = 0
let index = 0
while index < 9
  let track_end = 216.667e-9 + 100e-9*index - 0.2e-9
  let hold_end = track_end + 16.6667e-9
  meas tran tracked find v(xchannel.hold) at=$&track_end
  meas tran held find v(xchannel.hold) at=$&hold_end
  let err = abs(held - tracked)
  if err > err_worst
    let err_worst = err
  end
  let index = index + 1
end
let err_mv = err_worst*1e3
echo "err_mv = $&err_mv"
.endc
.end
