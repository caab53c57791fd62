.subckt buffer dp dn vbuf outp outn vdd vss

* followers, gates on the tank
xf1 vdd dp outp vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xf2 vdd dn outn vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u

* sinks, eight fingers of the mirror input's 4u/2u, 2.67 times its current
xs1 outp vbuf vss vss sg13_lv_nmos w=32u l=2u ng=8 as=6.84p ad=6.08p ps=39.6u pd=35.04u
xs2 outn vbuf vss vss sg13_lv_nmos w=32u l=2u ng=8 as=6.84p ad=6.08p ps=39.6u pd=35.04u

.ends buffer
