tinstart fine tuning, vtune stepped at codes 0 and 7 in one run
.include ../spice/tinstart.sp

vsupply vdd 0 {vdd}
xdut vdd 0 en code2 code1 code0 vtune outp outn tinstart

* enabled from the start, so the operating point holds the settled bias and
* the oscillation grows from the kick at 2 ns without waiting for it
ven enable 0 {vdd}
ren enable en 1k

* code 0 up to 210 ns, then code 7
vcode code 0 pwl(0 0 210n 0 210.1n {vdd})
rcode2 code code2 1k
rcode1 code code1 1k
rcode0 code code0 1k

* vtune in steps of vdd/4, 30 ns each, with one step of vdd/8 at 90 ns that
* is given 60 ns to settle; down again at code 7
vtune fine 0 pwl(0 0 30n 0 30.1n {vdd/4} 60n {vdd/4} 60.1n {vdd/2}
+ 90n {vdd/2} 90.1n {vdd*5/8} 150n {vdd*5/8} 150.1n {vdd*3/4} 180n {vdd*3/4} 180.1n {vdd}
+ 245n {vdd} 245.1n {vdd*3/4} 275n {vdd*3/4} 275.1n {vdd/2} 305n {vdd/2} 305.1n {vdd/4}
+ 335n {vdd/4} 335.1n 0)
rtune fine vtune 1k

* mixer load
xloadp outp 0 cap_cmim w=8.1u l=8.1u
xloadn outn 0 cap_cmim w=8.1u l=8.1u

* start kick, about 10 mV differential
iseed xdut.dn xdut.dp pulse(0 300u 2n 10p 10p 10p 1)

.control
save v(xdut.dp) v(xdut.dn) v(xdut.xcore.vgp) v(xdut.xcore.vgn) v(vtune)
tran 5p 365n 0 5p
write tune.raw v(xdut.dp) v(xdut.dn) v(xdut.xcore.vgp) v(xdut.xcore.vgn) v(vtune)
.endc

.end
