# Rows missed at the corner crossings

The first crossing run ("Corner crossings", make long) on the first-cut
channel missed four of the five rows. The figures are from the schematic
netlists, and the benches still use the old range (0.12 V to 0.52 V).

## What missed and why

- Neutraliser Q at 30 MHz falls to 0.42 at ff_hot_low, 0.43 at ss_hot_bcs and
  2.6 at ff_cold_wcs, each at the 0.12 V level, where the X and Z pull-downs
  leave saturation as described in "Neutraliser turns positive at the bottom
  of the range". In mid-range Q is 10 to 48. At ss_hot_bcs Q is also 0.86 at
  0.52 V, where the `window` bench gives a follower offset of 41 mV and 73 mV
  across the pair's tail.
- Hold error at ss_hot_bcs is 2.85 mV at 0.52 V. A scratch copy of the `hold`
  bench printing every level showed the line 16 mV to 25 mV above the pixel
  below 0.52 V and 67 mV above it at 0.52 V, against 4 mV to 7 mV at ss_hot
  with worst-case passives. The other levels hold within 0.14 mV.
- Phase margin is 54.6 degrees at ff_cold_wcs, next to the 49.5 degrees of the
  locked ff_cold corner that is already open.
- Settling takes 34.4 ns at ff_hot_low, and the rising step does not settle
  within its 60 ns track phase at ss_hot_bcs. Both follow from the range
  bottom above.
- The `settle` bench gets no operating point at ss_cold_high (NaN from the
  first iteration, then a failed transient fallback). The `offset` bench's DC
  sweep reaches a 0.12 V line at that corner, so the channel has a solution
  there and the failure is the bench's cold start.

## Fix

None here, since `nic` and the buffer are being revised for the 0.15 V to
0.55 V range. The crossings run again on the revision, and each miss that
remains is listed in signoff/pending or mended and kept as a row.
