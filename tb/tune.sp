tinstart fine tuning, vtune stepped at codes 0 and 7 in one run
.include ../spice/tinstart.sp

vsupply vdd 0 {vdd}
xdut vdd 0 en code2 code1 code0 vtune outp outn tinstart

* enabled from the start, so the operating point holds the settled bias and
* the oscillation grows from the kick at 2 ns without waiting for it
ven enable 0 {vdd}
ren enable en 1k

* code 0 up to 185 ns, then code 7
vcode code 0 pwl(0 0 185n 0 185.1n {vdd})
rcode2 code code2 1k
rcode1 code code1 1k
rcode0 code code0 1k

* vtune in steps of vdd/4, 25 ns each, with one step of vdd/8 at 75 ns that
* is given 60 ns to settle; down again at code 7, which gets 30 ns at first
vtune fine 0 pwl(0 0 25n 0 25.1n {vdd/4} 50n {vdd/4} 50.1n {vdd/2}
+ 75n {vdd/2} 75.1n {vdd*5/8} 135n {vdd*5/8} 135.1n {vdd*3/4} 160n {vdd*3/4} 160.1n {vdd}
+ 215n {vdd} 215.1n {vdd*3/4} 240n {vdd*3/4} 240.1n {vdd/2} 265n {vdd/2} 265.1n {vdd/4}
+ 290n {vdd/4} 290.1n 0)
rtune fine vtune 1k

* mixer load
xloadp outp 0 cap_cmim w=8.1u l=8.1u
xloadn outn 0 cap_cmim w=8.1u l=8.1u

* start kick, about 10 mV differential
iseed xdut.dn xdut.dp pulse(0 300u 2n 10p 10p 10p 1)

.control
save v(xdut.dp) v(xdut.dn) v(xdut.xcore.vgp) v(xdut.xcore.vgn) v(vtune)
tran 5p 315n 0 5p
write tune.raw v(xdut.dp) v(xdut.dn) v(xdut.xcore.vgp) v(xdut.xcore.vgn) v(vtune)
.endc

.end
