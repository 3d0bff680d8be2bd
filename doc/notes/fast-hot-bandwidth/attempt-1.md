# Fast-hot range-bottom bandwidth, attempt 1: replica fold bias alone

Record of one attempt at the row `bandwidth_fast_hot` (fast transistors,
1.32 V, 85 C, best-case passives, range bottom). The cause and the other
attempts are in doc/notes/fold-bias-fast-hot.md.

- Change: the fold cascode bias `vbcn` from a replica in `bias` (M9 at 40 uA
  into M10 over an rsil of 1.2 times R1), with the conveyor as it was.
- Netlist: the extracted nic of the core before its redraw, with the bias
  change in the schematic bias; `signoff sim`, 2026-12-25.
- Bandwidth, worst of the three tone centres: 46.4 MHz at fast, 1.32 V,
  85 C; 86.9 MHz at ff_cold.
- Phase margin at ff_cold: 58.8 deg.
- Settling (settled value 50 ns to 60 ns after the step): 11.5 ns at fast,
  1.32 V, 85 C; 11.4 ns at ss_hot; ss_cold not run.
- Verdict: the line no longer collapses, and this change was landed. The
  range-bottom bandwidth stays far below 90 MHz.
