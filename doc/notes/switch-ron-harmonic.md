# Switch resistance limited the spectrum at ss_cold

With a 2.2 um switch, a scratch tracking run of the switch alone (64 samples,
0.4 Vpp in bin 31, schematic) gave 58.3 dB at ss_cold, limited by the second harmonic.

## Cause

The on-resistance still moves with the signal level, because the body effect
changes the threshold under a constant Vgs.

## Fix

The switch was widened to 2.8 um, with both bootstrap capacitors and the dummy
scaled to match. The same run gave 60.8 dB at ss_cold and 67.0 dB at tt.
