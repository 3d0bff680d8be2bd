# Fast-hot range-bottom bandwidth, attempt 2: X and Z current 0.75

Record of one attempt at the row `bandwidth_fast_hot` (fast transistors,
1.32 V, 85 C, best-case passives, range bottom). The cause and the other
attempts are in doc/notes/fold-bias-fast-hot.md.

- Change: on top of the replica fold bias, the X and Z current at 0.75 of
  its value, the X and Z pull-downs 0.75 as wide, and Rz 80 um long.
- Netlist: the extracted nic of the core before its redraw, with the device
  sizes edited in the netlist; `signoff sim`, 2026-12-25.
- Bandwidth, worst of the three tone centres: 69.1 MHz at fast, 1.32 V,
  85 C; 101.7 MHz at ff_cold.
- Phase margin at ff_cold: 56.8 deg.
- Settling (settled value 50 ns to 60 ns after the step): 10.4 ns at fast,
  1.32 V, 85 C; 10.2 ns at ss_hot; 12.6 ns at ss_cold.
- On the redrawn, extracted core, with the settled value taken 260 ns after
  the step, settling took 18.7 ns at ss_cold, against at most 15 ns. The
  class-A X stage has too little current for the rising full-scale step.
- Verdict: not landed. It misses 90 MHz and fails settling at ss_cold.
