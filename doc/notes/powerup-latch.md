# Column latched high after a fast supply ramp

At ss_hot, after a 10 ns supply ramp with the pixel at the range top (0.55 V),
the line settled at 0.738 V and stayed there for the whole 2 us of a scratch
run, with x at 0.974 V. The first valid sample was 207 mV off. The slow ramp
and the range bottom do not latch (`powerup` bench, schematic).

## Cause

The bias starts about 25 ns after the ramp has ended, and its vbp undershoots
to 0.27 V against 0.47 V settled, so the X and Z sources run at several times
their current while Comp is still low. The Z source pushes the line to 0.95 V. With
the line that high at 1.08 V, the PMOS pair's tail sits at the supply (1.077 V
in the latched state), the pair is cut off and the follower loop is open. Comp
then rests at a level where the Z source outweighs the Z pull-down by about
190 uA, which holds the line up. The recovery clamp from x to Comp does not
pull Comp high enough to break this state. It is a DC solution as well: the
`offset` bench at ss_hot, without mismatch, finds the line 188.6 mV above a
0.55 V pixel.

## Fix

Not made yet. The conveyor revision, which was to keep control of the line
above the range top, was not landed (note conveyor-revision-attempts). On the
landed range (0.12 V to 0.52 V) and the drawn core the latch still appears
after a 10 ns ramp at the slow corners: 334 mV at ss_cold with the line at
0.52 V in the sign-off run of 2026-12-23. A clamp that raises Comp when the
pair's tail loses its headroom is the next thing to try. Slowing the bias
start-up so that vbp does not undershoot removes the trigger but not the
second state.
