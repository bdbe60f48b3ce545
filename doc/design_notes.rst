Design notes
============

Each entry is a failure met while building the circuit, with its cause and the fix that
went in. Figures name the run that made them and come from the schematic unless said
otherwise.

Accumulator reset left a tenth of the last sample behind
--------------------------------------------------------

The first whole-circuit run at tt read a DC input of 0.4 V as 0.453 V, 13 % high. During
``acc_rst`` the output switches pulled the outputs only to within 47 mV (differential) of
vcm, and that residue on the feedback capacitor was added to the next slot. The OTA was
open-loop with its inputs tied to vcmi, and its first-stage outputs, kicked through the
Miller capacitors when the output was pulled, recover with a time constant of about
240 ns, far longer than the 62 ns of the reset. The first-stage outputs ``o1p`` and
``o1n`` are now joined by a transmission gate during ``acc_rst``. The same run then read
0.4078 V for an expected 0.4083 V (acc-only run with 0.4 V on the first delay block, tt).

The next stage's own charge injection read as 1.2 % of gain
-----------------------------------------------------------

With the reset mended the held voltage was still 1.1 % high, and the accumulator output at
the end of tick 14 was right. The error appeared when the next stage's transmission gates
opened: their channel charge depends on the signal level, so it does not cancel between
the two sides. A common bottom plate opened first did not help, because the held voltage
is read, not transferred as charge. The benches therefore take the next stage's sample as
out_valid falls, before its switch lets go (``measure.AT_FALLING_EDGE``), which is the
value that the next stage receives, and the raw accumulator pin is never read. A real
next stage must cancel its own injection.

Four times too slow for the CPU budget
--------------------------------------

The first timed run took 41 CPU seconds per simulated microsecond at tt, against the
3 to 5 assumed in the plan. ngspice's ``rusage`` showed about 2,200 time points and 7,000
iterations per microsecond. Three changes brought it down:

* each phase is driven by a kit ``inv_2`` (complement) and ``inv_1`` (true) instead of a
  ``buf_4`` and an ``inv_4``, which halved the load time per iteration;
* ``reltol`` went from 1e-4 to 1e-3, which gave the same held samples to 10 uV in a
  0.4 V acc-only run and 25 % fewer time points;
* decks that needed two circuits in one run became command benches with one circuit a
  run, because two d_cosim instances of the same Icarus model cannot share a process.

KLU and Gear integration were tried and made the runs slower. A digital clock source
for the co-simulated sequencer would save another 15 to 20 % of the time points; the
benches keep an analog clock with 1 ns edges through 50 ohm instead.

A delay block remembered half a percent of its previous sample
--------------------------------------------------------------

With a DC input the first delay block gave 0.9936 of its input in steady state, and a
full-scale step came out 0.5 % too large, so its output was x[p] less about 0.6 % of the
sample it held before. ADB2, with a quarter of the capacitance, lost 1.8 %. Both
transmission gates of a flip released the old capacitor on the same edge, and the
output-side gate, whose NMOS turns off first because its channel sits at the signal
level, let go of a charge that follows the old sample while the summing-side gate was
still closed, so that charge landed on the summing node. The sequencer now has separate
summing-side phases (``adb1_sum_a`` and the like) that release one tick before the
output side. After the change the same settle run at tt held 0.4990 to 0.4997 for a
0.5 V input, within the bench's own 0.1 % (schematic, settle, tt).

The bench's DAC did not settle within its own tick
--------------------------------------------------

The first settle run at tt showed 0.18 % on the delay blocks after a step, and the error
vanished with the slow clock. The bench's DAC tracked through 1 k into 5 pF during the
single tick of ``dac_load``, which is 6 time constants, or 0.2 %. The DAC's track switch
is now 100 ohm. The bench's DAC is a source model, not part of the macro.

The accumulator reset was too short at ss, -40 C
------------------------------------------------

At ss_cold the accumulator carried 0.7 % of the previous slot's output into the next
one (settle_acc 0.85 %, schematic, settle, ss_cold). Widening the reset switches (m = 8 to
vcm, m = 4 to vcmi, m = 4 across the first-stage outputs) brought the carry to about
0.08 % and settle_acc to 0.091 % at ss_cold. The same run showed a release transient of
up to 2 mV in the first five slots after release at ss_cold, which the startup row
judges; the settle bench compares slots from the third period after release on.

The first whole-circuit runs started from a wrong operating point
-----------------------------------------------------------------

With the supply at its full value from time zero, ngspice found the operating point with
every co-simulated switch phase unknown (0.9 V), and vcm and the output common modes then
took about 6 us to settle, which the first samples of every bench saw. Every whole-circuit
bench now ramps the supply over 1 us and releases the macro at 2.5 us, as a power-up
would, and the startup bench shows the common modes within 1 % 5 to 25 us after its 5 us
ramp (schematic, startup).

Offset before trim is larger than the budget
--------------------------------------------

The budget gives 3 mV sigma at the output before trim. The first of the two mismatch
samples of the trimmed bench needed offset code -14, about 14 mV, at tt, ss_hot and
ss_cold alike, which is near the 15 mV end of the trim range. The OTA's input pair
(W 56, L 0.75) and first-stage loads (W 4, L 1) are the first places to look; their
mismatch passes to the output through 1/beta, about 2.3, of the accumulator.

A 77 us tone run outlived the sign-off tool's time-out
------------------------------------------------------

The first tones_tt deck ran its three tones one after the other in a single 77.7 us
transient. Under the eight runs that ``signoff run`` keeps going at once it took more
than the 30 minutes that the tool allows a run, and was stopped. Each tone now has its
own run (31.7, 21.7 and 31.7 us), in tones_tt and in trimmed alike, so that no ngspice run
takes more than about 12 CPU minutes, and the command benches carry their own
``minutes``.

One uncrossed tap moves the 25 kHz gain by only 0.24 dB
-------------------------------------------------------

Left uncrossed, any one of the 3-unit negative taps moves the prototype's 25 kHz gain by
0.244 to 0.252 dB, inside the 0.25 dB of match_25k once the circuit's own match is added.
The planted fault therefore leaves both negative taps of the input block (h0 and h1)
uncrossed, which moves the gain by 0.49 dB.

The prototype's image figure
----------------------------

``ulua.prototype`` gives the 475 kHz image of a 25 kHz tone at -50.07 dB, not the
-50.9 dB quoted in the plan. The ripple (0.078 dB) and attenuation (36.53 dB at the
450 kHz edge) agree.
