tinstart frequency pushing, supply 1.14 and 1.26 V, fine voltage held at 0.6 V
.include ../spice/tinstart.sp

.param supply=1.14
vsupply vdd 0 {supply}
xdut vdd 0 en code2 code1 code0 vtune outp outn tinstart

* enabled from the start, so the operating point holds the settled bias and
* the oscillation grows from the kick at 2 ns without waiting for it
ven enable 0 {supply}
ren enable en 1k

* code 3, fine voltage from its own reference
vcode2 bit2 0 0
vcode1 bit1 0 {supply}
vcode0 bit0 0 {supply}
rcode2 bit2 code2 1k
rcode1 bit1 code1 1k
rcode0 bit0 code0 1k
vtune tune 0 0.6
rtune tune vtune 1k

* mixer load
xloadp outp 0 cap_cmim w=8.1u l=8.1u
xloadn outn 0 cap_cmim w=8.1u l=8.1u

* start kick, about 10 mV differential
iseed xdut.dn xdut.dp pulse(0 300u 2n 10p 10p 10p 1)

.control
save v(xdut.dp) v(xdut.dn)
tran 5p 40n 0 5p
write pushing_low.raw v(xdut.dp) v(xdut.dn)
alterparam supply=1.26
reset
tran 5p 40n 0 5p
write pushing_high.raw v(xdut.dp) v(xdut.dn)
.endc

.end
