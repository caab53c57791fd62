tinstart coarse codes 0 to 7 at mid fine voltage, in one run
.include ../spice/tinstart.sp

vsupply vdd 0 {vdd}
xdut vdd 0 en code2 code1 code0 vtune outp outn tinstart

* enabled from the start, so the operating point holds the settled bias and
* the oscillation grows from the kick at 2 ns without waiting for it
ven enable 0 {vdd}
ren enable en 1k

* code 0 until 30 ns, then one code every 20 ns, bit 0 first
vcode0 bit0 0 pwl(0 0 30n 0 30.1n {vdd} 50n {vdd} 50.1n 0 70n 0 70.1n {vdd}
+ 90n {vdd} 90.1n 0 110n 0 110.1n {vdd} 130n {vdd} 130.1n 0 150n 0 150.1n {vdd})
vcode1 bit1 0 pwl(0 0 50n 0 50.1n {vdd} 90n {vdd} 90.1n 0 130n 0 130.1n {vdd})
vcode2 bit2 0 pwl(0 0 90n 0 90.1n {vdd})
rcode2 bit2 code2 1k
rcode1 bit1 code1 1k
rcode0 bit0 code0 1k
vtune tune 0 {vdd/2}
rtune tune vtune 1k

* mixer load
xloadp outp 0 cap_cmim w=8.1u l=8.1u
xloadn outn 0 cap_cmim w=8.1u l=8.1u

* start kick, about 10 mV differential
iseed xdut.dn xdut.dp pulse(0 300u 2n 10p 10p 10p 1)

.control
save v(xdut.dp) v(xdut.dn)
tran 5p 170n 0 5p
write codes.raw v(xdut.dp) v(xdut.dn)
.endc

.end
