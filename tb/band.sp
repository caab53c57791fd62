tinstart band, codes 0 and 7 at mid fine voltage after the bias has settled
.include ../spice/tinstart.sp

.param code=0
vsupply vdd 0 {vdd}
xdut vdd 0 en code2 code1 code0 vtune outp outn tinstart

* enabled at 1 ns
* the operating point is taken in power-down, because one with the loop
* already running does not converge
ven enable 0 pwl(0 0 1n 0 1.1n {vdd})
ren enable en 1k

* code and mid fine voltage
vcode2 bit2 0 {vdd*floor(code/4)}
vcode1 bit1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode0 bit0 0 {vdd*(code-2*floor(code/2))}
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
save v(xdut.dp) v(xdut.dn) v(xdut.gp) v(xdut.xcore.tail) v(xdut.xcore.vgp) v(vtune) i(l.xdut.xtp.l1) i(l.xdut.xtn.l1)
tran 5p 100n 0 5p
write band_code0.raw v(xdut.dp) v(xdut.dn) v(xdut.gp) v(xdut.xcore.tail) v(xdut.xcore.vgp) v(vtune) i(l.xdut.xtp.l1) i(l.xdut.xtn.l1)
alterparam code=7
reset
tran 5p 100n 0 5p
write band_code7.raw v(xdut.dp) v(xdut.dn) v(xdut.gp) v(xdut.xcore.tail) v(xdut.xcore.vgp) v(vtune) i(l.xdut.xtp.l1) i(l.xdut.xtn.l1)
.endc

.end
