.subckt buffer dp dn vbuf outp outn vdd vss

* followers, gates on the tank
xf1 vdd dp outp vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xf2 vdd dn outn vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u

* sinks, 16 units of 2u/0.26u, 0.8 mA at tt
xs1 outp vbuf vss vss sg13_lv_nmos w=32u l=0.26u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
xs2 outn vbuf vss vss sg13_lv_nmos w=32u l=0.26u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u

.ends buffer
