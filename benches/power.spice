* supply power of the channel at 30 MS/s with full-scale steps
.include spice/channel.spice
.include benches/sequencer.spice

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK AND SEQUENCER
vclk clk 0 pulse(0 {vdd} 0 100p 100p 8.233n 16.667n)
vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
xsequencer clk rst_n trk valid vdd sequencer

* PIXEL AND LINE
* A full-scale step at the start of every track phase.
vpixel pixel 0 pulse(0.12 0.52 33.333n 0.5n 0.5n 32.833n 66.667n)
rpixel pixel col 1k
cline col 0 2p

cload out 0 1p
xchannel col out trk vdd 0 channel

.control
set num_threads=1
tran 100p 600n
let supply_power = -v(vdd)*i(vdd)
meas tran power avg supply_power from=300n to=566.667n
let p_mw = power*1e3
echo "p_mw = $&p_mw"
.endc
.end
