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
     - reference, 1.0 V and 0.2 V, about 25 uA into the reference ladder
   * - vinp, vinn
     - input
     - differential input, 0.2 to 1.0 V each, common mode 0.6 V
   * - clk
     - input
     - 64 MHz conversion clock, 50% duty cycle (45% was run at ss_hot and ss_cold)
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
     - high for one cycle a frame (cycle 15) while code is new; low in test frames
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

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Cycle
     - What happens
   * - 15, 0 to 4
     - The bootstrapped switches track the input on the coarse bottom plates, the top plates
       sit at vcm (0.8 V) and the first preamplifier's offset is stored. The fine arrays float
       from cycle 4 on.
   * - 5
     - At the rising edge the top switches open, which takes the sample, and the bootstrapped
       switches open about 150 ps later. The MSB trial starts.
   * - 5 to 9
     - Coarse trials, MSB first, against vrefp and vrefn. Each trial is set at a rising edge
       and decided by the latch at the falling edge.
   * - 10 to 14
     - Fine trials against vfp and vfn. The fine arrays are driven again from cycle 10.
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
noise (about 0.3 fine steps) dithers the codes, and the mean of a few hundred frames resolves a
few tenths of a code or better. For example, the logic bench sets e = +1.5%, a 1 mV offset and
150 uV of noise on the model, and reads mean codes of 13.233 in A frames and 12.225 in B frames
over 128 frames of each type, which gives e = 1.008 / 62.992 = +1.60%. Because the dither is
thin, D can stay up to about 0.12 code (0.19% of ratio) off even after long averaging
(doc/notes/test-mode.md). test_mode is sampled at the end of each frame's last trial, so the
first test frame is the frame after the one in which it rises.
