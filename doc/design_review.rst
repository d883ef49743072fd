Design review
=============

The converter plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through the plan at its worst corner, recomputed its budgets, and reported only faults
that they could show. A second reading of the plan, by the same rules, added cases S1 to S3. Every
case below was taken into the design. The last column names the bench or test that exercises it.

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 30 24

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - Slots of 2 ns ignored the logic's own delays. At ss a flip-flop takes 0.6 to 0.8 ns from
       clock to output and a seven-bit popcount 2 to 3.8 ns, so the fine code reached the arrays
       after the fine comparison began (an input of -0.41 V converted to 9 instead of 15).
     - Coarse decisions pass transparent hold latches and a two-level thermometer decode straight
       into the fine MSBs. The coarse codes leave behind the sampling edge, dout is loaded over a
       two-cycle path, and the schematic bank is designed to 1.1 ns at ss. The converter at ss
       later showed that the comparator clock also needs a kit delay cell behind its register
       and the DAC drivers need input buffers (see the failures).
     - ``ramp_fast`` and ``ramp_slow`` at ss (rows ``ramp_*_error`` and ``ramp_*_missing``).
       ``ramp_fast`` prints ``fine_margin_ns``, the time from the settled fine code to the fine
       comparator edge. Logic slack is pending with the logic flow.
   * - R2
     - serious
     - A NAND SR latch behind a StrongARM whose outputs rest low reads 1 on both sides through every
       reset, so no decision is held and only half of the delay cases toggle ``dec``.
     - A set-reset latch that holds while rn and rp rest low: first a NOR latch, now one driven
       from both sides with weak keepers. ``bank_delay`` alternates the sign of the overdrive so
       that every decision toggles its output.
     - ``bank_delay`` times all 28 cases and fails when one is missing. ``latch_hold`` checks that
       ``q`` holds through reset.
   * - R3
     - serious
     - Inverting drivers between the references put a bit of 1 on vrefn, which turns every
       threshold round. The top-level mode pin drove a port of the opposite sense, so fast mode ran
       on half the tail.
     - A bit of 1 drives its plate to vrefp. The pin is ``slow`` with one polarity down to every
       preamplifier.
     - Rows ``typical_*_error`` and ``typical_*_missing``. ``cdac_step`` prints the sign and size of
       each bit's step. ``ramp_fast`` and ``ramp_slow`` print ``energy_pj``, which differs by mode.
   * - R4
     - moderate
     - The MIM cap corners move a 2 um unit to 7.5 and 11.2 fF. With 60 fF on the top plate the
       gain moved by -2.1 % and +1.7 %, the outer transitions by 0.64 LSB, and a full-scale sine
       clipped at ff.
     - Top-plate parasitics at most 45 fF (gain within +1.3 % and -1.6 %). The model's sine is
       -0.5 dBFS.
     - ``ramp_*_error`` at ss and ff. ``cdac_step`` prints ``alpha`` at each corner. The model row
       at ff is pending with the model.
   * - R5
     - moderate
     - Logic and bank energy were under-budgeted. Twenty-five flip-flops clocked five times a
       conversion spend 5 pJ before any data moves, which left 0.25 to 0.4 mW on the fast power row.
     - Hold latches instead of capture flip-flops, output registers behind a clock gate, logic at
       most 7 pJ and bank at most 6.5 pJ a conversion.
     - Rows ``power_fast`` and ``power_slow``. ``ramp_fast`` prints the energy of each supply and of
       the reference.
   * - R6
     - moderate
     - Slow mode barely lowers the energy a conversion, because a dynamic preamplifier discharges
       its outputs in every comparison whatever its tail.
     - See S2, which changes the design so that it does.
     - ``ramp_fast`` and ``ramp_slow`` print ``energy_pj``. The own goal ``slow_energy_saving_pj``.
   * - R7
     - moderate
     - A sigma from 30 samples scatters from 0.74 to 1.26 times the true value, so a design exactly
       at the limit fails one of ten offset rows about one time in four.
     - Design targets of 3.7 mV (fine) and 5.9 mV (coarse interpolated).
     - Rows ``offset_*`` (30 samples at tt).
   * - R8
     - moderate
     - Counting every corner and sample, CI needed about 244 CPU minutes.
     - A CPU budget for each bench and planted faults aimed at short benches.
     - The CPU minutes of each bench and the wall time of CI, recorded with each change in
       ``doc/verification.rst``.
   * - S1
     - serious
     - In slow mode the tail current halves, so a preamplifier that just keeps half its gain at
       200 mV in fast mode is fully steered there in slow mode. At the coarse interpolated
       thresholds both neighbours then give no gain, and latch offset decides. No mismatch run
       covered slow mode.
     - ``bank_offset`` runs in both modes under the same limits, so a loss of gain at the coarse
       interpolated thresholds in slow mode shows up as offset there. The preamplifier's gain at
       200 mV with ``slow`` high has no bench of its own.
     - Own rows ``offset_slow_*`` (``bank_offset`` at ``slow = 1``, 30 samples at tt).
   * - S2
     - serious
     - A preamplifier that discharges fully in every comparison draws the same charge with half its
       tail, and the logic, reference and sampler energy is spent once a conversion in either mode.
       The slow power row allows 32 pJ a conversion, so the mode pin could ship with no saving.
     - The switched-off tail half was first kept off by gating its clock, which also left it on
       after the clock fell in fast mode, so most of the saving was current that fast mode wasted.
       Clocked directly and put over a static enable, the half now costs the same in both modes,
       and slow mode takes 0.24 pJ a conversion more than fast mode at tt, so the goal is open. A
       stop that reset the preamplifiers a fixed delay after the latch clock saved 0.3 pJ more in
       slow mode, but it cut off slow interpolating decisions and was removed (see the failures).
       A stop taken from the latches' own decisions needs a done output on the latch and is not
       built. Holding the idle half's gate low in slow mode is the next step.
     - Own goal ``slow_energy_saving_pj`` over the own rows ``energy_fast`` and ``energy_slow``:
       slow-mode energy a conversion below fast mode at tt.
   * - S3
     - moderate
     - An agreement figure built from output codes on the 128 ramp samples reads zero while the
       transitions differ by 0.4 LSB, because no sample lies between two sets of transitions that
       are 0.2 LSB low and 0.2 LSB high.
     - The agreement bench gets its own transistor ramp with about ten samples a code over chosen
       coarse and fine boundaries, and compares transition voltages.
     - Pending with the agreement bench.

Review of the first landing
---------------------------

The converter of the first landing was read as netlists and waveforms and run at conditions that
no row names, and the plan for the drawn bank, the model, the logic flow and the planted faults
was read for faults between the parts. Cases C1 to C8 came from that reading. C4 and C7 concern
the logic bench and the logic flow, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 30 24

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - serious
     - At ss, 1.62 V and -40 C the interpolated coarse decision rests on a preamplifier difference
       that has collapsed to about 7 mV when the latch's PMOS pair engages, and extraction adds
       capacitance exactly on these nets.
     - The compared nets are drawn as mirror images, and the output lines of neighbouring
       preamplifiers are shielded from each other. The latch was redrawn with low-threshold
       cross-coupled devices, 2 um cross-coupled PMOS and a set-reset latch driven from both
       sides, the dummy latches were trimmed to load their outputs like the interpolating
       neighbours, and the preamplifier input pair carries a third more current at the same
       gate area. The extracted bank decides every case within 1.40 ns at ss and -40 C.
     - ``bank_decision`` on the extracted bank (both temperatures at ss), ``bank.toml`` at twelve
       corners, and the systematic-offset row.
   * - C2
     - serious
     - With 0.6 V a side of over-range input the sampler's devices saw up to 2.56 V at ff, most of
       it at the start of track, where the boost capacitor's bottom plate floated.
     - The bottom plate is held on vss until a delayed track signal releases it, the gate
       pull-down has two cascodes, and the precharge device is shielded. At ff the limit equals
       the supply, and several devices still read 2.02 to 2.06 V, the largest where the keeper's
       release pulls the bottom plate below ground. Seven sizings and structures are recorded in
       the failure notes (the best 2.025 V), so that row stays open.
     - ``sampler_stress`` rows ``sampler_stress`` (largest device voltage) and ``sampler_hold``
       (held sample within half an LSB) at every corner.
   * - C3
     - serious
     - One converter ramp costs 15 to 25 CPU-minutes here and up to 57 minutes on a slower machine,
       and the extracted bank and the new benches add to that.
     - Device bypass in the converter benches (19% less CPU on the ramp at tt with the same 128
       codes), faults aimed at short benches, and ``minutes`` set for a machine twice as slow. The
       clean-clone CI run on commit 818ea19 took 27.7 minutes of wall time and about 187
       CPU-minutes, its longest run the slow ramp at ss (23.4 minutes). The ramps with the driven
       set-reset latch cost about twice the CPU per time point of the run before.
     - CPU minutes of each bench and the wall time of ``.ci/run`` in the verification notes.
   * - C4
     - moderate
     - No row shows what an input beyond full scale converts to.
     - Inputs beyond both ends must give 0 and 63.
     - Pending with the logic bench.
   * - C5
     - serious
     - Process and passive crossings cannot be kept as rows with ``at``, and a crossing corner in
       the sign-off configuration would run every ramp there.
     - The bank's crossings are corners of its own configuration, ``signoff/bank.toml``. The
       other blocks' crossings are ``make crossings`` (``mk/crossings.toml``), run outside CI,
       with the results in the verification notes.
     - ``bank.toml`` at twelve corners, ``make crossings``.
   * - C6
     - moderate
     - At ss and -40 C a capacitance imbalance of 0.15 fF between two compared nets equals the
       2 mV overdrive, and a row at tt would pass a layout that fails at ss.
     - Compared nets drawn as mirror images in the drawn bank, vdda shields between the output
       lines of neighbouring preamplifiers, whose coupling had put up to 8 mV on the end latches,
       and dummy latches with input pairs 6.3 % narrower, because a dummy's one conducting input
       loads its output more. The systematic offset is judged at ss, 1.62 V, -40 C by an exact
       search of every threshold.
     - Own row ``bank_systematic_offset`` (``bank_offset`` with ``exact = 1`` at ss).
   * - C7
     - serious
     - The stock flow resynthesizes from RTL and may remove the comparator-clock delay cell, and
       the hold-latch path can stay untimed.
     - The flow takes the project's netlist and fails on missing cells or unconstrained endpoints.
     - Pending with the logic flow.
   * - C8
     - moderate
     - Planted faults run last on a share of the cores, so a fault on a row with many runs costs
       as much again.
     - Each fault fails a row that one short run judges. The circuit fault (a DAC driver sourced
       from vdda) fails ``cdac_step2``, and the layout fault (one interpolation net drawn 1 um
       wide) fails ``bank_systematic_offset`` (fine 2 at 2.4 mV and coarse 2 at 4.3 mV at ss,
       against 0.2 and -0.1 mV without it).
     - The ``[[fault]]`` entries and CI's wall time.

Review of the drawn bank
------------------------

The converter with its extracted bank was read again as netlists, benches and figure scripts, by
the same rules. Cases D1, D2 and D4 below, L1 from the logic at ss and W1 in the README, are
taken into the design. D3 (slow-mode energy) and D5 (comparator noise) are open with the slow-mode
work and the model.

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 30 24

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - serious
     - No net between the blocks or inside the logic carried a wire load. A conversion makes 36
       rising transitions on the 48 code nets, so every femtofarad on each costs 0.117 pJ, and
       the fast power row had 0.41 pJ of room. The code nets were driven by the smallest kit
       cells, whose delay at ss grows 20 to 48 ps a femtofarad.
     - A floorplan (README) gives every net between the blocks its length at 0.161 fF/um, and
       the logic's own nets an estimate from their fanout and the logic's area
       (``tools/wire_estimate.py``). The code nets leave the logic from cells sized for their
       wires. The DAC's last PMOS moved into a well on vrefp at 65 % of their width, which pays
       for most of the wires.
     - ``power_fast``, ``power_slow`` and ``energy_fast`` at tt with the wires, the ramps at
       every corner, and the bank rows with the dec wires in ``bank_delay`` and
       ``bank_offset``. The flow's check of the logic estimate is pending with the logic flow.
   * - D2
     - moderate
     - ``fine_code_margin`` compared the top plate with its own value at the fine edge, so a
       code still moving there read above zero and the row could not fail.
     - The settled value is the final value of one exponential fitted to the tail of each
       window up to the edge, so a residue still decaying at the edge reads as a negative margin.
     - ``fine_code_margin`` at every corner, and the tests of ``tools/ramp_figures.py`` (a code
       settled 0.2 ns early reads +0.2 ns, one 1 LSB away at the edge reads below zero).
   * - D4
     - moderate
     - A coarse decision can land as late as the bank's reset, while the hold latches are still
       open, and then moves the MSBs of every array late.
     - Measured, not yet mended. A decision at the reset settles the fine code 0.49 ns after the
       fine edge at tt, and at ss it lands as the hold latches close and is not taken. The logic
       and the arrays' settling each take too long for the hold latches to close at a deadline
       that every 2 mV decision still meets (verification notes).
     - Own row ``late_decision_margin`` (``late_decision``), pending.
   * - L1
     - serious
     - Plain cells hid two control paths over a clock at ss. Fast mode ran six clocks a
       conversion.
     - Cells from their layouts, single-gate control registers, coarse select through latches.
     - ``logic_sta_*``, ``coarse_edges``, ``ramp_fast`` at ss, -40 and 85 C.
   * - W1
     - minor
     - The README marked the first word after reset valid, but that word does not yet convert the
       input.
     - The README says to discard it.
     - Documents only. The converter benches skip the first two conversions after reset.
