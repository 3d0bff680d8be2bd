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

The bandwidth at 0.122 V at fast, 1.32 V, 85 C stays at 44.6 MHz on the landed
design, because the pull-downs are 56 mV below their knee there. Three
attempts were run on the extracted netlist of the earlier core with the device
sizes edited in the netlist (2026-12-25), each with the replica bias above.
Bandwidths are the worst of the three tone centres, settling is the bench of
the time (settled value 50 ns to 60 ns after the step) unless marked.

| attempt | bw, fast hot | bw, ff_cold | phase margin, ff_cold | settling, fast hot | settling, ss_hot / ss_cold |
|---|---|---|---|---|---|
| 1: replica bias alone | 46.4 MHz | 86.9 MHz | 58.8 deg | 11.5 ns | 11.4 ns / not run |
| 2: X and Z current 0.75, pull-downs 0.75 wide, Rz 80 um | 69.1 MHz | 101.7 MHz | 56.8 deg | 10.4 ns | 10.2 ns / 12.6 ns |
| 3: X and Z current 0.5, pull-downs 0.6 wide, Rz 110 um, Cc 20 um | 94.8 MHz | 122.3 MHz | 55.6 deg | 10.3 ns | 19.5 ns / 22.2 ns |

- Attempt 2 on the redrawn, extracted core with the settle bench of today
  (settled value 260 ns after the step) took 18.7 ns at ss_cold: the class-A
  X stage has too little current for the rising full-scale step.
- Attempt 3 reaches 90 MHz, and fails settling at both slow corners for the
  same reason. At 0.5 of the current the X stage has about 0.23 mA at ss_hot
  (0.77 of typical) to charge C_L on the rising step, below the 0.25 mA to
  0.27 mA peak that the design review estimated for that step.
- Wider pull-downs alone (1.5 times) dropped the fast-hot figure to 19 MHz.
  The likely cause is that `comp` falls with them and takes the fold cascode
  further out of saturation; no run separated it.

A lower X and Z current is the lever for the fast hot bottom, and the rising
step at the slow corners is the limit on it, so the row stays open with its
best figure. Attempts 2 and 3 are not landed.
