# Settling at slow transistors and -20 C inside the supply range

After the `vbx` copy went to 90 uA (doc/notes/bandwidth-fast-hot-low-supply.md),
the rising full-scale step at slow transistors, -20 C and worst-case passives
settled in 15.39 ns at 1.12 V, 15.28 ns at 1.13 V and 15.11 ns at 1.14 V,
against 15 ns (`signoff sim signoff/atinc.toml settle --corner ss_cold --at vdd=V`,
extracted nic, bd511a4, 2026-12-25). The `settle` row runs the slow corners
only at the supply ends, and the settling time does not move monotonically
with the supply between them, so CI passed. The project row
`settle_slow_cold_supply` now runs ss_cold at 1.11 V, 1.12 V, 1.13 V and
1.14 V.

## Cause

The hold node rings after the step with a period of about 8 ns and loses
about half its amplitude every half period. At 1.12 V it was +52.7 mV at
5 ns, -2.4 mV at 11 ns and +1.06 mV at 15 ns. An AC run of the same channel
from the pixel to the line (scratch deck, ss_cold, 1.12 V) peaks by 1.43 dB
at 105 MHz with the line at 0.52 V and does not peak at 0.32 V. The ring
is the range-top resonance of the neutralised line. The follower's lag at
that frequency gives the neutraliser a negative conductance.

Adding 50 fF to one node at a time moved the peak only on x (+0.36 dB) and
on `in` (-0.25 dB). Capacitance on the bias lines (`vbx`, `vbt`, `vbcn`,
`vbn`) left it unchanged, and an ideal `vbx` still gave 15.18 ns. With 10 %
less X and Z current the X stage slews for longer, so the first overshoot
grows (52.7 mV against 41.8 mV with the copy at 100 uA). The second peak of
the ring then lands on 15 ns between about 1.11 V and 1.14 V. With the copy
at 100 uA the same netlist settles in 11.29 ns at 1.12 V.

## Fix

The nulling resistor RZ in `ccii` is now 0.62 um wide instead of 0.75 um,
still 60 um long, which gives about 680 Ohm instead of 560 Ohm. The zero moves
further left of the X pole, so the follower is faster (f45 at tt goes from
281 MHz to 301 MHz), and the range-top peak at ss_cold and 1.12 V
falls to 1.26 dB. In the nic layout only the resistor's width changed. It
keeps its place and its terminals. The `vbx` copy stays at 90 uA, so the
range-bottom bandwidth at fast, 1.08 V and 85 C keeps its margin.

We screened candidates on the extracted netlist of bd511a4 with the device
changed in the netlist (scratch ngspice runs of the `settle`, `stb`, `bw`,
`channel` and `zin` decks that signoff wrote, 2026-12-25). Settling is the
worst of ss_cold at 1.08 V, 1.11 V to 1.14 V, 1.2 V and 1.32 V. Phase margin
is at ff_cold, bandwidth at fast, 1.08 V, 85 C, and q_at_f45 at tt. The
settling times of the rows for RZ 80 um and MBN 38 um, and those of the
cause above, were counted by a scratch script on the same waveform. It reads
15.35 ns where the bench's own measurement reads 15.39 ns.

| change | settling, worst | phase margin | bandwidth | q_at_f45 |
|---|---|---|---|---|
| none (bd511a4) | 15.39 ns at 1.12 V | 57.4 deg | 92.8 MHz | 0.456 |
| RZ 70 um long | 14.29 ns at 1.08 V (13.57 at 1.2 V) | 57.6 deg | 92.4 MHz | not run |
| RZ 80 um long | 14.12 ns at 1.08 V | 55.9 deg | 92.1 MHz | not run |
| RZ 90 um long | 13.82 ns at 1.08 V | 52.4 deg | 91.8 MHz | not run |
| RZ 90 um long, C_c 21 um | 17.20 ns at 1.08 V | 58.7 deg | 90.7 MHz | not run |
| RZ 80 um long, C_L 24 um | 11.44 ns at 1.08 V | 57.0 deg | 88.5 MHz | not run |
| C_L 24.5 um | 14.63 ns at 1.13 V | 58.0 deg | 91.2 MHz | 0.441 |
| C_L 24.5 um, RZ 0.65 um wide | 13.50 ns at 1.08 V | 58.2 deg | 90.9 MHz | 0.409 |
| pair tail MT twice as wide, same current | 15.71 ns at 1.11 V | 56.9 deg | 93.1 MHz | not run |
| MBN 38 um (95 uA) | 14.56 ns at 1.14 V | 58.6 deg | 90.8 MHz | 0.439 |
| RZ 0.65 um wide, MBN 37 um | 14.06 ns at 1.08 V | 58.2 deg | 91.5 MHz | 0.416 |
| RZ 0.65 um wide | 14.51 ns at 1.14 V | 57.6 deg | 92.5 MHz | 0.425 |
| RZ 0.60 um wide | 14.23 ns at 1.08 V | 57.1 deg | 92.3 MHz | 0.407 |
| RZ 0.62 um wide (landed) | 14.26 ns at 1.08 V | 57.4 deg | 92.4 MHz | 0.414 |

q_at_f45 is a listed miss, and every change that damps the ring lowers it.
The 0.60 um resistor and the pair of C_L 24.5 um with a 0.65 um resistor took
it down by more than a tenth, so they were left out. The landed width takes it
down by 9.2 %. A larger C_c slows the follower, a larger resistor loses phase
margin at ff_cold, and a smaller C_L or more X and Z current costs the
bandwidth at fast, 1.08 V and 85 C.

## Figures

"Before" is the sign-off run of `.ci/run` on a clean clone of bd511a4
(2026-12-25) for the extracted rows, with the new row's points from the
`signoff sim` runs above. "After" is the sign-off run of `.ci/run` on a clean
clone of a1158c3 (2026-12-25). The schematic runs are
`signoff sim ... --schematic` of every corner and project point, before on a
scratch copy of the netlists with the 0.75 um resistor. "fast hot" is ff_cold
at 85 C.

| row | netlist | tt | ss_hot | ss_cold | ff_cold | fast hot 1.08 V | fast hot 1.2 V | fast hot 1.32 V |
|---|---|---|---|---|---|---|---|---|
| settling, ns | extracted, before | 11.31 | 12.94 | 14.39 | 9.37 | | | 12.40 |
| | extracted, after | 11.20 | 11.00 | 14.26 | 9.42 | | | 12.38 |
| | schematic, before | 11.54 | 11.36 | 10.67 | 9.30 | | | 12.89 |
| | schematic, after | 11.51 | 11.95 | 11.10 | 9.37 | | | 12.88 |
| bandwidth, MHz | extracted, before | 108.5 | 108.3 | 116.2 | 97.4 | 92.8 | 75.5 | 51.2 |
| | extracted, after | 107.3 | 106.8 | 115.2 | 97.0 | 92.4 | 75.2 | 51.1 |
| | schematic, before | 106.3 | 107.2 | 116.9 | 95.5 | 91.7 | 75.1 | 51.5 |
| | schematic, after | 105.3 | 105.7 | 115.5 | 95.3 | 91.4 | 74.8 | 51.4 |
| Q at 30 MHz | extracted, before | 7.61 | 3.70 | 2.83 | 2.32 | | | |
| | extracted, after | 7.45 | 3.64 | 2.81 | 2.31 | | | |
| | schematic, before | 8.91 | 4.11 | 3.07 | 2.45 | | | |
| | schematic, after | 8.69 | 4.05 | 3.04 | 2.44 | | | |
| q_at_f45 | extracted, before / after | 0.456 / 0.414 | | | | | | |
| | schematic, before / after | 0.518 / 0.471 | | | | | | |
| phase margin, deg | extracted, before | 63.1 | 69.0 | 64.6 | 57.4 | | | |
| | extracted, after | 63.0 | 69.3 | 66.5 | 57.4 | | | |
| | schematic, before | 72.2 | 78.2 | 72.8 | 66.3 | | | |
| | schematic, after | 72.2 | 78.6 | 75.3 | 66.1 | | | |
| step_sample, mV | extracted, before | 0.06 | 0.69 | 0.83 | 0.06 | | | |
| | extracted, after | 0.06 | 0.52 | 0.64 | 0.06 | | | |
| | schematic, before | 0.06 | 0.52 | 0.64 | did not run | | | |
| | schematic, after | 0.07 | 0.44 | 0.55 | did not run | | | |
| function, mV | extracted, before | 0.85 | 4.50 | 5.09 | 3.83 | | | |
| | extracted, after | 0.86 | 4.52 | 4.90 | 3.83 | | | |
| | schematic, before | 0.86 | 4.49 | 4.91 | did not run | | | |
| | schematic, after | 0.86 | 4.50 | 4.82 | did not run | | | |
| sfdr, dB | extracted, before | 45.4 | 44.1 | 49.6 | 45.4 | | | |
| | extracted, after | 45.4 | 44.1 | 49.6 | 45.5 | | | |
| model against transistors, % | extracted, before | 4.1 | 3.2 | 7.0 | 3.3 | | | |
| | extracted, after | 3.4 | 2.9 | 6.2 | 2.7 | | | |

The new row, rising step at ss_cold:

| supply | extracted, before | extracted, after | schematic, before | schematic, after |
|---|---|---|---|---|
| 1.11 V | 12.50 ns | 12.38 ns | 9.73 ns | 10.20 ns |
| 1.12 V | 15.39 ns | 11.98 ns | 14.25 ns | 10.03 ns |
| 1.13 V | 15.28 ns | 11.63 ns | 14.35 ns | 9.91 ns |
| 1.14 V | 15.11 ns | 11.33 ns | 14.29 ns | 9.82 ns |

A sweep of the extracted channel at ss_cold from 1.08 V to 1.32 V in 10 mV
steps (scratch runs of the `settle` deck) gives at most 14.26 ns, at 1.08 V.
From 1.16 V to 1.19 V the ring's first undershoot crosses 1 mV near 13.5 ns
(13.94 ns at most). After 15 ns the hold node stays within 0.88 mV of its
settled value at every supply of the sweep. At -10 C and 0 C the screened
netlist with the 0.62 um resistor settles within 14.02 ns at 1.08 V, 1.11 V,
1.12 V and 1.14 V.

The neutraliser's capacitance at 1 MHz does not move: at each corner and
level the `zin` bench gives the same figure to 0.01 pF before and after (tt:
-0.88, -1.14, -1.19, -1.23 and -1.24 pF from 0.12 V to 0.52 V; ss_cold:
-1.22, -1.34, -1.37, -1.40 and -1.34 pF). Hold error, start-up, net
capacitance, power, overdrive recovery and powerup keep their figures to the
printed digits.

The schematic `channel` run at ff_cold stops with an ngspice error ("time
reversal" in the Icarus shim) before and after. The extracted run at that
corner, the one CI makes, passes.

## Mismatch samples

The column offset now reads 17.5 mV at 1 sigma, against 15.5 mV, and the
lowest net capacitance of the 20 mismatch samples reads 0.69 pF, against
0.73 pF. Magic numbered the extracted devices in another order after the
redraw, so the fixed seeds hand each device another mismatch draw. We ran the
20 samples of the `offset` and `netcap` benches on the extraction of bd511a4
with only RZ changed to 0.62 um. They give 15.45 mV and 0.730 pF, the same
figures as with 0.75 um. The circuit's mismatch did not change. Its 20-sample
figures moved within the spread of a 20-sample estimate (about 16 % on a
sigma).
