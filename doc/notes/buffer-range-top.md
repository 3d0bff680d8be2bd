# Buffer clipped at the top of the range

With the range moved up to 0.52 V, the first buffer (10 um PMOS follower at
0.1 mA) put its output at 1.05 V at tt. The current source above it left
saturation, and the spectrum at the buffer output fell to 38.5 dB while the
hold node itself gave 47.6 dB (`sfdr` at tt on the schematic, the hold node
and the line sampled in a scratch copy of the same run).

## Cause

A narrow follower needs about 0.53 V of source-gate voltage at 0.1 mA, which
leaves the current source 0.15 V at the top of the range.

## Fix

The follower was widened to 80 um in 5 um fingers (moderate to weak
inversion). A DC transfer of the buffer alone, taken through a 0.4 Vpp tone,
gave 61 dB at tt, and `sfdr` at tt rose to 47.4 dB, now set by the line. At
ss_cold the buffer still runs out of headroom at 0.52 V (35 dB in the same DC
estimate), which belongs to the range problem of the neutraliser.

A first attempt with 40 um to 60 um fingers gave a higher output than the
narrow device, so wide fingers are avoided in every block.
