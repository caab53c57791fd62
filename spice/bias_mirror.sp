.subckt bias_mirror vdd vss en ena enb sleep awake iref vtail vbuf

* enable buffer
xinp enx en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinn enx en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenap ena enx vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xenan ena enx vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xenbp enb ena vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xenbn enb ena vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* buffer bias
* the mirror's input diode is in the core's tail array. the buffer's sinks
* still mirror it through vbuf, whose resistor carries no dc, so their gates
* sit at the diode's level
xbias iref vbuf vss rppd w=0.5u l=38u b=0

* tail filter
* about 16k against the 3 pF of tail gate and hold capacitor, a 50 ns settling
xfilter iref vtail vss rppd w=0.5u l=30u b=0
xhold vtail vss cap_cmim w=26u l=26u

* filter bypass during the kick
xbypn iref kick vtail vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbypp iref kickb vtail vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* replica, a quarter of the tail device
xfeed feed early_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrfeed feed vtail vss rppd w=2u l=14u b=0
xreplica vtail vtail rsrc vss sg13_lv_nmos w=14u l=2u ng=4 as=3.04p ad=2.66p ps=17.52u pd=15.14u
xrfoot rsrc early vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* kick one-shot
xrdelay ena delay vss rppd w=0.5u l=91u b=0
xcdelay delay vss cap_cmim w=36.5u l=36.5u
xclear delay enb vss vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.92p ad=2.92p ps=17.08u pd=17.08u
xdly1p delay_b delay vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdly1n delay_b delay vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdly2p delay_bb delay_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdly2n delay_bb delay_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdly3p late delay_bb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdly3n late delay_bb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkckpa kickb ena vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkckpb kickb late vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkckna kickb ena kck_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkcknb kck_mid late vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkickp kick kickb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkickn kick kickb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* replica phase one-shot
xrearly ena edelay vss rppd w=0.5u l=60u b=0
xcearly edelay vss cap_cmim w=20u l=20u
xeclear edelay enb vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.46p ad=1.46p ps=9.28u pd=9.28u
xedly1p edelay_b edelay vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xedly1n edelay_b edelay vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xedly2p edelay_bb edelay_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xedly2n edelay_bb edelay_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xedly3p elate edelay_bb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xedly3n elate edelay_bb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xerlpa early_b ena vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xerlpb early_b elate vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xerlna early_b ena erl_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xerlnb erl_mid elate vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xearlyp early early_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xearlyn early early_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* power-down, asserted about 1.5 ns after en falls
* a shorter en pulse clears the one-shots above through enb but never reaches
* vtail, so the oscillation runs on and the next rising edge restarts the kick.
* release follows enb at once through the nand, so wake-up is not delayed
xsdr enb sdly vss rppd w=0.5u l=19u b=0
xsdc sdly vss cap_cmim w=11.5u l=11.5u
xsdclr sdly ena vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsdbp sdly_b sdly vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsdbn sdly_b sdly vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsdcp sdly_bb sdly_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsdcn sdly_bb sdly_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsdp1 awake enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsdp2 awake sdly_bb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* the input that falls last at the enable edge (sdly_bb) sits next to awake, so
* sd_mid is left between the rails. next to vss, its falling gate would pull the
* floating sd_mid below vss, to about 1.5 V across the upper device at ff.
* sdly_bb's inverter is twice the size of the others, so that awake rising
* under the upper device lifts sdly_bb by 50 mV rather than 90 mV
xsdn1 awake sdly_bb sd_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsdn2 sd_mid enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xslp sleep awake vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsln sleep awake vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xofft vtail sleep vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffi iref sleep vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffb vbuf sleep vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
