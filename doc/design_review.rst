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
     - NOR SR latch. ``bank_delay`` alternates the sign of the overdrive so that every decision
       toggles its output.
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
     - The switched-off tail half gets no clock in slow mode. A stop that reset the preamplifiers
       a fixed delay after the latch clock saved 0.3 pJ more in slow mode, but it cut off slow
       interpolating decisions and was removed (see the failures). A stop taken from the latches'
       own decisions needs a done output on the latch and is not built. The saving that remains is
       small (bank energy at tt: 6.35 pJ fast, 6.25 pJ slow).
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
