Design review
=============

The plan was reviewed before design work by working concrete cases through it, and reviewed a
second time by reading the plan against the specification. Each case is kept below with its
severity, the fix or the reason for none, and the run or test that covers it. Runs named
``signoff sim`` were made one bench at one corner while designing; their folders are not kept.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covering test or run, and its result
   * - 1
     - The 100 uV seed rings down before the core has gain, so the wake-up would measure layout
       symmetry and solver tolerance instead of the design.
     - serious
     - Two-phase kick (replica pre-charge of vtail, then filter bypass). vntol of 1 nV in the
       wake-up deck. The bench prints the envelope minimum (``seed_floor_uv``). The bank
       switches have an odd finger count, so their junctions are equal at both ends.
     - ``make review-seeds`` and ``make review-vntol`` at tt. Growth moves by about 1.5 ns a
       decade of seed and the seedless run grows 9 ns later than the 100 uV one; the wake-up
       figure is set by the end of the kick. See below the table.
   * - 2
     - The constant-gm tail current spreads by about 2.4 between ss and ff, so swing at ss and
       device voltages at ff bound it from both sides.
     - serious
     - Tail current and peak voltages printed at every corner by the band and wake-up benches.
       The pair's peak gate-source and gate-drain voltages and the varactor's gate-bulk voltage
       are rows of the project's own (1.5 V). The first cut read 1.62 V gate-source at ff, so the
       pair was widened to 96 um at a lower tail current (doc/failures.rst).
     - band and wakeup at every corner in ``signoff run``: ``tail_code0_ma``,
       ``tail_code7_ma``, ``tail_ma``, ``vgs_peak_v``, ``vgd_peak_v``, ``vds_peak_v``,
       ``varactor_vgb_peak_v``. In the first whole run the tail is 0.68, 1.10 and 1.51 mA at ss,
       tt and ff, the swing at ss, code 7 is 573 mV, and the peak gate-source voltage at ff,
       code 0 is 1.31 V with 1.29 V drain-source. Values in the README.
   * - 3
     - A short power-down leaves the kick one-shot unarmed, so the tail charges at the filter's
       time constant.
     - serious
     - The delay nodes are cleared by enb within 2 ns of en falling.
     - rewake bench at every corner in ``signoff run``, held to 200 ns by the project's row
       ``rewake``. The worst of the four cases reads 23.6 ns at tt, 46.4 ns at ss and 13.4 ns at
       ff in the first whole run.
   * - 4
     - The envelope model has no power-down state.
     - serious
     - The model's power-down state holds the envelope at the seed, and its enable is a smooth
       step with no events (model/tinstart.va, datasheet).
     - model bench at every corner in ``signoff run``, held to 15 % by the model row. The model's
       wake-up is within 2.1, 7.9 and 3.5 % of the transistors' at tt, ss and ff in the whole run
       named in the README.
   * - 5
     - The band had no margin at the supply and temperature crossings.
     - serious
     - Typical targets of 2.68 GHz (code 0) and 2.22 GHz (code 7).
     - Band at the three corners in ``signoff run``, and at the six crossings once (third
       review, Crossings). The two passive crossings and ff, 1.32 V, -40 C are rows of
       signoff/crossings.toml.
   * - 6
     - Varactor oxide at the ends of the vtune range.
     - moderate
     - The gates are held at vdd, less a drop at low vtune, which keeps the varactor on the
       accumulation side over vtune 0 to vdd (second review, case 1, and the gate level below).
       The coupling ratio keeps the gate swing small where the dc gate-bulk voltage is
       largest.
     - tune bench at every corner, ``varactor_vgb_peak_v`` over vtune 0 to vdd, held to 1.5 V by
       the project's row ``varactor_oxide``. At ff, 1.32 V, 85 C it reads 1.42 V
       (``signoff sim signoff/tinstart.toml tune --corner ff_1p32V_85C``).
   * - 7
     - The whole CI run could pass 30 minutes.
     - moderate
     - Benches that start from a settled bias run 70 to 100 ns each. Run times are taken from
       the CI log.
     - The first whole ``.ci/run`` took 29 minutes, 1750 s of it in the spec group. Its log gives
       only the group's total, so the time of each run was read from the file times of its
       folder. rewake at ff was the longest (1491 s) and sets the total. Times in the README.

Gate level of the varactor
~~~~~~~~~~~~~~~~~~~~~~~~~~

The varactor's gates are held at vdd through 5 kohm of rppd, less a drop that acts only at low
vtune. Each gate feeds a sink on vtail (a sixteenth of the tail device) through a pmos gated by
vtune and a pmos switch gated by sleep, both in a vdd well. At vtune 0 the gate sits 0.13 V (ss)
to 0.22 V (ff, -40 C) below vdd, which is where the peak gate-bulk voltage is reached. As vtune
rises the pmos loses its gate drive and the drop vanishes, so at vtune = vdd the gate is at vdd
and the gate-bulk voltage stays out of the inversion rise of the capacitance, which at 2.4 GHz
starts near -0.2 V at ff, 85 C. The switches open in power-down, so the sleep current is
unchanged.

The plan asked for a gate level that does not follow vdd. With source and drain on vtune such a
level puts the capacitance minimum inside the vtune range at 1.32 V, since the range itself
follows vdd (pushing attempt 1). With source and drain on vss the channel cannot invert and the
curve stays monotonic, but a level near 1 V from the bias current spreads over the corners and
carries the reference's noise onto both gates (pushing attempt 2). Frequency pushing therefore
stays a stretch row that is unmet.

.. list-table:: Trade for the varactor's oxide margin (extracted, ``signoff sim`` one bench at one
   corner, before on the redrawn core and after with the drop)
   :header-rows: 1

   * - figure
     - before
     - after
   * - varactor gate-bulk peak, ff, 1.32 V, 85 C
     - 1.45 V
     - 1.34 V
   * - varactor gate-bulk peak, ff, 1.32 V, -40 C (crossing)
     - 1.47 V
     - 1.375 V
   * - fine range at tt, ss and ff
     - 98.5, 102.9 and 88.5 MHz
     - 95.1, 93.0 and 87.5 MHz
   * - vtune step settling (worst)
     - 20.8 ns
     - 13.3 ns
   * - swing at ss, code 7 (band, core alone)
     - 510.3 and 482.1 mV
     - 491.5 and 466.3 mV
   * - band margin at the crossings (low and high)
     - 51 and 5.8 MHz
     - 51.8 and 62.5 MHz
   * - frequency pushing at tt
     - 185.2 MHz/V
     - 118.4 MHz/V
   * - phase noise at tt (Leeson, then Leeson plus the gates' FM)
     - -115.5 dBc/Hz
     - -114.8 dBc/Hz
   * - sleep at ff, 1.32 V, 85 C
     - 1.465 uA
     - 1.468 uA

The bank capacitors grew from 7.1 um to 7.4 um in one direction and the fixed capacitors shrank
from 3.9 um to 2.9 um, which restored the high band crossing that the RF devices' rings had
taken. The varactor fingers grew from 20 um to 21.2 um and the coupling capacitors to 20.7 um in
one direction, 6 % more varactor branch, to win back part of the fine range. The binding limit
is the swing at ss, code 7: each of these additions and a smaller gate resistor costs swing
there, and 100 MHz of fine range at ff cost 40 mV of it. The fine range's margin at ff is
therefore 7.5 MHz, where it was 23.6 MHz before the RF devices.

Seed and solver tolerance (finding 1)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make review-seeds`` ran the wake-up bench at tt with seeds of 1 mV, 100 uV, 10 uV and none, and
``make review-vntol`` ran it with vntol of 1 uV in place of 1 nV. The growth time is the time from
the edge until the differential envelope first passes 0.5 V, read from each run's raw file with
the project's envelope procedures.

.. list-table::
   :header-rows: 1

   * - run
     - seed_floor_uv
     - growth to 0.5 V (ns)
     - wakeup_ns
     - freq_settle_ns
   * - seed 1 mV
     - 446
     - 7.00
     - 23.10
     - 33.06
   * - seed 100 uV
     - 44.6
     - 8.36
     - 23.10
     - 33.08
   * - seed 10 uV
     - 4.46
     - 9.95
     - 23.10
     - 33.10
   * - no seed
     - 2.6e-6
     - 17.30
     - 22.65
     - 32.82
   * - seed 100 uV, vntol 1 uV
     - 44.6
     - not read
     - 23.10
     - 33.08

The core has gain within about 2 ns of the edge, so 45 % of the seed is left when growth starts,
and growth moves by about 1.5 ns a decade of seed. The seedless run starts from a few picovolts
and grows clearly later. The wake-up figure hardly moves, because the envelope overshoots to about
120 % of its final value while the kick holds the tail above its settled current, and the time at
which it falls back within 10 % is set by the end of the kick. The seedless run overshoots less
and settles 0.45 ns sooner. vntol of 1 uV against 1 nV moves the wake-up by less than 0.01 ns.

Before the bank switches were given an odd finger count, the seedless run started from a 0.7 uV
step at the edge, made by the unequal junctions at the two ends of each switch
(doc/failures.rst).

Second review
-------------

The cases below were found by reading the plan and the specification. Each was run as the
shortest simulation that would show it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covering test or run, and its result
   * - 1
     - Fine tuning can turn over inside the vtune range, and no bench swept vtune. Confirmed: at
       ff the frequency fell by 2.8 MHz from vtune 0.99 V to 1.32 V (code 0), and the range at
       code 7 was 49 MHz.
     - serious
     - Varactor four times larger with the coupling capacitor at 0.7 of its least capacitance,
       gates at vdd (see above). Failure noted in doc/failures.rst.
     - tune bench at every corner: vtune in five steps of vdd/4 at codes 0 and 7. Project rows
       ``fine_slope`` (every step rises by 1 MHz or more) and ``fine_range`` (80 MHz or more).
       At ff it reads 8.8 MHz least step and 97 MHz range.
   * - 2
     - Wake-up judged on amplitude alone passes an output that is still off frequency.
     - serious
     - The varactor gates sit at vdd through rppd in power-down, so no generator has to start.
       The drop that forms at low vtune after the edge (gate level below) settles with the
       bias. Frequency settling is measured and held by the project's row ``on_frequency``.
     - wakeup bench prints ``freq_settle_ns``: time from the edge until every ten-cycle
       frequency stays within 1 MHz of the frequency over 450 to 500 ns. 33.1 ns at tt. The
       measurement is tested on a synthetic settling chirp.
   * - 3
     - Wire resistance between windings, bank and varactor is missing from a capacitance-only
       extraction.
     - serious
     - The layout script prints each tank path's squares, vias and resistance, and lumps them
       into one series resistance a port, which the top carries beside the capacitance-only
       extraction (third review, case 13).
     - ``make layout`` prints ``wire_dp_ohm`` to ``wire_gn_ohm`` (0.153, 0.153, 2.28 and
       2.35 ohm). The tank-loss breakdown below gives the wires 1.9 % of the tank conductance at
       ss, code 7.

Third review
------------

The whole circuit of the first landing was reviewed by reading its netlists and benches and by
runs at the locked corners and at crossings. The cases below were each seen in a run, and the
repairs came with the drawn core. Runs named ``signoff sim`` were made one bench at a time while
designing; the figures that the rows judge are those of the whole run in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covering test or run, and its result
   * - 8
     - CI time: rewake at ff took 1491 s, and the spec group about 170 core-minutes.
     - serious
     - The transformer's coupling branch rang at 47 GHz and held the step near 1 ps; its
       inductance is now a tenth of the T2 value. The RF model card (case 13) adds internal nodes
       and iterations, so the sign-off options are trapezoidal integration, reltol 1e-3,
       trtol 50 and KLU (sparse for the noise analysis). Benches that do not test the kick start from the enabled operating
       point; band, tune and codes run in one transient each; rewake runs one power-down a run.
     - Side by side below: every figure of band and wakeup on the landed circuit within 0.3 %
       of the first whole run but ``freq_settle_ns``. Run times in the README.
   * - 9
     - Code 7 at 2.3602 GHz at ss, 1.08 V, -40 C with bcs passives, and code 0 only 58 MHz above
       2.52 GHz at ff, 1.32 V, 85 C with wcs passives.
     - serious
     - Coarse range re-centred on the extracted core with the RF model card; the coupling
       capacitor and fixed capacitors set the span. Rows of signoff/crossings.toml hold 20 MHz
       inside the limits.
     - Rows of signoff/crossings.toml in the whole run: code 7 at 2.295 GHz at ss, 1.08 V,
       -40 C with bcs passives, and code 0 at 2.586 GHz at ff, 1.32 V, 85 C with wcs passives.
   * - 10
     - Pair gm over mismatch at ss: 5 of 30 samples under 6.0 mS; supply adds 10 % at ss.
     - serious
     - Tail, mirror input and buffer sinks at l=2u with about 0.2 V of overdrive, in fingers of
       one width; the reference's unit and wide devices split into the instances they are
       drawn as, since the kit draws a length error per instance. Then centred with the set
       resistor.
     - Over 1.08 to 1.32 V at ss the gm moves by 4.5 % (was 9.8 %). Rows ``bias_mismatch_slow``
       and ``bias_mismatch_fast``, 30 samples each: 6.30 to 7.06 mS at ss and 8.72 to 9.37 mS at
       ff in the whole run.
   * - 11
     - Off bank switches at 1.98 V gate-drain at ff, code 0.
     - serious
     - The off units' nodes sit at 0.4 vdd through a pass gate from a divider that power-down
       cuts, so sleep current is unchanged.
     - Project row ``bank_oxide``: worst of a bank switch, off at code 0 and on at code 7, from
       the enable edge; 1.36 V at ff in the whole run.
   * - 12
     - Oxide rows read only the last 20 ns.
     - serious
     - The band bench reads every stress peak from the enable edge, through the kick at code 0
       and vtune 0, where the varactor's gate-bulk voltage is largest.
     - Rows ``pair_oxide_gs``, ``pair_oxide_gd``, ``varactor_oxide`` and ``bank_oxide``; the
       varactor is the tightest, 1.45 V at ff and 1.475 V at ff, 1.32 V, -40 C (crossing row).
   * - 13
     - RF losses not modelled.
     - serious
     - rfmode=1 on the pair, the varactor and the bank switches, written one instance per
       finger, as the extraction gives them (doc/failures.rst). n-well ties between varactor
       fingers. Loss table below.
     - Before and after below; band at ss on the schematic core.
   * - 14
     - An enable glitch of 0.15 to 2 ns discharges vtail faster than the one-shots clear.
     - moderate
     - Power-down reaches vtail, iref, vbuf and the reference 1.5 ns after en falls, through an
       RC delay and a NAND that releases at once; the one-shot clears are three times stronger.
     - Project row ``rewake_glitch``: glitches of 1, 0.5 and 0.2 ns at tt and ss, worst 20.6 ns
       at ss in the whole run; at tt no glitch takes the swing out of its 10 % band.
   * - 15
     - The varactor gate network settles in 55 to 145 ns.
     - moderate
     - Gate resistors of 5k instead of 42k; they cost 2.2 % of the tank conductance with the
       bias resistors (loss table).
     - Project row ``tune_settle``: a vdd/8 step at code 0, 18.0 to 20.0 ns in the whole run.
   * - 16
     - Sleep and function measured at one setting.
     - moderate
     - None needed in the circuit.
     - The sleep bench reads codes 0 and 7 at vtune 0 and mid fine voltage, the worst held to
       2 uA (1.46 uA at ff). Project row ``function_code0``: 391 mV at ss.

The bias bench now starts from power-down, and every one of its 90 mismatch samples reaches its
operating point without the transient fallback. The phase-noise bench, whose .ac and .noise need
the enabled operating point, took it directly on that circuit: dynamic gmin stepping at tt and
ff, source stepping at ss, never the transient fallback. The buffer's comment now states the sink
current that the mirror gives.

Solver settings
~~~~~~~~~~~~~~~

The landed circuit was run with the new options (trapezoidal integration, reltol 1e-3, trtol 50,
KLU) and compared with the first whole run of ``.ci/run``, which used gear integration with
reltol 1e-4 and the sparse solver. The transformer's coupling branch was left as landed, so only
the options differ.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, first run
     - tt, new
     - ss, first run
     - ss, new
     - ff, first run
     - ff, new
   * - band.freq_code0_ghz
     - 2.692
     - 2.6908
     - 2.733
     - 2.732
     - 2.668
     - 2.6661
   * - band.freq_code7_ghz
     - 2.241
     - 2.2415
     - 2.208
     - 2.2103
     - 2.256
     - 2.2556
   * - band.amp_code0_mv
     - 1102
     - 1103.1
     - 867.4
     - 867.7
     - 1280
     - 1280.9
   * - band.amp_code7_mv
     - 930.4
     - 930.7
     - 573.2
     - 573.3
     - 1188
     - 1189.1
   * - band.vgs_peak_v
     - 1.075
     - 1.076
     - 0.8096
     - 0.81
     - 1.305
     - 1.307
   * - wakeup.wakeup_ns
     - 23.1
     - 23.11
     - 43.55
     - 43.55
     - 13.43
     - 13.42
   * - wakeup.amp_final_mv
     - 924.6
     - 924.8
     - 563.2
     - 563.2
     - 1184
     - 1184.1
   * - wakeup.freq_ghz
     - 2.242
     - 2.242
     - 2.208
     - 2.2102
     - 2.256
     - 2.2557
   * - wakeup.seed_floor_uv
     - 44.6
     - 44.54
     - 20.45
     - 20.40
     - 70.05
     - 70.21
   * - wakeup.freq_settle_ns
     - 33.08
     - 33.52
     - 34.07
     - 31.78
     - 24.27
     - 24.27

Every figure lies within 0.3 % of the first run but ``freq_settle_ns``, which moves by 1.3 % at
tt and 6.7 % at ss. That figure is the time at which a ten-cycle frequency, approaching its final
value with a time constant of about 15 ns, last leaves a 1 MHz band, so a numerical frequency
error of 0.1 MHz moves it by more than a nanosecond. It is not resolved to 1 % by any setting
tried at ss: 34.07 ns at gear, reltol 1e-4 with either solver; 32.71 ns with a 5 ps step at gear,
reltol 1e-4, 3e-4 or 1e-3; 31.78 ns with a 2.5 ps step and 30.86 ns with a 1.25 ps step at gear,
reltol 1e-3. A converged reference (trapezoidal rule, reltol 1e-4, trtol 1, 1 ps maximum step)
reads 33.51 ns at tt and 31.31 ns at ss, so the first run's 34.07 ns at ss was itself 8.8 % off,
and the new options move the figure toward the reference. The figure also moves in whole cycles
of the ten-cycle window, about 0.45 ns or 1.3 to 1.8 % of its value. Its limit is 200 ns, and it reads 20 to 51 ns on the current circuit. The new
options were kept for this reason, which is the one exception to the 1 % rule. Gear integration
at the same 5 ps step read the frequencies up to 0.26 % low, which the trapezoidal rule does
not. On the landed circuit the new options shorten the wake-up run at ff from 597 s to
149 s and the band run at tt from 266 s to 61 s.

On the current circuit, with the extracted core, a band run with the same converged reference
settings gives how far each setting reads the frequency low:

.. list-table::
   :header-rows: 1

   * - setting
     - tt, code 0
     - tt, code 7
     - ff, code 0
     - ff, code 7
   * - gear, reltol 1e-3, trtol 50, KLU
     - -6.2 MHz
     - -3.7 MHz
     - -6.9 MHz
     - -3.2 MHz
   * - gear, reltol 1e-4, sparse
     - -2.2 MHz
     - -1.4 MHz
     - -3.7 MHz
     - -1.5 MHz
   * - trapezoidal, reltol 1e-3, trtol 50, KLU (sign-off)
     - -1.7 MHz
     - -1.0 MHz
     - -1.8 MHz
     - -0.9 MHz

The sign-off setting reads code 7 about 1 MHz under the converged frequency, on the side of the
band_low limit, which the 20 MHz of the crossing rows covers. No reference could be made at ss:
gear at reltol 1e-4 passed 30 minutes there on the current circuit.

A re-wake is read over the 60 ns after enable rises, to keep each run short. The power-down of
100 ns at ss reads 38.2 ns so, and 40.0 ns with an 85 ns window (``signoff sim`` of the rewake
bench at ss_1p08V_m40C with down=100n), because the swing is still a few percent from its
settled value when the shorter window ends.

Crossings
~~~~~~~~~

Each block's shortest bench (band for the core and the buffer, bias for the mirror, startup for
the reference, sleep for all of them, tank for the transformer, which has no corner) was run once
on the extracted core at the six crossings, with a scratch configuration that includes
signoff/tinstart.toml and adds the corners: ``signoff sim CONFIG BENCH --corner
ss_1p32V_m40C,ff_1p08V_85C,ss_1p08V_m40C_bcs,ff_1p32V_85C_wcs,ss_1p08V_85C,ff_1p32V_m40C``.
Corners named _bcs and _wcs take the passives of the other end; the others take the passives of
their process end, as the locked corners do. These runs used gear integration, before the
sign-off options moved to the trapezoidal rule.

.. list-table::
   :header-rows: 1

   * - crossing
     - code 0 (GHz)
     - code 7 (GHz)
     - swing code 7 (mV)
     - varactor gate-bulk (V)
     - gm (mS)
     - reference (uA)
     - sleep (uA)
   * - ss, 1.32 V, -40 C
     - 2.6744
     - 2.1248
     - 539.5
     - 1.471
     - 7.01
     - 154.8
     - 0.0015
   * - ff, 1.08 V, 85 C
     - 2.6677
     - 2.2299
     - 884.3
     - 1.229
     - 8.64
     - 269.9
     - 1.31
   * - ss, 1.08 V, -40 C, bcs
     - 2.7841
     - 2.2834
     - 667.4
     - 1.199
     - 7.74
     - 181.9
     - 0.0006
   * - ff, 1.32 V, 85 C, wcs
     - 2.5719
     - 2.0897
     - 730.9
     - 1.454
     - 7.93
     - 235.6
     - 1.46
   * - ss, 1.08 V, 85 C
     - 2.6542
     - 2.1248
     - 584.5
     - 1.198
     - 6.99
     - 195.5
     - 0.14
   * - ff, 1.32 V, -40 C
     - 2.6996
     - 2.2465
     - 843.8
     - 1.496
     - 8.74
     - 220.9
     - 0.025

Every block worked at every crossing and every row held, but the varactor's gate-bulk voltage at
ff, 1.32 V, -40 C came within 4 mV of the 1.5 V rule. It was mended with a lower coupling ratio
(twelve varactor fingers a side and a 19.5u coupling capacitor), after which the band bench there
reads 1.475 V, and the case is kept as the row ``varactor_oxide_crossing`` of
signoff/crossings.toml beside the two band rows. The table above is from before that change,
which moved the frequencies by under 0.5 %.

RF model before and after
~~~~~~~~~~~~~~~~~~~~~~~~~

Band bench at ss_1p08V_m40C on the schematic core as it stands, with and without rfmode=1:

.. list-table::
   :header-rows: 1

   * - figure
     - rfmode=0
     - rfmode=1
   * - code 0 (GHz)
     - 2.7658
     - 2.8453
   * - code 7 (GHz)
     - 2.1707
     - 2.1671
   * - swing code 0 (mV)
     - 933.2
     - 684.3
   * - swing code 7 (mV)
     - 588.3
     - 487.9

The RF card costs 27 % of the swing at code 0 and 17 % at code 7. Code 0 moves up by 80 MHz,
because the varactor behind its well resistance shows less capacitance at 2.4 GHz.

Tank loss at ss, code 7
~~~~~~~~~~~~~~~~~~~~~~~

``make tank-loss`` reads the open-loop tank resistance of the tank_ac bench at ss_1p08V_m40C,
code 7, mid fine voltage, on the schematic core with the wire resistance of the drawn one, and
again with each loss taken out in a copy. Each contributor's share is the conductance it took
out.

.. list-table::
   :header-rows: 1

   * - contributor
     - conductance (mS)
     - share
   * - bank switches, on-resistance
     - 0.184
     - 15.1 %
   * - varactor, RF model (gate, bulk and well resistance)
     - 0.119
     - 9.8 %
   * - bias resistors (bank 40k, varactor gates 5k)
     - 0.027
     - 2.2 %
   * - wires of the drawn core
     - 0.023
     - 1.9 %
   * - pair, RF model (gate, bulk and well resistance)
     - 0.023
     - 1.9 %
   * - buffer followers
     - -0.029
     - -2.4 %
   * - windings and the rest (pair output conductance, junctions)
     - 0.869
     - 71.5 %

The whole is 822.7 ohm differential at 2.23 GHz. The followers, loaded by 100 fF, give a small
negative input conductance. With the tail current of the extracted band run at ss (0.78 mA), a
current-limited pair would reach (2/pi) x 0.78 mA x 823 ohm = 407 mV. The band bench reads 479 mV,
because the gate windings drive the pair harder than a square-wave switch.

Fourth review
-------------

The drawn core, its extraction, the top netlist, the envelope model and the datasheet were
reviewed after the third landing by reading the drawn GDS and the extracted netlist and by runs
with a resistor in the tail's return. The plan's later section (the drawn macro) had a review of
its own, whose cases 24 to 28 are kept here with what the project does about each. The runs
named below were made with ``signoff sim`` one bench at one corner, on the extracted core unless
a row says otherwise; the row figures of the README come from the whole run named there.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covering test or run, and its result
   * - 17
     - The tail current returned to the vss pin through about 120 ohm of thin metal and single
       cuts, which the capacitance-only extraction did not see, while the mirror's input was
       referenced to the pin. With 120 ohm inserted, the bias bench at ss read 5.00 mS (limit
       6.0) and the band bench 279 mV of swing at code 7. At ff, 1.54 mA crossed single cuts
       rated 0.4 mA.
     - serious
     - The mirror's input device moved from bias_mirror into the tail's array (a dummy, four
       tail fingers, an input finger, and so on, the input fingers placed symmetrically about
       the axis), sharing the tail's source tie row, and iref now enters the core as a current.
       The tie row carries a stack from Metal1 to TopMetal1, and TopVia2 arrays take it onto two
       TopMetal2 straps that run down the sides to a TopMetal2 vss pin along the bottom edge.
       The layout script prints the resistance and the worst current density of every path
       that carries dc, at the fast corner's currents, and the top carries the tail's return
       (rwvss) and the iref line (rwiref).
     - Rows of signoff/tinstart_core.toml: ``tail_return`` (0.297 ohm, limit 1 ohm) and seven
       density rows, the worst 0.76 of the Metal1 limit and 0.77 of the Metal2 to Metal5
       limit. Bias at ss 6.73 mS, 6.32 to 7.05 mS over 30 samples, and core_swing at ss
       482.1 mV.
   * - 18
     - The reliability table was taken on the schematic core at vtune 0 and understated the
       overstress, and no row held the worst case.
     - serious
     - The band bench prints, from the enable edge to the end, the pair's gate-source,
       gate-drain and drain-source voltages, the followers' gate-source voltage, the
       varactor's gate-bulk voltage and the bank switches' oxide, with rows at every corner and
       crossing. It also prints the drain-bulk and gate-bulk voltages of the pair and the
       followers (``vdb_peak_v``, ``vgb_peak_v``), which exceed the kit's generic 1.6 V by
       design and are held by no row. ``make stress`` runs every device on the extracted core
       at ff and at ff, 1.32 V, -40 C, codes 0 and 7, vtune 0, vdd/2 and vdd.
     - The rows ``pair_oxide_gs``, ``pair_oxide_gd``, ``pair_drain_source``,
       ``follower_oxide_gs``, ``varactor_oxide`` and ``bank_oxide`` and their crossing rows, and
       ``vdb_peak_v`` and ``vgb_peak_v`` (datasheet, Reliability). ``make stress`` has not been
       run on the circuit named in the README. See case 30 for the pair's drain-source voltage
       at vtune = vdd.
   * - 19
     - The pair's 18 um fingers were contacted at one end, while the kit's model assumes both,
       so the gate resistance was about four times the modelled value.
     - moderate
     - Drawn as the kit's RF devices (case 29), whose gate ring contacts every finger at both
       ends.
     - Band, wakeup and phase_noise at the three corners before and after, in the table below.
   * - 20
     - The README's commands failed from a clean clone for want of the compiled model.
     - serious
     - ``make wakeup`` builds the drawn core and the model as file targets, rebuilt when their
       sources change, and runs the wake-up at tt. The README names it and ``make test``.
     - Both run from a clean clone with an empty HOME (README, Verification).
   * - 21
     - The inductance of the TopMetal2 spines was not carried.
     - minor
     - The layout script computes each drain port's series inductance from the drawn spines:
       the partial self inductance of each segment between taps and the mutual inductance to
       the opposite spine, whose current is opposite, by the geometric mean distance method of
       "Analysis on the mutual inductance of planar transformer in CMOS technology" (Section 2)
       with the segment formulas of "Design of planar rectangular microelectronic inductors".
       The top carries it beside rwdp and rwdn (lwdp, lwdn).
     - ``make layout`` prints ``wire_dp_nh`` and ``wire_dn_nh``, 0.0231 nH each. Band at the
       crossings in the whole run.
   * - 22
     - Frequency pushing had been analysed once.
     - moderate
     - Three attempts at a gate level that does not follow vdd, each on the schematic core
       (doc/failures.rst, pushing attempts 1 to 3). The best, attempt 2, reads 26.7 MHz/V but
       loses the fine range at ff or, with a larger coupling capacitor, 5 dB of phase noise to
       the level's own noise, and is not kept. The varactor's gate drop (first review, gate
       level of the varactor) lowers pushing as a side effect.
     - Row ``pushing``: 118.4 MHz/V at tt in the whole run named in the README, against the
       stretch figure of 40 MHz/V, which stays unmet and listed in signoff/pending with the best
       attempt.
   * - 23
     - bias_mirror xsdn1 reached 1.497 V drain-source at the enable edge, its source pulled to
       -0.18 V.
     - moderate
     - The power-down NAND takes the input that falls last at the enable edge (sdly_bb) next to
       awake, so its inner node stays between the rails, and sdly_bb's inverter is twice the
       size of the others, so that awake rising lifts sdly_bb by 50 mV instead of 90 mV.
     - Project row ``bias_stress``: the largest gate-source, gate-drain, gate-bulk or
       drain-source voltage of any bias_ref or bias_mirror device over the enable edge, from
       the kick bench at every corner. xsdn1 now reads 1.370 V at ff (1.374 V in the extracted
       stress runs), and the worst device is the reference's xcasp, 1.419 V at ff and 1.446 V at
       ff, 1.32 V, -40 C. Rewake rows at ss, kick_rise and startup unchanged within 0.5 ns and
       1 uA.
   * - 24
     - An amplitude loop acting through the tail's bias cannot act during the kick.
     - serious
     - The amplitude loop was set aside. The swing is set by the tail current, as before.
     - None needed.
   * - 25
     - No fixed amplitude target closes the window between 1.6 V of drain-bulk voltage at
       1.32 V and the swing and output rows at ss.
     - serious
     - The drain-bulk excess is written down as an open item with its worst figure (datasheet,
       Reliability and Known limitations, and the README). A later loop needs a target that
       falls with vdd, from an absolute reference.
     - ``vdb_peak_v`` in the band bench at every corner and crossing, and the stress runs.
   * - 26
     - The loop's budget rows contradicted its cap and would have starved the buffer.
     - serious
     - Withdrawn with the loop.
     - None needed.
   * - 27
     - With the bias blocks drawn and the mirror's input in the core, the circuit faults and the
       kick bench would lose what they test.
     - serious
     - The bias blocks are not drawn yet, so both circuit faults still patch the schematic that
       every bench simulates. The kick bench, the start-up bench and the model's block runs
       carry a copy of the mirror's input fingers, and the model's core runs feed the held
       tail current into the core's own input.
     - Both circuit faults fail their rows at every corner in the whole run.
   * - 28
     - CI would pass its budget once the drawn blocks and more crossings join.
     - serious
     - The budget is 120 core-minutes and 20 minutes on 8 cores, with no run above 10 minutes;
       each bench was timed before it joined.
     - Times of the whole run in the README.
   * - 29
     - The pair, the bank switches and the varactors ran on the kit's RF model card, whose
       gate, bulk and well resistance describe the kit's RF layout, but were drawn as plain
       transistors, which the kit's own LVS deck reads as rfmode=0.
     - moderate
     - Drawn with Magic's sg13_lv_rfnmos and sg13_lv_rfpmos generators (guard ring and gate
       ring), the pair as one device a side, the switches one each, the varactors as six
       two-finger devices a side. layout/rfmark.py writes the text that the kit's deck looks
       for inside each ring (TEXT, 63/0). No device needed the fall-back of rfmode=0 with the
       drawn gate and substrate resistance.
     - One run of the kit's KLayout LVS deck on the drawn core, outside CI, reads the pair, the
       switches and both varactor halves as rfmode=1 and matches 41 nets and 73 devices. Band
       and phase_noise before and after in the table below.
   * - 30
     - Found in this review: the pair's largest drain-source voltage comes during the kick at
       code 0 with vtune at vdd, which no row ran. ``make stress`` read 1.428 V at ff, 1.32 V,
       -40 C.
     - moderate
     - Second wake-up in the band bench at code 0 and vtune = vdd. 5 kohm at the source of the
       reference's start-up injector, so the tail no longer overshoots. Cost at ff: wake-up 14.0
       to 19.7 ns (doc/failures.rst).
     - Rows ``pair_drain_source`` and ``pair_drain_source_crossing`` at every corner and
       crossing: 1.389 V at ff, 1.32 V, -40 C in the whole run named in the README, with a
       wake-up of 20.2 ns at ff. Without the resistor the second wake-up read 1.489 V there
       (``signoff sim signoff/crossings.toml band``).

RF devices and gate contacts before and after
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cases 17, 19, 21 and 29 were drawn together, so the figures below show them together. "Before"
is the whole run of the third landing, "after" one ``signoff sim`` run a bench and corner on the
redrawn core, before any later change of the varactor network.

.. list-table::
   :header-rows: 1

   * - figure
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - code 0 (GHz)
     - 2.689
     - 2.643
     - 2.721
     - 2.680
     - 2.657
     - 2.615
   * - code 7 (GHz)
     - 2.195
     - 2.185
     - 2.148
     - 2.139
     - 2.222
     - 2.209
   * - swing code 7 (mV)
     - 759.9
     - 789.5
     - 488.4
     - 510.3
     - 983.7
     - 1002.5
   * - wake-up (ns)
     - 14.91
     - 15.49
     - 21.3
     - 19.71
     - 13.7
     - 13.99
   * - on frequency (ns)
     - 36.08
     - 31.66
     - 51.34
     - 53.95
     - 19.23
     - 42.85
   * - phase noise at 1 MHz (dBc/Hz)
     - -114.9
     - -115.5
     - -113.5
     - -114.4
     - -115.4
     - -115.8
   * - loaded tank Q
     - 6.25
     - 6.39
     - 6.96
     - 7.12
     - 5.60
     - 5.74
   * - fine range, least of codes 0 and 7 (MHz)
     - 116.2
     - 98.5
     - 115.4
     - 102.9
     - 103.6
     - 88.5

The swing rose by 4 to 6 % and the loaded Q by 2 to 3 %: the RF card's gate resistance now
describes fingers contacted at both ends. The gate rings add about 85 fF to each varactor gate
and 18 fF to each pair gate, which lowered code 0 by about 40 MHz and the fine range by 12 to
18 MHz, and the iref line on the axis adds 7.7 fF to each drain. The redrawn core measures
60.80 by 238.85 um.
