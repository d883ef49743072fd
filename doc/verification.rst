Verification runs
=================

Every bench is a plain ngspice deck under ``tb/`` that ``signoff`` runs at the corners and samples
of its rows. The converter benches include the top level, the bank and the logic netlist that
``make netlist`` builds from ``rtl/sar_ctrl.sv``. Each run is one ngspice process on one thread.

CPU time
--------

The table gives the CPU minutes of each bench in ``.ci/run`` on a clean clone of commit 3f8af54, on
the 8-core machine, taken from the times of each run folder's files. The whole of ``.ci/run`` took
24.5 minutes of wall time there, 23.3 minutes (1,398 s) on a clean clone of commit 1a0fa32, and
32.6 minutes (1,953 s) on a clean clone of commit 9f5cc4b, all with the same figures. Every run
of the last one took about a third longer (longest ``ramp_slow`` run 32.4 minutes, longest
``ramp_fast`` run 24.8 minutes), so CPU time on this machine varies by that much from run to run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes, all runs
     - Longest run (minutes)
     - Budget a run (minutes)
   * - ``ramp_fast``
     - 4 (tt, ss, ff, and tt at 125 MS/s)
     - 67.0
     - 18.8 (ss)
     - 12
   * - ``ramp_slow``
     - 3 (tt, ss, ff)
     - 65.8
     - 24.4 (ss)
     - 15
   * - ``bank_offset``
     - 60 (30 samples in each mode)
     - 23.2
     - 0.4
     - 1
   * - ``sampler_sfdr``
     - 3
     - 3.8
     - 1.3
     - 5
   * - ``cdac_step``
     - 3
     - 0.7
     - 0.3
     -
   * - ``bank_delay``
     - 2 (ss at -40 and 85 C)
     - 0.5
     - 0.3
     - 3
   * - ``latch_hold``
     - 3
     - under 0.1
     - under 0.1
     -

The two ramp benches are over their budgets. About two thirds of the 1,450 transistors in the
converter are the logic's kit cells, and a 1.3 us record at 500 MHz needs about 24 accepted time
points a nanosecond even with KLU and a 200 ps step ceiling (400 ps in slow mode). The ramp
benches set KLU for that reason. The runs still fit CI because they run side by side, so the
longest ramp sets the wall time.

What is not run yet
-------------------

The model, the agreement bench, the logic bench and the logic flow are not built, so their rows are
not measured and stand in ``signoff/pending``. No block is drawn, so every figure comes from the
schematic with estimated wire loads. Comparator noise has no estimate yet. No planted fault exists
yet. The preamplifier's gain at 200 mV in slow mode and its input capacitance have no bench of their
own, and neither has the sampler's switch resistance.
