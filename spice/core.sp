.subckt core dp dn gp gn vtail enb vtune code0 code1 code2 vdd vss

* cross-coupled pair, gates on the gate windings
* 96u/0.13u gives 8 mS at 0.55 mA, gm/id about 15; the wide device reaches
* the bias gm at a lower tail current, which holds the swing at ff under the
* 1.5 V oxide rule and still leaves 570 mV at ss, code 7
xm1 dp gp tail vss sg13_lv_nmos w=96u l=0.13u ng=24 as=19.4p ad=18.2p ps=113.7u pd=105.1u
xm2 dn gn tail vss sg13_lv_nmos w=96u l=0.13u ng=24 as=19.4p ad=18.2p ps=113.7u pd=105.1u

* tail, 28 units of 2u/0.26u
xm3 tail vtail vss vss sg13_lv_nmos w=56u l=0.26u ng=28 as=11.2p ad=10.6p ps=71.24u pd=66.64u

* power-down pull-down
xm4 vtail enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* code drivers
xd0n code0b code0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd0p code0b code0 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xe0n sw0 code0b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe0p sw0 code0b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd1n code1b code1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd1p code1b code1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xe1n sw1 code1b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe1p sw1 code1b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd2n code2b code2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd2p code2b code2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xe2n sw2 code2b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe2p sw2 code2b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bank units, one per bit weight
* a unit is a capacitor per side with the switch between them; the open
* switch's nodes sit at vdd through 40k to keep its junctions reverse biased
* the switch has an odd finger count, so its two ends carry equal junctions
* and a common-mode step gives no differential kick
xb0a1 dp u0a1 cap_cmim w=6.5u l=6.5u
xb0s1 u0a1 sw0 u0b1 vss sg13_lv_nmos w=9u l=0.13u ng=3 as=2.16p ad=2.16p ps=13.44u pd=13.44u
xb0b1 dn u0b1 cap_cmim w=6.5u l=6.5u
xb0r1 u0a1 code0b vss rppd w=0.5u l=80u b=0
xb0q1 u0b1 code0b vss rppd w=0.5u l=80u b=0

xb1a1 dp u1a1 cap_cmim w=6.5u l=6.5u
xb1s1 u1a1 sw1 u1b1 vss sg13_lv_nmos w=9u l=0.13u ng=3 as=2.16p ad=2.16p ps=13.44u pd=13.44u
xb1b1 dn u1b1 cap_cmim w=6.5u l=6.5u
xb1r1 u1a1 code1b vss rppd w=0.5u l=80u b=0
xb1q1 u1b1 code1b vss rppd w=0.5u l=80u b=0
xb1a2 dp u1a2 cap_cmim w=6.5u l=6.5u
xb1s2 u1a2 sw1 u1b2 vss sg13_lv_nmos w=9u l=0.13u ng=3 as=2.16p ad=2.16p ps=13.44u pd=13.44u
xb1b2 dn u1b2 cap_cmim w=6.5u l=6.5u
xb1r2 u1a2 code1b vss rppd w=0.5u l=80u b=0
xb1q2 u1b2 code1b vss rppd w=0.5u l=80u b=0

xb2a1 dp u2a1 cap_cmim w=6.5u l=6.5u
xb2s1 u2a1 sw2 u2b1 vss sg13_lv_nmos w=9u l=0.13u ng=3 as=2.16p ad=2.16p ps=13.44u pd=13.44u
xb2b1 dn u2b1 cap_cmim w=6.5u l=6.5u
xb2r1 u2a1 code2b vss rppd w=0.5u l=80u b=0
xb2q1 u2b1 code2b vss rppd w=0.5u l=80u b=0
xb2a2 dp u2a2 cap_cmim w=6.5u l=6.5u
xb2s2 u2a2 sw2 u2b2 vss sg13_lv_nmos w=9u l=0.13u ng=3 as=2.16p ad=2.16p ps=13.44u pd=13.44u
xb2b2 dn u2b2 cap_cmim w=6.5u l=6.5u
xb2r2 u2a2 code2b vss rppd w=0.5u l=80u b=0
xb2q2 u2b2 code2b vss rppd w=0.5u l=80u b=0
xb2a3 dp u2a3 cap_cmim w=6.5u l=6.5u
xb2s3 u2a3 sw2 u2b3 vss sg13_lv_nmos w=9u l=0.13u ng=3 as=2.16p ad=2.16p ps=13.44u pd=13.44u
xb2b3 dn u2b3 cap_cmim w=6.5u l=6.5u
xb2r3 u2a3 code2b vss rppd w=0.5u l=80u b=0
xb2q3 u2b3 code2b vss rppd w=0.5u l=80u b=0
xb2a4 dp u2a4 cap_cmim w=6.5u l=6.5u
xb2s4 u2a4 sw2 u2b4 vss sg13_lv_nmos w=9u l=0.13u ng=3 as=2.16p ad=2.16p ps=13.44u pd=13.44u
xb2b4 dn u2b4 cap_cmim w=6.5u l=6.5u
xb2r4 u2a4 code2b vss rppd w=0.5u l=80u b=0
xb2q4 u2b4 code2b vss rppd w=0.5u l=80u b=0

* fixed capacitance, split for symmetry
xfix1 dp dn cap_cmim w=4.2u l=4.2u
xfix2 dn dp cap_cmim w=4.2u l=4.2u

* varactor
* gates held at vdd through rppd, so gate-bulk runs from vdd down to 0 over the
* vtune range and stays on the accumulation side of the capacitance minimum
* the coupling capacitor is 0.7 of the varactor's least capacitance, which
* keeps the gate swing near 0.2 of the drain swing at vtune 0, so gate-bulk
* stays under 1.5 V at ff, and near 0.4 at vtune = vdd, where a larger swing
* reaches into inversion and turns the tuning slope over
xv1 vtune vgp vtune vtune sg13_lv_pmos w=400u l=0.5u ng=100 as=77.2p ad=76p ps=446.6u pd=438u
xv2 vtune vgn vtune vtune sg13_lv_pmos w=400u l=0.5u ng=100 as=77.2p ad=76p ps=446.6u pd=438u
xv1c dp vgp cap_cmim w=18.8u l=18.8u
xv2c dn vgn cap_cmim w=18.8u l=18.8u
xv1r vgp vdd vss rppd w=0.5u l=80u b=0
xv2r vgn vdd vss rppd w=0.5u l=80u b=0

.ends core
