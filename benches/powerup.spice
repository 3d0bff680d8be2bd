* first valid sample after a supply ramp
.param range_bottom=0.12 range_top=0.52
.param ramp=10u level=range_bottom
.csparam ramp={ramp}
.csparam level={level}
.csparam supply={vdd}
.include spice/channel.spice
.include benches/sequencer.spice

* Icarus's runtime can start only once in an ngspice process, so a second
* tran after reset fails. One run is therefore one case, and the row's at key
* sets the ramp (10 us, 10 ns) and the line level (range_bottom, range_top).

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 {ramp} {vdd})

* CLOCK BUFFER ON THE RAMPING SUPPLY
* The 60 MHz clock reaches the sequencer through a kit inverter on vdd, so its
* swing follows the supply as on the chip. It starts 200 ns before the ramp
* ends, or at time zero for a shorter ramp. Reset holds the sequencer and its
* outputs low until after the ramp, and nothing else sees the clock, so an
* earlier start changes no figure and costs minutes on the slow ramp.
vclk clk_in 0 pulse({vdd} 0 {max(0, ramp - 200n)} 100p 100p 8.233n 16.667n)
xclk_n clk clk_in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xclk_p clk clk_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
cclk clk 0 5f

* POWER-ON RESET
* The bridges take their levels from the vdd parameter, not from the ramping
* pin, so the clock threshold is half the final supply and a high trk or valid
* is driven to the final supply. rst_n is held low until the ramp has ended,
* which keeps both outputs at 0 V while the supply is below its final value,
* and rises 20 ns after it, between two clock edges.
vrst rst_n 0 pwl(0 0 {ramp + 20n} 0 {ramp + 20.1n} {vdd})
xsequencer clk rst_n trk valid vdd sequencer

* PIXEL AND LINE
vpixel pixel 0 {level}
rpixel pixel col 1k
cline col 0 2p

cload out 0 1p
xchannel col out trk vdd 0 channel

.save v(valid) v(xchannel.hold)

.control
set num_threads=1
* A 5 ns step limit gives the first sample within 20 uV of a 1 ns one at
* ss_hot, which was within 2 uV of a 0.1 ns one at tt and ss_hot.
let stop = ramp + 400n
tran 5n $&stop uic

* FIRST VALID SAMPLE
* valid falls as the next track phase starts, so the hold node is read 0.2 ns
* before its falling edge.
let threshold = supply/2
meas tran valid_end when v(valid)=$&threshold fall=1
let sample_time = valid_end - 0.2n
meas tran held find v(xchannel.hold) at=$&sample_time
let first_valid_err_mv = abs(held - level)*1e3
let first_valid_us = valid_end*1e6
echo "first_valid_err_mv = $&first_valid_err_mv"
echo "first_valid_us = $&first_valid_us"
.endc
.end
