# Limit cycle in the model's line sweep

The first line capacitance sweep of `make long` judged a line stable when the
model's largest deviation from the source in the last 100 ns was no larger
than in the 100 ns before. It found every corner stable with no line at all.

## Cause

With a small line in hold, the model's line does not diverge. It swings about
0.19 V peak about the source (ss_hot, 56 fF of wiring and switch input, scratch
run of long/line_tb.sv), because the neutralised capacitance and the follower
bandwidth follow the level and are held at the ends of the fitted range. The
two windows then see the same deviation, and the test read a standing
oscillation as settled. The first sweep also tried track only, where the hold
capacitor through R_ON loads the line and keeps it stable.

## Fix

A line is stable in long/sweeps.tcl only when the model settles within
0.1 mV of the source from 500 ns to 600 ns after a 10 mV step, both in track
and in hold. The transistor check uses the same windows, and also fails a line
that is held more than 20 mV away from the pixel with no swing, as a latch
holds it.
