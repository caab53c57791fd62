.subckt bias_ref vdd vss ena enb iref

* beta multiplier
* the unit is eight 4u fingers at l=0.13u, slices of the pair device, so the
* pair's gm follows 1/R. near weak inversion the resistor sees only
* n UT ln(k), about 55 mV at -40 C with k = 8, and any offset between unit
* and wide device moves the current by offset/55 mV
* the kit draws a length error once per instance, which at l=0.13u moves the
* threshold by millivolts, so both devices are split into instances as they
* are drawn and the errors average
xunit_1 bot1 vgn vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=0.91p ad=0.76p ps=5.46u pd=4.38u
xunit_2 bot1 vgn vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=0.91p ad=0.76p ps=5.46u pd=4.38u
xunit_3 bot1 vgn vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=0.91p ad=0.76p ps=5.46u pd=4.38u
xunit_4 bot1 vgn vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=0.91p ad=0.76p ps=5.46u pd=4.38u
xunit_5 bot1 vgn vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=0.91p ad=0.76p ps=5.46u pd=4.38u
xunit_6 bot1 vgn vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=0.91p ad=0.76p ps=5.46u pd=4.38u
xunit_7 bot1 vgn vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=0.91p ad=0.76p ps=5.46u pd=4.38u
xunit_8 bot1 vgn vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=0.91p ad=0.76p ps=5.46u pd=4.38u
* k = 8
xwide_1 bot2 vgn src vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.12p ad=3.04p ps=18.06u pd=17.52u
xwide_2 bot2 vgn src vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.12p ad=3.04p ps=18.06u pd=17.52u
xwide_3 bot2 vgn src vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.12p ad=3.04p ps=18.06u pd=17.52u
xwide_4 bot2 vgn src vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.12p ad=3.04p ps=18.06u pd=17.52u
xwide_5 bot2 vgn src vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.12p ad=3.04p ps=18.06u pd=17.52u
xwide_6 bot2 vgn src vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.12p ad=3.04p ps=18.06u pd=17.52u
xwide_7 bot2 vgn src vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.12p ad=3.04p ps=18.06u pd=17.52u
xwide_8 bot2 vgn src vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.12p ad=3.04p ps=18.06u pd=17.52u
xwide_9 bot2 vgn src vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.12p ad=3.04p ps=18.06u pd=17.52u
xwide_10 bot2 vgn src vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.12p ad=3.04p ps=18.06u pd=17.52u
xwide_11 bot2 vgn src vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.12p ad=3.04p ps=18.06u pd=17.52u
xwide_12 bot2 vgn src vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.12p ad=3.04p ps=18.06u pd=17.52u
xwide_13 bot2 vgn src vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.12p ad=3.04p ps=18.06u pd=17.52u
xwide_14 bot2 vgn src vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.12p ad=3.04p ps=18.06u pd=17.52u
xwide_15 bot2 vgn src vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.12p ad=3.04p ps=18.06u pd=17.52u
xwide_16 bot2 vgn src vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.12p ad=3.04p ps=18.06u pd=17.52u
* sets the branch current, about 27 ua at tt, which centres the pair's gm
* between 6 and 10 mS over corners and mismatch
xset src vss vss rppd w=2u l=18.9u b=0
* cascodes hold both drains at one level, so drain-induced barrier lowering cancels
xcas1 vgn vcas bot1 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xcas2 vgp vcas bot2 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xdiode vgp vgp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmirror vgn vgp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* cascode bias
xcasp vcas vgp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcasn vcas vcas shift vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xshift shift vss vss rppd w=0.5u l=40u b=0

* output, eight times the branch current, about 0.2 ma into the mirror
xout iref vgp vdd vdd sg13_lv_pmos w=64u l=1u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u

* start-up
* the sensor is a quarter of the unit, so once the loop runs it sinks about
* 7 ua against the pull-up's fraction of a microampere and holds the
* injector fully off; a partly-on injector adds a current that mismatch moves
xsense sense vgn vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* weak pull-up, a fraction of a microampere, switched at its drain end. the
* long device stays on, because switched at its gate its channel charge was
* drawn from sense and took it to -0.36 V at ff (gate-drain 1.66 V on xinject).
* the charge now on pullmid lifts sense at each enable edge, which starts the
* reference sooner
xpull pullmid vss vdd vdd sg13_lv_pmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpullsw sense enb pullmid vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* the injector's 5k source resistor limits its current once sense is high.
* undegenerated it pulled vgp far below its settled level at ff, -40 C, the
* tail overshot by 59 % at the enable edge, and the pair's drain-source peak
* reached 1.49 V at code 0 and vtune = vdd
xinject vgp sense injsrc vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinjr injsrc vss vss rppd w=0.5u l=9.5u b=0

* power-down
xoffn vgn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffc vcas enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffs sense enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffp vgp ena vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
