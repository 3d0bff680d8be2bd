# Signal range

The column line must stay between 0.12 V and 0.52 V. The table gives each
device's saturation margin over that range, |vds| - |vdss| at the level where
it is smallest, in mV and in Ut at the corner's temperature (21.8 mV at -20 C,
25.9 mV at 27 C, 30.9 mV at 85 C). A negative margin means the device sits
below its knee at that end of the range. The last column is fast transistors
at 1.32 V and 85 C with best-case passives, a point of the specified ranges
that the four corners do not reach.

The figures come from the `window` bench (a DC sweep of the line in 10 mV
steps, `nic` and `buffer` on the schematic with the real bias), run with
`signoff sim signoff/atinc.toml window --corner C --schematic` for each corner,
and with `--at temp=85` at ff_cold for the last column, on 2026-12-25.

| device | end | ss_cold | ss_hot | tt | ff_cold | ff, 1.32 V, 85 C |
|---|---|---|---|---|---|---|
| pair tail (MT) | top | -136 mV, -6.2 Ut | -142 mV, -4.6 Ut | -16 mV, -0.6 Ut | 118 mV, 5.4 Ut | 124 mV, 4.0 Ut |
| input pair (M2) | bottom | 393 mV, 18.0 Ut | 239 mV, 7.7 Ut | 235 mV, 9.1 Ut | 221 mV, 10.1 Ut | 59 mV, 1.9 Ut |
| fold sink (M4) | top | 15 mV, 0.7 Ut | 33 mV, 1.1 Ut | 57 mV, 2.2 Ut | 71 mV, 3.2 Ut | 81 mV, 2.6 Ut |
| fold cascode (M6) | top | 239 mV, 11.0 Ut at 0.47 V | 83 mV, 2.7 Ut | 79 mV, 3.0 Ut | 70 mV, 3.2 Ut | -93 mV, -3.0 Ut |
| mirror output (M8) | either | 260 mV, 11.9 Ut | 271 mV, 8.8 Ut | 401 mV, 15.5 Ut | 527 mV, 24.2 Ut | 530 mV, 17.2 Ut |
| X source (MXP) | top | 371 mV, 17.0 Ut | 321 mV, 10.4 Ut | 455 mV, 17.6 Ut | 577 mV, 26.5 Ut | 527 mV, 17.1 Ut |
| X signal device (MXN) | bottom | 7 mV, 0.3 Ut | -25 mV, -0.8 Ut | -25 mV, -1.0 Ut | -23 mV, -1.1 Ut | -57 mV, -1.9 Ut |
| Z source (MZP) | top | 380 mV, 17.4 Ut | 327 mV, 10.6 Ut | 455 mV, 17.6 Ut | 574 mV, 26.3 Ut | 521 mV, 16.9 Ut |
| Z signal device (MZN) | bottom | 3 mV, 0.1 Ut | -30 mV, -1.0 Ut | -25 mV, -1.0 Ut | -21 mV, -1.0 Ut | -52 mV, -1.7 Ut |
| buffer follower (M1) | bottom | 491 mV, 22.5 Ut | 370 mV, 12.0 Ut | 372 mV, 14.4 Ut | 365 mV, 16.7 Ut | 240 mV, 7.8 Ut |
| buffer source (M2) | top | -9 mV, -0.4 Ut | 37 mV, 1.2 Ut | 180 mV, 7.0 Ut | 323 mV, 14.8 Ut | 376 mV, 12.2 Ut |
| follower offset, largest | | 9.1 mV | 6.1 mV | 0.6 mV | 2.9 mV | 6.1 mV |

## Placing the range

- The bottom is set by the X and Z signal devices. Their margins at 0.12 V
  put their knee between about 0.11 V and 0.15 V at the four corners and near
  0.18 V at fast transistors and 85 C. Below the knee their triode conductance takes capacitance off the
  neutraliser, so the range-bottom bandwidth at fast transistors and 85 C
  misses its row (doc/notes/fold-bias-fast-hot.md).
- The fold cascode bias follows the knee of the fold sinks with temperature
  (a replica on rsil in `bias`), so the input pair keeps 59 mV at the bottom
  at fast transistors and 85 C. There the X device's low gate voltage leaves
  the fold cascode 93 mV below its knee, and the follower's offset reaches
  6.1 mV.
- The top is set by the input pair's tail at the slow corners, which is about
  140 mV below its knee at 0.52 V. The tail follows the line, so every device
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
