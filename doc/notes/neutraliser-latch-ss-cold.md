# Neutraliser latched high at ss_cold

Besides the state in which x follows the line, the conveyor in `nic` has a
second DC state with the line high (doc/notes/conveyor-latch.md). Once the
line is within a PMOS threshold of the supply, the pair's tail reaches the
supply and the pair is cut off. Both fold sinks then pass their whole current
through the cascodes, Comp rests where the Z source outweighs the Z pull-down,
and that difference holds the line up through the pixel's 1 kOhm. The recovery
clamp `MR` is there to break this state.

In the sign-off run of 2026-12-24 (extracted `nic`) the `bw` bench read
33.1 MHz at ss_cold against 123.8 MHz at tt, and the `powerup` row missed by
334 mV at ss_cold after a 10 ns ramp with the line at 0.52 V. Both are this
state.

## Cause

The latch is already in the operating point that `bw` starts from. It is not
started by the first hold-to-track edge or by the bias start. The `.op` of the
bench's own deck at ss_cold (scratch copy of the signoff run.sp, extracted
`nic`, 2026-12-24) gives:

| node | level |
|---|---|
| line (`col`), pixel at 0.32 V | 0.679 V |
| x | 1.053 V |
| Comp | 0.453 V |
| pair tail | 1.079 V |
| vbp | 0.452 V, its settled value |

The state holds through both hold phases and the track phase. The line then
follows the pixel only through the 1 kOhm and the line capacitance, which is
the 33 MHz.

At ss_cold the pair is cut off once the line is above about 0.6 V. With the
pair off, M6 sinks about 8 uA more from Comp than M8 sources (201 uA against
193 uA in the schematic operating point), so Comp falls until the clamp makes
up the difference. The clamp is a source follower from x onto Comp. It can
lift Comp no higher than x less its threshold, and with x near the supply it
conducts only in subthreshold. At 2 um it gives 8 uA with Comp at 0.45 V,
where MZN sinks 82 uA against the 441 uA of MZP.

Widening the clamp therefore helps only slowly. We ramped the pixel slowly up
to 1 V and back down to 0.1 V (scratch transients, extracted `nic` with the
clamp's width edited, ss_cold) and read the lowest pixel level at which the
line still stays high:

| clamp width | line stays high down to pixel |
|---|---|
| 2 um | 0.26 V |
| 4 um | 0.32 V |
| 8 um | 0.38 V |
| 16 um | 0.42 V |
| 32 um | 0.45 V |

An 8 um clamp releases `bw`, whose tone sits between 0.30 V and 0.34 V (131.9
MHz at ss_cold, scratch deck). It leaves the state in place from 0.38 V to the
range top. A scratch copy of the `powerup` deck with the 8 um clamp gave
223 mV (ss_cold, 10 ns ramp, range top) against 334 mV with 2 um. The line held by `powerup` at 0.52 V
(0.854 V) is the operating point of this state with the pixel at 0.52 V
(0.850 V). At ss_hot the 2 um clamp keeps the line high down to a pixel of
0.50 V.

## Fix

`MR` now injects into fold2 instead of Comp, as a 1 um / 0.5 um NMOS from the
supply with its gate on x. Current into fold2 acts like current from M2. M6
takes less, so M8 pulls Comp towards the supply, and Comp is no longer capped
at x less a threshold. In the latched state x is near the supply and fold2 near
0.15 V, which turns the clamp fully on.

At the range top x - fold2 is 0.22 V to 0.37 V, so the clamp conducts a
little there. The table gives its current and the shift of the line against
the 2 um clamp, from the schematic operating point with the pixel at 0.52 V
(scratch, 2026-12-24). At ss_cold there is no reference, because the operating
point with the 2 um clamp is the latched one.

| corner | clamp current | line shift |
|---|---|---|
| tt | 0.20 uA | -0.08 mV |
| ss_hot | 0.24 uA | -0.15 mV |
| ss_cold | 0.46 uA | |
| ff_cold | 0.32 uA | -0.11 mV |
| ff_hot_low (crossing) | 0.80 uA | -0.38 mV |

We tried smaller clamps in the same ramps before drawing. A 0.6 um / 0.5 um
clamp kept the line high at ss_cold down to a pixel of 0.58 V, and 0.5 um /
2 um and 0.3 um / 4 um clamps still latched at ss_cold and ss_hot. With 1 um /
0.5 um the line follows the pixel at ss_cold wherever it can, and x stops at
0.72 V with the pixel at 1 V. At ss_hot it follows up to about 0.65 V.

In the layout the clamp keeps its place in the cascode row. Its drain strip
reaches the vdd strap, its source strip runs down to the fold2 track, which is
extended to it, and the Comp track no longer runs out to the clamp. DRC and
LVS of `nic` pass (`make layout`, with the project's rule script clean), and
the area stays at 9,793 um2.

## Attempt 1: the fold2 clamp, drawn

This is the only recorded attempt. Every figure is from `signoff sim` of one
bench at one corner on 2026-12-24, extracted `nic`, with the schematic bias,
switch and buffer. Before is the drawing on main, after is this fix.

| bench | corner | figure | before | after |
|---|---|---|---|---|
| `bw` | ss_cold | f3db_mhz | 33.11 | 131.51 |
| `bw` | tt | f3db_mhz | 123.84 | 123.80 |
| `bw` | ss_hot | f3db_mhz | 117.94 | 117.90 |
| `stb` | ff_cold | pm_deg | 58.62 | 59.02 |
| `zin` | tt | q_30mhz | 7.68 (at 0.52 V) | 7.98 (at 0.22 V) |
| `zin` | ff_cold | q_30mhz | 1.817 | 1.820 |
| `settle` | ss_cold | t_settle_ns | 11.43 | 11.03 |
| `channel` | tt | err_mv, recovery_mv | 2.393, 0.773 | 2.392, 0.751 |
| `channel` | ss_hot | err_mv, recovery_mv | 9.781, 5.182 | 9.777, 5.005 |
| `powerup` | ss_cold, 10 ns, range top | first_valid_err_mv | 334.1 | 5.93 |

Q at 30 MHz with the line at 0.52 V rose from 7.68 to 8.42 at tt and from
10.7 to 13.4 at ff_cold. At that level the clamp carries 0.2 uA to 0.3 uA,
and its small gm feeds x into fold2 without passing through the mirror. With
the clamp's gate tied to vss in the same extracted netlist, Q at 0.52 V at tt
is 7.68 again. The worst level at tt moves to 0.22 V,
and the row stays below 8 there.

The `model` bench at ss_cold, run after the fix, reads 131.51 MHz on the
transistors against 122.07 MHz for the model, 7.2 % apart (limit 10 %). It was
not rerun before the fix.

## Still open

- The `powerup` case at ss_cold no longer latches (hold node 0.526 V) but
  misses the 3 mV limit by 2.9 mV, in line with the other ramp cases in
  signoff/pending (3.9 mV to 7.8 mV). The other three `powerup` cases were
  not rerun.
- No whole sign-off run was made, so signoff/pending, the README's results
  and the design review still give the figures of 2026-12-24.
