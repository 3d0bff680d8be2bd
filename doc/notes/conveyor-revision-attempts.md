# Conveyor revision: three attempts, not landed

The revision planned for the corners replaces the NMOS X and Z signal devices
with cascoded PMOS ones driven from Comp, puts long NMOS sinks with a DC gate
under them, and makes the input pair long. We built it three times on scratch
netlists (schematic level, the landed bias and switch, 2026-12-23) and measured
it with the project's `zin`, `stb`, `settle` and `netcap` benches and with a
level sweep of `nic`. None of the three beat the landed conveyor on the rows
that it was meant to close, so the landed conveyor stays and the rows stay in
signoff/pending. The scratch netlists are not kept.

## Attempt 1: the plan as written

- Pair: PMOS, L = 1 um, 120 um wide at 40 uA a side (0.33 uA per square), own well
  tied to the tail. X and Z: PMOS 60 um / 0.5 um from Comp with a PMOS cascode,
  NMOS sinks 300 um / 1 um at 0.3 mA. Miller RC from Comp to X as landed.
- Result at tt: the -45 degree point of A(s) at 91 MHz to 97 MHz, Q at 30 MHz
  2.5 to 3.1 over 0.15 V to 0.55 V, sink margin 15 mV at 0.15 V.
- Cause: the long pair's own transit frequency. Its gm is 0.73 mS against a gate
  capacitance of 0.61 pF, which puts a pole near 190 MHz inside the follower
  loop. A 1 um pair at low density cannot sit inside a 400 MHz follower.

## Attempt 2: short pair, 0.6 mA cascoded PMOS stages

- Pair: PMOS, L = 0.25 um at 80 uA a side. X and Z: PMOS 60 um / 0.13 um at
  0.6 mA with 60 um cascodes, sinks 360 um / 0.5 um. Miller RC, 14 um cap_cmim
  and 200 squares of rsil.
- Result: with the phase margin at 52.6 degrees at tt, Q at 30 MHz was 8.0 at
  mid-range. Over five levels from 0.15 V to 0.55 V the `zin` bench gave 5.35 at
  tt, 3.27 at ss_hot, 3.04 at ss_cold and 7.04 at ff_cold, with the neutralised
  capacitance flat to 25 fF at tt and 129 fF at ss_cold. `settle` took 20.8 ns
  at tt, because at the top of the range the pair's tail leaves saturation
  (margin -8 mV at tt, -95 mV at ss_hot) and the follower stops regulating.
- Cause: the PMOS signal devices give about half the gm of the NMOS ones for
  the same gate load on Comp, so the output pole gm/C_x sits near the loop's
  unity-gain frequency. Raising the stage current to 0.8 mA lowered Q further,
  because the phase margin rose with it.

## Attempt 3: complementary NMOS pair

- Attempt 2 with an NMOS pair (40 um / 0.5 um, 20 uA tail) whose drains join the
  mirror and Comp, so the follower regulates up to 0.55 V at every corner.
  Pair currents cut until the phase margin holds at ff_cold.
- Result: `stb` 68 degrees at tt and at least 58.9 degrees at ss_hot and
  ff_cold. `zin` gave Q at 30 MHz of 2.97 at tt (worst of five levels), a spread
  of 0.16 pF, and q_at_f45 0.38. `settle` took 16.1 ns at tt.
- Cascode compensation (the Miller capacitor to the fold node) raised the loop's
  unity-gain frequency to about 600 MHz and Q at 30 MHz to 13 at tt, but the
  `stb` phase margin fell below 15 degrees.

## A further trial on the landed conveyor

We also added the complementary NMOS pair of attempt 3 (40 um / 0.5 um, 20 uA
tail from vbn) to the landed conveyor and ran `zin` and `stb` at 0.15 V to
0.55 V (scratch netlists, schematic). At tt, Q at 30 MHz held from 11.3 to 15.8
over the five levels. At ss_hot and ss_cold it fell to 4.7 and 6.3 at 0.45 V and
collapsed at 0.55 V (0.02 and 0.88), where the PMOS pair's tail is cut off and
the fold nodes carry the whole sink current. The phase margin fell to 41 degrees
at ff_cold. A pair twice as wide with a 40 uA tail did no better. A
complementary stage needs a tail that keeps the sum of the two pairs' gm and the
fold currents constant across the crossover, which we did not build.

## Where it leaves the design

The landed conveyor keeps Q at 30 MHz of 11.6 at tt with 55.6 degrees of phase
margin, and settles in 7.5 ns. Its limits are the range ends, which
doc/range.md gives device by device. The next step that the runs point to is a
conveyor whose X and Z signal devices stay NMOS (for gm on Comp) with a
complementary input pair for the top, and a bottom raised to about 0.15 V.
