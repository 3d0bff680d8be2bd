* spectrum at the buffer output, 64 coherent samples of a tone near Nyquist
.include spice/channel.spice
.include benches/sequencer.spice

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK AND SEQUENCER
vclk clk 0 pulse(0 {vdd} 0 100p 100p 8.233n 16.667n)
vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
xsequencer clk rst_n trk valid vdd sequencer

* PIXEL AND LINE
* 0.4 Vpp at 31/64 of 30 MS/s about mid-range, so 64 samples hold 31 periods.
vpixel pixel 0 sin(0.32 0.2 14.53125meg)
rpixel pixel col 1k
cline col 0 2p

cload out 0 1p
xchannel col out trk vdd 0 channel

.control
set num_threads=1
set numdgt=10
tran 200p 2470n
let index = 0
while index < 64
  let sample_time = 366.667e-9 + 33.3333e-9*index - 0.2e-9
  meas tran sample find v(out) at=$&sample_time
  echo "$&sample_time $&sample" >> sfdr.dat
  let index = index + 1
end
.endc
.end
