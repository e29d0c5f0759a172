Design review
=============

The plan was reviewed twice before design work started, the first cut on transistors once more,
and the landed design with its model, test mode and drawn array a fourth time, by reviewers who had no part in it and worked concrete cases through it. The table keeps
each fault that held, what it would have cost, what we changed and which run now covers it.
Figures named here come from the runs listed in the README (schematic, with the capacitor array
extracted once it was drawn).

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The fine arrays kick vfp and vfn at every coarse trial. With 10 pF across the taps behind
       367 Ohm the kick decays with 3.7 ns, so 1.1 to 1.9 LSB is still missing at the latch and
       inputs just above codes 256 and 768 convert two codes low.
     - blocking
     - About 2 pF across vfp/vfn in ``ref_decap``, fine transmission gates sized for a
       bottom-plate time constant under 0.5 ns at ss_cold, and a 0.1 LSB residue budget.
     - ``fine_settle`` bench and its own row (met at every corner since the fine arrays rest
       on vfm, D1 and D5);
       ``sampling.fine_tau_ps``; the ramp points above codes 256 and 768.
   * - R2
     - 0.15% systematic ratio error and 0.2% sigma leave all 16 mismatch samples inside ±0.5%
       with probability 0.51, and the rppd ladders were not in the budget at all.
     - blocking
     - Budget of 0.1% systematic and 0.12% sigma, large input pairs, ladder units of 100 and
       400 um2, feedback sensed at the ladder ends.
     - ``ratio`` and ``ratio_mismatch`` rows, both met (16 samples at tt within -0.093% and
       +0.083%).
   * - R3
     - The output offset storage freezes the first preamplifier's noise once a frame. An
       amplify-phase .noise misses it, so the true input noise is 210 to 260 uV while the bench
       passes.
     - serious
     - The comparator figure is the root-sum of the amplify phase, the storage phase and
       2kT/(C A1^2).
     - ``comparator_noise`` prints all three parts and their root-sum.
   * - R4
     - In test mode, densities of ones saturate on the residual comparator offset, so the
       ratio cannot be read on half the dies.
     - serious
     - Each test frame nulls the offset with a 5-bit search on the N fine array, and the ratio
       is the difference of the A and B null codes.
     - The ``logic`` bench (row ``logic_bench``) runs the test mode on the model with a 1 mV
       offset, 150 uV of noise and ratio errors of +1.5% and -0.8%, reads the null codes from
       ``test_bit`` and ``test_phase`` as a tester does, and recovers +1.52% and -0.79% from
       128 frames of each type. The ``test_frame`` bench runs one A and one B frame on
       transistors.
   * - R5
     - The CI budget left out the flow and the array extraction on the critical path.
     - minor
     - Both added to the budget.
     - ``.ci/run`` prints the time of every stage.
   * - S1
     - The six ramp codes 129, 257, 385, 513, 641 and 769 only ever keep bits 9, 8, 7 and 0,
       so swapped fine or coarse groups pass every row.
     - serious
     - The ramp now samples codes 129, 257, 341, 513, 682 and 769 in a rising, unevenly spaced
       sequence. 341 and 682 keep alternate bits and are sampled mid-code.
     - ``ramp`` bench, and the agreement row, which converts the same six inputs on the model.
   * - S2
     - A start-up bench that times settling to the final value passes a bias stuck near zero
       current, whose final value is a leakage current.
     - serious
     - The working currents come from a separate operating point started in the on state, and
       a current that never reaches them fails the bench.
     - ``startup`` bench and the tests of ``benches/measure/settle.tcl``.
   * - S3
     - The test mode drives the P and N arrays apart and switches the P fine termination, which
       no conversion does, so a wrong termination tie passes every row and biases the trim.
     - serious
     - A typical-corner transistor run of one type A and one type B frame, checked against the
       top-plate move predicted from the ratio and the array weights.
     - Row ``test_frame`` (at most 0.25 fine steps at tt, whole converter on transistors with
       the extracted array): 0.022 steps on the circuit, 1.018 with the P fine termination tied
       to vfn in a scratch copy (``doc/notes/test-mode.md``).
   * - S4
     - The phase-margin bench drives the buffers from ideal sources, while in the converter
       they see a ladder tap of 7.5 kOhm that adds a pole and takes most of the margin.
     - serious
     - The loop is measured with ladder_full driving both buffers through its taps and
       ladder_fine between their outputs, with taps 4 and 10 bypassed in ``ref_decap``.
     - ``refbuf`` bench.
   * - C1
     - The buffers' output current did not track the ladder current, because their bias came
       from the constant-gm cell. The ratio drifted from -0.36% at ss_cold to +0.43% at ff_hot,
       and with a sigma near 0.18% a fifth to a third of the dies at those corners would miss
       ±0.5%.
     - serious
     - ``refbuf_bias`` makes the buffers' currents from an rppd replica of the ladders, and both
       buffers got folded-cascode first stages with at least 67 dB of loop gain. Larger ladder
       units and wire estimates on every reference run.
     - ``ratio`` at every corner (±0.005%), ``refbuf`` loop gain and phase margin, and
       ``make mismatch`` (16 fixed-seed samples at every corner, sigma 0.056% at most,
       recorded in ``runs/mismatch/ratio.txt``). The replica bias got a start-up path, and
       every device current of the reference settles within 1.77 us (``refbuf_startup``).
   * - C2
     - The first ramp point passed on 11 uV because the expected code ignored the 10 Ohm
       reference lines, so the typical row could not tell a good converter from one a code low.
     - serious
     - The scored inputs sit half an LSB above the last trial's edge, and the on-chip reference
       gain error is printed as ``ramp.gain_error_pct``.
     - ``ramp`` at every corner.
   * - C3
     - Both comparator benches ran on an ideal 10 uA bias and an ideal vcm, so the first-stage
       gain at the slow corners and the decision time were measured at the wrong current.
     - serious
     - The benches use the IP's ``bias`` and ``reference`` cells and hold the extracted array,
       and the first-stage gain is a row of its own. A PMOS bleed biased from the bias cell's
       vbp line carries a fixed share of the tail past larger loads, so the gain is 6.36 at
       ss_hot and 5.97 at ff, 1.08 V, 85 C. The residual offset after storage reads -462 to
       714 uV on its 16 fixed draws, against ±800 uV, with a thin margin (sigma 350 to
       503 uV over two sets of draws).
     - Rows ``comparator_gain``, ``comparator_noise``, ``comparator_decisions`` and
       ``comparator_offset``, and the planted fault
       ``preamp1_short_load``.
   * - C4
     - The sampling bench stood an ideal reference in for the buffers, so the fine-reference
       residue of 0.13 to 0.33 LSB after a coarse kick never showed in a conversion.
     - serious
     - (Superseded by D1, where the fine arrays rest on vfm instead.) The fine arrays float
       through the coarse trials, so no coarse step kicks the fine taps,
       and dummies on the taps take back the channel charge that the gates leave there at the
       float. The sampling and fine_settle benches use the real bias and reference. The first
       fine trial's own step still leaves 0.11 and 0.15 LSB at ss_cold and ss_hot (three
       recorded attempts, in ``signoff/pending``).
     - Row ``fine_settle`` at every corner, ``sampling`` (``fine_tau_ps``,
       ``float_offset_lsb``) and the ramp.
   * - C5
     - The ratio-mismatch note reported sampled runs at every corner that no run had made.
     - minor
     - The note now quotes only the recorded ``make mismatch`` run.
     - ``runs/mismatch/ratio.txt``.
   * - C6
     - The latch, storage and reference cells carried no wire estimate, so the nodes that set
       the storage divider, the latch balance and the fine residue were too light.
     - minor
     - Symmetric estimates on every cell (3 fF on latch nodes, 15 fF on storage nodes, 50 fF on
       the bias lines, 30 to 50 fF and 10 to 30 Ohm on the reference runs). The drawn array
       carries its extraction, and 150 fF of top-plate wiring stays as an estimate in the
       converter.
     - ``comparator``, ``fine_settle`` and ``ramp`` at every corner.
   * - C7
     - With every clock phase 6% short, the converter read up to 2 LSB low at ss_hot, so a
       bench clock of 45% duty would miss the ramp row.
     - serious
     - The ``trial_timing`` bench showed that the coarse trials' top plate had not settled to
       0.3 mV within the whole 7.8 ns high phase at ss_hot, because the fine arrays followed the
       kicked fine reference. The floating fine array removes that tail (C4). With a 45% high
       phase (7.0 ns) the coarse trials now settle in 3.9 ns at ss_hot and 4.2 ns at ss_cold, the
       fine trials in 5.8 and 5.6 ns, the preamplifier holds the right sign after 3.6 and
       4.0 ns, and the latch decides in 1.0 and 1.1 ns. The ramp converts all six points exactly at
       both corners with that clock.
     - ``trial_timing`` and the ramp with a 45% high phase at ss_hot and ss_cold, recorded in
       ``runs/crossings/results.txt``.
   * - D1
     - The fine arrays floated through the coarse trials, so the comparator saw the input
       through an attenuation of 0.648 in the coarse trials and 0.456 in the fine ones. A
       comparator offset then moved the two kinds of decision by different amounts, a step of
       0.65 Vos at every 32nd code, and the model ran with the nominal offset and could not
       show it.
     - serious
     - Outside the fine trials every fine group rests on vfm (ladder_fine's tap 12), where the
       kicks of the two sides cancel, and in the fine trials the coarse terminations are tied
       together by ``term_switch``, which adds the half coarse unit that the fine range around
       vfm needs (``doc/notes/fine-array-park.md``). The model takes the offset at its 3-sigma
       bound from 16 sampled offset runs of the same corner.
     - Rows ``attenuation_match`` (``sampling``), ``boundary_step`` and the stretch row
       ``dnl`` (``model``).
   * - D2
     - The sampling bench read every trial about half an LSB low while the ramp converted
       exactly.
     - serious until run down
     - The half LSB came with the floating fine arrays and is gone with the park. On the new
       circuit the deck separates a gain error of about -0.016%, an offset near -0.02 LSB and
       0.019 LSB of memory from the full-scale frame ahead (``doc/notes/sampling-trial-error.md``).
       Why the floating arrays gave half an LSB was not run down further.
     - Row ``sampling_trial_error`` (at most 0.25 LSB).
   * - D3
     - The six ramp inputs sit 0.17 to 0.5 LSB from a code edge, so the code agreement row
       cannot see a model error under about half an LSB.
     - serious
     - A continuous comparison: the top-plate difference at each latch instant of one
       transistor conversion against the model's, referred to the input.
     - Row ``top_agreement`` (at most 0.1 LSB), met with 0.0385, 0.0339, 0.0442 and 0.0518 LSB
       at tt, ss_cold, ss_hot and ff_hot (model bench runs at each corner).
   * - D4
     - The comparator's residual offset passed its 16 draws with little margin (largest 714 uV
       against 800 uV).
     - moderate
     - The residual offset was split into its sources: the second preamplifier over the first
       stage's gain and the latch's own offset, about equal. Larger latch cross-coupled pairs, a
       wider second preamplifier with its gate-drain overlap neutralized, and one tail unit less
       to keep the current (``doc/notes/comparator-residual-offset.md``).
     - Row ``comparator_offset``: -331 to 447 uV on the 16 draws, sigma 201 uV
       (``runs/attempts/comparator_offset-6.md``).
   * - D5
     - The fine_settle figure scored the span at an instant at which it does not reach the
       comparator, and the model added it to every coarse trial with one sign.
     - moderate
     - The figure is the differential error that the span leaves at each fine latch instant
       with that trial's largest code weight (0, 8, 12, 14, 15), and the model applies the
       signed span error of each fine trial through its charges.
     - Row ``fine_settle``, now met at every corner.
   * - D6
     - The test mode's readout is biased near the limit by the comparator's noise and by the
       span's settling between reset and null.
     - moderate
     - Comes with the start-up trim loop.
     - Not built yet.
   * - D7
     - Power had 2% margin at tt and the start-up path draws 72.5 uA for good.
     - moderate
     - Comes with the power work.
     - Not built yet; the ``power`` row still holds at tt.
   * - D8
     - The lock's array_ratio row could not say that the array has no supply, so signoff could
       not judge it.
     - minor
     - The locked row now carries that reason; the ``make array-check`` stand-in is gone.
     - ``signoff run signoff/cdac.toml``.
