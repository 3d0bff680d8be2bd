# Slow tail after a full-scale step

## First cut

After a full-scale falling step at tt the line kept moving by about 1.6 mV over
100 ns (scratch line-step run of the first cut, schematic). Local 1.35 pF
cap_cmim decoupling on vbp and vbn inside `ccii` brought the tail down to
0.5 mV, judged from 10 ns to 17 ns after the step only.

## At the slow corners

The `settle` bench took its settled value 50 ns to 60 ns after the step, inside
the tail. With the settled value taken 260 ns after the step, the landed
channel took 73.4 ns at ss_hot and 46.3 ns at ss_cold (extracted nic of the
earlier core, 2026-12-25). At ss_hot the hold node was 1.6 mV short of its
final value 15 ns after the step and 1.3 mV at 55 ns.

## Cause

The 0.4 V swing of the line, x and z couples into `vbp` through the
gate-drain capacitance of the wide devices that it drives (MXP, MZP and MT).
The beta multiplier's own 20 uA diode restores `vbp` with a time constant of
about 60 ns, and the neutraliser's currents, and with them the line through the
1 kOhm, follow. The 1.35 pF makes the kick smaller and its recovery slower.

## Fix

`bias` now drives the conveyor from two low-impedance lines of its own, each a
PMOS diode on an NMOS copy of the reference current. `vbx` (100 uA in this
fix, 90 uA since doc/notes/bandwidth-fast-hot-low-supply.md) biases MXP
and MZP, `vbt` (40 uA) biases the tail MT, and the beta multiplier's `vbp`
keeps only the buffer's mirror and M9. Each copy is cascoded from `vbcn`, so
that its current does not rise with the supply. The tail's copy has a cascode
wide enough to hold it near the drain voltage of M1, because a tail current a
few per cent short at ss_cold moves the top of the range. In the sign-off run
of `.ci/run` on a clean clone of d9ff189 (extracted nic, 2026-12-25) the
rising step at ss_hot is 0.075 mV from its final value 30 ns after the step
and 0.04 mV at 55 ns, against 1.8 mV and 1.3 mV before, and the bench gives
11.1 ns at ss_hot and 13.7 ns at ss_cold.

## Attempts

Each was run on the extracted netlist of a core with the replica `vbcn` of
"Line collapse at the range bottom, fast and hot", with the device sizes edited
in the netlist (2026-12-25).

| attempt | settle ss_hot | settle ss_cold | settle fast, 1.32 V, 85 C | channel error ss_cold | phase margin ff_cold |
|---|---|---|---|---|---|
| one copy, not cascoded, for MT, MXP, MZP and M9, X and Z at 0.75 of the current | 10.3 ns | 9.9 ns | line collapses (160 ns) | not run | 55.1 deg |
| the same at the full X and Z current | 11.5 ns | 11.4 ns | not run | 6.05 mV | not run |
| one copy, not cascoded, for MT, MXP and MZP | 11.6 ns | 11.3 ns | 18.8 ns | 6.01 mV | 58.4 deg |
| one cascoded copy for MT, MXP and MZP | 11.3 ns | 13.8 ns | 13.7 ns | 7.40 mV | 60.7 deg |
| cascoded copy for MXP and MZP, MT on the beta multiplier's line | 14.6 ns | 13.9 ns | 13.3 ns | 5.30 mV | 60.0 deg |
| landed: copies for MXP and MZP and for MT, buffer on `vbp` (sign-off run of d9ff189) | 11.1 ns | 13.7 ns | 14.2 ns | 5.34 mV | 59.2 deg |

- Without a cascode the copy's drain sits about 0.4 V above that of M1 at
  1.32 V, so the currents rise a few per cent. With M9 on the copy the fold
  node then moves the pair out of saturation at fast, 1.32 V, 85 C, and with
  M9 off it the range-bottom bandwidth at ff_cold falls to 80.6 MHz.
- With the tail on the beta multiplier's line, 0.5 mV of tail is left 30 ns
  after the step at ss_hot.
- The buffer's mirror on a copy instead of on `vbp` put the channel error at
  ss_cold at 6.67 mV, since that copy runs a few per cent short there.
- The attempts' figures other than the landed row come from `signoff sim` and
  from runs of the project's decks on the edited netlists, one corner at a
  time. tt and ff_cold were run for the landed design alone.
