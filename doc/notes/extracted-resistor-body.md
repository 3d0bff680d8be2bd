# Operating point lost on the extracted core

With `nic` simulated from its extraction, `settle` and `netcap` found no
operating point at ss_cold (gmin and source stepping failed, then the transient
fallback). The schematic core converged at the same corner.

## Cause

Magic extracts the body of the nulling rsil as a node of its own that carries
only capacitance (11 fF, mostly to vss), and signoff ties such a node to ground
through 1e15 Ohm. A conductance of 1e-15 S sits below ngspice's default pivot
tolerance, so the matrix goes singular at that node. With the tie at 1e9 Ohm in a
copy of the run, or with pivtol lowered, the same deck converged at once.

## Fix

`pivtol=1e-18` in the `[spice]` options of both configurations. It changes the
solver's pivot threshold only and adds no element to the circuit. The body node
itself is left as the extraction gives it.
