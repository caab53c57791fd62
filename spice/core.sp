.subckt core dp dn gp gn vtail iref sleep vtune code0 code1 code2 vdd vss

* cross-coupled pair, gates on the gate windings
* 72u/0.13u reaches the bias gm at about 0.55 mA a device at tt, so the
* current-limited swing holds 400 mV at ss, code 7, while the varactor's
* gate-bulk voltage stays under 1.5 V at ff, code 0
* written finger by finger, as the extraction gives them, because the rf
* model card puts gate and bulk resistance on each instance. four fingers of
* 18u a side interleave about a common centroid and cost about 5 % of the
* tank resistance
xm1_1 dp gp tail vss sg13_lv_nmos w=18u l=0.13u ng=1 rfmode=1 as=3.42p ad=3.42p ps=18.38u pd=18.38u
xm1_2 dp gp tail vss sg13_lv_nmos w=18u l=0.13u ng=1 rfmode=1 as=3.42p ad=3.42p ps=18.38u pd=18.38u
xm1_3 dp gp tail vss sg13_lv_nmos w=18u l=0.13u ng=1 rfmode=1 as=3.42p ad=3.42p ps=18.38u pd=18.38u
xm1_4 dp gp tail vss sg13_lv_nmos w=18u l=0.13u ng=1 rfmode=1 as=3.42p ad=3.42p ps=18.38u pd=18.38u
xm2_1 dn gn tail vss sg13_lv_nmos w=18u l=0.13u ng=1 rfmode=1 as=3.42p ad=3.42p ps=18.38u pd=18.38u
xm2_2 dn gn tail vss sg13_lv_nmos w=18u l=0.13u ng=1 rfmode=1 as=3.42p ad=3.42p ps=18.38u pd=18.38u
xm2_3 dn gn tail vss sg13_lv_nmos w=18u l=0.13u ng=1 rfmode=1 as=3.42p ad=3.42p ps=18.38u pd=18.38u
xm2_4 dn gn tail vss sg13_lv_nmos w=18u l=0.13u ng=1 rfmode=1 as=3.42p ad=3.42p ps=18.38u pd=18.38u

* tail, 16 fingers of 4u/2u, the mirror input's finger
* the long channel holds its current within a few percent while its drain
* follows vdd minus the pair's vgs, and the overdrive of about 0.2 V keeps
* threshold mismatch against the mirror input small
xm3 tail vtail vss vss sg13_lv_nmos w=64u l=2u ng=16 as=13p ad=12.2p ps=77.1u pd=69.1u

* mirror input, three fingers of the tail's finger inside the tail's array
* they share the tail's source ties, so the mirror ratio sees neither the drop
* on the return to the vss pin nor a gradient across the array
xinput_1 iref iref vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.013p ad=0.507p ps=5.587u pd=2.92u
xinput_2 iref iref vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.013p ad=0.507p ps=5.587u pd=2.92u
xinput_3 iref iref vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.013p ad=0.507p ps=5.587u pd=2.92u

* power-down pull-down
xm4 vtail sleep vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* off-state bias of the bank nodes
* the open switches' nodes sit at 0.4 vdd, so the tank swing on them keeps
* gate-drain under 1.5 V at ff, code 0, and their junctions stay reverse
* biased. the divider is cut in power-down, which leaves sleep current as it was
xmidp midtop sleep vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmidr1 midtop vmid vss rppd w=0.5u l=18.315u b=2 ps=0.48u
xmidr2 vmid vss vss rppd w=0.5u l=18.49u b=1 ps=0.48u
xmidc vmid vss cap_cmim w=26u l=26u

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

* bank bias lines, vss when a bit is on, vmid through a pass gate when off
* their gates take the code pins rather than the switch gates, whose net the
* extraction gives the rf model card; on a 1u device that card stalls the
* simulator's step
xo0n bias0 code0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xo0t bias0 code0b vmid vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xo0u bias0 code0 vmid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xo1n bias1 code1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xo1t bias1 code1b vmid vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xo1u bias1 code1 vmid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xo2n bias2 code2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xo2t bias2 code2b vmid vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xo2u bias2 code2 vmid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bank units, one per bit weight
* a unit is a capacitor per side with the switch between them, and its nodes
* take their dc level from the bias line through 40k, bent six times
* the switch is a single finger, so its two ends carry equal junctions and
* a common-mode step gives no differential kick
* the capacitors are 7.4u along the spine and 7.1u across it, which spreads
* code 7 from code 0 without widening the spine
xb0a1 dp u0a1 cap_cmim w=7.1u l=7.4u
xb0s1 u0a1 sw0 u0b1 vss sg13_lv_nmos w=9u l=0.13u ng=1 rfmode=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xb0b1 dn u0b1 cap_cmim w=7.1u l=7.4u
xb0r1 u0a1 bias0 vss rppd w=0.5u l=10.55u b=6 ps=0.48u
xb0q1 u0b1 bias0 vss rppd w=0.5u l=10.55u b=6 ps=0.48u

xb1a1 dp u1a1 cap_cmim w=7.1u l=7.4u
xb1s1 u1a1 sw1 u1b1 vss sg13_lv_nmos w=9u l=0.13u ng=1 rfmode=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xb1b1 dn u1b1 cap_cmim w=7.1u l=7.4u
xb1r1 u1a1 bias1 vss rppd w=0.5u l=10.55u b=6 ps=0.48u
xb1q1 u1b1 bias1 vss rppd w=0.5u l=10.55u b=6 ps=0.48u
xb1a2 dp u1a2 cap_cmim w=7.1u l=7.4u
xb1s2 u1a2 sw1 u1b2 vss sg13_lv_nmos w=9u l=0.13u ng=1 rfmode=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xb1b2 dn u1b2 cap_cmim w=7.1u l=7.4u
xb1r2 u1a2 bias1 vss rppd w=0.5u l=10.55u b=6 ps=0.48u
xb1q2 u1b2 bias1 vss rppd w=0.5u l=10.55u b=6 ps=0.48u

xb2a1 dp u2a1 cap_cmim w=7.1u l=7.4u
xb2s1 u2a1 sw2 u2b1 vss sg13_lv_nmos w=9u l=0.13u ng=1 rfmode=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xb2b1 dn u2b1 cap_cmim w=7.1u l=7.4u
xb2r1 u2a1 bias2 vss rppd w=0.5u l=10.55u b=6 ps=0.48u
xb2q1 u2b1 bias2 vss rppd w=0.5u l=10.55u b=6 ps=0.48u
xb2a2 dp u2a2 cap_cmim w=7.1u l=7.4u
xb2s2 u2a2 sw2 u2b2 vss sg13_lv_nmos w=9u l=0.13u ng=1 rfmode=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xb2b2 dn u2b2 cap_cmim w=7.1u l=7.4u
xb2r2 u2a2 bias2 vss rppd w=0.5u l=10.55u b=6 ps=0.48u
xb2q2 u2b2 bias2 vss rppd w=0.5u l=10.55u b=6 ps=0.48u
xb2a3 dp u2a3 cap_cmim w=7.1u l=7.4u
xb2s3 u2a3 sw2 u2b3 vss sg13_lv_nmos w=9u l=0.13u ng=1 rfmode=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xb2b3 dn u2b3 cap_cmim w=7.1u l=7.4u
xb2r3 u2a3 bias2 vss rppd w=0.5u l=10.55u b=6 ps=0.48u
xb2q3 u2b3 bias2 vss rppd w=0.5u l=10.55u b=6 ps=0.48u
xb2a4 dp u2a4 cap_cmim w=7.1u l=7.4u
xb2s4 u2a4 sw2 u2b4 vss sg13_lv_nmos w=9u l=0.13u ng=1 rfmode=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xb2b4 dn u2b4 cap_cmim w=7.1u l=7.4u
xb2r4 u2a4 bias2 vss rppd w=0.5u l=10.55u b=6 ps=0.48u
xb2q4 u2b4 bias2 vss rppd w=0.5u l=10.55u b=6 ps=0.48u

* fixed capacitance, split for symmetry
xfix1 dp dn cap_cmim w=2.9u l=2.9u
xfix2 dn dp cap_cmim w=2.9u l=2.9u

* varactor
* gates held near vdd through rppd, so gate-bulk runs from vdd down to 0 over
* the vtune range and stays on the accumulation side of the capacitance minimum
* the rf model puts about 600 ohm of bulk resistance on every instance, and
* the accumulation charge comes through the well, so the fingers are written
* one by one (with well ties between them in the layout): 0.5u fingers of
* 21.2u give a finger Q of about 4 to 24 at 2.4 GHz
* the coupling capacitor keeps the gate swing near 0.3 of the drain swing
* at vtune 0, where gate-bulk is largest, and gives a fine range of 80 MHz
* or more at ff, code 7
xv1_1 vtune vgp vtune vtune sg13_lv_pmos w=21.2u l=0.5u ng=1 rfmode=1 as=4.028p ad=4.028p ps=21.58u pd=21.58u
xv1_2 vtune vgp vtune vtune sg13_lv_pmos w=21.2u l=0.5u ng=1 rfmode=1 as=4.028p ad=4.028p ps=21.58u pd=21.58u
xv1_3 vtune vgp vtune vtune sg13_lv_pmos w=21.2u l=0.5u ng=1 rfmode=1 as=4.028p ad=4.028p ps=21.58u pd=21.58u
xv1_4 vtune vgp vtune vtune sg13_lv_pmos w=21.2u l=0.5u ng=1 rfmode=1 as=4.028p ad=4.028p ps=21.58u pd=21.58u
xv1_5 vtune vgp vtune vtune sg13_lv_pmos w=21.2u l=0.5u ng=1 rfmode=1 as=4.028p ad=4.028p ps=21.58u pd=21.58u
xv1_6 vtune vgp vtune vtune sg13_lv_pmos w=21.2u l=0.5u ng=1 rfmode=1 as=4.028p ad=4.028p ps=21.58u pd=21.58u
xv1_7 vtune vgp vtune vtune sg13_lv_pmos w=21.2u l=0.5u ng=1 rfmode=1 as=4.028p ad=4.028p ps=21.58u pd=21.58u
xv1_8 vtune vgp vtune vtune sg13_lv_pmos w=21.2u l=0.5u ng=1 rfmode=1 as=4.028p ad=4.028p ps=21.58u pd=21.58u
xv1_9 vtune vgp vtune vtune sg13_lv_pmos w=21.2u l=0.5u ng=1 rfmode=1 as=4.028p ad=4.028p ps=21.58u pd=21.58u
xv1_10 vtune vgp vtune vtune sg13_lv_pmos w=21.2u l=0.5u ng=1 rfmode=1 as=4.028p ad=4.028p ps=21.58u pd=21.58u
xv1_11 vtune vgp vtune vtune sg13_lv_pmos w=21.2u l=0.5u ng=1 rfmode=1 as=4.028p ad=4.028p ps=21.58u pd=21.58u
xv1_12 vtune vgp vtune vtune sg13_lv_pmos w=21.2u l=0.5u ng=1 rfmode=1 as=4.028p ad=4.028p ps=21.58u pd=21.58u
xv2_1 vtune vgn vtune vtune sg13_lv_pmos w=21.2u l=0.5u ng=1 rfmode=1 as=4.028p ad=4.028p ps=21.58u pd=21.58u
xv2_2 vtune vgn vtune vtune sg13_lv_pmos w=21.2u l=0.5u ng=1 rfmode=1 as=4.028p ad=4.028p ps=21.58u pd=21.58u
xv2_3 vtune vgn vtune vtune sg13_lv_pmos w=21.2u l=0.5u ng=1 rfmode=1 as=4.028p ad=4.028p ps=21.58u pd=21.58u
xv2_4 vtune vgn vtune vtune sg13_lv_pmos w=21.2u l=0.5u ng=1 rfmode=1 as=4.028p ad=4.028p ps=21.58u pd=21.58u
xv2_5 vtune vgn vtune vtune sg13_lv_pmos w=21.2u l=0.5u ng=1 rfmode=1 as=4.028p ad=4.028p ps=21.58u pd=21.58u
xv2_6 vtune vgn vtune vtune sg13_lv_pmos w=21.2u l=0.5u ng=1 rfmode=1 as=4.028p ad=4.028p ps=21.58u pd=21.58u
xv2_7 vtune vgn vtune vtune sg13_lv_pmos w=21.2u l=0.5u ng=1 rfmode=1 as=4.028p ad=4.028p ps=21.58u pd=21.58u
xv2_8 vtune vgn vtune vtune sg13_lv_pmos w=21.2u l=0.5u ng=1 rfmode=1 as=4.028p ad=4.028p ps=21.58u pd=21.58u
xv2_9 vtune vgn vtune vtune sg13_lv_pmos w=21.2u l=0.5u ng=1 rfmode=1 as=4.028p ad=4.028p ps=21.58u pd=21.58u
xv2_10 vtune vgn vtune vtune sg13_lv_pmos w=21.2u l=0.5u ng=1 rfmode=1 as=4.028p ad=4.028p ps=21.58u pd=21.58u
xv2_11 vtune vgn vtune vtune sg13_lv_pmos w=21.2u l=0.5u ng=1 rfmode=1 as=4.028p ad=4.028p ps=21.58u pd=21.58u
xv2_12 vtune vgn vtune vtune sg13_lv_pmos w=21.2u l=0.5u ng=1 rfmode=1 as=4.028p ad=4.028p ps=21.58u pd=21.58u
xv1c dp vgp cap_cmim w=19.5u l=20.7u
xv2c dn vgn cap_cmim w=19.5u l=20.7u
* 5k sets a gate time constant near 10 ns, so a vtune step settles fast
xv1r vgp vdd vss rppd w=0.5u l=9.5u b=0
xv2r vgn vdd vss rppd w=0.5u l=9.5u b=0

* gate drop at low vtune
* while vtune is low, each gate resistor feeds a sink on vtail through two pmos,
* the one on vtune and a power-down switch, which at vtune 0 take the gate
* 0.13 V (ss) to 0.22 V (ff, -40 C) below vdd and hold gate-bulk under 1.4 V
* through the kick. the
* pmos on vtune opens as vtune rises, so the gate is back at vdd at the top of
* the range, where a lower gate would reach the capacitance minimum at ff. the
* switches open in power-down, which keeps the off sinks' leakage out of the
* sleep current. the pmos sit in a vdd well, so the gate net carries none
xv1s dropp vtail vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xv2s dropn vtail vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xv1g passp vtune vgp vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xv2g passn vtune vgn vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xv1q dropp sleep passp vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xv2q dropn sleep passn vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends core
