# Phase margin lost to the drawn wiring

Once `nic` was simulated from its extraction, `stb` fell from 55.6 to 48.0
degrees at tt and to 42.2 degrees at ff_cold. The drawn core carries far more
wiring capacitance than the schematic estimates (x 104 fF against 20 fF, the fold
nodes 56 fF and 58 fF against 5 fF, comp 37 fF against 10 fF), mostly from the
long Metal2 tracks over the device rows. The fold and comp poles moved down
towards the loop's unity-gain frequency.

We swept the Miller capacitor and the nulling resistor on the extracted netlist
(scratch configurations, 2026-12-23) and took CC from 16 um to 19 um square,
with the resistor unchanged. `stb` on the extracted core then gives 62.1 degrees
at tt, 67.7 at ss_hot, 62.5 at ss_cold and 56.4 at ff_cold. The cost is Q at
30 MHz at tt, which falls from 10.1 to 8.0 (7.996 at 0.52 V).

Shorter fold and comp tracks in the layout would give part of it back.
