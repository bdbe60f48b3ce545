ulua-fourfold datasheet
=======================

ulua-fourfold is a switched-capacitor 4x interpolator for SKY130. It samples a held DAC
output once per 2 us input period, at one common instant, and delivers fully differential
samples at 2 MS/s that follow the twelve-tap prototype below. Gain and offset are set at
production test through two 5-bit code pins. Every figure on this page names the run
that made it and says whether it comes from the model, the schematic or an extracted
layout. No part of the macro is drawn yet, so there are no extracted figures.

Prototype
---------

The taps are h0 to h11 = -3, -3, 2, 16, 35, 49, 49, 35, 16, 2, -3, -3 units of 40 fF over
a 48-unit feedback capacitor. ``ulua.prototype`` (model) gives 0.078 dB of ripple from
0 to 50 kHz, 36.53 dB of attenuation from 450 kHz to 1 MHz (worst at 450 kHz) and the
475 kHz image of a 25 kHz tone at -50.07 dB.

.. image:: prototype_response.png

Performance
-----------

PERFORMANCE_TABLE

.. image:: passband_tt.png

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
   * - vcm and vcmi decoupling in the bias network
     - 4.0 pF
   * - Total
     - 51.6 pF

At the kit's 2 fF/um2 the MIM area is 0.026 mm2; the accumulator's 568 units on the
5.8 um pitch that the plan gives take 0.019 mm2 of it. The macro's area will be reported
from its layout once drawn.
