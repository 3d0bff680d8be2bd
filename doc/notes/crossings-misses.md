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

## Second run

After the core was drawn (extracted `nic`, Miller capacitor 19 um, C_L 24 um,
buffer at 40 uA, switch keepers), the run of 2026-12-24 in doc/crossings.md
gives:

- Phase margin 64 to 66 degrees and hold error at most 1.34 mV at every
  crossing, so both now pass.
- Q at 30 MHz 0.25 at ff_hot_low, 0.34 at ss_hot_bcs, 2.0 at ff_cold_wcs and
  6.9 at ss_cold_high, still set by the range ends as at the locked corners.
- Settling 33.7 ns at ff_hot_low, and no settled rising step at ss_hot_bcs,
  both from the range bottom. 12.9 ns at ss_cold_high and 11.1 ns at
  ff_cold_wcs.

## Third run

With the recovery clamp into fold2 (note neutraliser-latch-ss-cold), the run
of `make long` on 2026-12-24 at commit f847ee1 gives the following, and the
run at 956dc95 in doc/crossings.md gives the same figures:

- Phase margin 64 to 66 degrees, start-up 0.87 or more and hold error at most
  0.35 mV at every crossing.
- Q at 30 MHz 0.25 at ff_hot_low, 0.34 at ss_hot_bcs, 2.0 at ff_cold_wcs and
  7.0 at ss_cold_high.
- Settling 33.7 ns at ff_hot_low and 49.2 ns at ss_hot_bcs, where the rising
  step now settles within its track phase. 12.8 ns at ss_cold_high and
  11.0 ns at ff_cold_wcs.
- At ss_hot_bcs the channel latches over the upper part of the range and
  after a fast supply ramp, with the line held near the supply and x at the
  rail.

## Present conveyor

The crossing run is not repeated on the present conveyor (replica fold bias
and low-impedance bias lines). The channel still latches at ss_hot_bcs at the
top of the range, after the pixel has been above it: the line stays high and
x near the supply.

## Fix

Not made. The misses share the cause of the open rows at the locked corners,
the range ends of the landed conveyor (doc/range.md), and are listed as one
row in signoff/pending.
