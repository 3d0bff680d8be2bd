Design review
=============

The plan was reviewed before design work, and a second reading of the plan
and the specification followed. The table keeps every finding with its
failing case, the fix or the reason for none, and the bench or run that
covers it. Findings P1 to P12 come from the first review, S1 to S6 from the
second, and R1 to R9 from the third, which read the first channel and the
conveyor revision planned for the corners. R10 and R11 come from runs of the
drawn channel at fast transistors, 1.32 V and 85 C, and with the settled value
taken long after the step, and R12 from a run at fast transistors, 1.08 V and
85 C. "Open" names the later part that will cover a
finding.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - P1
     - A PMOS pair into an NMOS mirror leaves a 0.34 V input window at
       ss_cold, so the pair's load drops into triode at the range bottom.
     - blocking
     - Folded-cascode first stage. The fold nodes sit at 0.17 V to 0.27 V
       (``window`` bench at ss_cold and tt, schematic).
     - ``window`` bench at ss_cold, tt and ff_cold (DC sweep of ``nic`` and
       ``buffer`` printing the follower offset, tail and fold headroom).
       Run once by hand; the top of the range does not fit at ss_cold yet,
       see S2.
   * - P2
     - A 0.4 mA buffer clips at the top of the range at ss_cold.
     - blocking
     - Buffer at 0.1 mA, counted in the hold capacitance.
     - ``window`` bench prints the buffer source's headroom; ``sfdr`` and
       ``bw`` at every corner (open, corners run).
   * - P3
     - Q at 30 MHz falls below 8 at ss_hot because w0 follows 1/(RC).
     - blocking
     - First stage designed for w0 well above the target at typical.
     - ``zin`` and ``stb`` at ss_hot, run once by hand; both rows at every
       corner in the corners run.
   * - P4
     - Class-A stages starve during a full-scale edge at ss_hot.
     - risk
     - X and Z stages at 0.54 mA.
     - ``settle`` printed the X pull-down's smallest current
       (``x_current_min_ua``) while the core was a schematic. The probe
       reached an inner net through a controlled source, which the extracted
       core does not keep, so it was dropped; ``settle`` at ss_hot stands in.
   * - P5
     - The load capacitor is not the neutralised capacitance, since Z also
       copies the Miller capacitor's current.
     - risk
     - C_L sized on the measured ``zin`` capacitance, not on its drawn value.
     - ``netcap`` and ``zin`` at three line levels; mismatch run open.
   * - P6
     - A plainly clocked dummy cancels the pedestal at one level only.
     - risk
     - Dummy whose gate swing follows the hold level.
     - ``hold`` at 85 C over nine levels in 50 mV steps.
   * - P7
     - Turning the neutraliser on can latch the column high.
     - blocking
     - The enable is gone (S3). The latch itself was met at tt with the
       line at the top of the range and is broken by a clamp from x to Comp.
     - ``channel`` starts with the line at the top of the range and drives
       the pixel to the supply for one sample (``recovery_mv``).
   * - P8
     - The Z stage's mismatch current flows through the pixel's 1 kOhm.
     - risk
     - Open. Sized for matching; S4 replaces the fallback.
     - Offset bench over 20 seeds (open, corners and mismatch).
   * - P9
     - ``valid`` marks samples that the channel cannot meet.
     - minor
     - ``valid`` waits a set number of periods after reset, in hold only.
     - ``logic`` bench, run in Icarus around the channel model fitted at tt.
       It checks the track phase and period, ``valid`` in hold only from
       period WAIT + 1 after each reset, the hold node against a full-scale
       source pattern, a reset asserted between clock edges and unknown
       outputs after reset.
   * - P10
     - The boosted gate reaches 1.75 V at ff_cold.
     - minor
     - Devices from the boosted node to vss are cascoded.
     - Run once in a scratch bench of the switch at ff_cold over nine
       levels, schematic: largest gate voltage 1.51 V, largest drain-source voltage
       1.45 V. A bench of the project is open.
   * - P11
     - The start-up row has only a floor, so a kicker that never turns off
       still passes.
     - minor
     - The kicker's gate is released by vbn.
     - ``startup`` prints the kicker's steady current (``kicker_na``).
   * - P12
     - The node is unstable with too little line capacitance.
     - minor
     - The datasheet states the minimum line capacitance, the smallest line
       that settles on transistors at the model's tightest corner (1.0 pF at
       ss_cold in doc/long.md, against the model's 0.56 pF).
     - Line capacitance sweep of the model in track and in hold at every
       corner under ``make long`` (doc/long.md), checked on transistors at
       the tightest corner (``linecap`` bench).
   * - S1
     - Only Q is judged on the extracted core, so a phase margin lost to
       layout capacitance would ship.
     - risk
     - ``nic`` is drawn and every row of the channel runs with its
       extraction. The phase margin fell to 42 degrees at ff_cold with the
       drawn wiring and was restored with a larger Miller capacitor (note
       phase-margin-drawn-core).
     - Sign-off run on the extracted core; ``signoff/nic.toml``.
   * - S2
     - At the range bottom the X and Z pull-downs lose saturation. Z's
       conductance then sees the line while X's sees x, which lags, and this
       adds g/w0 of positive capacitance.
     - blocking
     - Held, and worse than estimated. At tt the neutraliser went from
       -0.82 pF at 0.28 V to +2.9 pF at 0.08 V (scratch AC runs of the first
       sizes, schematic). The range was moved to 0.12 V to 0.52 V and the
       pull-downs widened. The spread over the range is still 0.19 pF against
       20 fF (``zin`` at tt in the sign-off run of 2026-12-23, schematic), and
       the moved top does not fit at ss_cold. Still open.
     - ``zin``, ``netcap`` and ``stb`` report the worst of five levels from
       0.12 V to 0.52 V; ``zin`` also prints ``cneg_spread_pf``.
   * - S3
     - A series switch from Z to the line has no headroom at ss_cold.
     - blocking
     - Z is wired to the line for good. The conveyor has no enable, and
       ``valid`` waits for bias and conveyor recovery after reset.
     - ``channel`` from power-up with the line at the top of the range.
   * - S4
     - The coupled-Z offset fallback cannot work at the range bottom.
     - risk
     - The offset bench is built: 12.6 mV at 1 sigma over 20 seeds at tt.
       The trim current beside the Z pull-down is not built (note
       column-offset). Still open.
     - ``offset`` (project row ``column_offset``).
   * - S5
     - Settling measured against the end-of-track value passes a channel
       with no neutralisation.
     - blocking
     - ``settle`` holds track for 60 ns after each step and takes the
       settled value from 50 ns to 60 ns.
     - ``settle``
   * - S6
     - A conveyor latched by an overdriven pixel passes every row.
     - blocking
     - Held. At tt a first step run left the line latched at 0.99 V with the
       source at 0.52 V (scratch, schematic). Fixed by the recovery clamp.
     - ``channel`` prints the error of the second sample after a pixel
       overdriven to the supply (``recovery_mv``), judged by the project's
       row ``overdrive_recovery``.
   * - R1
     - The neutraliser works over half the range. Q at 30 MHz is at least 8
       only from about 0.18 V to 0.40 V at the worst corners.
     - blocking
     - Held. The planned revision (long PMOS pair, cascoded PMOS X and Z
       devices, long sinks) was built three times on scratch netlists and
       did worse on Q at 30 MHz and on settling (notes
       conveyor-revision-attempts and q-at-f45), so the landed conveyor
       stays. ``zin`` in the sign-off run gives the per-level figures.
       Still open.
     - ``zin``, ``stb`` and ``netcap`` at five levels from 0.12 V to 0.52 V
       at every corner; ``window`` at every corner (doc/range.md).
   * - R2
     - ``bw`` held ``trk`` high from time zero, so the switch was never
       boosted and read 16.7 MHz at ss_cold.
     - blocking
     - Fixed in the bench. ``bw`` clocks hold, track and hold before its
       long track phase and measures each tone by its Fourier components.
       With the switch boosted (0.96 V gate-source at ss_cold) the row still
       missed at ss_cold, because the bench's operating point there was a
       second state with the line at 0.68 V, which the 2 um clamp onto Comp
       could not release. A wider clamp onto Comp only moves the state up
       the range, so the clamp now feeds fold2 (1u/0.5u, drawn), and ``bw``
       at ss_cold reads 131.5 MHz (note neutraliser-latch-ss-cold).
     - ``bw`` prints the switch's gate-source voltage at the measurement.
   * - R3
     - The bootstrap nodes float at DC, so four benches converge through the
       transient fallback.
     - risk
     - Long PMOS keepers (0.15 um / 30 um) from vdd to each boost top plate,
       gate on the bottom plate, give the plates a DC level at 0.1 uA to
       0.26 uA in operation (note switch-dc-level). ngspice also gets
       ``itl2=500``, since the gmin steps need more than 50 iterations.
     - The sign-off run's notes.
   * - R4
     - The leaf schematics were grids of labelled devices.
     - style
     - Every leaf schematic is drawn with wires, signal left to right and
       supplies at top and bottom. PNGs are made by doc/schematic_png.sh.
     - Reading the PNGs under doc/img.
   * - R5
     - q_at_f45 reads 0.60 with no cause found.
     - blocking
     - Cause found: the Z stage's own drain capacitance (190 fF of 229 fF
       of C_par against C = 1.38 pF at tt, note q-at-f45). The fix, a PMOS
       cascode in the X and Z sources, is not built. Still open.
     - ``zin`` at tt.
   * - R6
     - The 0.4 V range does not fit the revised stack at ss_cold.
     - blocking
     - Held for the landed conveyor too. ``window`` shows the pair's tail
       150 mV short at 0.52 V at the slow corners, and the X and Z signal
       devices at their knee at 0.12 V (doc/range.md). Still open.
     - ``window`` at ss_cold and ss_hot first, then tt and ff_cold.
   * - R7
     - Margins at the knee cost spurs, so headroom must be counted in Ut.
     - blocking
     - ``window`` prints every margin in mV and in Ut at the corner. The
       buffer was moved to 40 uA from a low-density local mirror, which
       takes its source from -113 mV to -9 mV at ss_cold (SFDR at ss_cold
       from 38.4 dB to 47.1 dB in a scratch run). Still open for the pair.
     - ``window`` and ``sfdr`` at every corner.
   * - R8
     - The sinks' knee adds 31 fF to 67 fF at the bottom level at ss_hot.
     - blocking
     - Held in the landed conveyor, whose X and Z signal devices sit at the
       bottom. ``zin`` gives the spread of the neutralised capacitance over
       the five levels. Still open.
     - ``zin`` ``cneg_spread_pf`` at ss_hot.
   * - R9
     - The SFDR allowance was spent twice.
     - blocking
     - One spur budget at the buffer output. The measured SFDR is still
       below 54 dB at every corner. Still open.
     - ``sfdr`` at every corner.
   * - R10
     - At fast transistors, 1.32 V and 85 C the fold nodes sit at 0.4 V, the
       pair leaves saturation at 0.12 V and the line collapses to 22 mV.
     - blocking
     - Fold cascode bias from a replica on rsil in ``bias``. The range-bottom
       bandwidth there is still open.
     - ``settle_fast_hot`` and ``bandwidth_fast_hot`` rows.
   * - R11
     - The beta multiplier restores ``vbp`` after a full-scale step with a
       60 ns time constant, so settling takes 73 ns at ss_hot.
     - blocking
     - Low-impedance copies ``vbx`` and ``vbt`` drive the conveyor.
     - ``settle`` with a late settled value, ``step_sample`` row.
   * - R12
     - At fast transistors, 1.08 V and 85 C the triode pull-downs take
       capacitance off the neutraliser at 0.12 V: 89.2 MHz.
     - blocking
     - X and Z current 10 % lower, from the ``vbx`` copy.
     - ``bandwidth_fast_hot_low`` row.
   * - R13
     - With 10 % less X and Z current, the rising step at slow transistors and
       -20 C rang past 15 ns between 1.11 V and 1.14 V.
     - blocking
     - Nulling resistor of 680 Ohm, so the faster follower damps the ring.
     - ``settle_slow_cold_supply`` row.
