hingeref-sar datasheet
======================

hingeref-sar is a 10-bit, 4 MS/s fully differential SAR ADC for the I/Q baseband of a sub-GHz
receiver, on IHP SG13G2 with sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 85 C). The
reference comes from the board (vrefp = 1.0 V, vrefn = 0.2 V), so the full scale is ±0.8 V
differential and one LSB is 1.5625 mV. A 64 MHz clock gives one conversion every 16 cycles.

Each side holds a coarse array of 32 cap_cmim units of 5 x 5 um, which samples the input on its
bottom plates and resolves the upper five bits against the full reference, and a fine array of
32 identical units on the same top plate, which resolves the lower five bits against a reference
of exactly 1/32 of the full one. The scaled reference is a 0.3 V span of the reference ladder,
copied by two Miller buffers onto a second rppd ladder whose taps 11 and 13 give vfn and vfp. An
error in that ratio shows up as a DNL step at every 32nd code, so the converter carries a
production test mode that measures the ratio with no precision source.

.. image:: cdac_layout.png
   :alt: Drawn capacitor array of one side, 64 units and a ring of dummies

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.2 V analog and logic supply
   * - vrefp, vrefn
     - input
     - reference, 1.0 V and 0.2 V, 25 uA into the reference ladder at tt (``ratio``, S, CI run of
       5bc2460)
   * - vinp, vinn
     - input
     - differential input, 0.2 to 1.0 V each, common mode 0.6 V
   * - clk
     - input
     - 64 MHz conversion clock, 50% duty cycle (a 45% high phase converted exactly at ss_hot and
       ss_cold, E, ``make crossings`` on commit 7e4f783)
   * - rst_n
     - input
     - asynchronous reset, active low
   * - test_mode
     - input
     - production test mode, sampled once a frame at the end of the last trial
   * - code[9:0]
     - output
     - offset binary, floor((vinp - vinn + 0.8 V) / 1.5625 mV), clipped to 0 and 1023
   * - valid
     - output
     - high for one cycle a frame (cycle 15) while code is new; low in test frames and in the
       12 frames of the start-up hold after reset
   * - test_bit
     - output
     - raw decision of the ratio search, in test frames
   * - test_phase
     - output
     - frame type of the ratio search (1 for type A), changes with every test frame's first
       decision

Conversion
----------

A frame is 16 cycles of clk, counted from the first cycle after reset.

After every reset the converter holds for 12 frames (3 us at 64 MHz) while the reference
settles from power-up. In the hold it tracks as in cycles 15 and 0 to 4, makes no trial, keeps
valid low and ignores test_mode. The first conversion runs in frame 13, so valid first rises 207
clock cycles (3.23 us) after rst_n is released, and rst_n may be released as soon as the supply
is within its range. The hold follows from the reference_startup row, which puts every current
of the reference within 2% of its final value by 2 us after the supply ramp, and from the fine
span, which was within 0.05% by 1.85 us at every corner in the same bench
(doc/notes/startup-hold.md). The first sampling instant comes 3.08 us after reset, over 1 us
past the row's limit. In ``make powerup`` at ss_cold, with reset released as the supply
arrived, the first code with valid high was exact (runs/powerup/results.txt, E).

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Cycle
     - What happens
   * - 15, 0 to 4
     - The bootstrapped switches track the input on the coarse bottom plates, the top plates
       sit at vcm (0.8 V) and the first preamplifier's offset is stored. Every fine group of
       both sides rests on vfm, the midpoint of the scaled reference.
   * - 5
     - At the rising edge the top switches open, which takes the sample, and the bootstrapped
       switches open 188 ps later at tt and 273 ps later at ss_hot (``sampling``, E, CI run of
       5bc2460). The MSB trial starts.
   * - 5 to 9
     - Coarse trials, MSB first, against vrefp and vrefn, with the fine groups still on vfm.
       Each trial is set at a rising edge and decided by the latch at the falling edge.
   * - 10 to 14
     - Fine trials against vfp and vfn. The coarse terminations of P and N are three-stated
       and tied together, which adds the half coarse unit that the fine code's range around
       vfm needs.
   * - 15
     - code is registered and valid is high. The next frame tracks.

The code of a frame appears at the start of its cycle 15, 10 cycles (156 ns) after its
sampling instant. The input must be inside ±0.8 V to convert; beyond it the code clips to 0 or
1023, and the next conversion is not affected.

Test mode
---------

With test_mode high, every frame measures the fine-to-full reference ratio instead of converting
the input. The bootstrapped switches stay off. The top plates are reset with the P-side coarse
LSB and the whole P-side fine array (termination included) in one state, and in cycle 6 the P
side swaps them. In a type A frame the coarse LSB falls from vrefp to vrefn while the whole fine
array rises from vfn to vfp, and a type B frame makes the opposite move. The P top plate then
moves by (32 F (vfp - vfn) - C (vrefp - vrefn)) / Ctot, which is zero for an exact ratio. Two
cycles later the logic runs a 5-bit search on the N-side fine array from mid-code 16 that nulls
what the comparator sees. Frames alternate A, B, A and so on, from the first test frame.

A tester reads the stream at the rising edges of clk. Every change of test_phase starts a frame,
whose five decisions come out on test_bit in that cycle and the four cycles after it, MSB first.
test_phase is 1 in A frames and 0 in B frames. The five bits form the null code (0 to 31) of the
frame. With the ratio written as (1 + e) / 32, the P step is 32 e / (1 + e) fine steps, up in A
frames and down in B frames, and the comparator's offset shifts both null codes alike. From the
mean null codes over many frames, D = mean A - mean B, the ratio error is

   e = D / (64 - D)

One code of D is about 1.6% of ratio, so a single pair of frames says little. The comparator's
noise (99 uV rms at tt against a fine step of 347 uV at the top plate, about 0.3 steps,
from ``comparator_noise`` in the CI run of 5bc2460 and ``test_frame`` in the CI run of 30b5949) dithers the codes, and the mean of a few hundred frames resolves a
few tenths of a code or better. For example, the logic bench sets e = +1.5%, a 1 mV offset and
150 uV of noise on the model, and reads mean codes of 13.155 in A frames and 12.194 in B frames
over 128 frames of each type, which gives e = 0.961 / 63.039 = +1.52% (``tclsh
benches/logic.tcl`` on commit 948247a). Because the dither is
thin, D can stay up to about 0.12 code (0.19% of ratio) off even after long averaging, an
estimate made by hand and not from a run (doc/notes/test-mode.md). test_mode is sampled at the end of each frame's last trial, so the
first test frame is the frame after the one in which it rises, and never earlier than frame 13
after a reset, once the start-up hold has let the scaled reference settle. A ``test_frame`` run
that released reset at once, before the hold was built, found the fine span still 2.8% low at
the first test frame, 333 ns after the start, and every tap back within 0.4 mV after 1 us (E,
doc/notes/test-mode.md).

Performance
-----------

Every figure below comes from the sign-off run (``signoff run signoff/hingeref_sar.toml``) in
the fresh-clone CI run of commit 5bc2460, and says where it comes from. M is the real-number
model on parameters from transistor runs of the same corner, E a transistor run with the leaf cells as schematics and the capacitor
array extracted from its layout, S a transistor run of schematics that does not hold the array,
and L the logic (RTL in Icarus, or the routed layout in OpenROAD). The corners are tt (1.2 V,
27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C), and every
limit applies at all four unless it names a corner. The array's row comes from
``signoff run signoff/cdac.toml`` in the same CI run.

The power bench runs the converter with the RTL logic and the routed logic alone side by side
on the same frames. One whole-converter run on the same frames (E, ``tclsh benches/power.tcl
whole`` on the circuits of 7ae10f9) read 0.993 mW at tt, 0.4% above
the bench (doc/notes/power-bench.md).

.. list-table::
   :header-rows: 1
   :widths: 34 16 10 10 10 10 10

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Source
   * - **Conversion (model and whole converter)**
     -
     -
     -
     -
     -
     -
   * - SNDR, -1 dBFS at 1.903 MHz (dB)
     - at least 56
     - 59.36
     - 59.60
     - 59.15
     - 58.99
     - M, ``model``
   * - SFDR, same record (dB)
     - at least 70, stretch
     - 73.30
     - 73.60
     - 73.46
     - 73.21
     - M, ``model``
   * - largest abs(DNL) (LSB)
     - at most 0.5, stretch
     - 0.390
     - 0.357
     - 0.317
     - 0.345
     - M, ``model``
   * - largest abs(INL), end-point fit (LSB)
     - printed
     - 0.285
     - 0.268
     - 0.276
     - 0.265
     - M, ``model``
   * - model against transistor codes, six inputs (LSB)
     - at most 1
     - 0
     - 1
     - 0
     - 0
     - M and E, ``model``
   * - six ramp conversions, largest code error (LSB)
     - 1 at tt, 2 at every corner
     - 0
     - 1
     - 0
     - 0
     - E, ``ramp``
   * - on-chip reference span against the bench (%)
     - printed
     - -0.086
     - -0.082
     - -0.081
     - -0.091
     - E, ``ramp``
   * - power, supply and reference, routed logic (mW)
     - at most 1.0, at tt
     - 0.989
     -
     -
     -
     - E, ``power``, converter run and routed logic run side by side
   * - **Scaled reference**
     -
     -
     -
     -
     -
     -
   * - fine-to-full ratio error (%)
     - within ±0.5
     - 0.0023
     - 0.0005
     - 0.0023
     - 0.0042
     - S, ``ratio``
   * - ratio error, 16 mismatch samples (%)
     - within ±0.5, at tt
     - -0.093 to 0.083
     -
     -
     -
     - S, ``ratio``
   * - ratio sigma, 16 mismatch samples (%)
     - printed
     - 0.051
     - 0.048
     - 0.056
     - 0.055
     - S, ``model``
   * - refbuf_low phase margin (deg), loop gain (dB)
     - at least 55
     - 89.7, 71.3
     - 94.9, 72.0
     - 91.3, 67.9
     - 82.1, 70.6
     - S, ``refbuf``
   * - refbuf_high phase margin (deg), loop gain (dB)
     - at least 55
     - 85.0, 81.0
     - 81.5, 84.2
     - 89.4, 75.6
     - 79.0, 74.2
     - S, ``refbuf``
   * - replica bias loop phase margin (deg)
     - at least 55, own row
     - 72.9
     - 74.0
     - 76.8
     - 72.5
     - S, ``refbuf_bias``
   * - fine-reference residue at the fine latch instants, weighted (LSB)
     - at most 0.1, own row
     - 0.028
     - 0.057
     - 0.071
     - 0.016
     - E, ``fine_settle``
   * - fine group recovery at reconnection (ps)
     - at most 500, own row
     - 184
     - 394
     - 351
     - 244
     - E, ``sampling``
   * - reference start-up, every device current (us)
     - at most 2, own row
     - 1.38
     - 1.68
     - 1.77
     - 1.20
     - S, ``refbuf_startup``
   * - bias start-up (us)
     - at most 2
     - 0.124
     - 0.139
     - 0.168
     - 0.091
     - S, ``startup``
   * - **Comparator**
     -
     -
     -
     -
     -
     -
   * - input noise, estimate from .noise (uV rms)
     - at most 200, at ss_hot
     - 98.6
     - 82.5
     - 114.0
     - 114.9
     - E, ``comparator_noise``
   * - first preamplifier gain
     - at least 5, own row
     - 7.47
     - 7.68
     - 6.36
     - 7.12
     - E, ``comparator_noise``
   * - wrong decisions, decision time (ns)
     - 0 wrong, own row
     - 0, 1.04
     - 0, 1.58
     - 0, 1.64
     - 0, 0.92
     - E, ``comparator``
   * - residual offset, 16 mismatch samples (uV)
     - within ±800, at tt, own row
     - -332 to 446 (sigma 200)
     -
     -
     -
     - E, ``comparator_offset``
   * - **Test mode and logic**
     -
     -
     -
     -
     -
     -
   * - test frame, settled P move against prediction (fine steps)
     - at most 0.25, at tt, own row
     - 0.021
     -
     -
     -
     - E, ``test_frame``
   * - failed checks of the logic bench
     - 0
     - 0
     -
     -
     -
     - L, ``logic``
   * - outputs unknown after reset
     - 0
     - 0
     -
     -
     -
     - L, ``logic``
   * - route violations after detailed routing
     - 0
     - 0
     -
     -
     -
     - L, ``flow``
   * - worst setup slack, slow and fast corners, 5% derate (ns)
     - at least 0
     - 0.0986 (slow)
     -
     -
     -
     - L, ``flow``
   * - worst hold slack, slow and fast corners, 5% derate (ns)
     - at least 0
     - 0.1832 (fast)
     -
     -
     -
     - L, ``flow``
   * - **Drawn array**
     -
     -
     -
     -
     -
     -
   * - whole fine array against 32 coarse units (%)
     - within ±0.5
     - 1.4e-5
     - 3.3e-5
     -
     - 2.2e-6
     - E, ``array`` in ``signoff run signoff/cdac.toml``

The model's parameters at each corner come from runs inside the model bench: the ratio and its
sigma from the ratio deck and 16 fixed-seed samples of it, every group's capacitance from the
extracted array with one fixed-seed draw of the kit's cap_cmim mismatch, the comparator's trip
point and its spread from the offset bench, nominal and on 16 fixed seeds, the noise from its
bench, the signed span error at each fine latch instant from the fine_settle deck, and the two
attenuations and the coarse-against-fine shift from the sampling deck. The comparator's input
charge beyond its small-signal capacitance comes from the comparator_charge deck. The model
applies each error where the circuit has it: the span error only in the fine trials, through
the charges, and no residue in the coarse trials, where the fine plates rest on vfm. SNDR and SFDR are the
lowest of four sines with the ratio and the comparator offset each at a 3-sigma bound. The DNL
comes from a search of every code edge at both offset bounds, and the larger is kept
(``doc/notes/model.md``). The six inputs of the agreement row are converted by the transistors
and by the model at the same corner, in the same bench.

Rows not met
------------

Bold figures miss their limit. Each row that is missed stands in ``signoff/pending`` with its
best figures.

* Top-plate agreement (the project's own ``top_agreement`` row, at most 0.1 LSB): met at tt with
  0.0385 LSB and at ss_cold with 0.0339 LSB, once the model carried the charge that the
  comparator's first preamplifier takes at large top-plate differences
  (``doc/notes/comparator-input-charge.md``), and at ss_hot and ff_hot with 0.0442 and 0.0518 LSB
  (``signoff sim`` of the model bench on commit 338a56e).

Plots
-----

The plots below are drawn by ``doc/plots/model_plots.tcl`` and ``doc/plots/ratio_plot.tcl``
with gnuplot, from the run folders named under each.

.. image:: plots/ss_hot/model_linearity.png
   :alt: DNL and INL of the model at ss_hot

DNL and INL from the code edges of the model at ss_hot, the corner with the largest DNL
(``model`` bench, the sign-off run of commit 30b5949).

.. image:: plots/ss_hot/model_spectrum.png
   :alt: Spectrum of a -1 dBFS sine on the model at ss_hot

Spectrum of the 4096-point, -1 dBFS sine on the model at ss_hot, the run with the lower SNDR of
the two ratio bounds (``model`` bench, the sign-off run of commit 30b5949).

.. image:: plots/ratio_corners.png
   :alt: Ratio error over the corners with its mismatch spread

Ratio error at each corner with the spread of 16 fixed-seed mismatch samples, schematic
(``make mismatch`` on commit c3a9bd5, ``runs/mismatch/ratio.txt``). The sign-off run above
gives the same nominal figures and, at tt, the same 16 samples.
