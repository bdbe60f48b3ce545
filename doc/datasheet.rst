ulua-fourfold datasheet
=======================

ulua-fourfold is a switched-capacitor 4x interpolator for SKY130. It samples a held DAC
output once per 2 us input period, at one common instant, and delivers fully differential
samples at 2 MS/s that follow the twelve-tap prototype below. Gain and offset are set at
production test through two 5-bit code pins. Every figure on this page names the run
that made it and says whether it comes from the model, the schematic or an extracted
layout. Every performance figure of the macro comes from the schematic netlists; the
sizes of the drawn cells and the accumulator's loop on them, under Capacitors and area,
come from extracted layouts.

Prototype
---------

The taps are h0 to h11 = -3, -3, 2, 16, 35, 49, 49, 35, 16, 2, -3, -3 units of 40 fF over
a 48-unit feedback capacitor. ``ulua.prototype`` (model) gives 0.078 dB of ripple from
0 to 50 kHz, 36.53 dB of attenuation from 450 kHz to 1 MHz (worst at 450 kHz) and the
475 kHz image of a 25 kHz tone at -50.07 dB.

.. image:: prototype_response.png

The curve above is the model (``doc/plots.py``).

Performance
-----------

All figures below come from the schematic netlists, with estimated wire loads, at the
four corners of the specification: tt (1.80 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold
(1.62 V, -40 C) and ff_cold (1.98 V, -40 C). They come from one ``signoff run`` of commit
c8d658f (``.ci/run`` on a clean clone) unless the table says otherwise; signoff/pending
lists every row that is not met or not built.

.. list-table::
   :header-rows: 1
   :widths: 34 12 54

   * - Figure
     - Limit
     - Result
   * - Gain against the prototype at 5, 25 and 50 kHz, mid-code trims, tt
     - +/-0.25 dB
     - -0.034, -0.020 and -0.022 dB
   * - Accumulator settling at the end of its transfer
     - 0.1 %
     - 0.0061 (tt), 0.0087 (ss_hot), 0.0128 (ss_cold), 0.0323 % (ff_cold)
   * - Delay-block settling at the end of tick 13, ADB1 and ADB2
     - 0.1 %
     - at most 0.0136 % (ADB1, ff_cold) and 0.0108 % (ADB2, ff_cold)
   * - Loop phase margins, ADB1, ADB2, accumulator, common mode
     - 50 deg
     - 72.3 to 75.4, 90.2 to 92.1, 84.7 to 87.5, 85.9 to 94.3 deg
   * - OTA DC gain with its loads
     - (60 dB in the plan)
     - 63.6 to 65.1 dB
   * - OTA input-referred offset, sigma of 30 mismatch samples
     - 1.3 mV (own row)
     - 0.79 (ss_hot) to 0.83 mV (ss_cold)
   * - Startup after the supply ramp, shortest reset
     - 50 us
     - 6.5 (tt), 7.0 (ss_hot), 8.5 (ss_cold), 6.5 us (ff_cold)
   * - Held output for 0.25 V DC after start-up
     - 0.21 to 0.29 V (own row)
     - 0.2491 to 0.2494 V
   * - Trimmed gain against the prototype at 5, 25 and 50 kHz, two mismatch samples a corner
     - +/-0.25 dB
     - -0.062 to 0.032, -0.042 to 0.019, -0.026 to 0.024 dB
   * - Gain error at 25 kHz after trim
     - +/-0.2 dB
     - -0.042 to 0.019 dB
   * - First image (475 kHz) of the 25 kHz tone
     - -30 dBc
     - -50.3 to -49.9 dBc
   * - THD at 1 Vpp differential and 25 kHz, harmonics 2 to 5, screening value of the
       sign-off run
     - -60 dBc (stretch -70)
     - -83.7 to -76.2 dBc
   * - THD as above, converged step control, no mismatch (``make thd``)
     - -60 dBc (stretch -70)
     - -78.2 (tt), -78.9 (ss_hot), -79.2 (ss_cold), -89.0 dBc (ff_cold), ``make thd`` of
       commit 76278ab
   * - Offset after trim, ss at 1.62 V, -40 and 125 C, ten samples
     - +/-3 mV
     - -0.89 to 0.73 mV (before trim -6.18 to 3.60 mV)
   * - Supply power at 1.8 V and 27 C, 25 kHz tone: total, analog, sequencer
     - 1.8 mW
     - 1.073, 1.040 and 0.033 mW
   * - Sequencer bench: failures, outputs unknown after reset
     - 0, 0
     - 0, 0
   * - Output noise, yield, model agreement
     - 350 uV, 95 %, 0.1 dB
     - not built (model)

The THD of the sign-off run is a screening value: on the same deck its step control
reads 4.6 dB better than the converged setting (design notes). The 5 kHz gain is fitted
over a tenth of its period, and moving the window by a slot moves it by up to 0.03 dB.

.. image:: passband_tt.png

The points are tones_tt of the same run (schematic, tt); the curve is the prototype.

Start-up and reset
------------------

rst_n must be held low for at least 16 clk periods (0.5 us) once vdd, iref and clk are
valid. In reset every OTA input is tied to vcmi and every output to vcm, and the common-mode
loops keep refreshing. The first output slot after release starts S0 of input period 0, and
the first three input periods are the response to a zero history. The startup bench ramps
the supply over 5 us, releases rst_n after exactly that shortest reset, once from empty
capacitors and once from summing nodes and tap capacitors at vdd, and applies a 0.25 V DC
input throughout. Its figure is the time after the ramp at which the supply current and
the delay blocks' output common modes, each averaged over an input period, the
accumulator's output common mode and the held output have all settled within 1 % of their
final values.

Capacitors and area
-------------------

The totals are counted from the netlists (both sides of every differential pair).

.. list-table::
   :header-rows: 1

   * - Block
     - Capacitance
   * - Accumulator array: taps (432 units), feedback (88 units), gain trim (0.62 pF),
       offset trim (30 units)
     - 22.6 pF
   * - ADB1 and ADB2 delay capacitors (4 x 2 pF and 4 x 0.5 pF)
     - 10.0 pF
   * - Miller capacitors: 1.5 pF a side in each of three OTAs, and the delay blocks'
       added 1.0 and 0.2 pF a side
     - 11.4 pF
   * - CMFB sensing and reference capacitors, three loops
     - 3.6 pF
   * - Phase-lead capacitors across each OTA's common-mode sense resistors, 2 x 100 fF
       in each of three OTAs
     - 0.6 pF
   * - vcm and vcmi decoupling in the bias network
     - 4.0 pF
   * - Total
     - 52.2 pF

At the kit's 2 fF/um2 the MIM area is 0.026 mm2.

The accumulator's cells are drawn. Their sizes come from the layouts in ``signoff run
signoff/ulua_acc.toml`` (extracted layout); the delay blocks and the bias are not drawn
yet. The array places its 568 units on a 7.36 by 5.90 um pitch inside one ring of dummy
units, with each tap's units of one side about the centre and the two sides interleaved.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
   * - ulua_acc_array, taps, feedback and trims of both sides, dummy ring
     - 241.7 x 163.2
     - 39,443
   * - ulua_ota, two-stage Miller OTA with its 1.5 pF Miller capacitors
     - 120.0 x 84.0
     - 10,080
   * - ulua_cmfb, switched-capacitor common-mode feedback
     - 34.70 x 25.84
     - 897
   * - ulua_tg, transmission gate
     - 1.29 x 8.735
     - 11.3

.. image:: layout_ulua_ota.png
   :width: 60 %

The OTA's input pair sits in the centre in four rows of ABBA pairs with a dummy finger
at each end, flanked by its Miller capacitors and mirrored second stage.

The accumulator's loop in its transfer phase, on the four extracted cells with the next
stage and every switch load of slot S2, has a phase margin of 86.4 (tt), 87.3 (ss_hot),
96.0 (ss_cold) and 85.7 degrees (ff_cold) against 50 (acc_loop, ``signoff run
signoff/ulua_acc.toml`` of commit 7925b6a, extracted layout).
