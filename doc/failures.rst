Design failures
===============

Each entry is a failure met while the blocks were designed, with its cause and the fix that was
taken. Figures are from schematic simulations unless an entry names the extracted bank.

DAC array
---------

MSB settling at ss took 1.26 ns against 0.5 ns
   The last driver stage only gets vrefp (about 1.3 V) of gate drive on its PMOS, and its NMOS
   source sits on vrefn with body effect. At ss and -40 C they measured about 840 and 470 ohm.
   The first stage was also too weak to turn the last NMOS on quickly. The last stages were made
   four to six times wider and the first stages about a quarter of the last, which gives 0.41 ns
   (``cdac_step``, ``settle_ns`` at ss).

MSB settling at ss after the input buffers
   The buffers ahead of the drivers, added for the logic's sake, brought MSB settling at ss back
   to 0.568 ns. At ss the standard last-stage NMOS made the falling MSB plate lag the rising one
   by 54 ps, and the plates of the smaller bits, which stay on vrefp during an MSB step, were slow
   to recover from the kick off the top plate. The last-stage NMOS of bits 5, 4, 3, 1 and 0 are
   now low-threshold devices at three quarters of their width, the last-stage PMOS of bits 4, 3,
   1 and 0 are 15 % wider, the bit-5 first stage is a little smaller, and the second bit-5 buffer
   has a low-threshold NMOS. MSB settling reads 0.408 ns at ss, 0.342 ns at tt and 0.272 ns at ff
   (``cdac_step``), and 0.277 to 0.419 ns at the nine crossings (``cdac_step`` on
   ``mk/crossings.toml``). The DAC pair takes 1.4 % less energy with every bit switched once.
   Bit 5 alone 0.85 times as wide gave 0.514 ns, and low-threshold NMOS at 0.625 of the width
   missed at ss and 85 C (0.516 ns). Bit 2 keeps its regular devices, because scaling it like
   the others gave no faster settling (0.424 ns).

Driver energy with the wires in place
   With the floorplan's wire loads the converter took 25.9 pJ a conversion at tt over the first
   22 conversions of the ramp, 1.4 pJ more than without them (a shortened ``ramp_fast`` deck).
   The arrays' vdda share was 4.9 pJ, and most of it was the gate charge of the last stage.
   Toggling every bit of one array once took 472 fC from vdda and 605 fC from vrefp (a scratch
   deck with the array alone and its top plate on 20 pF). The last PMOS sat in a well on vdda,
   0.49 V above their sources. In a well of their own on vrefp they settle the MSB step in
   0.38 ns at ss at 75 % of the width, and at 65 % with the first stages at 60 % they take 358
   and 578 fC, 13 % less energy, and settle in 0.400 ns at ss and 0.378 ns at tt
   (``cdac_step``). At 60 % the MSB step took 0.507 ns. Separate first stages for the two last devices, each swinging only
   between a reference and a rail, took 20 % less from vdda but lost it to shoot-through in the
   new first stage between vrefp and vss, and were not kept.

Bottom plates not settled at the sampling edge
   The same weak drivers left a -14.7 mV differential offset on the held sample at ss, and the
   sampler SFDR at ss was 72.3 dB. The driver fix above removed it (-0.07 mV, 76.7 dB).

Preamplifier input stand-in too pessimistic
   A 2 um by 1.5 um NMOS in inversion, used as the preamplifier load in the array testbench, gave
   an array gain of 0.9455. The preamplifier cell itself, held in reset, gives 0.9656, so the
   testbenches now load the arrays with the real preamplifiers and the references were set from
   that gain.

Sampler
-------

A stronger boost-capacitor discharge cut SFDR
   Widening the discharge device of the boost capacitor from 2 to 6 um, tried against a gate
   overstress at over-range inputs, lowered SFDR at ss from 76.7 to 66.7 dB and at ff from 84 to
   70.8 dB. The switch then turns off as the boost capacitor collapses, which depends on the
   input. The device was returned to 2 um.

Overstress at the start of track
   With each input 0.6 V from the common mode, ``sampler_stress`` read 2.33 V at tt and 2.56 V at
   ff on the first sampler. The largest stress was not on the boost PMOS at the hold edge but at
   the start of track: the bottom plate of the boost capacitor floated while the boost PMOS charged
   the switch gate, dipped to -0.6 V at ff, and put 2.58 V across the start and precharge devices.
   A keeper (``XMkeep``) now holds the bottom plate on vss until a delayed copy of the track signal
   releases it, and a PMOS cascode with its gate on vss shields the precharge device.

Pull-down cascode over 1.98 V
   With a 1.5 V input the single gate pull-down cascode carried 1.99 V steadily at ss and 2.2 V at
   the sampling edge, because the switch gate sits at vin + 0.88 vdd. A second cascode
   (``XMdown3``), its gate on the boosted node, now splits that voltage.

Slow tracking after the stress fixes
   The held bottom plate delays the start of tracking, and the cascode nodes are charged from the
   switch gate every cycle. The first full version left a 23 mV hold error at ss and 85 C. The
   input-side device was widened from 2 to 6 um and the boost capacitor raised from 400 to 660 fF,
   which gives 13.1 mV there (``sampler_stress`` at ss with ``temp = 85``) and 5.8 mV at the
   sign-off ss corner.

Overstress at ff
   At ff the limit equals the supply, so no node that is driven to a rail may overshoot it at
   all. ``max_stress_v`` reads 2.05 to 2.06 V there. The largest figure is on ``XMstart``, between
   gate and drain: as ``late`` falls, the current that charges the switch gate flows through the
   half-released keeper and pulls the bottom plate, and ``pgate`` with it, 50 to 70 mV below vss
   while ``track`` sits at 1.98 V. Several other devices read 2.02 to 2.05 V at the same corner,
   from the switch gate dipping below ground at the track edge, from ``late`` pulled below ground
   at the hold edge and from the input inverter's own overshoot on ``hold``. A three times wider
   input inverter made it worse (2.033 V on its own devices). Sizing alone does not bring the row
   to 1.98 V, and the row stays open in ``signoff/pending`` with its figure.

Overstress at ff, structural trials
   Four more trials, each on ``sampler_stress`` at ff with the schematic, did not reach 1.98 V.
   A device lifting the bottom plate from the input during track read 2.085 V, because the plate
   rose before the boost capacitor was tied to the gate. A slower start of track alone read
   2.039 V but raised the hold error at ss to 11.6 mV. A search over the input-inverter, delay
   and start sizes (hold error at ss kept under 10 mV, energy under 0.848 pJ) with an NMOS
   capacitor from hold to the delayed track node read 2.025 V, with SFDR of 69.7 to 71.8 dB, a
   hold error of 8.9 mV at ss and 0.812 pJ, but a hold error of 18.8 mV at ss and 85 C against
   13.9 mV now, so it was not taken. A PMOS keeper on hold cut the hold overshoot to 2.001 V but
   cost 0.90 to 0.94 pJ and put 2.024 to 2.039 V on the switch from gate to drain. With any of
   these, the figure is set by the input inverter's overshoot on hold (about 45 mV above vdda
   just after the sampling edge) and the switch gate dipping 36 mV below ground at the track
   edge. The bench itself reads 1.9807 V at ff on the first inverter's NMOS, because its 1 ohm
   ground resistor carries the DAC and preamplifier current, so vss sits 0.72 mV below the ground
   that the sample clock is referred to.

Energy of the mended sampler
   The keeper, delay capacitor, wider input device and larger boost capacitor raised the pair's
   vdda energy from 0.554 to 1.154 pJ a conversion (tt, 100 MS/s, a temporary deck that integrates
   the samplers' own supply over ten conversions of the ``sampler_sfdr`` setup, schematic; the deck
   is not kept). The keeper was halved to 8 um, the delay capacitor cut to 14 fF with a longer
   delay inverter, the input device and pull-down cascodes cut to 4 um, the boost capacitor to
   460 fF and the buffers narrowed, which gives 0.851 pJ. Removing the delay capacitor altogether
   let the keeper's overlap pull ``late`` below ground (2.08 V on the delay inverter at tt), and a
   smaller or earlier keeper let the bottom plate dip to -0.22 V at ss. After the cut, SFDR is
   71.3, 71.7 and 69.2 dB, the hold error 1.89, 6.39 and 2.92 mV and the stress 1.890, 1.764 and
   2.060 V at tt, ss and ff (``sampler_sfdr`` and ``sampler_stress``, schematic).

Gate line along the arrays
   In the floorplan each switch sits at the foot of its array and the boost circuit at the end
   of the row, so the boosted gate drives about 185 um of line. With it estimated at 30 fF on
   metal 2 the held sample at 1.5 V input missed by 36 mV at ss (``sampler_stress``), because
   the boost PMOS charges the line more slowly and the boost ratio falls. The line now runs on
   metal 3 at 1.1 um spacing (15 fF), and the boost capacitor grew from 460 to 560 fF. The held
   sample then misses by 10.5 mV at ss, against 6.0 mV before and 14.1 mV with the 15 fF line
   and the old capacitor. A 700 fF capacitor with the 30 fF line still gave 16.5 mV. The
   largest device voltage at ff rose from 2.060 to 2.086 V, which stays on the pending list.

Trials that did not work
   A short start pulse to ground stalled the boost PMOS gate near 1.3 V, tying that gate to the
   input instead of the bottom plate bootstrapped too slowly at 1.5 V input (160 mV error at ss),
   and a PMOS start device could not pull the gate below its threshold at ss, so the sampler never
   turned on. Trapezoidal integration rang by 0.1 V on the lightly loaded delayed-track node and
   read as overstress, so ``sampler_stress`` integrates with Gear.

Converter testbench
-------------------

Ramp simulation too slow for its CPU budget
   The first converter run used the default sparse solver with a 20 ps step ceiling. It took
   253 s of analysis for 100 ns, so the 1.3 us ramp would have needed about 55 minutes. About
   two thirds of the 1,400 transistors are the logic's kit cells. KLU and a 200 ps ceiling cut the
   step count and the factor time by about three, with under 1 mV of difference on the top
   plates over the first 30 ns.

Wrong decisions at a coarse step ceiling
   With the extracted bank the slow-mode ramp at ff lost code 53. Nine conversions around it,
   simulated again with the same deck, decided four thresholds wrongly at the 400 ps step ceiling,
   2 to 3 mV on the wrong side, and two at 200 ps, up to 14 mV, but none at 20 or 50 ps. The
   default relative tolerance of 0.1% is about 2 mV on a 1.8 V preamplifier output, the size of
   the difference that the latches resolve, so long steps through the discharge let such errors
   decide. Both ramps now run at a 100 ps ceiling, which costs about
   15% more than 400 ps. One wrong decision, 6 mV from its threshold, remained at 100 ps in three
   such stretches at ff, and a 50 ps ceiling (about 1.6 times the CPU of 100 ps) would make the
   slow ramp at ss the longest run of CI by far.

Fine-code margin read at the end of the comparison
   The fine-code margin is read against the top-plate value at the fine comparator edge, so it
   cannot fall below zero and a code still moving at the edge reads 0. Reading the settled value
   at the end of the fine comparison instead gave -2.5 ns at ss in slow mode and -1.7 ns at ff,
   because the preamplifiers kick the top plates once they start, so that reading was not kept.
   With the extracted bank and its first latch the margin read 0 at ss in fast mode; with the
   low-threshold cross-coupled PMOS it reads 0.18 ns (``ramp_fast`` at ss).

Comparator bank
---------------

Latch clocked too late
   The latch clock was first delayed 0.7 ns behind the preamplifier clock. A fast preamplifier had
   already discharged both outputs to the bottom by then, so decisions were wrong and several
   delay measurements failed. The PMOS-input latch waits for the preamplifier outputs to fall by
   itself, so the added delay was removed.

Preamplifier reset during regeneration
   The preamplifier stop came 0.4 ns after the latch clock and reset the preamplifier while a latch
   was still regenerating, which left a latch output at 1 V. The stop was moved later on a
   long-channel chain.

Slow decisions at ss
   The decision at ss and -40 C first took 2.04 ns. The PMOS threshold there is about 1.05 V, so
   the latch only starts once the preamplifier outputs are below about 0.55 V, and by then most of
   their difference had collapsed. A short-channel, wide latch input pair, a 16 um tail and a weaker
   cross-coupled NMOS brought it to 1.27 ns (``bank_delay`` at ss, -40 C).

Latch memory without its internal-node reset
   Removing the reset of the latch's internal nodes left a memory of the previous decision, so the
   reset was kept.

Cross-coupled NMOS too strong
   At 6 um the cross-coupled NMOS held both outputs low and the latch could not decide
   (``latch_hold`` found 4 errors). It is 1.5 um.

Preamplifier stop never released at ss
   Symmetric long-channel inverters in the stop chain did not recover within the 2 ns clock-low
   time at ss and -40 C, so the preamplifier clock never rose again. The chain is now weak only in
   its asserting direction and is released through a NAND with the latch clock, 0.35 ns after the
   clock falls.

Testbench faults met on the way
   ``latch_hold`` first ran its transient twice (a ``.tran`` line and ``run`` in ``.control``), so
   its second measurement failed. ``bank_offset`` lost its search state to ``destroy all`` and
   could not pass a vector element to ``alterparam``. ``bank_delay`` would have left ``dec0`` at 1
   after the coarse set, so the first fine case would not have toggled. A clearing cycle at -1 V
   now precedes each set. The first of these cycles came before the top plates had tracked, so
   it cleared nothing, and with the driven set-reset latch an edited netlist started with dec0
   high and lost its first rising case. Tracking now starts at time zero. The 28 figures of
   every ``bank_delay`` run at the fourteen corners of both configurations are unchanged.

Offset testbench started from a balanced set-reset latch
   At tt the exact threshold search gave every threshold about -1.4 mV, and the ends down to
   -2.8 mV, while ss read zero. The operating point solved each NOR set-reset latch at its
   balanced point, q and qb both at 0.87 V, so every first decision started from a metastable
   latch. ``bank_offset`` now starts each latch at 0 with ``.ic``. With the latches at 0 or at
   vdd the schematic reads the same thresholds (within the 0.06 mV step of the search), so the
   decision has no memory of the previous one.

End latches on the schematic
   Without mismatch at ss, fine thresholds 1 and 7 sit -0.72 and +0.72 mV off while the other
   twelve read zero (``bank_offset`` exact search at ss, schematic). The dummy latch on the free
   output of P0 and P3 always decides the same way, so its kickback on that output differs from
   the kickback of the interpolating neighbour on the other output. Tying the dummy's free input to
   vss gave -2.3 mV and an unclocked dummy +2.9 mV, so the clocked dummy with its free input on
   vdda was kept.

Drawn bank
----------

Generator and placement slips
   Magic's generator rewrote an existing instance when a device name repeated across cells, so
   instance names are unique per cell. ``load`` picked up stale cells from an earlier run, so the
   script creates its cells with ``cellname create`` and the make rule clears ``build/layout``.
   ``getcell`` placed a cell's lower-left corner rather than its origin at the box, which
   ``getcell ... child 0 0`` fixes. Guard rings of unequal height that partly overlapped between
   subcells, adjacent n-wells under 1.27 um apart and a lone poly contact pad under the metal1
   minimum area were each cleared in the script.

Unbalanced compared nets in the first cut
   An ABBA quad puts one input on the outer units and the other on the inner ones, so in the first
   cut every outn net was 0.87 fF heavier than its outp partner. The row now alternates two latch
   variants with the input roles swapped, and the preamplifier quad is mirrored in two rows. The
   compared nets now match within 0.047 fF (outp always the heavier). The preamplifier inputs were
   also kicked unequally by the clocks (inn 1.8 fF to pclk, inp 1.0 fF to the fast-mode clock), so
   they now run between vss shields with the clock down the centre line. One of those shields was
   first tied to vss only through the substrate, which LVS found.

Extracted bank too slow at ss (case C1)
   The first cut had xn and rn as 20 um spines of 10 to 12 fF. A compact latch with the
   cross-coupled pair at its centre halved that, but the extracted bank still decides in 1.75 to
   2.15 ns at ss and -40 C against 1.5 ns, and 7 of the 28 cases do not decide at all. Removing
   extracted capacitors from the netlist showed the share of each: all of them 1.15 ns, the
   latch-internal ones alone 0.35 ns (xn and xp 6.3 fF, rn and rp 6.8 fF, top 13 fF), the
   preamplifier outputs and the clocks about 0.07 ns each. At ss the PMOS threshold is about 1 V,
   so the input pair engages only after the preamplifier outputs have fallen by about 1.1 V, and
   the cross-coupled PMOS conducts only once xn rises past 1 V.

Three attempts at a faster drawn latch
   Each attempt kept DRC at zero in both decks and LVS matched, and each was judged on
   ``bank_delay`` at ss with the extracted bank.

   1. Most of the latch's internal metal 2 at minimum width: xn fell from 6.28 to 5.92 fF and rn
      from 6.85 to 6.59 fF, and the bank gained only 0.02 ns (1.73 to 2.16 ns, 8 cases undecided).
      The wiring is set by the latch's floorplan rather than by wire width: the xn drop crosses the
      tail row down to the reset switch, and rn runs about 13 um of metal 3 down to the set-reset
      gates.
   2. The cross-coupled PMOS as low-threshold devices (``pfet_01v8_lvt``, 1 um by 0.35 um), which
      conduct earlier as xn rises: the decided cases take 1.49 to 1.98 ns, about 0.2 ns faster,
      and 7 cases stay undecided. This version is the one in the design.
   3. A low-threshold input pair as well, tried on the extracted netlist with the devices edited
      (the quad needs a wider pitch to be drawn): 1.54 to 1.89 ns, still over 1.5 ns. Twice the
      width in the cross-coupled pairs gave 1.56 to 1.97 ns.

   On the schematic, the same changes and a stronger set-reset pull-up were each within 0.03 ns of
   the original 1.26 ns or slower, because the latch-internal wiring that dominates the drawn bank
   is absent there.

Where the drawn bank loses its time
   Deleting groups of wiring capacitors from the extracted netlist shows what the 0.8 ns between
   the extracted bank and the same netlist without wiring (1.15 ns worst at ss, -40 C) is made of.
   The wiring of rn and rp alone costs 0.43 ns, the preamplifier outputs 0.5 ns, the clock nets
   0.23 ns and xn, xp and top 0.1 to 0.14 ns each. At ss and -40 C the latch input pair conducts
   only once the preamplifier outputs are down to about 0.4 V, xn and xp then rise together to
   the rail, and rn and rp take 0.6 ns to regenerate from about 0.7 V, where the cross-coupled
   NMOS barely conducts. A decision that raises dec takes 0.2 to 0.45 ns longer than one that
   lowers it, because dec rises through both halves of the set-reset latch.

   The latch floorplan was redrawn in two steps. Bare local-interconnect columns on the internal
   devices took top from 12.7 to 8.9 fF and xn from 5.9 to 5.0 fF. The r nodes got their own
   columns, the clock a centre spine, and the cross-coupling lines 1 um either side of clkb, which
   took rn from 6.2 to 5.4 fF and the rn-rp coupling from 1.44 to 0.57 fF. Each step gained only
   0.01 to 0.05 ns. The cross-coupled NMOS are now low-threshold devices of the same size, which
   fit the drawn latch and took the worst case from 2.17 to 2.02 ns on the edited netlist. Larger
   devices were tried on the edited netlist and need a taller latch: low-threshold cross-coupled
   NMOS and PMOS 2 um wide gave 1.85 ns, set-reset devices twice as wide as well 1.73 ns, the PMOS
   3 um wide 1.68 ns, and a low-threshold input pair 1.63 ns with two cases deciding wrongly.
   Halving the latch tail to 8 um, which would save energy, cost 0.14 ns, and the 12 um tail
   that the energy row needed cost 0.01 to 0.09 ns. The drawn bank then took 1.32 to 1.99 ns at ss
   and -40 C and 1.31 to 1.89 ns at 85 C, and at both temperatures the falling case of fine 1,
   which had 0.7 mV of overdrive left after its systematic offset, did not decide. The entries
   below describe the changes that brought it under 1.5 ns.

Set-reset latch waiting for the losing node
   In the PMOS-input latch both rn and rp rise together before they part, and at ss and -40 C
   the losing node reaches about 0.65 V before it falls back. In the NOR set-reset latch a rising
   dec needed qb to fall first and then pulled q up through two PMOS in series, one of them gated
   by the losing node, so every rising decision waited for that node to come down. Rising cases
   took 0.25 to 0.35 ns longer than falling ones on the extracted bank. The set-reset latch is now
   driven from both sides: rn pulls q down directly, rp pulls it up through a small inverter, and
   a pair of weak inverters only holds q while rn and rp are reset. On the extracted netlist with
   the devices edited, the worst case at ss and -40 C went from 1.99 to 1.70 ns, and the bank's
   supply charge at tt rose by under 0.5 %. A low-threshold NMOS in the small inverters gained
   only 0.02 ns more.

Preamplifier clock gating
   The second tail half was clocked through an inverter and a NOR gate, so it turned on and off
   two gate delays after the first half. It is now clocked directly and put in series with a
   static enable, which the mode inverter drives, and decisions at ss became 0.06 ns faster. On
   the extracted netlist with the gating devices deleted and the enable tied high, the bank's
   supply charge over 30 comparisons at tt (``bank_delay`` deck) fell from 78.1 to 70.5 pC, but
   that edit left the gating nets' wiring floating. The drawn bank with this change, the driven
   set-reset latch, the wider cross-coupled PMOS and the narrower dummies read 77.8 pC on the same
   deck, and fast-mode energy in the converter stayed at 24.87 pJ (``ramp_fast`` at tt on 7746efb,
   before the dummy change), so the saving did not survive the layout.

   The same deck shows why slow mode stopped saving energy. The old bank drew 78.1 pC in fast mode
   and 72.0 pC in slow mode, because in fast mode the late-off half drew current from the output
   reset, and in slow mode it stayed off. The present bank draws 77.8 and 77.9 pC, and its idle
   half's gate is clocked in both modes. In the converter at tt slow mode now costs 24.83 pJ a
   conversion against 24.59 pJ in fast mode (CI on 0bc588e), so the own goal
   ``slow_energy_saving_pj`` stays open until the idle half's gate is held low in slow mode.

Cross-coupled PMOS width
   At 1 um the cross-coupled PMOS set how fast rn and rp part once xn and xp are up. At 2 um, drawn
   as two fingers of 1 um with rn or rp on the shared middle column, the worst case at ss fell by
   about 0.15 ns on the edited netlist, and 3 um gained only 0.03 ns more. The latch tails moved
   0.3 um outward to make room, and both n-wells of the latch now run to the cell edges, where
   they merge with the next latch's, because islands closer than 1.27 um are a DRC error.

Generator slips in the redrawn latch
   A two-finger device of 0.15 um length comes out 2.10 by 2.66 um, larger than two single
   fingers suggest, and its gate contacts alternate between the lower and upper edge. The first
   two-finger clock inverter therefore had its drain column run through a gate contact, which
   joined clkb with vss and vdda. Extraction of the latch alone showed the short, and LVS named
   only vdda and vss. The clock inverter is now one finger of each type in the centre. Devices
   of different heights cannot share a guard-ring edge, so the set-reset rows keep gaps between
   them and the keepers sit in a row of their own under the output tracks.

Dummy latches heavier than the interpolating neighbour
   With the faster latch the end thresholds moved further out on the extracted bank at ss and
   -40 C (fine 1 -2.2 mV, fine 7 +1.8 mV), and at the fast corners the falling cases of coarse 1
   and fine 1 and both cases of coarse 7 decided wrongly at 2 mV. In the dummy all of the tail
   current flows through the one input pair that sees the preamplifier output, while in the
   interpolating latch on the other output the partner input takes its share, so the dummy loads
   its output more. On the schematic the offset fell from -1.4 to 0 mV at ss with the dummy's
   input pairs 6.7 instead of 7 um wide, and stayed within 1 mV at tt and ff for fine and coarse.
   A capacitor on the partner output instead moved the interpolating latch with it. The latch
   subcircuit takes the input width as a parameter (``win``), the dummies are a third drawn
   variant with 1.64 um units whose sources are tapped on the lower bar only, and LVS checks the
   width. On the extracted bank without mismatch at ss, 1.62 V and -40 C the end thresholds now
   read -0.53 mV (fine 1), -0.22 mV (fine 7) and +0.66 mV (coarse 1).

Decision time met with a faster preamplifier
   With the redrawn latch the worst case at ss and -40 C was 1.60 ns, set by the directly driven
   latches, which engage only once both preamplifier outputs have fallen about 1.1 V. The
   preamplifier input pair is now 8 um by 0.45 um in place of 6 um by 0.6 um, the same gate
   area, so the same mismatch and about the same load on the DAC, but a third more current
   (array gain 0.957 to 0.970 at ff and ss, against 0.958 to 0.971). That costs about 0.12 pJ a
   conversion, which the clock drivers of the bank pay back at three quarters of their former
   width with no loss of speed. The extracted bank then decides every case in 1.40 ns at ss and
   -40 C and within 1.5 ns at all twelve corners of ``signoff/bank.toml``, and the largest
   systematic offset at ss is 0.84 mV (coarse 3). Wider pairs at the old length would have loaded
   the DAC by a third more, and a 10 um latch tail saved 0.11 pJ for 0.01 ns.

Faster latch, lower offset reading
   The offset search reads a threshold as the input at which dec is high at the end of a 2.2 ns
   run, so a slow decision near the threshold reads as low. With the faster latch every threshold
   of the extracted bank moved by about -0.7 mV at ss, the same for each of these changes on its
   own, so part of the earlier systematic offsets was this timing bias rather than imbalance.

Systematic offsets of the extracted bank
   Without mismatch the first drawn bank read up to 8 mV at the end latches (coarse 1 -8.0,
   fine 1 -6.7, fine 7 +5.0 and coarse 7 +6.2 mV at tt), although each preamplifier's two nets
   matched within 0.05 fF. Over every interpolating latch the output lines of two neighbouring
   preamplifiers ran side by side and crossed each other's drops, with 1.15 to 1.25 fF between
   them. Inside the bank such a coupling reaches both nets that a latch compares alike, but the
   end preamplifiers have no neighbour on their outer side. Moving the nine couplings between
   different preamplifiers' nets to ground in the extracted netlist took fine 1 from -6.7 to
   -1.1 mV, and deleting all wiring gave -1.2 mV, the dummies' own share. The drops are now
   minimum-width metal 2, which couples less where it passes under the other line, the drops to
   the lower line stop short of the upper one, and vdda shields lie between the lines over the
   interpolating latches and the dummies. The coupling between neighbouring preamplifiers fell to
   0.38 to 0.46 fF. The largest offset was then 2.5 mV at ss, 1.62 V, -40 C (fine 7, CI on
   74b7fbe), against 5.9 mV before, and 2.4 mV at tt (fine 1, before the latch tail was
   narrowed) against 8.0 mV. The latches of one variant read about 1 mV above those of the other
   at ss. Evening out, in the extracted netlist, the 0.06 fF between xn and xp, or every coupling
   from a latch's two inputs to its own nodes, moved the offsets by 0.3 mV at most, and that
   difference was not traced further. With the faster latch, the trimmed dummies and the faster
   preamplifier the largest offset at ss is 0.84 mV (coarse 3, CI on 4154f3b).

Converter rows lost with the extracted bank
   The first CI run with the extracted bank in the converter benches missed three rows that the
   schematic bank met. Fast-mode power at tt rose from 2.159 to 2.556 mW (25.6 pJ a conversion),
   all of it on vdda (12.4 to 16.4 pJ), which is what 1.13 pF of bank wiring, the bank's clock
   nets, and the sampler's larger boost capacitor, keeper and delay capacitor add. In slow mode at
   ff one code went missing. The sampler's share was then measured at 0.60 pJ of the 4 pJ, so
   about 3.4 pJ came with the extracted bank. The sampler's energy cut (0.30 pJ), the lighter
   latch wiring and a 12 um latch tail in place of 16 um (0.23 pJ) brought fast mode to 24.87 pJ
   (2.487 mW) at tt (``ramp_fast``). The missing code was the step ceiling of the ramp described
   under the converter testbench; at a 100 ps ceiling the slow ramp at ff misses none.

Conversion logic
----------------

Code drivers and energy with the wires
   With the floorplan's wires on the 48 code nets the single-rail logic drew 4.51 pJ a
   conversion from vddd at tt (``ramp_fast``), against 3.3 pJ without wires. Its code nets came
   from a21oi_1, o21ai_0, and2_0 and buffers, and each N code was one inverter behind its P code.
   The logic was rebuilt with both polarities of the selects and of the coarse result, taken
   from the Q and Q_N outputs of kit registers and latches, and a mux2i or nand cell driving
   each code net, so that the P and N nets of a bit leave through the same depth. With the
   logic's own wire estimate (555 fF over 98 nets) it draws 6.26 pJ at tt and the converter
   25.93 pJ, over the 25 pJ of the power row. At ss the code nets still move up to 0.6 ns
   before the fine edge in some conversions (conversion 19 of the ramp at ss), so the fitted
   fine-code margin reads -4.0 ns there, and the P and N nets of a bit part by up to 430 ps at
   ss in a scratch bench of the logic with the arrays. The ramp at ss still converts within
   1 LSB with no code missing. Both rows stay on the pending list with these figures.

Logic a clock late at ss with the cells' own parasitics
   The logic netlist took its kit cells from the kit's plain SPICE library, which has no junction
   areas and none of the cells' internal wiring. With every kit cell extracted from its own layout,
   fast mode at ss, 1.62 V, -40 C took six clocks a conversion (83.3 MS/s) and the ramp reached
   only 106 of its 128 samples, with a largest error of 30 LSB and 46 codes missing (``ramp_fast``
   at ss), and inputs 2 mV from the coarse thresholds converted up to 26 LSB off (``coarse_edges``
   at ss, 83.3 MS/s) and up to 24 LSB off at ss and 85 C, where 0.31 V read 24 in place of 44
   (``signoff sim`` runs of the previous logic with the extracted cells). Two paths were too slow.
   The coarse-select register on the falling edge took phase[1] | phase[2] through an or2_0 in half
   a clock (OpenSTA at ss_n40C_1v60, no derate and no wires: -0.707 ns), so the coarse codes left a
   clock late and the coarse comparison saw the track preset. The restart of the phase ring reached
   the sampling register through or2_0 and nor3_1 (+0.048 ns in OpenSTA), and with the extracted
   cells it landed a clock late. Every control register is now loaded from register outputs through
   one NAND or NOR, each select that is an OR of two phases is formed a clock ahead, the coarse
   select is passed by two latches open while clk is low, and the coarse decode is NAND-NAND. The
   ramp then converts within 1 LSB with no code missing at 100 MS/s at ss at -40 and 85 C, and so
   do the inputs 2 mV from the coarse thresholds (``.ci/run`` on e8ae8c6). Three steps did not work
   on the way. A scan register's input multiplexer as the OR needed 1.07 ns of setup on SCE at ss,
   -40 C. A reset latch with both outputs (dlrbn_2) behind inverters took 1.1 ns from gate to
   output and missed the DAC code deadline by 0.08 ns. A delay target for the gate mapping did not
   change the mapped cells.

Track preset late at ss with the extracted cells
   With the control registers rebuilt and the MSB drivers still muxes, the ramp at ss, 1.62 V, -40
   C converted with errors of 2 LSB and no code missing (``ramp_fast`` at ss, a ``signoff sim``
   run). The held samples missed the input by up to 10 mV at negative inputs and up to 28 mV on DAC
   3 at positive ones, against under 0.5 mV at tt, because the DAC codes went back to the preset
   1.6 to 2.0 ns into the 2 ns track slot and the samplers had about 1 ns left to track out the
   kick. The MSB drivers that follow both selects were muxes, which took 0.9 ns from their select
   input, and the fine select's second polarity came from a Q_N output 0.3 ns behind its Q. The
   MSBs are now NAND-NAND, the fine select comes from one reset register through strong inverters,
   and the samplers get a reset register and an inverter in place of a set register that rose 0.24
   ns later than it fell. The track slot at ss grew from 1.75 to 1.88 ns, and the held samples of
   the ramp at ss now miss the input by 4.8 mV at most, with a largest code error of 1 LSB
   (``ramp_fast`` at ss in ``.ci/run``).

Low-power cells in the mapped logic
   Yosys mapped latches and gates to the kit's isolation cells, because both mapping steps choose
   from the whole Liberty file. The low-power cells are excluded from mapping.

Shared MSB gates
   The four DACs shared one MSB gate with buffers behind it on the path from the hold latches,
   because the design was flattened before mapping. The DAC code module keeps its hierarchy until
   after mapping.

Fine select late at ss
   A minimum flip-flop driving about 30 DAC inputs put the fine select 1.31 ns after the clock at
   ss. The fine-select and comparator clock registers were upsized, which gives 0.78 ns.

Converter at ss
---------------

Top plates not settled at the sampling edge
   The first converter run at ss gave a largest error of 6 LSB with code 26 missing. The held
   sample differed from the input by up to 15 mV, and the coarse DAC codes were still moving when
   the preamplifiers started. The logic cells drove the 30 fF driver input of the DAC MSB with
   edges of 0.8 ns, so the track preset reached the bottom plates only 0.5 ns before the sampling
   edge. Two small inverters now sit ahead of every DAC driver, and the comparator clock leaves
   the logic through a kit delay cell (0.3 ns at tt, 0.6 ns at ss) so that the coarse codes settle
   before the bank is clocked. The input buffers cost about 0.17 ns of DAC settling at ss.

Missing code in slow mode at ff
   With the preamplifiers reset by a fixed-delay stop 1.2 to 1.4 ns after the latch clock, the
   converter missed code 1 in slow mode at ff and made errors of 1 LSB at tt. At half tail
   current an interpolating latch with 6 mV of input had not finished regenerating when its
   preamplifiers were reset, so it kept its previous level. The stop was removed, and the
   preamplifiers now stay in evaluation until the comparator clock falls, as in fast mode. The
   stop had saved 0.7 to 0.9 pJ a conversion in the bank (bank energy testbench at tt: fast 5.80
   and slow 5.50 pJ with the stop, 6.35 and 6.25 pJ without it).
