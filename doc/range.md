# Signal range

The column line must stay between 0.12 V and 0.52 V. The table gives each
device's saturation margin over that range, |vds| - |vdss| at the level where
it is smallest, in mV and in Ut at the corner's temperature (21.8 mV at -20 C,
25.9 mV at 27 C, 30.9 mV at 85 C). A negative margin means the device sits
below its knee at that end of the range.

The figures come from the `window` bench (a DC sweep of the line in 10 mV
steps, `nic` and `buffer` on the schematic with the real bias), run with
`signoff sim signoff/atinc.toml window --corner C` for each corner on
2026-12-23.

| device | end | ss_cold | ss_hot | tt | ff_cold |
|---|---|---|---|---|---|
| pair tail (MT) | top | -145 mV, -6.7 Ut | -147 mV, -4.8 Ut | -19 mV, -0.7 Ut | 118 mV, 5.4 Ut |
| input pair (M2) | bottom | 369 mV, 16.9 Ut | 179 mV, 5.8 Ut | 186 mV, 7.2 Ut | 180 mV, 8.2 Ut |
| fold sink (M4) | top | 41 mV, 1.9 Ut | 96 mV, 3.1 Ut | 107 mV, 4.1 Ut | 113 mV, 5.2 Ut |
| fold cascode (M6) | top | 219 mV, 10.1 Ut | 19 mV, 0.6 Ut | 27 mV, 1.0 Ut | 25 mV, 1.1 Ut |
| mirror output (M8) | either | 249 mV, 11.4 Ut | 261 mV, 8.5 Ut | 391 mV, 15.1 Ut | 517 mV, 23.7 Ut |
| X source (MXP) | top | 360 mV, 16.5 Ut | 312 mV, 10.1 Ut | 451 mV, 17.4 Ut | 575 mV, 26.3 Ut |
| X signal device (MXN) | bottom | 5 mV, 0.2 Ut | -24 mV, -0.8 Ut | -25 mV, -1.0 Ut | -24 mV, -1.1 Ut |
| Z source (MZP) | top | 370 mV, 17.0 Ut | 323 mV, 10.5 Ut | 451 mV, 17.4 Ut | 572 mV, 26.2 Ut |
| Z signal device (MZN) | bottom | 0 mV, 0.0 Ut | -30 mV, -1.0 Ut | -26 mV, -1.0 Ut | -22 mV, -1.0 Ut |
| buffer follower (M1) | bottom | 524 mV, 24.0 Ut | 414 mV, 13.4 Ut | 410 mV, 15.8 Ut | 398 mV, 18.3 Ut |
| buffer source (M2) | top | -113 mV, -5.2 Ut | -93 mV, -3.0 Ut | 44 mV, 1.7 Ut | 183 mV, 8.4 Ut |
| follower offset, largest | | 10.1 mV | 11.3 mV | 1.0 mV | 2.3 mV |

## Placing the range

- The bottom is set by the X and Z signal devices, which reach their knee near
  0.13 V to 0.15 V at every corner. Moving the bottom up by 30 mV would clear them.
- The top is set by the input pair's tail and by the buffer's current source at
  the slow corners, which leave saturation about 150 mV and 110 mV before
  0.52 V. The window where every device of the landed conveyor keeps a positive
  margin at every corner is therefore about 0.15 V to 0.37 V, roughly half of the
  0.4 V that the specification asks for.
- We keep the range at 0.12 V to 0.52 V, as specified, and list the rows that
  its ends cost in signoff/pending. The conveyor revision that was to close the
  stack, and why its three attempts were not landed, is in
  doc/notes/conveyor-revision-attempts.md.

## Offset at the ends

The column offset over the 20 mismatch seeds adds to both ends of the range.
Its figure is in the offset section of the README.
