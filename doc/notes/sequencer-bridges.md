# Sequencer bridge delays and an Icarus trap

Running `th_seq` in ngspice through d_cosim met two traps (scratch runs of the
sequencer at tt driving a kit inverter).

## Bridge delays

adc_bridge and d_cosim default to 1 ns delays, and dac_bridge in ngspice 45
has no delay parameter (`t_delay` is ignored with an unrecognised-parameter
message). The wrapper in `benches/sequencer.spice` therefore sets 10 ps on the
input bridge and on d_cosim, and only 100 ps rise and fall on the output
bridge. trk then follows the clock's 50% point by 95 ps.

## Unknown outputs in Icarus 13

`$isunknown` returned 1 for the fully known concatenation `{trk, valid}` in a
scratch testbench. The check `^{trk, valid} === 1'bx` was used instead. The
reset test of the logic bench must use the same form.
