ulua-fourfold datasheet
=======================

ulua-fourfold is a switched-capacitor 4x interpolator for SKY130. It samples a held DAC
output once per 2 us input period, at one common instant, and delivers fully differential
samples at 2 MS/s that follow the twelve-tap prototype below. Gain and offset are set at
production test through two 5-bit code pins. Every figure on this page names the run
that made it and says whether it comes from the model, the schematic or an extracted
layout. The whole-circuit figures simulate the drawn accumulator cells (OTA, CMFB,
capacitor array, transmission gate) from their extracted layouts and every other block
from its schematic; the noise, yield and model-agreement figures come from the model.

Block diagram
-------------

::

   in_p/in_n --+------------------------- taps h0 h1 h2 ---------+
               |                                                 |
               +- ADB1 (z^-3) --+-------- taps h3 .. h8 ---------+-- accumulator -- out_p/out_n
                                |                                |   (48-unit feedback,
                                +- ADB2 (z^-6) -- taps h9 .. h11 +    gain and offset trims)
   clk, rst_n -- sequencer -- every switch phase, dac_load, out_valid
   iref ------- bias -- OTA bias, vcm, vcmi, offset-trim references

Each input branch samples the held input once an input period, at one common instant.
The two active delay blocks (ADB1, ADB2) are flip-around delays whose gain is unity
whatever their capacitor ratio; the accumulator, shared by the four polyphase filters,
sums the taps' charge in each output slot.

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

The figures below come from the extracted accumulator cells and the schematics of the
other blocks, with estimated wire loads where no layout draws the wire, at the four
corners of the specification: tt (1.80 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold
(1.62 V, -40 C) and ff_cold (1.98 V, -40 C). They come from the clean-clone ``.ci/run`` of
commit bcb690b unless the table says otherwise; signoff/pending lists every row that is
not met or not built.

.. list-table::
   :header-rows: 1
   :widths: 34 12 54

   * - Figure
     - Limit
     - Result
   * - Gain against the prototype at 5, 25 and 50 kHz, mid-code trims, tt
     - +/-0.25 dB
     - -0.0704, -0.0772 and -0.0666 dB
   * - Accumulator settling at the end of its transfer
     - 0.1 %
     - 0.0096 (tt), 0.0109 (ss_hot), 0.0145 (ss_cold), 0.0209 % (ff_cold)
   * - Delay-block settling at the end of tick 13, ADB1 and ADB2
     - 0.1 %
     - at most 0.0126 % (ADB1, ff_cold) and 0.0067 % (ADB2, ss_hot)
   * - Loop phase margins, ADB1, ADB2, accumulator, common mode
     - 50 deg
     - 71.7 to 74.7, 89.6 to 91.4, 83.8 to 86.3, 87.8 to 95.5 deg
   * - OTA DC gain with its loads
     - (60 dB in the plan)
     - 63.6 to 65.1 dB
   * - OTA input-referred offset, sigma of 30 mismatch samples
     - 1.3 mV (own row)
     - 0.71 (ss_hot) to 0.76 mV (ss_cold)
   * - Startup after the supply ramp, shortest reset
     - 50 us
     - 6.5 (tt), 7.5 (ss_hot), 9.0 (ss_cold), 6.5 us (ff_cold)
   * - Held output for 0.25 V DC after start-up
     - 0.21 to 0.29 V (own row)
     - 0.24762 to 0.24829 V
   * - vcm pin less vdd/2 at release, shortest reset, empty and charged capacitors
     - +/-10 mV (own row)
     - 3.73 (tt), 2.78 (ss_hot), -1.03 (ss_cold), 5.42 mV (ff_cold)
   * - Trimmed gain against the prototype at 5, 25 and 50 kHz, two mismatch samples a corner
     - +/-0.25 dB
     - -0.1022 to 0.0187, -0.0356 to 0.0090, -0.0277 to 0.0237 dB
   * - Gain error at 25 kHz after trim
     - +/-0.2 dB
     - -0.0356 to 0.0090 dB
   * - First image (475 kHz) of the 25 kHz tone
     - -30 dBc
     - -52.63 to -51.94 dBc
   * - THD at 1 Vpp differential and 25 kHz, harmonics 2 to 5, screening value of the
       sign-off run
     - -60 dBc (stretch -70)
     - -81.83 to -77.65 dBc
   * - THD as above, converged step control, no mismatch (``make thd``)
     - -60 dBc (stretch -70)
     - -78.14 dBc (tt, extracted cells, ``signoff sim benches/thd.toml converged`` of the
       tree that became commit 8fb83ae); -78.9 (ss_hot), -79.2 (ss_cold), -89.0 dBc
       (ff_cold), ``make thd`` of commit 76278ab on the schematic cells
   * - Offset after trim, ss at 1.62 V, -40 and 125 C, ten samples
     - +/-3 mV
     - -1.112 to 0.788 mV (before trim -6.803 to 3.719 mV)
   * - Supply power at 1.8 V and 27 C, 25 kHz tone: total, analog, sequencer
     - 1.8 mW
     - 1.113, 1.080 and 0.032 mW, the sequencer in a run of its own at reltol 1e-4
       on the kit's cell netlists, which leave out the cells' junction and wiring
       capacitance, so the sequencer's share and the total are understated (design notes)
   * - Sequencer bench: failures, outputs unknown after reset
     - 0, 0
     - 0, 0
   * - Output noise from 0 to 1 MHz (model: an estimate from .noise of each OTA in its
       transfer configuration plus kT/C, since ngspice has no periodic noise analysis)
     - 350 uVrms
     - 288.5 (tt), 321.0 (ss_hot), 258.5 (ss_cold), 268.3 uVrms (ff_cold), every source
       counted once
   * - Yield at ss_hot, 500 capacitor and OTA mismatch draws trimmed by the trim
       procedure (model)
     - 95 %
     - 100 % (ss_hot); 99.4 to 99.8 % at the other corners, for the record
   * - Model's 25 kHz gain less the transistors' at mid-code trims
     - +/-0.1 dB
     - 0.023 (tt), 0.026 (ss_hot), 0.022 (ss_cold), 0.034 dB (ff_cold)
   * - Sequencer through the stock OpenROAD flow at 64 MHz, 5 % derate: setup and hold
       slack at the slow and fast Liberty, route violations
     - 0 ns, 0
     - setup 10.296 and 11.675 ns, hold 0.198 and 0.127 ns, no violation

The THD of the sign-off run is a screening value. The 25 kHz tone runs on an edge clock,
and at tt its screening THD lies within 0.7 dB of the converged figure of the same deck
(design notes, "The cost of a simulated microsecond"). The model's figures come
from the same run's model bench at each corner. The 5 kHz gain is fitted
over a tenth of its period, and moving the window by a slot moves it by up to 0.03 dB.

.. image:: passband_tt.png

The points are the same run's tones_tt at mid-code trims (tt) and both trimmed samples of
every corner, each placed at the prototype's gain plus its measured difference (extracted
accumulator cells; ``doc/plots.py``); the curve is the prototype.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Pin
     - Function
   * - in_p, in_n
     - held DAC output, 1 Vpp differential full scale, common mode vdd/2 within 0.1 V,
       settled from tick 3 of slot S0
   * - out_p, out_n
     - differential output, common mode vcm, valid at the falling edge of out_valid and
       reset between slots
   * - out_valid
     - high while the next stage should track, which holds from its falling edge
   * - dac_load
     - rising edge once an input period, when the DAC takes its next code
   * - clk
     - 32 MHz, 16 ticks an output slot of 500 ns
   * - rst_n
     - asynchronous, active low, at least 16 clk periods once vdd, iref and clk are valid
   * - iref
     - 10 uA into the pin
   * - vcm
     - output common-mode reference, vdd/2, from its own follower
   * - gain_trim[4:0]
     - offset binary, code 16 nominal, 0.52 % a step
   * - offset_trim[4:0]
     - bit 4 the sign (set for a negative correction), bits 3 to 0 the magnitude, about
       1 mV a step
   * - vdd, vss
     - 1.62 to 1.98 V

Timing
------

An input period of 2 us holds four output slots, S0 to S3, of 16 clk ticks each. The
output of polyphase phase m leaves in the slot after it, so the latency is one slot.
Every switch control is a registered output of the sequencer, so phases that must not
overlap are a whole tick (31.25 ns) apart at every corner.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Phase
     - Ticks of the slot
     - Use
   * - dac_load
     - 0 of S0
     - the DAC updates on its rising edge
   * - acc_rst
     - 1 to 2
     - the accumulator's feedback capacitor is cleared
   * - acc_xfer
     - 4 to 15
     - the dumping taps' charge moves to the feedback capacitor
   * - out_valid
     - 4 to 14
     - the next stage tracks, and samples on the falling edge, 344 ns into the transfer
   * - delay-block flip
     - 1 to 15 of the flip slot
     - the new capacitor enters the loop; the old one is released at tick 0
   * - tap sample from a delay block
     - 1 to 14, summing side open after 13
     - bottom-plate sampling
   * - input sample
     - 3 to 12 of S0, summing side open after 11
     - the common sampling instant of every input branch

Trim procedure
--------------

At 27 C and 1.8 V, with gain code 16 and offset code 0, the tester applies a DC input of
+v and then -v (0.4 V in the benches) and reads the held differential output each time,
y+ and y-. The gain is (y+ - y-) / 2v and the offset (y+ + y-) / 2; a reading with a gain
outside 0.9 to 1.1 or an offset beyond 15 mV is refused. The gain code is the one that
brings the feedback capacitor, 44 units plus a quarter unit a code, nearest to the
measured gain times its nominal value; the offset, scaled to that feedback capacitor, is
divided by one step, 2 C_u (vtrim_p - vtrim_n) over the feedback capacitor with
vtrim_p - vtrim_n = 24 mV, and rounded into -15 to 15. The tester writes both codes and
reads the pair again, and the part passes when its gain lies within one gain step of unity
and its offset within one offset step of zero. ``ulua.trim`` is the procedure, and its unit
tests (``make test``) hold it to known answers, swapped-sign inputs and missing or garbled
readings. The sign-off benches find the codes from one pair read at 27 C and 1.8 V on each
corner's process and mismatch draw, and hold them at the corner's own supply and
temperature.

.. image:: yield_ss_hot.png

The model's 500 draws at ss_hot (``signoff sim signoff/ulua.toml model`` at ss_hot with
the bench of commit 0fc3c40): each draw trimmed by the trim
procedure, then judged at the corner. The spread is a few millidecibels, because the
units' spread reads 0.10 % and every draw of the corner takes the same gain code; the
transistors' trimmed gain errors above spread wider, over -0.028 to 0.024 dB, because
each corner's process lands its gain at another point between two codes.

The 4 MS/s mode
---------------

With a 64 MHz clock (4 MS/s out, 1 MS/s in) the whole circuit at tt, trimmed at the fast
rate, read (``make fast`` with the bench of commit 0fc3c40, outside CI, extracted
accumulator cells; stretch rows, which gate nothing): shape 0.013 (5 kHz), 0.014 (25 kHz)
and 0.024 dB (50 kHz) against +/-0.25, gain error 0.014 dB against +/-0.2, the 975 kHz
image at -56.2 dBc against -30, THD -77.2 dBc (screening value) against -60, and worst
settling 0.045 % (ADB2; ADB1 0.007 %, accumulator 0.021 %) against 0.1 %. The mode's power
was not measured in that run, because the synthesised sequencer as kit transistors slipped
ticks at 64 MHz at the screening step control. The analog supply's share in a 25 kHz run
with the sequencer simulated from its RTL read 1.049 mW. The bench now takes the
sequencer's current from a run of its own at reltol 1e-4, which kept 16 ticks at 64 MHz at
tt and read 0.065 mW (its logic deck on the tree of commit 4b0fbca, run by hand outside the
bench) on the same cell netlists, which understate it. The bench as a whole has not been
run again.

Sequencer
---------

.. image:: seq_flow.png
   :width: 50 %

The sequencer through the kit's stock OpenROAD flow (seq_flow): 74.8 by 74.8 um, 249
cells, at 64 MHz with a 5 % derate, setup slack 10.296 ns (slow Liberty) and 11.675 ns
(fast), hold slack 0.198 and 0.127 ns, no route violation (``signoff run`` of commit
7c0ea1d).

Start-up and reset
------------------

rst_n must be held low for at least 16 clk periods (0.5 us) once vdd, iref and clk are
valid. In reset every OTA input is tied to vcmi and every output to the core's common-mode
reference, and each CMFB holds its control node on cmref. The first output slot after
release starts S0 of input period 0, and the first three input periods are the response to
a zero history. The startup bench ramps the supply over 5 us, releases rst_n after exactly
that shortest reset, once from empty capacitors and once from summing nodes and tap
capacitors at vdd, and applies a 0.25 V DC input throughout. Its figure is the time after
the ramp at which the supply current and the delay blocks' output common modes, each
averaged over an input period, the accumulator's output common mode, the vcm pin and the
held output have all settled within 1 % of their final values. The run fails if the vcm
pin is more than 50 mV from vdd/2 at release.

The vcm pin is driven by its own follower, so it holds vdd/2 through reset. At release it
read 3.7 (tt), 2.8 (ss_hot), -1.0 (ss_cold) and 5.4 mV (ff_cold) from vdd/2, the worst
of both starts (``signoff sim`` of the startup bench on the tree after commit db34f76,
schematic bias). The core's own reference does not hold vdd/2 in reset, because the OTA
output stages tied to it run open-loop there. At the end of the shortest reset it sat
0.23 V from vdd/2 at tt and near the supply at ss_cold, where the delay blocks started
from charged capacitors stay latched until release. Everything settles after release
within the startup figure.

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
   * - vcm and vcmi decoupling and the vcm pin's input filter in the bias network
     - 4.5 pF
   * - Total
     - 52.7 pF

At the kit's 2 fF/um2 the MIM area is 0.026 mm2.

The accumulator's cells are drawn. Their sizes come from the layouts in ``signoff run
signoff/ulua_acc.toml`` (extracted layout); the delay blocks and the bias are not drawn
yet. The array places its 568 units on a 7.36 by 5.90 um pitch inside one ring of dummy
units, with each tap's units of one side about the centre and the two sides interleaved;
eight central columns hold only the summing nodes' units, so each summing node carries
77 fF of the array's wiring (commit 7c0ea1d).

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
   * - ulua_acc_array, taps, feedback and trims of both sides, dummy ring
     - 256.4 x 174.1
     - 44,650
   * - ulua_ota, two-stage Miller OTA with its 1.5 pF Miller capacitors
     - 120.0 x 84.0
     - 10,080
   * - ulua_cmfb, switched-capacitor common-mode feedback
     - 34.70 x 25.84
     - 897
   * - ulua_tg, transmission gate
     - 1.29 x 8.735
     - 11.3

The macro's area, estimated from the drawn cells and the sizes of what is not drawn yet:

.. list-table::
   :header-rows: 1
   :widths: 58 16 26

   * - Part
     - Area (um2)
     - Source
   * - Accumulator: array, OTA and CMFB
     - 55,627
     - drawn (extracted layout)
   * - The delay blocks' two OTAs and CMFBs, the same cells
     - 21,954
     - drawn
   * - The delay blocks' capacitors (10.0 pF), their added Miller capacitors (2.4 pF) and
       the bias decoupling (4.0 pF): 8,200 um2 of MIM at 2 fF/um2, half as much again for
       plate surround and spacing
     - 12,300
     - estimate
   * - 308 transmission gates (11.3 um2 each, twice that with their wiring) and 80 kit
       inverters
     - 7,300
     - estimate
   * - Bias devices and resistors
     - 3,000
     - estimate
   * - Sequencer, routed by the stock flow (74.8 x 74.8 um)
     - 5,594
     - routed block (seq_flow)
   * - Sum, and a quarter more for the wiring between blocks and the pins
     - 105,800; about 0.13 mm2
     - estimate

.. image:: layout_ulua_ota.png
   :width: 60 %

The OTA's input pair sits in the centre in four rows of ABBA pairs with a dummy finger
at each end, flanked by its Miller capacitors and mirrored second stage.

The accumulator's loop in its transfer phase, on the four extracted cells with the next
stage and every switch load of slot S2, has a phase margin of 87.1 (tt), 88.2 (ss_hot),
98.0 (ss_cold) and 86.2 degrees (ff_cold) against 50 (acc_loop, ``signoff run
signoff/ulua_acc.toml`` of commit 7c0ea1d, extracted layout).

.. image:: layout_ulua_acc_array.png
   :width: 80 %

The array: top-plate straps on metal 4 run north to their buses, bottom plates drop
through their own via2 to metal 2 buses on the south edge.
