Design review
=============

The plan was reviewed against the specification before design work started. Each row is
a fault that the review showed with a failing case, the fix that the design carries, and
the test or run that covers it, with its result where it has run. "Schematic" results
come from ``signoff sim`` or ``signoff run`` on the schematic netlists named in
``signoff/ulua.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 26 32

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR1
     - The next stage's empty 1 pF joined the output at tick 12 and left 0.3 to 2 % at
       the sample.
     - blocks
     - out_valid is high in ticks 4 to 14, and the 1 pF is in every load budget.
     - settle (next stage switched by out_valid, holding the previous sample). Met at every corner: settle_acc 0.0061 % (tt), 0.0087 % (ss_hot), 0.0128 % (ss_cold), 0.0323 % (ff_cold), schematic, the waveforms of the clean-clone run of commit fa3f2b1 read from slot 12 (design notes).
   * - DR2
     - ADB1's loop (beta near 0.9, 4.6 to 5.3 pF of load) had 22 to 28 degrees.
     - blocks
     - Each delay block adds its own Miller capacitors (1000 fF for ADB1, 200 fF for
       ADB2), ADB2 uses 0.5 pF, and no slot loads ADB1 with more than 64 units.
     - ota_ac at every corner and settle. Met at every corner: pm_adb1 72.3 to 75.4 degrees, pm_adb2 90.2 to 92.1, pm_acc 84.7 to 87.5, pm_cm 85.9 to 94.3; settle_adb1 at most 0.022 %, schematic, same run. On the extracted accumulator cells (run of commit 7c0ea1d): pm_adb1 71.7 to 74.7, pm_adb2 89.6 to 91.4, pm_acc 83.8 to 86.3, pm_cm 87.8 to 95.5; settle_adb1 at most 0.0126 %.
   * - DR3
     - A halved Miller capacitor in the accumulator left pm_acc above 60 degrees, so it
       could not be caught.
     - blocks
     - The circuit faults are an uncrossed negative tap (match_25k) and a feedback
       capacitor at twice its value (the model's yield row).
     - ``uncrossed_tap`` in signoff/ulua.toml. Caught: the fault check of the signoff run of commit 6dc94a2 passed for both planted faults. The prototype moves by +0.49 dB at 25 kHz with h0 and h1 uncrossed, against the 0.25 dB of the row. The model's circuit fault is now the
       first delay block's capacitors entered a hundred times too small (DR16), caught by
       the noise row.
   * - DR4
     - A single-pole settling budget hid a 475 ns two-pole settling at 50 degrees.
     - blocks
     - 65 degrees in the accumulator's loop and 55 in each delay block's heaviest slot
       as design targets, with 50 degrees as the locked floor.
     - ota_ac and settle at ss_hot and ss_cold. Met: settle_acc 0.0087 % at ss_hot and 0.0128 % at ss_cold (run of commit fa3f2b1, read from slot 12), after the reset switches were widened and the outputs joined in reset (design notes).
   * - DR5
     - A cold start could leave a flip-around delay block latched with its pair off.
     - blocks
     - In reset every OTA input is tied to vcmi, every output to vcm, each CMFB control
       node to its reference, every capacitor sits between its references, and release
       starts S0 of period 0.
     - startup at every corner, from empty capacitors and from summing nodes at vdd, released
       after the shortest reset with a DC input applied (see SR1); the sequencer's reset
       test. startup_us 6.5 (tt), 7.0 (ss_hot), 8.5 (ss_cold), 6.5 (ff_cold) against 50, no
       block latched, the 0.25 V input read as 0.2491 to 0.2494 V, schematic, the waveforms
       of the clean-clone run of commit fa3f2b1 read over whole input periods;
       seq_bench reports unknown_outputs = 0.
   * - DR6
     - An FFT of the return-to-zero pin reads 2.8 dB low.
     - blocks
     - Benches read the next stage's sample as out_valid falls, never the pin.
     - ``tests/test_measure.py`` (a synthetic return-to-zero pin reads 0.00 dB through the
       sampler path and the reset level on the raw pin): passes. tones_tt. match_5k, match_25k and match_50k read -0.034, -0.020 and -0.022 dB at tt, schematic, clean-clone run of commit fa3f2b1.
   * - DR7
     - A 1 mV offset step needs a 1.07 fF capacitor, below the smallest legal MIM.
     - costs margin
     - The step toggles 40 fF units between vtrim_p and vtrim_n (vcm +/- 12.7 mV).
     - The run of commit 6dc94a2 read the step at 1.62 V, -40 and 125 C as 0.82 to 1.01 mV
       over twenty runs; the offset bench no longer reads it, to save 2 us a run. The
       offset after trim reads -0.89 to 0.73 mV against +/-3 mV, schematic, clean-clone
       run of commit fa3f2b1. DRC of the array waits for its layout.
   * - DR8
     - The trim procedure could write the wrong sign, units or encoding.
     - blocks
     - One swapped-sign pair, range checks, gain code first, one encoder per pin, and a
       second reading that accepts or rejects the part.
     - ``tests/test_trim.py`` (known answers, both orders, swapped polarity, volts against
       millivolts, two's complement, codes across zero, missing, empty, single,
       non-finite and scaled readings, a wrong-sign write, codes that never reach the part,
       see SR2): passes. The trimmed and offset benches use the first reading of the
       procedure and do not simulate the second.
   * - DR9
     - Kind models has no DRC, LVS or extraction, so a layout fault could not run.
     - blocks
     - The drawn accumulator gets layout keys and a configuration of kind analog.
     - ``signoff run signoff/ulua_acc.toml`` of commit 7925b6a: the dropped via in the
       array fails LVS, so the faults check passes. The layout keys in signoff/ulua.toml
       wait for the finger merge (signoff/pending, extracted_whole_circuit).
   * - DR10
     - Without mismatch samples the trimmed rows trimmed a perfect circuit.
     - blocks
     - The trimmed rows carry two mismatch samples at every corner.
     - trimmed, two samples at each corner, harmonics and image fitted over a whole period
       of 25 kHz. Every trimmed row met at every corner: shapes -0.062 to 0.032 dB, gain
       error -0.042 to 0.019 dB, image -50.3 to -49.9 dBc, THD (screening) -83.5 to
       -76.2 dBc, schematic, clean-clone run of commit fa3f2b1.
   * - DR11
     - 3,500 to 5,000 simulated microseconds at 3 to 5 CPU seconds each would not fit CI.
     - blocks
     - Speed measured first; short windows, one trim pair, one circuit a run.
     - Timed runs of ``benches/speed.sp`` at tt and the sign-off run's timeline are in the
       design notes. The circuit costs about 28 CPU s/us as first committed and about 21
       with the benches' settings, seven to nine times the plan's figure, so the whole
       whole ``.ci/run`` of commit 6dc94a2 took 84 minutes on 8 cores (specification check 4,558 s, faults 486 s), not the 30 minutes that the plan aims at.
   * - DR12
     - d_cosim hides the sequencer's supply current.
     - costs margin
     - The power bench runs the synthesised sequencer as kit cells at transistor level.
     - power prints ``power_analog_mw`` and ``power_logic_mw``. 1.073 mW in all, 1.040 mW analog and 0.033 mW for the sequencer, schematic, clean-clone run of commit fa3f2b1. The kit's cell netlists carry no junction areas and none of the cells' internal wiring capacitance, so the logic run understates the sequencer's current.
   * - DR13
     - The capacitor total was undercounted.
     - costs margin
     - ADB2 uses 0.5 pF; every capacitor is listed.
     - Capacitor total from the netlists in the datasheet. 52.7 pF in all, 0.026 mm2 of MIM at 2 fF/um2 (datasheet).
   * - DR14
     - Standard-Vt transmission gates are off at mid-rail at ss, -40 C, 1.62 V.
     - blocks
     - Signal switches use nfet_01v8_lvt (L 0.15) and pfet_01v8_lvt (L 0.35).
     - ``benches/tg_ron.sp`` at ss_cold: largest on-resistance 7.74 k (ss_cold) and 2.15 k (tt) from 0.4 to 1.4 V for one gate, schematic, signoff sim.

Second review
-------------

A second reading of the plan and the specification found two more cases. Both held for
the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Item
     - Failing case
     - Fix
     - Test or run, and result
   * - SR1
     - Released before its bias settles, a delay block can stay latched while the output
       pins, which belong to the accumulator and its own CMFB, still sit at vcm, so a
       start-up figure built from bias currents and the output common mode passes with
       most of the signal path dead.
     - The datasheet states the shortest reset, 16 clock periods once vdd, iref and clk
       are valid, and the startup bench releases there. Its figure now waits for the
       output common mode of all three OTAs and for the held output of a 0.25 V DC input,
       and a common mode left more than 50 mV from vdd/2 fails the run. The held DC
       reading is the project's own row ``startup_dc_read`` (0.21 to 0.29 V, the trim
       procedure's acceptance).
     - startup at every corner: 7.0 (tt), 6.5 (ss_hot), 9.5 (ss_cold) and 6.5 us (ff_cold)
       against 50, and the 0.25 V input read as 0.2488 to 0.2495 V, schematic, ``signoff run`` of commit 6dc94a2. No
       run was made with a planted latch, so the new criterion has not been seen to fail.
   * - SR2
     - A retest after trimming with only the first reading's limits (gain 0.9 to 1.1,
       offset within 15 mV) accepts a part whose codes never reached it, and a 7 mV part
       given the wrong offset sign, which then reads 14 mV.
     - The procedure already accepted a part only when the retest reads the gain within
       one gain step of unity and the offset within one offset step of zero (half a step
       of rounding and half a step for the reading's error and the step's own spread).
     - ``tests/test_trim.py``: codes that never reach the part (gains 0.95 and 1.006,
       offsets 8 and 1.2 mV) and the wrong sign on a 7 mV part are rejected, and a part
       at the edge of the retest limits meets 0.2 dB and 3 mV. All pass.


Review of the first complete circuit
------------------------------------

The first complete circuit and its verification were reviewed against the specification
once every transistor row was met on the schematic. R1 to R4 are the faults that this
review showed in the verification, and DR15 to DR19 those that it showed in the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 26 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - The trim pair at 27 C and 1.8 V was simulated once and its outputs copied to
       ss_hot and ss_cold of a trimmed sample and to both temperatures of an offset
       sample, so those runs did not simulate their own pair.
     - blocks
     - The store is gone. Every corner, sample and temperature simulates its own pair:
       eight in trimmed, twenty in offset.
     - The clean-clone ``.ci/run`` of commit fa3f2b1 ran eight trim pairs in trimmed and twenty
       in offset, each in its own run folder. ss_hot and ss_cold of a trimmed sample, and
       both temperatures of an offset sample, read the same pair to the last digit (for
       example gain 0.99743 and offset -1.562 mV), as their decks are the same.
   * - R2
     - The whole ``.ci/run`` of commit 6dc94a2 took 84 minutes on 8 cores and about 610
       CPU minutes, several hours on 2 cores, against CI's 120 minutes.
     - blocks
     - See DR15. DC readings, the 5 and 50 kHz gains and start-up run on a digital
       clock that only the sequencer sees, the 5 and 50 kHz tones share one run, and
       the offset and settle runs are shorter.
     - Missed. The clean-clone ``.ci/run`` of commit fa3f2b1 took 607 CPU minutes and
       126 minutes on 8 cores (design notes, with each bench's CPU). It is listed in
       signoff/pending with that figure.
   * - R3
     - The crossings of the specification's ranges (slow and cold, fast and hot at low
       supply, passives against transistors) were never run.
     - blocks
     - ``make crossings`` runs ota_ac, ota_offset, tg_ron, settle, startup and power at
       four crossings outside CI (benches/crossings.toml).
     - ``make crossings`` of commit 76278ab, schematic, with ota_offset and tg_ron run at
       every crossing by ``signoff sim`` once the configuration was mended: every row that
       was read holds (phase margins at least 68.1 degrees, settling at most 0.0321 %,
       start-up at most 8.5 us, ota_offset sigma at most 0.83 mV). Three failures are
       listed in signoff/pending: the synthesised sequencer as kit transistors loses its
       schedule at ff, 1.62 V and 125 C, its power run at ff, 1.98 V, -40 C with high res
       and cap did not end, so power was read at two crossings only (0.846 and 0.966 mW),
       and the OTA's DC gain is 58.6 dB at ff, 1.62 V and 125 C against the plan's 60 dB.
       Figures in the design notes.
   * - R4
     - On a machine whose python3 has numpy but neither matplotlib nor pytest, ``make
       demo`` failed at its plot after a quarter of an hour and ``make test`` at once.
     - costs margin
     - Both targets install the package with its plot and test extras first, and the
       demo states what it simulates and how long that takes before it starts.
     - A fresh clone with a new Python environment that held nothing: ``make test`` installed
       the package and its extras and passed (213 tests, the sequencer's bench with 0
       failures); ``make demo``
       then stated its 48.7 us, ran it at tt in 1,392 CPU s on a shared machine and wrote
       its plot (gain -0.032 dB, image -50.3 dBc, THD -84.0 dBc at the screening
       setting). Both ran from a clone of commit d261ff8; the set-up targets have not
       changed since.
   * - DR15
     - The CI budget of 3 to 5 CPU s/us was set before the locked rows were counted. They
       need about 1,900 us of whole circuit at about 21 CPU s/us, near 650 CPU minutes,
       and the 47.5 us THD run alone took 17 CPU minutes against a 15-minute cap.
     - blocks
     - The budget is set from the measured cost. Every saving is judged by the held
       samples, gain and THD against a tighter run, THD keeps the pulse clock and its
       converged figure comes from ``make thd``, and benches still share no results.
     - The clean-clone ``.ci/run`` of commit fa3f2b1: 607 CPU minutes and 126
       minutes on 8 cores; of commit c8d658f, with KLU: 452 CPU minutes and 75 minutes on
       8 cores. Each bench prints the CPU of its runs (``cpu_s``). The THD study and every
       saving's check are in the design notes. The budget is missed and stands in
       signoff/pending with its best figure.
   * - DR16
     - Once the array is drawn, a feedback capacitor doubled in the schematic never
       reaches a bench, and one uncrossed 3-unit tap moves the 25 kHz gain by only 0.24
       to 0.25 dB, inside match_25k.
     - blocks
     - The tap fault leaves h0 and h1 uncrossed (0.49 dB). The model's circuit fault is
       the first delay block's capacitors entered a hundred times too small, which the
       model reads from the simulated netlist, and a draw whose trim is rejected counts
       as a failed yield draw.
     - ``uncrossed_tap`` (h0 and h1 uncrossed) in signoff/ulua.toml: caught; the faults check of the clean-clone run of commit fa3f2b1 passed for it and for the removed non-overlap tick. The
       delay-block capacitor fault, ``adb1_caps_small`` against spec:noise, came with the
       model (commit cc5f2f3). ``signoff run signoff/ulua.toml --only faults`` on a clean
       clone of commit e85ba47 ran the patched copy's noise row at the four corners and
       read 658.9 to 1189.9 uVrms against 350, so it is caught; that run was stopped in
       its clean reference run, and no whole run's faults check has run it yet.
   * - DR17
     - With 4.32 um units a unit that needs its own via2 landing breaks capm.11 at a
       5.8 um pitch, and the straps add summing-node capacitance where settle_acc at
       ss_cold left about 130 fF of room.
     - blocks
     - A pitch of at least 6.12 um, or one tap's units under shared plates, and straps
       planned against the summing-node margin.
     - ``signoff run signoff/ulua_acc.toml`` of commit 7c0ea1d, SIGNOFF PASS: DRC of
       ulua_acc_array is clean at a 7.36 by 5.90 um pitch, each unit with its own via2
       landing. Eight central columns hold only summing-node units, so the array's wiring
       adds 77 fF (sum_p) and 76 fF (sum_n), against 149 and 176 fF in the first placement
       of commit 7925b6a; the drawn OTA adds 82 fF to each of its inputs. ``signoff sim``
       of settle at ss_cold with all four cells extracted read settle_acc 0.0146 %
       (schematic 0.0128 %), and the whole-circuit rows of every corner run on the
       extraction in the sign-off run (README).
   * - DR18
     - In kind analog a row fails at every corner while a cell of its bench has no
       layout, and the accumulator's loop needs transmission-gate loads and bias.
     - blocks
     - ulua_tg is drawn too, and acc_loop lists only drawn cells and builds its bias from
       kit devices in the deck, fed from a 10 uA source.
     - ``signoff run signoff/ulua_acc.toml`` of commits 7925b6a and 7c0ea1d, SIGNOFF PASS: acc_loop
       lists only the four drawn cells, and its bias is the macro's bias schematic of kit
       devices fed from 10 uA. pm_acc_drawn reads 86.2 to 98.0 degrees on the
       project's extraction (commit 7c0ea1d), with no shunt on any node.
   * - DR19
     - The schematic holds the CMFB's capacitors as single MIMs of 13.99 and 9.85 um, and
       LVS merges parallel capacitors only when their sizes are equal.
     - blocks
     - Each capacitor is drawn as the schematic gives it.
     - ``signoff run signoff/ulua_acc.toml``: LVS of ulua_cmfb matches (22 devices, 13
       ports), with XC1 and XC2 drawn at 13.99 um on the 5 nm grid.

Review of the extracted circuit
-------------------------------

The circuit with its accumulator drawn and extracted, and the plan's cost target, were
reviewed once the whole specification was met. R5 to R9 are the faults that the review
showed in the circuit and its benches, and DR20 to DR22 those that it showed in the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 26 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R5
     - ngspice lowercases the deck, so in a clone under a folder with capitals every
       co-simulated run lost its sequencer.
     - blocks
     - Each whole-circuit deck names the compiled RTL by its path relative to the run
       folder, and a bench refuses a path that would still carry a capital.
     - tests/test_cosim_path.py runs a co-simulated deck from a clone in a folder named
       Clone.Ox9j: out_valid falls every 500 ns. With the absolute path in its place the
       same test ran into its time-out.
   * - R6
     - In reset the vcm pin and every OTA output sat near 0.65 V (empty capacitors) or
       1.22 V (charged) at tt, and the pin reached vdd/2 only 3.5 us after release.
     - costs margin
     - The vcm pin has its own follower in the bias, fed from the divider through a
       0.1 MOhm, 0.5 pF filter, and the core's reference is a net of its own. The OTA
       outputs still sit off vdd/2 in reset, because their output stages run open-loop
       there, and recover within the start-up figure (design notes, "The vcm pin left
       vdd/2 in reset").
     - startup prints vcm_release_mv and fails beyond 50 mV, and the project row
       startup_vcm_release holds it within 10 mV. ``signoff sim`` of startup on the mended
       circuit: 3.73 (tt), 2.78 (ss_hot), -1.03 (ss_cold) and 5.42 mV (ff_cold), startup
       unchanged at 6.5, 7.5, 9.0 and 6.5 us.
   * - R7
     - The OTA's DC gain reads 58.6 dB at ff, 1.62 V, 125 C, against the plan's 60 dB,
       and the trimmed rows had not been run there.
     - costs margin
     - None needed: the trimmed rows hold there.
     - benches/crossings.toml, trimmed and converged at fast_hot_low, two mismatch samples,
       schematic cells: gain error -0.0067 and -0.0502 dB (converged -0.0097 and -0.0567),
       shapes within 0.051 dB, image -51.5 to -50.4 dBc, THD -74.6 and -73.9 dBc
       (converged -70.8 and -71.6). The pending row is cleared.
   * - R8
     - The noise estimate left out the CMFB's and the bias's noise and counted the
       delay blocks' sampling switches twice, with 22 uVrms of margin at ss_hot.
     - costs margin
     - The model counts every source once: the samplers' share of each delay block's
       .noise is taken out, the CMFB's kT/C and the references through unequal sides
       are added, and the accumulator's .noise is taken with every offset-trim bit set.
     - ``signoff sim signoff/ulua.toml model``: 288.5 (tt), 321.0 (ss_hot), 258.5 (ss_cold)
       and 268.3 uVrms (ff_cold) against 350, with the vcm pin's follower in place 321 at
       ss_hot again. No circuit needed mending.
   * - R9
     - ``make demo`` simulated the schematics of the drawn cells, while every signed-off
       figure comes from their extraction.
     - costs margin
     - The demo simulates the netlist that the sign-off simulates (drawn cells extracted,
       bias schematic), on the edge clock of the 25 kHz benches, and says so.
     - ``python3 benches/demo.py`` before the vcm pin's follower: gain -0.083 dB over a whole
       period, image -52.5 dBc, THD -78.3 dBc, 706 CPU s; tones_tt on the same netlist and
       clock read match_25k -0.0772 dB over half a period.
   * - DR20
     - 240 CPU minutes would take about 130 minutes on 2 cores, over CI's 120.
     - blocks
     - The target is 200 CPU minutes, and one run on 2 cores shows its wall time.
     - Missed: see ``ci_cpu_budget`` in signoff/pending and the design notes ("The cost of
       a simulated microsecond"). The run on 2 cores was not made, because the CPU is not
       within 200 minutes.
   * - DR21
     - The listed savings could not reach the target.
     - blocks
     - Each candidate measured on one profile before it is taken.
     - The speed deck's profile and eleven variants are in the design notes. The edge
       clock serves the 25 kHz tones at three quarters of the pulse clock's iterations and
       the 25 kHz period is one run; the operating-point start, a looser trtol and the
       edge clock for the DC readings, the 5 and 50 kHz gains and settling were refused on
       their figures.
   * - DR22
     - The digital clock can move a trim pair's offset by more than a tenth of a step.
     - costs margin
     - The pair on both clocks compared; past 0.1 mV or 0.01 % the pair goes back to the
       pulse clock.
     - ``make clocks`` (benches/clocks.toml): the digital clock read the pair's gain 0.013 to
       0.037 % and, at ss_cold sample 2, its offset 0.148 mV and the zero-input offset
       0.142 mV away from the pulse clock, so the trim pairs and the zero-input runs are
       back on the pulse clock.
