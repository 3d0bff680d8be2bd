# Signal range

The column line must stay between 0.12 V and 0.52 V. The table gives each
device's saturation margin over that range, |vds| - |vdss| at the level where
it is smallest, in mV and in Ut at the corner's temperature (21.8 mV at -20 C,
25.9 mV at 27 C, 30.9 mV at 85 C). A negative margin means the device sits
below its knee at that end of the range. The last two columns are fast
transistors at 85 C with best-case passives, at 1.08 V and at 1.32 V: points
of the specified ranges that the four corners do not reach.

The figures come from the `window` bench (a DC sweep of the line in 10 mV
steps, `nic` and `buffer` on the schematic with the real bias), run with
`signoff sim signoff/atinc.toml window --corner C --schematic` for each corner,
and with `--at temp=85 --at vdd=1.08,1.32` at ff_cold for the last two
columns, on 2026-12-25 at commit 6464b02.

| device | end | ss_cold | ss_hot | tt | ff_cold | ff, 1.08 V, 85 C | ff, 1.32 V, 85 C |
|---|---|---|---|---|---|---|---|
| pair tail (MT) | top | -136 mV, -6.2 Ut | -142 mV, -4.6 Ut | -16 mV, -0.6 Ut | 118 mV, 5.4 Ut | -86 mV, -2.8 Ut | 124 mV, 4.0 Ut |
| input pair (M2) | bottom | 393 mV, 18.0 Ut | 239 mV, 7.8 Ut | 235 mV, 9.1 Ut | 222 mV, 10.2 Ut | 85 mV, 2.7 Ut | 60 mV, 2.0 Ut |
| fold sink (M4) | top | 15 mV, 0.7 Ut | 33 mV, 1.1 Ut | 56 mV, 2.2 Ut | 70 mV, 3.2 Ut | 50 mV, 1.6 Ut | 79 mV, 2.6 Ut |
| fold cascode (M6) | top | 235 mV, 10.8 Ut at 0.47 V | 78 mV, 2.5 Ut | 73 mV, 2.8 Ut | 65 mV, 3.0 Ut | -70 mV, -2.3 Ut | -99 mV, -3.2 Ut |
| mirror output (M8) | either | 264 mV, 12.1 Ut | 276 mV, 8.9 Ut | 407 mV, 15.7 Ut | 533 mV, 24.4 Ut | 319 mV, 10.3 Ut | 537 mV, 17.4 Ut |
| X source (MXP) | top | 377 mV, 17.3 Ut | 329 mV, 10.6 Ut | 463 mV, 17.9 Ut | 586 mV, 26.9 Ut | 302 mV, 9.8 Ut | 537 mV, 17.4 Ut |
| X signal device (MXN) | bottom | 9 mV, 0.4 Ut | -24 mV, -0.8 Ut | -23 mV, -0.9 Ut | -21 mV, -1.0 Ut | -46 mV, -1.5 Ut | -55 mV, -1.8 Ut |
| Z source (MZP) | top | 386 mV, 17.7 Ut | 335 mV, 10.8 Ut | 463 mV, 17.9 Ut | 583 mV, 26.7 Ut | 302 mV, 9.8 Ut | 531 mV, 17.2 Ut |
| Z signal device (MZN) | bottom | 4 mV, 0.2 Ut | -28 mV, -0.9 Ut | -24 mV, -0.9 Ut | -19 mV, -0.9 Ut | -47 mV, -1.5 Ut | -50 mV, -1.6 Ut |
| buffer follower (M1) | bottom | 491 mV, 22.5 Ut | 370 mV, 12.0 Ut | 372 mV, 14.4 Ut | 365 mV, 16.7 Ut | 233 mV, 7.6 Ut | 240 mV, 7.8 Ut |
| buffer source (M2) | top | -9 mV, -0.4 Ut | 37 mV, 1.2 Ut | 180 mV, 7.0 Ut | 323 mV, 14.8 Ut | 149 mV, 4.8 Ut | 376 mV, 12.2 Ut |
| follower offset, largest | | 8.9 mV | 5.9 mV | 0.5 mV | 3.0 mV | 1.3 mV | 6.4 mV |

## Placing the range

- The bottom is set by the X and Z signal devices. Their margins at 0.12 V
  put their knee between about 0.11 V and 0.15 V at the four corners and near
  0.17 V at fast transistors and 85 C. Below the knee their triode
  conductance takes capacitance off the neutraliser. At fast transistors and
  85 C the range-bottom bandwidth therefore misses its row at 1.2 V and
  1.32 V (doc/notes/fold-bias-fast-hot.md). It holds at 1.08 V with X and Z
  stages of 0.54 mA (design value) (doc/notes/bandwidth-fast-hot-low-supply.md).
- The fold cascode bias follows the knee of the fold sinks with temperature
  (a replica on rsil in `bias`), so the input pair keeps 60 mV at the bottom
  at fast transistors, 1.32 V and 85 C. There the X device's low gate voltage
  leaves the fold cascode 99 mV below its knee (70 mV at 1.08 V), and the
  follower's offset reaches 6.4 mV.
- The top is set by the input pair's tail at the slow corners, which is about
  140 mV below its knee at 0.52 V, and 86 mV below it at fast transistors,
  1.08 V and 85 C. The tail follows the line, so every device
  keeps a positive margin at every corner only up to about 0.38 V (an estimate
  from the margin at 0.52 V, not a swept crossing). The buffer's current source
  reaches its knee at 0.52 V at ss_cold.
- We keep the range at 0.12 V to 0.52 V, as specified, and list the rows that
  its ends cost in signoff/pending. The conveyor revision that was to close the
  stack, and why its three attempts were not landed, is in
  doc/notes/conveyor-revision-attempts.md.

## Offset at the ends

The column offset over the 20 mismatch seeds adds to both ends of the range.
Its figure is in the offset section of the README.
