tinstart band, codes 0 and 7 at mid fine voltage, and device stress from the enable edge
.include ../spice/tinstart.sp

vsupply vdd 0 {vdd}
xdut vdd 0 en code2 code1 code0 vtune outp outn tinstart

* enabled at 1 ns, so the operating point is taken in power-down, and the
* kick's overshoot counts in the stress figures
ven enable 0 pwl(0 0 1n 0 1.1n {vdd})
ren enable en 1k

* code 0 up to 100 ns, then code 7
vcode code 0 pwl(0 0 100n 0 100.1n {vdd})
rcode2 code code2 1k
rcode1 code code1 1k
rcode0 code code0 1k

* fine voltage 0 through the kick, where the varactor's gate-bulk voltage is
* largest, then mid fine voltage from 60 ns
vtune fine 0 pwl(0 0 60n 0 60.1n {vdd/2})
rtune fine vtune 1k

* mixer load
xloadp outp 0 cap_cmim w=8.1u l=8.1u
xloadn outn 0 cap_cmim w=8.1u l=8.1u

* start kick, about 10 mV differential
iseed xdut.dn xdut.dp pulse(0 300u 2n 10p 10p 10p 1)

.control
save v(xdut.dp) v(xdut.dn) v(xdut.gp) v(xdut.gn) v(xdut.xcore.tail) v(xdut.xcore.vgp) v(xdut.xcore.vgn) v(vtune) v(outp) v(outn) v(xdut.xcore.u0a1) v(xdut.xcore.u0b1) v(xdut.xcore.sw0) v(vdd) i(l.xdut.xtp.l1) i(l.xdut.xtn.l1)
tran 5p 130n 0 5p
write band.raw v(xdut.dp) v(xdut.dn) v(xdut.gp) v(xdut.gn) v(xdut.xcore.tail) v(xdut.xcore.vgp) v(xdut.xcore.vgn) v(vtune) v(outp) v(outn) v(xdut.xcore.u0a1) v(xdut.xcore.u0b1) v(xdut.xcore.sw0) v(vdd) i(l.xdut.xtp.l1) i(l.xdut.xtn.l1)
.endc

.end
