# Line collapse at the range bottom, fast and hot

At fast transistors, 1.32 V and 85 C with best-case passives, the line sat at
22 mV for a 0.12 V pixel and came back there after a falling step. The
`settle` bench gave 35.0 ns at that point (`signoff sim` with `--at temp=85`
at ff_cold, extracted nic of the earlier core, 2026-12-25), and the `bw` deck
with eight tones at 0.122 V, run on the same netlist, gave 41.5 MHz. At
ff_cold that deck gave 86.9 MHz at 0.122 V, against at least 90 MHz. Neither point was run before, since the locked
corners reach fast transistors only at -20 C and the bandwidth was measured
about 0.32 V alone.

## Cause

The fold cascode bias `vbcn` came from one 20 uA PMOS into a 0.5 um / 1.5 um
diode. That diode runs in strong inversion, far from the cascodes it biases,
so `vbcn` rose to 0.92 V at the fast hot corner against 0.81 V at ff_cold. The
fold nodes then sat at 0.36 V to 0.40 V, and with the line at 0.12 V the input
pair had less than 0.1 V across it. The follower lost its gain and the
neutraliser's own positive loop pulled the line to ground.

The range-bottom bandwidth at ff_cold is a second effect. The X and Z
pull-downs sit 24 mV below their knee at 0.12 V there, so their triode
conductance takes capacitance off the neutraliser (about -0.6 pF at 0.12 V
against -1.0 pF at mid-range).

## Fix

- `vbcn` now comes from a replica in `bias`: M9 (40 uA) into M10, a device at
  the current density of the fold cascodes, over RC, an rsil of 1.2 times the
  beta multiplier's R1. The fold nodes then sit at about 2.2 I R1, which rises
  with temperature as the knee of their sinks does. A DC sweep of `nic` on the
  schematic (the four corners and five crossings, 0.12 V to 0.52 V,
  2026-12-25) gives the input pair 37 mV of margin at 0.12 V at fast, 1.32 V,
  85 C, where it had -61 mV. The price is at the slow corners: the fold sinks
  keep 18 mV at ss_cold from 0.12 V to 0.32 V, against 46 mV before, and reach
  -3 mV at 0.52 V, where the tail is already 136 mV below its knee.
- C_L went from 24 um to 25 um and the nulling resistor from 1 um x 60 um to
  0.75 um x 60 um (about 565 Ohm), which gives back the phase margin.

With the core redrawn and extracted, the sign-off run of `.ci/run` on a clean
clone of d9ff189 (2026-12-25) gives 14.2 ns of settling at fast, 1.32 V, 85 C
and 92.3 MHz of bandwidth at ff_cold, set by the range bottom. The README
gives every row of that run.

## Bandwidth at the range bottom, fast and hot

In the sign-off run of `.ci/run` on a clean clone of 6464b02 (2026-12-25,
extracted nic), the bandwidth at the range bottom at fast transistors and
85 C is 51.2 MHz at 1.32 V and 75.5 MHz at 1.2 V. The pull-downs sit about
55 mV below their knee at 0.12 V there (doc/range.md). Three attempts at
1.32 V were run on the extracted netlist of the earlier core, each with the
replica bias above. Each has its own record, and the row
`bandwidth_fast_hot` names the three as out of reach:

- doc/notes/fast-hot-bandwidth/attempt-1.md, the replica bias alone: 46.4 MHz.
- doc/notes/fast-hot-bandwidth/attempt-2.md, X and Z current 0.75: 69.1 MHz,
  and 18.7 ns of settling at ss_cold on the redrawn core.
- doc/notes/fast-hot-bandwidth/attempt-3.md, X and Z current 0.5: 94.8 MHz,
  and 19.5 ns and 22.2 ns of settling at ss_hot and ss_cold.

Wider pull-downs alone (1.5 times) dropped the fast-hot figure to 19 MHz.
The likely cause is that `comp` falls with them and takes the fold cascode
further out of saturation. No run separated it.

A lower X and Z current is the lever for the fast hot bottom, and the rising
step at the slow corners is the limit on it. The landed current is 0.9 of the
value that these attempts started from, and it closes the 1.08 V case
(doc/notes/bandwidth-fast-hot-low-supply.md). The 1.2 V case shares the cause
and the lever. The row stays open at 1.2 V and 1.32 V with its best figures.
