# Bootstrap plates driven below ground

The first switch draft drove its bottom plate to -0.30 V and the pass enable
to -0.24 V at tt, which put 1.48 V across the enable devices, and the dummy's
copy reached 1.59 V at ff_cold (scratch hold bench of the switch, schematic).

## Cause

The plate reset let go while the gate was still being boosted, and the gate
pulldown overlapped the pass device. The dummy's plate reset let go only one
inverter stage after its enable.

## Fix

- The gate pulldown comes from a NOR of trk and the delayed track phase, so it
  cannot overlap the pass enable.
- The main plate reset stays on for three stages past the enable, and two more
  inverters drive the dummy's plate reset.
- At ff_cold the largest gate voltage is now 1.51 V and the largest
  drain-source voltage 1.45 V, under the kit's 1.65 V.

## Still open

The bootstrap nodes float at DC, so the operating points of `bw`, `netcap`
and `power` converge only through ngspice's transient fallback (a note of the
sign-off run). The switch's own scratch bench needed starting hints and a
1 TOhm shunt at ss_cold.
