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

The first timed run of the whole circuit at tt took 459 CPU seconds for 11 us (about
41 s/us) against the 3 to 5 that the plan assumed. ngspice's ``rusage`` showed about
2,200 time points and 7,000 iterations per microsecond once the switches ran, and a
load time of about 2.6 ms per iteration. These changes went in:

* each phase is driven by a kit ``inv_2`` (complement) and ``inv_1`` (true) instead of a
  ``buf_4`` and an ``inv_4``, which halved the load time per iteration;
* ``reltol`` went from 1e-4 to 1e-3, which gave the same held samples to 10 uV in a
  0.4 V acc-only run and 25 % fewer time points;
* benches that needed two circuits in one run became command benches with one circuit a
  run, because two d_cosim instances of the same Icarus model cannot share a process, and
  a bench's independent runs go side by side.

With five runs on the machine at once the circuit then took about 13 CPU s/us at tt. The
timed runs of ``make speed`` (2.5 us in reset and 10 us running, ``benches/speed.sp``)
reported 383.5 s of analysis at tt and 346.5 s at ss_cold while the sign-off run kept
eight simulations going beside them, so the loaded figure is nearer 30 s/us. KLU and Gear
integration were tried and made the runs slower; ``bypass=1`` saved about 12 %, and a
digital clock for the co-simulated sequencer would save 15 to 20 % of the time points.
Neither is used yet. The whole sign-off run does not fit the 30 minutes that the plan
aims at: the run of commit 8521e65 had finished settle, startup, ota_ac and tones_tt and
was halfway through trimmed after 50 minutes on 8 cores, which puts a whole run with its
faults at 90 to 100 minutes. The trimmed and offset benches, with eight and twenty
mismatch runs, hold most of it. This is the first thing to mend, because a machine with
2 cores would not finish within CI's 120 minutes.

The sign-off run outgrew CI's two hours
---------------------------------------

The CI run of commit 023d5ab spent 7,026 s in the specification check alone and was
stopped at CI's 7,200 s before the faults ran. Timed again on an idle machine,
``benches/speed.sp`` at tt (2.5 us in reset and 10 us running) took 352.7 s of analysis,
about 28 CPU s/us, with 15,972 accepted time points and 51,395 iterations. The earlier
figure of 13 s/us was not reproduced. A tick held about 30 time points: 13 around the
rising clock edge and the switching that follows, and 9 around the falling edge, where
nothing on chip moves but the clock source's breakpoints restart the step from 0.1 ns.

Each change below was timed on a copy of the same deck at tt, with up to four
simulations on the machine, and judged by the held samples against the first run:

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 26

   * - Setting
     - Analysis (s)
     - Time points
     - Held samples against the first run
   * - as committed: trtol forced to 1 by the co-simulated sequencer, steps of at most 2 ns
     - 352.7
     - 15,972
     -
   * - ``set xtrtol=7`` (ngspice's default trtol)
     - 320.0
     - 14,178
     - at most 126 uV low in 350 mV, a gain change of about -0.04 %
   * - and steps of at most 8 ns
     - 272.2
     - 11,312
     - the same
   * - and ``bypass=1``
     - 245.5
     - 11,313
     - scattered by up to 186 uV, which THD would read, so not used
   * - xtrtol, 8 ns, and 3 ns clock edges instead of 1 ns
     - 196.1
     - 9,782
     - the same, shifted by the 1 ns later clock threshold, but see below

The benches now use ngspice's default trtol and steps of up to 8 ns. The settle bench
alone keeps trtol at 1 and 2 ns steps, because its accumulator figure at ss_cold
(0.091 %) sits near its 0.1 % limit. tones_tt at tt moved from -0.0145, -0.0193 and
-0.0230 dB to -0.0199, -0.0199 and -0.0242 dB (``signoff sim``) and ran at about 21 CPU
s/us. The 3 ns clock edge was dropped: the trimmed bench at tt read -73.7 dBc of THD
with it (third harmonic -75.4 dBc), and the same 25 kHz deck of mismatch sample 1 read
-89.8 dBc with 1 ns edges. With a slow edge the step across the clock's threshold is
long, so the instant at which the co-simulated sequencer sees the edge wanders from
tick to tick, and the input is sampled with that timing error.

The simulated time came down as well. The circuit leaves reset 16 clock periods after
the supply ramp (1.5 us, was 2.5 us), which the startup bench shows to be enough at every
corner. Each tone window opens 6 us after its tone starts instead of 8, because the
residue of the first periods is gone 5.5 us after the start at tt. The slow clock of the
settle bench is 4 times slower instead of 8. The trim pair at 27 C and 1.8 V is the same
deck for both temperatures of an offset sample and for ss_hot and ss_cold of a trimmed
sample, so the first run of such a deck serves the others (``shared=True`` in
``benches/wholechip.py``, keyed on the deck less its comments and on the sequencer's
compiled model). The offset bench thus runs ten pairs instead of twenty, and the trimmed
bench six instead of eight.

The whole run of commit 6dc94a2 (``.ci/run`` on a clean clone, 8 cores) took 84 minutes:
4,558 s for the specification check and 486 s for the two faults. signoff keeps eight
commands going at once, and each command runs its own simulations side by side. From
the first to the last run of each bench, by the files in build/signoff:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes
   * - settle
     - 4 corners, 2 circuits each
     - 17
   * - startup
     - 4 corners, 2 circuits each
     - 25
   * - tones_tt
     - 3 tones
     - 18
   * - trimmed
     - 8 samples, a pair and 3 tones each
     - 41
   * - offset
     - 20 samples, 10 pairs and 20 zero-input runs
     - 17
   * - power
     - 2 circuits, the one with the sequencer as transistors ends last
     - 13
   * - ota_ac, ota_offset, seq_bench
     - AC, 120 operating points, Icarus
     - under 1

The 30 minutes of the plan would need the circuit near the plan's 3 to 5 CPU s/us,
where it costs about 21.

Offset before trim three times the budget
-----------------------------------------

In the CI run of commit 023d5ab mismatch sample 5 of the offset bench read -22.1 mV before
trim (ss, 27 C, 1.8 V), outside the +/-15 mV that the trim procedure accepts, so the part
was rejected. The plan allows 3 mV sigma at the output, and the accumulator passes 2.3
times its OTA's input offset. ``benches/ota_offset.sp`` (the OTA in differential unity
feedback, 50 mismatch samples) read 3.5 to 3.6 mV of input-referred sigma at tt, ss_hot
and ss_cold. Shifting each gate by 1 mV and weighting by the kit's Vt sigma of each
device split it into 2.9 mV from the 4 um2 NMOS loads and 2.4 mV from the low-Vt PMOS
pair. The loads became W=16 L=4 at the same W/L, and the pair W=512 L=1, whose higher
gm/Id also shrinks the loads' share. The second stage was widened to keep its current,
the common-mode sense resistors shortened from 0.8 to 0.15 MOhm with 100 fF across each,
because the loads' larger gates had left the common-mode loops 51 to 57 degrees. The same
bench then read 0.87 to 0.91 mV, ota_ac kept every margin at 72 degrees or more with the
DC gain unchanged or higher, and settle at ss_cold read 0.086 % for the accumulator. The
pair's 1.1 pF of gate halves ADB2's crossover, whose settling at ss_hot grew from 0.004
to 0.011 %. The row ``ota_offset`` of the project's configuration holds the sigma below
1.3 mV.

The offset bench read its settings during start-up
--------------------------------------------------

The first whole run of the offset bench (commit 03e423d) read an offset step of -2.7 to
+1.3 mV a code where 0.93 mV was expected, and trimmed offsets of up to -15 mV at -40 C.
Its three trim settings were read 0.5 to 6 us after release, but at zero input the
delay blocks' own offsets reach the output only once the taps read them, in the second
and third input periods, and the held output swung from -30 mV back to its offset over
that time. The first setting is now read from 7.5 us, and each over four samples, one of each
polyphase output, from the second slot after the pins change. The same tree then read a
step of 0.82 to 1.01 mV and offsets after trim of -2.20 to 1.87 mV (``signoff sim`` of
offset at ss_hot, twenty runs).

Startup judged against vdd/2 failed at ss, -40 C
------------------------------------------------

The first startup bench held each common mode to 1 % of vdd/2. At ss_cold the bias
network's vcm sits 9 mV above vdd/2, so the accumulator's common mode settled to
0.8193 V against 0.81 V and the run failed although nothing was wrong. The row asks for
settling within 1 %, so each quantity is now held to 1 % of its own final value, and a
common mode that ends more than 50 mV from vdd/2 fails the run as a latched block. The
same waveforms then give 8.0 us at ss_cold.

Harmonics fitted over half a period
-----------------------------------

To save time the trimmed bench first fitted its 25 kHz tone over half a period (20 us).
That serves the gain, but with harmonics 2 to 5 and the image in the same fit the
fundamental and the second harmonic are no longer orthogonal, and every sample read
+9 dB of gain and -5 dBc of THD while the held waveform was a clean 0.5 V sine. Harmonics
and the image are now fitted over one whole period (11.5 to 51.5 us); the gains of the
other tones keep their shorter windows.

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

Benches shared their trim pair
------------------------------

The trimmed and offset benches kept a store of runs keyed on the deck, so the trim pair at
27 C and 1.8 V of a mismatch sample was simulated once and copied to ss_hot and ss_cold of
a trimmed sample and to both temperatures of an offset sample. Benches share no results,
so the store was removed. Every corner, sample and temperature now simulates its own pair,
eight in trimmed and twenty in offset instead of six and ten.

A clock that only the sequencer sees
------------------------------------

A tick of the pulse clock costs about 30 time points, and a third of them sit at the
falling edge, where nothing on chip moves, because every corner of the pulse is a
breakpoint that restarts the time step. A digital clock (``d_osc``) that only the
co-simulated sequencer sees removes them. Timed copies of ``benches/speed.sp`` at tt
(11.5 us, 25 kHz tone, every run with up to twelve simulations on the machine) read:

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 36

   * - Setting
     - CPU (s)
     - Time points
     - Held samples against reltol 1e-4, trtol 1, 1 ns steps
   * - pulse clock, screening setting (as used)
     - 350
     - 10,989
     - at most 87 uV, 42 uV rms
   * - pulse clock with a 2 ns high time
     - 318
     - 9,867
     - at most 87 uV, 41 uV rms; not used, because the clock would no longer be what a
       user supplies
   * - ``chgtol=1e-13``
     - 326
     - 9,869
     - at most 126 uV; not used
   * - ``abstol=1e-10``
     - 352
     - 10,985
     - at most 148 uV; not used
   * - digital clock, against the pulse clock of the same deck
     - 182
     - 4,401
     - at most 58 uV, 26 uV rms from the pulse clock's samples

On the decks of the benches the digital clock then failed three runs of six at tt with
``Error: time reversal`` from the Icarus shim (the offset bench's pair, both start-up runs
and the 25 kHz tone of tones_tt). A time step that ends on a clock edge and is then
rejected takes the analog time back after Icarus has already advanced, which it cannot
undo, so an edge can be lost. ``itl4=40`` did not help (two and three reversals). A
sawtooth source that puts a breakpoint 0.4 ns before every rising edge keeps the step that
ends on the edge short, and no paced run has shown a reversal since. A run that still
reports one is run once more on the pulse clock, and the bench prints ``pulse_reruns``.
The pacing costs about half of the saving: on the decks of tt sample 1 the paced clock
took 359 s for the trim pair against 467 s on the pulse clock, 418 s against 579 s for a
start-up run, and 730 s against 979 s for the 25 kHz tone of tones_tt, a saving of 23 to
28 %.

Against the pulse clock on the same decks (tt, mismatch sample 1, by hand with signoff's
.spiceinit) the paced clock read the trim pair's gain 0.9972 against 0.9965 (0.07 %, a
seventh of a gain step) and its offset -1.751 against -1.714 mV (a twenty-fifth of an
offset step), the start-up figure 5.564 against 5.565 us with the 0.25 V input held at
0.24744 against 0.24732 V, and the 25 kHz gain of tones_tt -0.0197 against -0.0253 dB.
Looser step control for the DC runs was tried on the paced trim pair as well: ``xtrtol=20``
with 16 ns steps (310 s) and ``reltol=3e-3`` (299 s) both read the gain 0.2 % low, 40 % of
a gain step, so neither is used.

The digital clock serves the trim pairs, the offset bench's zero-input run, start-up and
the 5 and 50 kHz gains. THD, settling and power keep the pulse clock.

Reset release raced a clock edge
--------------------------------

The first digital-clock runs moved every slot by one clock period against the pulse
clock. rst_n rose through its threshold at 1.5005 us, the same instant as the clock edge
of period 48, so which edge first left reset depended on the order in which two
simultaneous events were taken. rst_n now rises half a clock period after the release
time, so that the first edge out of reset is the same with either clock.

The 5 and 50 kHz tones in one run
---------------------------------

The 5 and 50 kHz gains share one run of 28.7 us at 0.25 V each, so the sum keeps the full
peak. A fit of DC and the two tones alone read the 5 kHz gain at +0.24 dB where a single
tone had read -0.03 dB, because over a tenth of its period the 5 kHz tone is hard to
separate from DC, and the 50 kHz tone's images (-36.5 dB at 450 kHz) and the unequal
offsets of the four polyphase outputs leak into it. The held output carries each tone at
f, 500 kHz - f, 500 kHz + f and 1 MHz - f, and the polyphase offsets at DC, 500 kHz and
1 MHz, so ``measure.fit_tones`` fits all of them. On the same record (pulse clock, tt
sample 1) the 5 kHz gain then reads -0.011 dB and 50 kHz -0.028 dB, with a residue of
26 uV rms. Moving the window's first sample by 0.5 to 1.5 us moves the 5 kHz gain by up
to 0.03 dB, a tenth of its tolerance, which is the fit's sensitivity to the numerical
error of the held samples.

Accumulator reset residue at ss, -40 C
--------------------------------------

settle_acc read 0.079 % at ss_cold against 0.0099 % at ss_hot, a margin of 21 %. A scratch
testbench of the accumulator alone (its OTA, CMFB, bias, all taps with their switches,
the switch drivers and the next stage, clocked by ideal 1 ns waveforms, outside the
project) put the cause in the reset phase, not the transfer. At ss, 1.62 V and -40 C the
output reset gates to vcm sit near threshold at mid-rail, about 7 kohm for one gate
against 1.1 kohm at tt, and 0.38 mV of a 0.5 V output was left on the feedback capacitor
after the two-tick reset, against 0.001 mV at tt. A reset twice as long removed it (0.0002
%). Doubling the tap dump switches, an ideal nulling resistor, a static CMFB or an ideal
bias each moved the error by a quarter at most. A gate of eight units across the two
outputs on acc_rst, next to the one across the first-stage outputs, was added (``xrd`` in
the accumulator). It gives 0.0073 % in the same testbench and leaves its slow runs within
1 uV at ss_cold, tt and ff_cold, because it opens with the summing-node reset while both
outputs sit at the same voltage. ``signoff sim`` of settle at ss_cold then read settle_acc
0.018 %, settle_adb1 0.026 % and settle_adb2 0.0096 % (schematic, the tree before the
shorter settle runs).

Settling read during the release transient
------------------------------------------

A settle bench with its input steps two periods earlier and four slots fewer was tried to
save a quarter of its CPU. ``signoff sim`` at tt read settle_adb1 0.047 % and settle_adb2
0.031 % where the run of commit 6dc94a2 had read 0.017 and 0.012 %, so it was dropped. The
clean-clone run of commit fa3f2b1, with the original steps, read the same 0.050 and
0.031 % at tt and 0.058 % for ADB1 at ff_cold, and the errors sat in slots 7 and 11,
where neither delay block steps, and were gone from slot 15 on. The slow run's bias and
common-mode loops settle in fewer of its own slots, so the first slots compare two
different start-ups. Which of the changes since commit 6dc94a2 made them larger was not
run separately. The bench now reads from slot 12 and runs two slots longer, so that the first delay block
steps down in slot 15 and up in slot 27 and the second steps down in slot 21. The same
waveforms read from slot 12 give settle_acc 0.0061 to 0.0323 %, settle_adb1 0.0009 to
0.0136 % and settle_adb2 0.0028 to 0.0108 % over the four corners, and ``signoff sim`` of
the committed bench at tt read 0.0061, 0.0022 and 0.0080 %. settle_acc at ff_cold
(0.0323 %) is not explained by the reset: the accumulator's own testbench reads 0.007 %
there, so it comes from a part of the circuit that the testbench leaves out.

THD near the numerical floor
----------------------------

The trimmed bench's 25 kHz run sits near the simulation's own floor, because its held
samples carry numerical error near 1e-4 that depends on the step control. The same deck
(trimmed, tt, mismatch sample 1, trims 15 and +2, the tree of commit 5546e13) was run with
signoff's .spiceinit at tightening settings:

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Step control
     - THD (dBc)
     - Third harmonic (dBc)
     - Gain (dB)
     - CPU (s)
   * - screening: reltol 1e-3, xtrtol 7, steps up to 8 ns (sign-off run)
     - -82.36
     - -82.7
     - 0.0146
     - 929 (idle machine)
   * - reltol 1e-4, trtol 1, steps up to 1 ns (``make thd``)
     - -77.74
     - -77.8
     - 0.0118
     - 3,532 (loaded machine)
   * - reltol 1e-5, trtol 1, steps up to 0.5 ns
     - -78.23
     - -78.3
     - 0.0118
     - 5,819 (loaded machine)

The last tightening moved THD by 0.49 dB and the gain not at all, so the second setting
is taken as converged, and the converged THD of this deck is -78 dBc, set by the third
harmonic. The screening setting reads THD 4.6 dB better, more than the 2 dB that a
screening figure may be off, so the sign-off run's THD is a screening value. ``make thd``
(benches/thd.toml) runs the trimmed 25 kHz tone at the converged setting at every corner,
without mismatch, and its figures stand beside the screening values in the README and the
datasheet. The gain moved by 0.003 dB, far inside its tolerance, and the image by 0.2 dB.

The 25 kHz run of 48.7 us took 929 to 1,169 CPU seconds, over the 15 minutes that one
ngspice run may take. Half a period of 25 kHz is ten input periods, after which the
circuit's own pattern (the delay blocks alternate their capacitors every period) repeats,
so the second half of the period is the first half of a run on the negated tone. The
bench now builds the period from two runs of 28.7 us side by side. In one 48.7 us run the
second half matched the negated first half, less the offsets of the polyphase outputs and
of the alternate capacitors, to within about 30 uV. ``signoff sim`` of trimmed at tt
(commit 76278ab's benches) read THD -82.54 and -83.70 dBc, gain error 0.0146 and -0.0313 dB
and image -50.23 and -50.30 dBc for the two samples, against -82.54 and -83.47 dBc, the
same gains and the same images from single runs in the clean-clone run of commit fa3f2b1.
Each half took 840 to 890 CPU seconds with about twenty simulations on the machine.

``make thd`` of commit 76278ab (trimmed, no mismatch, converged setting, both halves)
read THD -78.24 dBc at tt, -78.91 at ss_hot, -79.18 at ss_cold and -88.96 at ff_cold, with
gain errors of 0.0071 to 0.0160 dB and images of -50.17 to -50.04 dBc. Each half took
1,910 to 2,020 CPU seconds with up to twenty simulations on the machine.

The sign-off run's CPU time
---------------------------

The whole ``.ci/run`` of commit 6dc94a2 cost about 610 CPU minutes and 84 minutes on 8
cores. The plan's budget is 220 CPU minutes, about 30 minutes on 8 cores, and never more
than 45. Three sets of changes were tried and recorded.

* The settings of commit 6dc94a2 (ngspice's default trtol and 8 ns steps, the trim pair
  shared between runs, one circuit a run), recorded above.
* Cheaper step control (a 2 ns clock high time, ``chgtol``, ``abstol``, looser control of
  the DC runs) and a settle bench with earlier input steps. Each was judged against the
  tighter runs and dropped, as recorded above and below.
* The store removed (twelve more trim pairs), the paced digital clock for the DC runs,
  start-up and the 5 and 50 kHz gains, one run for the 5 and 50 kHz tones, the offset
  bench's third trim setting dropped (its zero-input run is 12.2 us instead of 14.2),
  start-up runs of 20 us instead of 24, and the 25 kHz period from two half runs.

The clean-clone ``.ci/run`` of commit fa3f2b1, with all of this but the two half runs,
took 607 CPU minutes (user and system, ``times`` at the end of ``.ci/run``) and 126
minutes on 8 cores, while other simulations (the THD study, a demo run, two checks and,
for its last half hour, the crossings and the converged THD at lower priority) shared
the machine. Its benches' own CPU (the ``cpu_s`` figures of each run) was:

.. list-table::
   :header-rows: 1
   :widths: 22 38 14 26

   * - Bench
     - Runs
     - CPU (min)
     - Longest ngspice run (s)
   * - trimmed
     - 8 samples: a pair, a 48.7 us tone and the pair of tones
     - 241
     - 1,169 (a 48.7 us tone)
   * - offset
     - 20 samples and temperatures: a pair and a zero-input run
     - 173
     - 344
   * - settle
     - 4 corners: a fast and a slow run
     - 82
     - 643
   * - startup
     - 4 corners: two runs
     - 45
     - 370
   * - power
     - the macro with the sequencer as transistors, and without
     - 24
     - 1,296 (the sequencer as transistors)
   * - tones_tt
     - the 25 kHz tone and the pair of tones
     - 19
     - 579
   * - the planted faults
     - tones_tt once more, and the sequencer's bench
     - about 20
     -
   * - ota_ac, ota_offset, seq_bench, the build and the unit tests
     -
     - about 3
     -

The budget is missed by a factor of about 2.8. The locked rows need about 1,840 us of
the whole circuit: trimmed 734 (eight samples of a pair, a 48.7 us tone and the 28.7 us
pair of tones), offset 528 (twenty pairs and zero-input runs), settle 292 (four corners, a
fast and a four times slower run), start-up 160, tones_tt 57 with as much again for its
planted fault, and power 11. With eight simulations on the machine a microsecond costs
about 30 CPU seconds on the pulse clock and 22 on the paced digital clock, so these come
to about 600 CPU minutes, and the 220 of the plan would need the circuit at about
7 CPU s/us. The circuit has 723 MOSFETs, each with its body network (rbodymod = 1), 4,070
equations, and 30 time points a clock tick. The remaining levers change what is
measured: fewer mismatch samples or corners, a digital clock for THD and settling, or
looser step control, and none is taken. The best figure stands in signoff/pending.

Two single runs also exceeded the 15 CPU minutes that one ngspice run may take under that
load: the 48.7 us tone (1,169 s), now split in two (840 to 890 s each at tt with about
twenty simulations on the machine), and the power bench's run with the sequencer as
transistors (1,296 s for 5.55 us), which is not split.

The clean-clone ``.ci/run`` of commit c8d658f, with the whole-circuit runs on KLU, the
25 kHz period in two half runs and the configuration of the drawn cells, took 452 CPU
minutes (449.5 user and 2.8 system) and 75 minutes on 8 cores, with nothing else on the
machine. Every figure that both runs print is the same to the digits shown, but for the
THD, which the two half runs read within 0.4 dB of the single run. Its benches' CPU:

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 50

   * - Bench
     - CPU (min)
     - Before (min)
     - Longest ngspice run (s)
   * - trimmed
     - 210
     - 241
     - 520 (a 25 kHz half run, with up to 24 simulations on the 8 cores)
   * - offset
     - 102
     - 173
     - 196
   * - settle
     - 65
     - 82
     - 509
   * - startup
     - 35
     - 45
     - 286
   * - tones_tt
     - 14
     - 19
     - 421
   * - power
     - 10
     - 24
     - 481 (the sequencer as transistors)
   * - the planted faults, the build, the unit tests and the drawn cells' configuration
     - about 16
     - about 23
     -

The plan's 220 CPU minutes remain out of reach by a factor of about 2, and so do its
60 minutes on 8 cores. The whole circuit on the drawn cells' extraction will cost more
(above), so the next saving must come from the extraction's merged fingers and a solver
that holds on extracted netlists.

The clean-clone ``.ci/run`` of commit 7c0ea1d, the first with every whole-circuit bench on
the project's extraction (KLU, which held on it), took 638 CPU minutes (634.6 user and
4.0 system) and 123 minutes on 8 cores, exit 0, with both configurations whole. It did not
have the machine alone: the first runs of the error model's bench and of the 4 MS/s
bench, two to six more simulations, shared it throughout, so up to 27 simulations ran on
the 8 cores. Its benches' CPU:

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 38

   * - Bench
     - CPU (min)
     - c8d658f (min)
     - note
   * - trimmed
     - 302
     - 210
     - the most crowded part of the run
   * - offset
     - 155
     - 102
     - the most crowded part of the run
   * - settle
     - 80
     - 65
     -
   * - startup
     - 46
     - 35
     -
   * - tones_tt
     - 18
     - 14
     -
   * - power
     - 13
     - 10
     -
   * - seq_flow, the planted faults, the build, the unit tests and the drawn cells'
       configuration
     - about 24
     - about 16
     - seq_flow about 4
   * - total (``times``)
     - 638
     - 452
     -

settle, startup, tones_tt and power grew by 23 to 31 %, as the speed deck's 29 % for
the extraction's wire capacitance predicts; trimmed and offset grew by 44 and 52 %, most
of the difference being the crowding, since their runs fell in the busiest hour. Alone on
the machine the run should take near 580 CPU minutes, and with the error model's bench
(about 9 CPU minutes a corner, and as much again for its planted fault) near 650. That is
three times the plan's 220, and about 100 minutes on 8 cores against CI's 120; on 2 cores
it would take about five hours.

The commits after 7c0ea1d (the error model's bench and its planted fault, the 4 MS/s
bench's own configuration, the bench order) were not run whole here before this was
written. They were checked by ``make all``, ``make test`` (248 passed), ``signoff lock``
and ``signoff validate`` on a clean clone, ``signoff sim`` of the model bench at the four
corners, the faults check of the planted fault alone, and the seq_flow script; the settle
run at ss_cold quoted under "The project's extraction" ran on the working tree that became
commit 7c0ea1d.

The run was not measured alone. On 8 cores it is expected near 100 minutes, close to CI's
120, and on a machine with 2 cores it would take about five hours. No whole ``.ci/run`` of
the last commit that changed a bench (cecaa7a) was made: its start-up reading was applied to the waveforms of
commit fa3f2b1, its settle bench was run at tt and at the four crossings, and its split
THD runs at tt and in ``make thd``, but the benches were not run together.

The cost of a simulated microsecond
-----------------------------------

The speed deck (``benches/speed.sp``, 10 us after release, extracted cells, KLU, signoff's
.spiceinit) was profiled at tt before any cut was taken. Its rst_n had risen on a clock
edge, so it now rises half a clock period later, as in the benches. Each variant ran as a
copy of the deck that ``signoff sim benches/speed.toml speed --corner tt`` writes, up to
five side by side on the 8 cores, with the helpers' simulations on the same machine, so
CPU seconds move with the load by up to a third and the Newton iterations are the figure
to compare. The held samples are set against the same deck at the converged setting on
the pulse clock (reltol 1e-4, trtol 1, 1 ns steps).

With the pulse clock a tick held 29.4 time points: 6.7 in the 1.6 ns after the rising
edge, 8.2 around the falling edge, where nothing on chip moves, and 14.5 elsewhere. Ticks
in which a phase switches held 32 to 36 points and idle ticks 24. 4 % of the points were
rejected, a point took 3.1 Newton iterations, and of the 202 s of analysis 144 s went to
loading the matrix (ngspice counts the devices' evaluation in it), 19 s to factoring,
4 s to solving and 14 s to truncation checks. A sampled profile of 3.5 us of the same
deck put 84 % of the CPU in ngspice itself and 0.2 % in the co-simulated sequencer
(Icarus and the bridges).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Bench clock and step control
     - CPU (s)
     - time points
     - iterations
     - held samples, worst (mV)
     - gain-like (%)
   * - pulse, trtol 7, 8 ns (as before)
     - 202
     - 10,941
     - 33,869
     - 0.064
     - -0.022
   * - paced digital clock (d_osc), trtol 7, as the DC runs had it
     - 155
     - 8,183
     - 24,743
     -
     -
   * - sine into the same logic input, trtol 7
     - 121
     - 4,420
     - 19,145
     - 0.32
     - +0.18
   * - edge clock, trtol 7
     - 144
     - 4,933
     - 22,346
     - 0.20
     - -0.090
   * - edge clock, trtol 7, 4 ns
     - 180
     - 6,007
     - 24,678
     - 0.22
     - -0.075
   * - edge clock, trtol 5
     - 188
     - 5,295
     - 23,636
     - 0.15
     - +0.035
   * - **edge clock, trtol 4 (taken)**
     - 205
     - 5,738
     - 25,264
     - 0.043
     - -0.022
   * - edge clock, trtol 3
     - 191
     - 5,975
     - 25,846
     - 0.038
     - -0.013
   * - edge clock, trtol 1
     - 240
     - 8,008
     - 32,874
     - 0.033
     - -0.016
   * - edge clock, converged setting
     - 469
     - 23,465
     - 74,116
     - 0.017
     - 0.000
   * - pulse clock, converged setting (reference)
     - 516
     - 27,028
     - 79,810
     -
     -

The gain-like figure is the mean of the held sample's error over its value, on samples
above 50 mV. The edge clock (``clock_source`` in benches/wholechip.py) is a step through
50 ohm that rises exactly at a breakpoint, set once a period by a sawtooth, and falls in
mid-period with no breakpoint, because the sequencer samples on rising edges only. At the
converged setting it reads the pulse clock's samples within 0.017 mV, so its shape and its
edge instant are right. At the screening setting the pulse clock's breakpoints had been
holding the accuracy: at trtol 7 the edge clock reads the held samples 0.09 % low, and only
at trtol 4 is it as close to the converged samples as the pulse clock at 7. The sine clock
places its edges only to within a time step (up to 7 ns late here) and reads the samples
0.18 % high. At trtol 4 the edge clock takes 14.2 points a tick, 7.0 on an idle tick and
18 to 23 on a tick that switches, and 75 % of the pulse clock's iterations, about as many
as the paced digital clock.

Each use was then shown on its own figures:

- The 25 kHz tone. ``signoff sim benches/thd.toml converged --corner tt`` on the edge
  clock (extracted cells, no mismatch) read THD -78.14 dBc, gain error 0.0067 dB and
  image -52.49 dBc. The trimmed bench at tt on the edge clock read THD -78.38 and -78.10
  dBc for its two samples at the screening setting, so the screening THD now lies within
  0.3 dB of the converged one, where the pulse clock's screening THD had read 4.6 dB
  better than the converged THD of its own deck ("THD near the numerical floor"). The
  converged run on the pulse clock and the extracted cells was stopped before it ended and
  was not repeated; on the schematic cells it read -78.2 dBc (commit 76278ab).
- The 5 and 50 kHz gains. The same deck of trimmed sample 1 at tt, with its trims, read
  5 kHz 0.0196 and 50 kHz 0.0150 dB at the converged setting, 0.0201 and 0.0246 dB on the
  digital clock and -0.0378 and 0.0141 dB on the edge clock at trtol 4. The edge clock
  moves the 5 kHz gain, fitted over a tenth of its period, by 0.057 dB, so this run stays
  on the digital clock, which is within 0.001 dB at 5 kHz and 0.010 dB at 50 kHz.
- The DC readings. ``make clocks`` compares the trim pair (at the corner's own supply and
  temperature) and the zero-input offset at mid-code on two clocks, at tt and at ss,
  1.62 V, -40 and 125 C, with two mismatch samples. Against the pulse clock the edge clock
  read the pair's gain 0.003 to 0.031 % away, and at tt sample 2 the pair's offset 0.15 mV
  and the zero-input offset 0.13 mV away; the paced digital clock, which had served these
  readings, read the gain 0.013 to 0.037 % away at ss and, at ss_cold sample 2, the
  pair's offset 0.148 mV and the zero-input offset 0.142 mV away (its tt runs stopped on a
  netlist rebuilt under them and were not repeated). Both pass a tenth of the 1 mV offset
  step, so the trim pairs and the offset bench's zero-input run now use the pulse clock,
  which costs them a fifth more CPU (290 against 240 CPU s for a pair at ss).
- Settling. ``signoff sim signoff/ulua.toml settle --corner ss_cold`` on the edge clock at
  the strict setting read settle_acc 0.0156, settle_adb1 0.0049 and settle_adb2 0.0056 %,
  against 0.0146, 0.0021 and 0.0041 % on the pulse clock (the clean-clone run of commit
  7c0ea1d). ADB1 moved by more than 0.002 % of its step, so settling stays on the pulse
  clock.

The edge clock therefore serves the 25 kHz tones (the trimmed bench, tones_tt, the main
job and the power bench's whole-circuit run), and the one 25 kHz period is now a single
48.7 us run in place of two halves. The 25 kHz gain of tones_tt moved from -0.067 dB on
the digital clock (clean-clone run of commit 7c0ea1d) to -0.0772 dB, and the same deck at
the converged setting reads -0.0778 dB, so the edge clock's figure is the converged one
and the digital clock's was 0.011 dB high, as its 50 kHz gain above. Start-up and the 5
and 50 kHz gains stay on the digital clock, and settling on the pulse clock.

Two more cuts were measured and refused. A run that starts from the operating point in
reset, with the supply already up and release 16 clock periods after the start, saves 1 us
of 11.5, but the operating point needed source stepping and left the bias and common-mode
loops in another state: held samples moved by up to 4.9 mV in the first periods and still
by 0.04 to 0.1 mV 9 us after release. A 4 ns largest step on the edge clock cost 10 % more
iterations and left the samples where trtol 7 had them.

The clean-clone ``.ci/run`` of commit bcb690b, the first whole run with these clocks, the
vcm pin's follower, the complete noise estimate and the split power bench, was started
on 8 cores while two other simulations still shared the machine. Its specification check
passed all 32 items in 4,723 s, and its benches took 565 CPU minutes before the power
bench. The whole run ended with exit 0 and SIGNOFF PASS on both configurations, faults 3
of 3, in 616 CPU minutes (612.4 user, 3.5 system) and 91 minutes. Its figures are in
the README. The target of 200 CPU minutes is out of reach with the circuit as it
is simulated: the locked rows need about 1,800 us of whole circuit, and at the edge
clock's 14 CPU s/us alone on a core that is 420 CPU minutes before any bench runs on the
pulse clock. ``ci_cpu_budget`` stays in signoff/pending, and no run on 2 cores was made.

The clean-clone ``.ci/run`` of commit 4b0fbca, whose circuit, benches and limits are those
of commit bcb690b and whose documents alone differ, ran alone on 8 cores with an empty
HOME. It ended with exit 0 and SIGNOFF PASS on both configurations: specification 32 of
32 in 4,751 s, faults 3 of 3 in 925 s, 643 CPU minutes (639.5 user, 3.8 system) and 96
minutes. Two runs of the same circuit and benches thus differ by 4 % in CPU; where the
difference comes from was not looked into.

The vcm pin's follower adds five devices to the bias, and the kit's mismatch draws are
taken per device in netlist order, so each mismatch sample of a run after it draws
every later device anew. The trim pair of tt sample 1 read an offset of -0.877 mV before
it and 3.773 mV after, and the trimmed figures of a corner moved by up to a gain step
(0.045 dB) with the trim code; the ota_offset bench, whose netlist did not change, is
not affected. This reading of the cause was not checked by a run that adds the devices
without connecting them.

Margins under 30 % of a tolerance
---------------------------------

Two rows had less than 30 % of their tolerance left in the run of commit 6dc94a2.
settle_acc at ss_cold (0.079 % against 0.1 %) came from the accumulator's reset, and the
gate across its outputs (above) mended it: 0.0128 % in the run of commit fa3f2b1.

The offset after trim read -2.20 to 1.87 mV against +/-3 mV. In the run of commit fa3f2b1
it reads -0.89 to 0.73 mV, with -6.18 to 3.60 mV before trim. That run's benches also
print the pair's offset at 27 C and 1.8 V, and the untrimmed offset at the corner less
that reading, the drift of the untrimmed offset from test to use, is -0.54 to 0.73 mV
over the twenty runs (-0.54 to 0.73 at -40 C, -0.21 to 0.25 at 125 C). The rest of the
trimmed figure is the half step of rounding. The two runs differ by the gate across the
accumulator's outputs, the digital clock of the DC runs (0.04 mV on the offset reading at
tt) and the release half a clock period later, and no run was made to say which of them
moved the offset, so the earlier figure is not explained.

Corners at the crossings
------------------------

``make crossings`` (benches/crossings.toml) runs ota_ac, ota_offset, tg_ron, settle,
startup and power once at the crossings of the specification's ranges that the sign-off
corners leave out: slow_cold (ss, 1.62 V, -40 C, res and cap high, the sign-off ss_cold
again), fast_hot_low (ff, 1.62 V, 125 C, res and cap low), slow_fast_rc (ss devices with
low res and cap, 1.62 V, 125 C) and fast_slow_rc (ff devices with high res and cap,
1.98 V, -40 C). Its first run, of commit 76278ab on the schematic, ran ota_offset at
slow_cold alone, because its row named no corners, and skipped tg_ron, which had no row.
Both were then run at every crossing with ``signoff sim`` after the configuration was
mended. The figures:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure (limit)
     - slow_cold
     - fast_hot_low
     - slow_fast_rc
     - fast_slow_rc
   * - pm_adb1, pm_adb2, pm_acc, pm_cm (50 deg)
     - 73.6, 92.1, 87.5, 92.0
     - 71.9, 88.2, 82.2, 89.0
     - 68.1, 86.7, 79.7, 88.9
     - 81.2, 96.3, 92.0, 92.2
   * - OTA DC gain (60 dB in the plan)
     - 65.1
     - 58.6
     - 62.4
     - 65.9
   * - ota_offset, sigma of 30 (1.3 mV)
     - 0.83
     - 0.79
     - 0.79
     - 0.82
   * - tg_ron, largest from 0.4 to 1.4 V (for the record)
     - 7.74 k
     - 2.15 k
     - 3.42 k
     - 1.33 k
   * - settle_acc, settle_adb1, settle_adb2 (0.1 %)
     - 0.0128, 0.0009, 0.0028
     - 0.0278, 0.0135, 0.0321
     - 0.0100, 0.0026, 0.0088
     - 0.0215, 0.0085, 0.0033
   * - startup (50 us), startup_dc_read (0.21 to 0.29 V)
     - 8.5, 0.2493
     - 7.5, 0.2491
     - 7.0, 0.2492
     - 7.0, 0.2493
   * - power (mW, at the crossing's supply)
     - 0.846
     - failed (below)
     - 0.966
     - not read (below)

Every row that was read holds at every crossing. The power bench failed at fast_hot_low:
in its run with the synthesised sequencer as kit transistors, out_valid fell at 2.06,
2.56, 2.91, 3.28 and 3.84 us, where the run with the co-simulated RTL fell every
0.5 us, so the sequencer as cells did not keep its schedule at ff, 1.62 V and 125 C at
the screening step control. At fast_slow_rc the same run with the sequencer as cells had
not ended after 42 CPU minutes, where the other crossings took 20 to 24, and was stopped
with the session. The power bench's own run of the sequencer at a tighter tolerance mends
both ("The sequencer's supply current"). The OTA's DC gain at fast_hot_low, 58.6 dB, misses the
plan's 60 dB. At the accumulator's feedback factor of 0.43 that is about 0.27 % of gain
error a stage, and the trim at 27 C does not follow it to 125 C. Its cause was not
analysed. Slow devices with fast passives (slow_fast_rc) take the least phase margin,
68.1 degrees in the first delay block.

The trimmed rows were then run at fast_hot_low for both mismatch samples, on the
schematic cells as every crossing is, with ``signoff sim benches/crossings.toml trimmed
--corner fast_hot_low -j 1`` at the sign-off run's screening step control and ``signoff
sim benches/crossings.toml converged --corner fast_hot_low -j 2`` at the converged one of
benches/thd.toml (tree of the complete noise estimate, on commit db34f76). The trim set
gain codes 15 and 16 and offset codes 2 and -1.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (limit), samples 1 and 2
     - screening
     - converged
     - converged less screening
   * - gain_err_25k (+/-0.2 dB)
     - -0.0067, -0.0502
     - -0.0097, -0.0567
     - -0.0030, -0.0065
   * - shape_5k, shape_25k, shape_50k (+/-0.25 dB)
     - -0.0066, -0.0067, 0.0118 and -0.0228, -0.0502, -0.0270
     - not run
     -
   * - image_475k (-30 dBc)
     - -51.47, -51.72
     - -50.39, -50.46
     - 1.08, 1.26
   * - thd_25k (-60 dBc)
     - -74.57, -73.91
     - -70.83, -71.62
     - 3.74, 2.29
   * - CPU s a sample
     - 1,434, 1,340
     - 2,411, 2,457
     -

Every row holds at that crossing with a wide margin, so the 58.6 dB of DC gain needs no
mending and the row is no longer pending. The gain error stays within 0.06 dB because
the trim finds the gain at 27 C on the same part, and the finite gain's share that it
does not follow to 125 C is small against the 0.2 dB allowed. At the screening setting
THD reads 2.3 to 3.7 dB better than converged, as at the sign-off corners.

The KLU solver
--------------

ngspice's KLU solver took the whole circuit's 7.5 us speed deck at tt through the same
7,003 time points and 21,797 Newton iterations as Sparse 1.3, with held samples within
0.2 nV, in 128 CPU s against 180, so the whole-circuit runs now use it. The factor and
solve time fell from 52 to 15 s, and model evaluation (95 s) is left. Device bypass took
the same deck in 77 CPU s but moved the held samples by up to 0.16 mV, so it stays off.
With KLU the trimmed bench at ss_cold (``signoff sim``) read the same figures as before
(THD -82.6 and -82.0 dBc, gain error -0.024 and 0.019 dB) in 1,463 and 1,469 CPU s a
sample, and the power bench at tt read 1.073 mW with its run of the sequencer as
transistors in 486 CPU s.

KLU does not serve the extracted cells. With the drawn CMFB's extraction in place of its
schematic the same deck needed 47,929 Newton iterations, and 82,462 with its coupling
capacitors under 0.1 fF removed, where Sparse 1.3 needed 21,603 on that netlist. The
non-converged steps come from the solve, not from the circuit, so the extracted netlists
will run on Sparse 1.3.

Drawn cells
-----------

The transmission gate, the CMFB, the OTA and the capacitor array are drawn, each by a
Magic script under layout/ that places the kit's device generators and paints the
wiring. ``signoff run signoff/ulua_acc.toml`` passes DRC (KLayout and Magic's full rules)
and LVS on the four:

.. list-table::
   :header-rows: 1
   :widths: 16 22 62

   * - Cell
     - Size (um), area (um2)
     - Layout
   * - ulua_tg
     - 1.29 x 8.735, 11.3
     - one finger each, NMOS under PMOS, substrate and well ties at the ends; a and b
       1.57 fF each
   * - ulua_cmfb
     - 34.70 x 25.84, 897
     - the 13.99 and 9.85 um capacitors as single MIMs, the nine switch pairs in one row
       mirrored about the reset switch; cmc 42 fF, outp and outn 27 fF each
   * - ulua_ota
     - 120.0 x 84.0, 10,080
     - the input pair in four rows of 16 ABBA pairs, alternate rows BAAB, a dummy finger
       at each row end, its own N-well tied to tail; loads interdigitated; second stage,
       Miller capacitors and resistors mirrored; inputs 82 fF each
   * - ulua_acc_array
     - 256.4 x 174.1, 44,650
     - 568 units in 33 columns and 19 rows inside a ring of dummies, each tap's units of
       one side about the centre and the sides interleaved; eight columns at the centre
       hold only summing-node units; top plates on metal 4 straps to buses north of the
       array, bottom plates through their own via2 to metal 2 buses south of it; sum_p
       and sum_n carry 77 and 76 fF of wiring

Three findings of the extraction stand. Magic counts metal 4 over metal 3 under a MIM as a
capacitor in parallel with it, 84 aF/um2, so the CMFB's capacitors read 4.6 % large in
the extraction (the OTA's Miller capacitors, whose top-plate contact was cut to an edge
strip, 0.3 %); the MIM layer lies between the two in silicon, so this is taken as a
count of Magic's and not of the layout. The common-mode resistors extract as the kit's
res_high_po_0p35 card, 167.5 kOhm, where the schematic's generic card gives 146.7 kOhm
for the same 0.35 x 150 um; the nulling resistors differ by 2 %. And each of the OTA's
inputs carries 82 fF, mostly gate to the tail's contact strips of its 64 fingers. With
the drawn OTA, CMFB and transmission gate extracted and the array's schematic, settle at
ss_cold read settle_acc 0.012 % (schematic 0.0128 %), and acc_loop read 87.7 degrees at
tt and 98.8 at ss_cold.

The first placement of the array (commit 7925b6a, 31 columns, 39,443 um2) ran every
column's straps over units of other nets, and its summing nodes carried 149 fF (sum_p)
and 176 fF (sum_n) of extracted wiring, 38 and 37 fF of it across their own feedback
capacitor and 18 and 27 fF to the other side's output; the two sides differed by 27 fF.
The second placement gives the summing nodes eight columns of their own, four a side,
each holding only feedback, offset-trim and gain-trim units of one side, so that no
other strap runs over them and theirs runs over nothing else; elsewhere a column holds at
most three top-plate nets. sum_p and sum_n now carry 77 and 76 fF, of which 29 and 35 fF
lie across their own feedback capacitor and 4.6 and 4.1 fF couple to the other side's
output. The price is two more columns: 256.4 by 174.1 um, 44,650 um2. The placement and
strap tables come from three small integer programs (layout/ulua_acc_array_plan.py, SciPy's
HiGHS with a node limit, four CPU minutes, the same tables on two runs), which write
layout/ulua_acc_array_plan.tcl for the layout script to source; ``make array-plan``
rewrites it. The first placement's tables had come from a search run outside the
repository.

The array's pitch is 7.36 um across and 5.90 um along the columns, wider than the 6.12 um
of the plan. The generator draws each unit's bottom-plate contact strip on its east side,
and capm.11 wants 1.34 um from that strip's metal 3 to the next unit's capm. The dummy
units have their top plate joined to their own bottom plate and otherwise float. With
Magic's netlist as signoff simulates it, those plates and the array's untapped substrate
are nodes with only capacitance, and acc_loop needed 1 TOhm on every node (``.option
rshunt``) for its operating point; with the second placement two of its four corners
failed even so (gmin and source stepping both failed at ss_cold and ff_cold). The project's
extraction below removes those nodes exactly, acc_loop runs on it without the shunt, and
the dropped via2 on one unit's bottom plate fails LVS (``signoff run
signoff/ulua_acc.toml``, SIGNOFF PASS, acc_loop 87.1 (tt), 88.2 (ss_hot), 98.0 (ss_cold)
and 86.2 degrees (ff_cold)).

The project's extraction
------------------------

Magic extracts each finger as its own device, so the OTA's 17 devices become 188 and the
circuit's MOSFETs go from 723 to about 1,240. The 7.5 us speed deck with the first three
cells extracted that way (Sparse 1.3) took 346 CPU s against 155 for the schematic, with
the same time points and iterations. Magic's own merge (``ext2spice merge aggressive``)
gives the input pair as 64 copies (M=64) of one 8 um finger, and copies share one mismatch
draw, which would give the pair the offset of a single finger.

layout/pex.py therefore makes the netlist that the whole-circuit benches and acc_loop
simulate (``extracted`` in both configurations, ``make pex``), from Magic's netlist of
each drawn cell as ``signoff extract`` writes it (layout/extract.toml names the cells):

- parallel fingers (same model, gate, bulk and length, the same two diffusion nets in
  either order) become one device whose widths, junction areas and perimeters add and
  whose nf counts the fingers, as the schematic writes W=512 nf=64; the OTA's 188 devices
  become 20 (its nine, one merged group of dummies, six resistor segments, four MIMs);
- a MIM with both plates on one net goes, and a net left with only wire capacitance is
  removed by the star-mesh transform, C_ij = C_i C_j / sum C, exact for a node that holds
  no charge: the array's 167 dummy plates, 3,613 fF of Magic's wiring becoming 3,347 fF;
- the substrate that Magic names untied_substrate in the array, which has no tap of its
  own, is the macro's ground, node 0;
- wire capacitances under 0.05 fF are left out.

On the 10 us speed deck at tt (``signoff sim benches/speed.toml speed``, with other
simulations on the 8 cores), the extraction with every wire capacitance kept moved no held sample
by more than 0.02 nV against Sparse 1.3 on the same netlist; leaving out the capacitances
under 0.01 fF moved them by 2 uV at most, and under 0.05 fF by 12 uV, while the schematic
differs from the extraction by up to 3.0 mV in the first samples after release. KLU took
33,841 iterations on the extraction and 34,328 on the schematic, with no stall, and
Sparse 1.3 took twice KLU's time on the extraction (594 against 311 s), so every
whole-circuit run stays on KLU. Run beside each other and beside a settle run, the schematic
took 188 CPU s and the extraction 242 (29 % more): matrix load 140 against 175 s, truncation-error checks 7
against 20 s, factoring 15 against 19 s. The added cost is the wire capacitance, about
3,000 capacitors in the whole circuit (the transmission gate's eight in each of its
instances, the array's 1,078), each loaded at every iteration and checked for truncation
error at every time point.

The estimated wire loads that the extraction now carries are gone: the array's bottom
plates (5 % of each tap) and the OTA's own Miller capacitors' bottom plates (5 % of
1.5 pF on each output, in ulua_adb_amp and ota_ac). What no layout draws stays estimated,
each with its reason in the netlist: 5 fF on each plate bus between the array and its
switches, 10 fF on each summing bus to the OTA, 40 fF on each output to the CMFB, the
gain-trim gates and the pins, 40 fF on each offset-trim bus, and the delay blocks' and
the bias's own estimates. The bias and the delay blocks' capacitors and switches are not
drawn, so signoff reports every whole-circuit row as met on the schematic. With the
extraction, ``signoff sim`` of settle at ss_cold read settle_acc 0.0146 %, settle_adb1
0.0021 % and settle_adb2 0.0041 % (schematic 0.0128, 0.0009 and 0.0028 %).

The error model
---------------

ulua/model.py gives the interpolator's output from the quantities that set it. A tap of
C_i into the feedback capacitor C_f passes C_i / C_f times 1 / (1 + 1/(A beta)) of the
accumulator's loop, times the share 1 - exp(-t beta omega_u) that it settles in its slot,
times the gain of its source: 1 for the input taps, and for a delay block's taps
1 / (1 + 1/A) times that block's own settled share. A flip-around delay's summing node is
never reset, so its parasitic charge carries over from period to period and only 1/A of
its loop's error stays at DC; the first cut gave the delay blocks the accumulator's
1 / (1 + 1/(A beta)), and the planted fault, where ADB1's beta is 0.011, read -2.7 dB
against the transistors' -0.07 dB. H(f) is the sum of the tap gains with the output
hold, judged against the prototype with the same hold. Each unit capacitor gets its own
mismatch draw, each OTA its offset, and the trim procedure of ulua/trim.py sets each
draw's codes from the model's own swapped-sign reading; a draw that it rejects, or whose
reading it refuses, fails.

The output noise is an estimate from .noise and kT/C, because ngspice has no periodic
noise analysis, and each source enters it once. Each slot's variance is the sum of the
terms below, and the figure is the mean of the four slots, the power of the 2 MS/s
sequence, which folds every OTA's band into 0 to 1 MHz.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Term
     - What it holds
   * - accumulator
     - .noise of the accumulator in its transfer phase to 10 GHz: its OTA, its CMFB in
       phase 2, its bias cell, every switch on its summing node and outputs and the next
       stage's hold switches, with every offset-trim bit set, so that the trim references
       and their switches reach the output as they do at the largest code
   * - reset
     - the summing node's reset charge, kT C over C_f^2 a side, with C the node's
       capacitance without its dumped taps from the loop's beta
   * - taps
     - each dumped tap's sampled charge, kT C_i over C_f^2 a side
   * - delay
     - each delay block through the taps that read it: the 2 kT/C of its own capacitors,
       its .noise in the flip phase less the share of the switches that sample it, and
       what its CMFB's kT/C leaves at the read
   * - cmfb
     - what the accumulator CMFB's kT/C leaves as out_valid falls
   * - sides
     - common-mode noise through the difference of the two sides

Every capacitor on the summing node shares its reset charge, so the noise that the trim
capacitors' far plates hold as the reset opens is part of the reset term. A CMFB's two
switched capacitors sample vcm less cmref apart, and the difference of their charges is
a step of at most 2 kT/C_cm at the outputs when cm2 joins them at tick 9. The loop has
settled that step to exp(-t beta omega_u) by the read, six ticks later in the accumulator
and five in a delay block, and the common part of the two charges moves only the common
mode. The references that the taps sample (vcmi on the top plates, vcm on the bottom
plates in the dump) reach the differential output through the difference of the two
sides' dumped taps over their feedback capacitors, and the accumulator CMFB's
common-mode kT/C, at most kT/(2 C_cm), through the feedback capacitors' own difference.
The bias currents and cmref reach it only through the OTA's and the CMFB's unequal
halves, which the .noise of each place holds.

The bench model (benches/model.py and its decks model_caps.sp, model_loop.sp,
model_noise.sp, model_mismatch.sp) takes every parameter from simulations at its corner:
the array's tap, feedback and trim capacitances with their wiring from the simulated
extraction, the delay blocks' capacitors through the ulua_adb cell sized as
spice/ulua_core.spice instantiates it, the CMFB's switched capacitor as the capacitance
from cmc to an output in phase 2 less that in phase 1, each OTA's loop gain with its
place's loads (Middlebrook, at the corner and at 27 C, 1.8 V for the trim), .noise of
each OTA place from 10 Hz to 10 GHz and of vcm and vcmi, four fixed seeds of sixteen OTA
offset cells and 64 unit capacitors, and one 25 kHz half-period run of the whole circuit
at mid-code trims for the transistors' gain. ngspice writes every noise generator's
integrated share, and the bench adds them by instance, so it reads the samplers', the
CMFB's and the bias cell's shares of each place apart. It draws 500 parts with a fixed
seed and prints each noise term, and the sides term again for the worst of the drawn
parts.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - ``signoff sim signoff/ulua.toml model`` with the complete estimate, changes on
       commit db34f76 (model, uVrms unless given)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - noise_uvrms (350)
     - 288.5
     - 321.0
     - 258.5
     - 268.3
   * - yield_pct (95, judged at ss_hot)
     - 99.8
     - 100
     - 99.4
     - 99.4
   * - model_gain_diff_db (+/-0.1)
     - 0.0228
     - 0.0260
     - 0.0218
     - 0.0339
   * - accumulator term
     - 213.0
     - 233.9
     - 181.9
     - 199.5
   * - reset term
     - 100.4
     - 105.0
     - 79.2
     - 98.4
   * - taps term
     - 69.0
     - 73.8
     - 56.5
     - 65.8
   * - delay term
     - 151.7
     - 178.5
     - 155.8
     - 134.7
   * - cmfb term
     - 0.013
     - 0.090
     - 0.008
     - 0.001
   * - sides term, nominal and worst of the 500 drawn parts
     - 0.81, 0.96
     - 0.75, 0.91
     - 0.61, 0.73
     - 0.89, 1.03
   * - samplers' share taken out of ADB1's and ADB2's .noise
     - 61.9, 38.8
     - 68.2, 42.3
     - 43.3, 26.3
     - 53.4, 34.2
   * - CMFB's share of the .noise of the accumulator, ADB1 and ADB2
     - 15.7, 18.9, 31.7
     - 16.8, 20.6, 32.6
     - 10.6, 13.8, 19.1
     - 14.1, 16.2, 29.0
   * - offset-trim path's share of the accumulator's .noise (bias cell and trim switches)
     - 16.9
     - 20.8
     - 17.9
     - 13.7

The noise has the least margin at ss_hot. The accumulator's beta reads 0.27 to 0.30, not
the plan's 0.43, because the OTA's input capacitance counts at DC, so its OTA noise
reaches the output with more gain. The next stage's hold switches reach the
accumulator's output with 36 uVrms at tt and stay in the estimate, because no term
counts the next stage's own kT/C. One accumulator loop (its heaviest slot) serves every
slot and code, each delay block's .noise comes from its heaviest slot, whose load gives
the least OTA noise, and the loops at the test condition use the corner's process
without mismatch. The bias cell's share of the delay blocks' .noise is 0.05 to 0.13
uVrms. The unit spread reads 0.10 % and the OTA offset sigma 0.80 to 0.84 mV. The
bench's four runs took 477 (ss_hot), 596 (tt), 517 (ss_cold) and 536 CPU s (ff_cold),
most of it the whole-circuit tone.

With the first delay block's capacitors entered a hundred times too small
(tests/faults/adb1_caps_small.patch, one ``signoff sim`` at tt on a patched copy, before
the delay-block gain above was corrected) the bench read 0.0226 pF for them and
noise_uvrms 800, 840 when the corrected model is applied to that run's parameters. The
faults check (``signoff run signoff/ulua.toml --only faults`` on a clean clone of commit
e85ba47, stopped once the fault's own runs had ended) read 658.9 (ss_cold) to 1189.9
uVrms (ff_cold) with the patch, so the row catches it. With the complete estimate, one
``signoff sim`` at ss_hot on a patched copy read 0.0271 pF for the capacitors,
noise_uvrms 803.0, yield_pct 0.0 and model_gain_diff_db -2.4686 (model -2.6010 dB,
transistors -0.1323 dB) in 426 CPU s. The yield row alone would thus catch the slip at a
quarter of the faults check's cost, but only through the model's gain. With ADB1's beta at
0.0124 the model's single-pole settling puts every draw's gain beyond the trim's reach,
which the transistors do not show, so the trim rejects all 500 draws. The noise row
catches the slip through the kT/C that it raises, and the fault stays listed against it.

The delay blocks' samplers counted twice in the noise
-----------------------------------------------------

The first estimate added each delay block's .noise, integrated to 10 GHz at its output,
to the kT/C of the taps that read it. model_noise.sp holds a delay block in its flip
phase with the capacitors that sample it in its heaviest slot on its output, their
switches closed. Those switches' noise reaches the block's output through the loop's
output impedance, which rises past the loop's bandwidth, and the taps' kT C_i already
holds all of it as it is left on their own capacitors, so that share was counted twice.
The block's own sampling switches are not in the deck, so its 2 kT/C was counted once,
and the noise of its flip switches, which the taps read in the flip phase, belongs to the
.noise alone. The noise deck now writes every generator's integrated share, the bench
adds the shares of the sampling branches (xl1p and xl1n, xl2p and xl2n of
model_places.inc), and the model takes them out of the block's .noise: 61.9 of ADB1's
164.0 uVrms and 38.8 of ADB2's 268.6 at tt. On the parameters of the four runs above,
the first estimate's equations read 294.0 (tt), 327.0 (ss_hot), 261.5 (ss_cold) and
272.7 uVrms (ff_cold), and the complete estimate 288.5, 321.0, 258.5 and 268.3 (model).
The earlier run of commit cc5f2f3 read 294.5, 327.7, 261.7 and 273.1, and the rest of the
difference comes from the deck's offset trims (below).

CMFB and bias noise in the estimate
-----------------------------------

The first estimate left the CMFB's and the bias's noise out by its own account. The
.noise of each place already held both as far as they act in its transfer phase, because
each place has its own CMFB in phase 2 and its own bias cell. At tt the CMFB gives 15.7
(accumulator), 18.9 (ADB1) and 31.7 uVrms (ADB2) of it, through its switches on one
output each, and the bias cell 0.06 and 0.12 uVrms in the delay blocks, since the
references and the bias currents act on both sides alike. What the estimate lacked were the CMFB's sampled
charges, the trim references and the unequal sides, and each is now a term of its own or
part of the accumulator's .noise (the error model above).

The CMFB's kT/C is little, as a balanced CMFB's should be. Its difference between the
sides is settled out by the read, 0.001 to 0.090 uVrms at the output (the cmfb term,
with C_cm of 0.18 to 0.24 pF), and its common part moves the differential output only
through the 0.28 % by which the extracted feedback capacitors of the two sides differ. The references through the unequal sides give 0.61 to 0.89
uVrms, and at most 1.03 uVrms (ff_cold) over the 500 drawn parts.

The trim references reach the output only through a set offset-trim bit, and the noise
deck's accumulator had every bit parked on vcm. It now sets every bit, where the ladder's
two short resistors between vtrim_p and vtrim_n give 9.7 uVrms and the whole trim path
with its six closed gates 16.9 uVrms at tt, through the loop's own bandwidth. The deck
run by hand on the tt run's header and netlist read the accumulator's .noise as 213.4
uVrms with the bits parked and 213.0 with every bit set, because the trim path replaces
the parked gates, whose share is about the same.

The model bench's offset trims switched on the summing node
-----------------------------------------------------------

model_places.inc put each side's lumped offset trims behind a transmission gate on the
summing node, with the far plate on vcm. The accumulator has the capacitors on the
summing node and the gates on their far plates, to vcm when a bit is parked and to the
side's trim bus when it is set, and the bus reaches the trim references through the sign
and transfer gates. The deck now wires them so, with every gate of the trim path. The
summing node lost the gate's junctions, and at tt beta_acc moved from 0.2852 to 0.2859,
yield_pct from 99.6 to 99.8 % (one rejected draw less) and model_gain_diff_db not at
all (0.0228 dB), between the run of commit db34f76 and that of the complete estimate.

The sequencer through the stock flow
------------------------------------

benches/seq_flow.sh runs the kit's stock OpenROAD flow (ORFS, sky130hd) on
rtl/ulua_sequencer.sv with flow/ulua_sequencer/config.mk and constraint.sdc: a 64 MHz
clock (15.625 ns, the 4 MS/s mode's), a fifth of the period of input and output delay,
a buf_2 driving each input and 20 fF on each output, and a derate of 0.95 early and 1.05
late. The flow repairs both Liberty corners together (CORNERS = slow fast, ss 100 C 1.60 V
and ff -40 C 1.95 V, HOLD_SLACK_MARGIN 0.1 ns). Its final report gives only the worse of
the two corners, so the script times the flow's final database, SDC and SPEF once with
each Liberty alone, in OpenROAD, and reads the route violations from the detailed
router's log, checked against its DRC report. The block is 74.8 by 74.8 um with 249 cells
(46 flip-flops) and 49 % utilisation. ``signoff sim signoff/ulua.toml seq_flow`` read
setup slack 10.296 ns (slow) and 11.675 ns (fast), hold slack 0.198 ns (slow) and
0.127 ns (fast), and no route violation, in about 3.8 CPU minutes. The worst hold path is
rst_n's removal check at the fast corner; the flow's own two-corner report gives it
0.118 ns, 10 ps less than the one-corner session, because the reset net's pin
capacitance there comes out at 0.078 pF against the fast Liberty's 0.084. Both corners
use the platform's one parasitics set, and the GDS of the routed block was not checked
for DRC (the closing notes warn of conb_1 against npc.2, and the block has one).

The 4 MS/s mode
---------------

benches/fast.py runs the whole circuit at tt with a 64 MHz clock (``make fast``, its own
configuration benches/fast.toml, outside CI). Release stays at 1.5 us, because the supply
and bias set it, and 32 ticks at 64 MHz still meet the 16-tick minimum; every time after
it is halved (tone start 2.0 us, windows from 5.0 us, the trim pair's swap at 4.5 us).
THD still needs a whole 25 kHz period of 40 us, so each long window is built from 10 us
pieces, ten input periods after which the sequencer's pattern repeats, each its own run on
the tone advanced to its place: four pulse-clock pieces for 25 kHz and two digital-clock
pieces for the 5 and 50 kHz pair. Settling uses the settle bench's method at 15.625 ns
against a 62.5 ns reference. One ``signoff sim benches/fast.toml fast --corner tt`` of
the bench of commit 0fc3c40 took 5,657 CPU s (no run over 15 CPU minutes), and read the trim
codes 14 and 0, shape 0.0129, 0.0135 and 0.0240 dB at 5, 25 and 50 kHz, gain error
0.0135 dB, the 975 kHz image -56.15 dBc (the ideal prototype gives -63.0; the 7 dB was not
analysed), THD -77.22 dBc at the screening setting, and worst settling 0.0448 % (ADB2;
ADB1 0.0070, accumulator 0.0209 %). The bench stops without a power figure, so signoff
prints the stretch rows as not measured: in the power deck with the sequencer as kit
transistors, out_valid fell early at 2.485 and 2.641 us and one tick late after that.

That slip is not only the fast mode's. In the power run of the clean-clone run of commit
7c0ea1d at 32 MHz, out_valid rose 16, 17, 16 and 15 ticks apart, and in an earlier power
run 17, 21, 15 and 17; power.py's check of four falls in its window passed, so the power
row's 1.077 mW comes from a sequencer that slips ticks (signoff/pending). The co-simulated
RTL of every other bench keeps its schedule. The same deck of that run (power at tt),
rerun with reltol 1e-4 and steps of at most 0.5 ns in place of 1e-3 and 8 ns, kept
out_valid at 16 ticks throughout, and its supply power over 2.5 to 4.5 us read 1.0761 mW
against 1.0778 mW at the screening setting. The slip is therefore the screening step
control's, in the sequencer's flip-flops, and not the logic's; the tighter run took about
33 CPU minutes against 9. The power bench now reads the sequencer's current from a run of
its own (next section).

The sequencer's supply current
------------------------------

The power bench reads the supply current in two runs side by side. The whole circuit with
the co-simulated sequencer, which draws nothing from vdd, gives the current of the analog
blocks, the bias, the reference current and the kit cells that drive the switches and the
pins. The synthesised sequencer as kit transistors runs alone in benches/power_logic.sp on
a supply of its own, and drives the cells that ulua_core hangs on each of its outputs
(ulua_phase for each switch phase, buf_2 for dac_load, buf_4 for out_valid), which sit on
a second supply, so that only the sequencer's own current is counted as logic. The clock
and reset pins are charged by the bench's sources, as the pins of the chip would be. Each
run fails unless out_valid rises and falls every 16 ticks, within a quarter tick, through
its averaging window (``measure.check_slots``). The whole circuit is averaged over one
input period from 10 us, after the slowest start-up of the sign-off corners and the
crossings (9 us after the supply ramp at ss_cold). The sequencer is reset for four ticks,
because its flip-flops reset asynchronously from the operating point, and is averaged over
its last input period, 9 to 73 ticks.

The sequencer alone slipped at once at the project's step control (reltol 1e-3, steps of
at most 8 ns). At tt out_valid rose 17, 8, 9 and 8 ticks apart from its second slot. In a
shorter run at the same setting, around its first lost edge, the counter's tick_0 fell to
0.33 V 0.2 ns into the clock's rise, with the clock still at 0.36 V, went on to -0.27 V
and came back high, so its flip-flop kept the old state. No flip-flop can move before its
clock does, so the simulator had accepted a wrong solution at that point. Shorter steps
and Gear integration did not mend it, and a tighter tolerance did. The deck therefore runs
at reltol 1e-4 with steps of at most 8 ns. The settings tried, each on the sequencer alone
by hand with signoff's .spiceinit and the corner's header, are below. The runs marked with
a star used Sparse 1.3 and the others KLU, and every CPU figure was taken with other work
on the machine.

.. list-table::
   :header-rows: 1
   :widths: 34 16 30 20

   * - Setting
     - Simulated
     - Schedule
     - CPU (s)
   * - reltol 1e-3, 8 ns (star)
     - 7.5 us, tt
     - slipped from the second slot
     - 742
   * - reltol 1e-3, 0.5 ns
     - 4.7 us, tt
     - slipped, 12 to 17 ticks
     - 552
   * - reltol 1e-3, 8 ns, Gear
     - 4.7 us, tt
     - slipped, first load a tick early
     - 466
   * - reltol 1e-3, 8 ns, xmu 0.3
     - 4.7 us, tt
     - counter stopped
     - 267
   * - reltol 1e-3, 8 ns, chgtol 1e-16
     - 2.5 us, tt
     - kept over four slots, too few to judge
     - 523
   * - reltol 3e-4, 8 ns
     - 2.3 us, tt and fast_hot_low
     - kept at tt, 17 and 17 ticks at fast_hot_low
     - 245, 209
   * - reltol 1e-4, 8 ns
     - 4.7 us, tt
     - kept
     - 834
   * - reltol 1e-4, 0.5 ns (star)
     - 7.5 us, tt
     - kept
     - 3,279

At reltol 1e-4 and 8 ns the same deck also kept its schedule at every crossing over the
bench's 2.3 us, and over 8.3 us (four input periods) at fast_hot_low, where 3e-4 had
slipped, in 1,353 CPU s. Its current over the same 4 us at tt read 0.0324 mW against
0.0332 mW with 0.5 ns steps, 0.07 % of the total. The two parities of the input period
differ by 0.3 % at tt and 0.2 % at fast_hot_low, so one period serves.

The bench on the tree after commit db34f76 (``signoff sim signoff/ulua.toml power --corner
tt``, and ``signoff sim benches/crossings.toml power --corner`` at each crossing) read the
figures below, with out_valid at 16 ticks in both runs everywhere. The analog run
simulates the accumulator's drawn cells from the project's extraction and the rest from
the schematics, and the logic run the kit's cell netlists, which carry no junction areas
and none of the cells' internal wiring capacitance, so the logic run understates the
sequencer's current. At tt the two runs took 8.7 CPU minutes, against about 13 for the
two runs of the old bench.

.. list-table::
   :header-rows: 1
   :widths: 22 26 16 18 18

   * - Corner
     - power_mw (analog, logic)
     - CPU analog (s)
     - CPU logic (s)
     - Old bench (mW)
   * - tt
     - 1.0782 (1.0457, 0.0324)
     - 192
     - 331
     - 1.077
   * - slow_cold
     - 0.8460 (0.8224, 0.0236)
     - 150
     - 344
     - 0.846
   * - fast_hot_low
     - 1.0286 (0.9938, 0.0348)
     - 148
     - 289
     - failed
   * - slow_fast_rc
     - 0.9649 (0.9395, 0.0254)
     - 168
     - 286
     - 0.966
   * - fast_slow_rc
     - 1.1785 (1.1333, 0.0452)
     - 175
     - 842
     - not read

The logic run at fast_slow_rc takes about 13 Newton iterations a time point against 7 at
tt, which is where the old bench's run of the whole circuit with the sequencer as
transistors did not end. The 4 MS/s bench takes its logic current from the same deck at
15.625 ns ticks. Run by hand at tt on the tree of commit 4b0fbca, with signoff's
.spiceinit, that deck kept 16 ticks and read 0.0654 mW in 400 CPU s; the 4 MS/s bench as a
whole was not run again. No bench now simulates the top level
spice/ulua_interp.spice, the macro with its sequencer as cells.

The vcm pin left vdd/2 in reset
-------------------------------

``signoff sim signoff/ulua.toml startup --corner tt`` of commit db34f76 left the vcm pin,
and every OTA output tied to it, 0.23 V from vdd/2 at release. The two decks of that run,
rerun by hand to 6 us with each corner's header and the bias and output-stage currents
saved, read the pin at release (V, whole circuit with the accumulator's cells extracted):

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd/2
     - From empty capacitors
     - From charged capacitors
   * - tt
     - 0.900
     - 0.673
     - 1.127
   * - ss_hot
     - 0.810
     - 0.525
     - 0.526
   * - ss_cold
     - 0.810
     - 1.482
     - 1.610
   * - ff_cold
     - 0.990
     - 0.912
     - 1.276

In reset each CMFB holds its OTA's cmc on cmref, so the output stages run open-loop, and
the reset gates join all six outputs to vcm. The difference between each PMOS load, set by
cmref, and its NMOS driver, set by the first stage, flows into the vcm follower, which can
source or sink no more than its 20 uA tail. With the supply up the six outputs sank 14 uA
at tt (2.2 to 2.6 uA each at 0.67 V), more as vcm rises. The supply ramp does worse. At tt
the low-Vt drivers conduct from about 0.95 V of supply, before the regular-Vt loads, and
pulled vcm down to 25 mV. At ss_cold the first stages have no headroom below about 1.5 V
while the loads already conduct, so the outputs pulled vcm to the supply, the capacitors
between vcm and vcmi dragged vcmi above the input pairs' range, and the delay blocks stayed
latched with their outputs at the supply until 5.4 us (empty) or past release (charged).
Recovery is slow because a change of vcm couples through the CMFB capacitors into cmref
and so into all six PMOS loads. At tt vcm rose 72 mV/us with 5 uA left to charge it,
about 70 pF, and cmref sat 2.5 mV above its running value while vcm rose and 6 mV below
while it fell.

The CMFB cannot set the outputs in reset, because it removes a third of its error each
slot and the shortest reset is one slot, and a net that six open-loop output stages pour
tens of uA into would need a driver of about 100 ohm to stay within a few mV. The pin
therefore has its own follower in the bias (M19 to M23, a copy of M9 to M13, 20 uA), and
the core's reference is now the net vcm_core. The new follower's input comes from vcm_ref
through R6 and C3 (0.1 MOhm, 0.5 pF). Without that filter the pin copied the spikes of up
to 25 mV that reach vcm_ref in ticks 3 and 6 of a slot, together with the kicks on the
core's net, and moved by 27 mV peak to peak while running at tt, against 17 mV on the
shared net before. The follower's loop has 61 to 68 degrees of phase margin at the four
corners with only the pin's 50 fF wire estimate as load (a scratch AC deck of the bias,
not kept).

``signoff sim signoff/ulua.toml startup`` of the mended tree then read, at tt, ss_hot,
ss_cold and ff_cold:

* vcm_release_mv 3.73, 2.78, -1.03 and 5.42, which is the follower's own offset and
  vcm_ref's 1 mV above vdd/2;
* startup_us 6.5, 7.5, 9.0 and 6.5, as before;
* dc_read_v 0.24807, 0.24805, 0.24829 and 0.24762.

The pin is within 1 % of its final value from 5.04 us at tt, 5.08 us at ss_hot and 5.01 us
at ff_cold, and moves 1.5 mV peak to peak while running at tt. At ss_cold it is within
2 mV of vdd/2 from 5.25 us to release, but moves by up to 12 mV after release while the
latched delay blocks recover, and is within 1 % from 7.1 us. ``signoff sim`` at tt of
settle read settle_acc, settle_adb1 and settle_adb2 0.0096, 0.0033 and 0.005 % (0.0095,
0.0033 and 0.0049 % in the run of commit 7c0ea1d), and of ota_ac 73.9, 90.4, 84.7 and
91.9 degrees, as in that run. The follower adds 20 uA. The power bench's run at tt stopped
because out_valid fell five times in its window, the kit-transistor sequencer's slip at
the screening step control (see the 4 MS/s mode above); the average over its window
reads 1.1106 mW in all and 1.0781 mW for the analog part, against 1.0772 and 1.0435 mW
in the run of commit db34f76, which passed.

The core's side is not mended: vcm_core and the OTA outputs still sit where the table puts
them at release, and at ss_cold the delay blocks still start latched. Every common mode
recovers after release within the startup figure, as it did before. Holding them in reset
would need the output stages balanced by a loop, or a far stronger driver on vcm_core.

A project path with capitals
----------------------------

ngspice lowercases the deck, the quoted path of the sequencer's compiled RTL included, so
in a clone under a folder with capitals in its name (``/tmp/ci.Ox9j``) every co-simulated
run lost its sequencer: Icarus could not open the file, out_valid never fell, and the
trimmed and offset benches stopped at their first reading with "0 held samples". Each
whole-circuit deck now hands d_cosim the compiled RTL by its path relative to the run
folder (``wholechip.sequencer_path``), which holds only the project's own lower-case names,
and a bench refuses to run when that path would still carry a capital.
tests/test_cosim_path.py runs a co-simulated deck from a clone whose folder is named
``Clone.Ox9j`` and checks that out_valid falls every 500 ns; with the absolute path in its
place the same test ran into its time-out, because ngspice waits when Icarus cannot open
the file.
