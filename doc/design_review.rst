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
     - The gates are held at vdd, which keeps the varactor on the accumulation side over vtune 0
       to vdd (second review, case 1). The coupling ratio keeps the gate swing small where the
       dc gate-bulk voltage is largest.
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

The plan asked for a gate level that does not follow vdd. That level cannot be found. At 2.4 GHz
the sg13_lv pmos has its least capacitance near a gate-bulk voltage of -0.1 V, and the
capacitance rises again in inversion from about -0.2 V (ff) to -0.4 V (ss). The vtune range
itself follows vdd, so a fixed gate level at or below 1.08 V (the lowest supply) gives
-0.24 V of gate-bulk voltage at vtune = 1.32 V, inside the inversion rise at ff. The gates are
therefore held at vdd through rppd, and the oxide rule is met by the coupling ratio instead. The
cost is frequency pushing with vtune held, because the varactor's gate moves with vdd. The
pushing row is a stretch row and stays listed as unmet.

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
     - The varactor gate level is vdd through rppd in power-down as well, so it needs no
       generator and does not move at wake-up. Frequency settling is measured and held by the
       project's row ``on_frequency``.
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
the enabled operating point, takes it directly: dynamic gmin stepping at tt and ff, source
stepping at ss, never the transient fallback. The buffer's comment now states the sink current
that the mirror gives.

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
