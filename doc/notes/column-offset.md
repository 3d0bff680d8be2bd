# Column offset fifteen times its budget

The `offset` bench at tt over the 20 fixed mismatch seeds gave a column offset
of 44.9 mV at 1 sigma (mean 11.5 mV, from -74.9 mV to 83.0 mV), against the
3 mV of the error budget. Without mismatch the offset is 1.1 mV at the range
bottom and 0.4 mV at the top. Schematic, first-cut `nic`, range 0.15 V to
0.55 V.

## Cause

At DC the Z stage's current is the difference between its PMOS source and its
NMOS pull-down, and it flows through the pixel's 1 kOhm. Scratch runs of the
same 20 seeds with mismatch left on only in some devices gave:

| mismatch kept in | 1 sigma |
|---|---|
| Z pull-down (160 um / 0.13 um) | 24.1 mV |
| X pull-down and X source | 27.2 mV |
| both pull-downs | 38.1 mV |
| both pull-downs, kit's dW and dL mismatch set to zero | 16.3 mV |
| every other device | 3.2 mV |

The X stage counts because Comp sets both pull-downs, so an X error moves the
Z current too. The kit draws a W and L deviation for each instance (4 nm and
2 nm at 1 sigma) that does not scale with area. At L = 0.13 um the 2 nm alone
is 1.5% of the current, and a short device's threshold moves with L as well,
so widening the pull-downs does not reduce it. With the W and L terms removed,
the threshold and mobility terms still give 16 mV.

The offset without mismatch is small at tt but not at ss_hot, where it is
6.1 mV at the range bottom and 4.2 mV in the middle. The first valid sample
after a supply ramp at ss_hot is off by about as much (6.2 mV at the bottom),
so this term alone exceeds the 3 mV of the channel's error row there.

## Fix

Not made yet. The conveyor revision was not landed (note
conveyor-revision-attempts), so the pull-downs stay at L = 0.13 um. On the
landed range of 0.12 V to 0.52 V with the drawn core, the sign-off run of
2026-12-23 gives 12.4 mV at 1 sigma over the same seeds. A trim beside the Z
pull-down would need about 37 uA of range to cover 3 sigma, and a trim search
to set it, neither of which is built. The row `column_offset` stays open with
that figure.

After the recovery clamp moved into fold2, the sign-off run of `.ci/run` on a
clean clone of 9ca3e2d (2026-12-24) gives 16.1 mV at 1 sigma, and 15.2 mV to
15.6 mV at each of the three levels. The clamp is off at mid-range, so we
suspect that most of the rise is in the draws themselves. Once a device is
redrawn, the extracted netlist can list the devices in another order, and the
fixed seeds then fall on other devices. Twenty samples give sigma only to
about 16 % at 1 sigma. Neither was checked with the old draws.
