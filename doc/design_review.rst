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
     - The model is not built yet.
     - Not run yet. Listed in signoff/pending.
   * - 5
     - The band had no margin at the supply and temperature crossings.
     - serious
     - Typical targets of 2.68 GHz (code 0) and 2.22 GHz (code 7).
     - Band at the three corners in ``signoff run``. The crossing runs are not run yet and are
       listed in signoff/pending.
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
     - Not built yet, because the core is not drawn. The series resistances of the drawn wires
       and vias are to be added to the extracted core's benches and to the tank-loss budget.
     - Listed in signoff/pending under the drawn core.
