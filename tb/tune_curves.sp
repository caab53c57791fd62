tinstart tuning curves, four codes with vtune stepped at each, in one run
.include ../spice/tinstart.sp

* msb picks codes 0 to 3 or 4 to 7. All eight codes in one run would take
* over ten minutes, so they are split into two runs of about five minutes
.param msb=0

vsupply vdd 0 {vdd}
xdut vdd 0 en code2 code1 code0 vtune outp outn tinstart

* enabled from the start, so the operating point holds the settled bias and
* the oscillation grows from the kick at 2 ns without waiting for it
ven enable 0 {vdd}
ren enable en 1k

* the first level ends at 30 ns and every later one lasts 20 ns, and the
* code changes every five levels, at 110, 210 and 310 ns
vcode2 bit2 0 {msb*vdd}
vcode1 bit1 0 pwl(0 0 210n 0 210.1n {vdd})
vcode0 bit0 0 pwl(0 0 110n 0 110.1n {vdd} 210n {vdd} 210.1n 0 310n 0 310.1n {vdd})
rcode2 bit2 code2 1k
rcode1 bit1 code1 1k
rcode0 bit0 code0 1k

* vtune in steps of vdd/4, up at the first and third code and down at the
* second and fourth, so a code change never meets a vtune step
vtune fine 0 pwl(0 0 30n 0 30.1n {vdd/4} 50n {vdd/4} 50.1n {vdd/2}
+ 70n {vdd/2} 70.1n {vdd*3/4} 90n {vdd*3/4} 90.1n {vdd}
+ 130n {vdd} 130.1n {vdd*3/4} 150n {vdd*3/4} 150.1n {vdd/2}
+ 170n {vdd/2} 170.1n {vdd/4} 190n {vdd/4} 190.1n 0
+ 230n 0 230.1n {vdd/4} 250n {vdd/4} 250.1n {vdd/2}
+ 270n {vdd/2} 270.1n {vdd*3/4} 290n {vdd*3/4} 290.1n {vdd}
+ 330n {vdd} 330.1n {vdd*3/4} 350n {vdd*3/4} 350.1n {vdd/2}
+ 370n {vdd/2} 370.1n {vdd/4} 390n {vdd/4} 390.1n 0)
rtune fine vtune 1k

* mixer load
xloadp outp 0 cap_cmim w=8.1u l=8.1u
xloadn outn 0 cap_cmim w=8.1u l=8.1u

* start kick, about 10 mV differential
iseed xdut.dn xdut.dp pulse(0 300u 2n 10p 10p 10p 1)

.control
save v(xdut.dp) v(xdut.dn) v(code2) v(code1) v(code0) v(vtune) v(vdd)
tran 5p 410n 0 5p
write tune_curves.raw v(xdut.dp) v(xdut.dn) v(code2) v(code1) v(code0) v(vtune) v(vdd)
.endc

.end
