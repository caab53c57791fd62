tinstart band, codes 0 and 7 at mid fine voltage, and device stress over two wake-ups
.include ../spice/tinstart.sp

vsupply vdd 0 {vdd}
xdut vdd 0 en code2 code1 code0 vtune outp outn tinstart

* enabled at 1 ns, so the operating point is taken in power-down, and the
* kick's overshoot counts in the stress figures. a second wake-up at 150 ns,
* at code 0 and vtune = vdd, gives the pair its largest swing and overshoot
ven enable 0 pwl(0 0 1n 0 1.1n {vdd} 130n {vdd} 130.1n 0 150n 0 150.1n {vdd})
ren enable en 1k

* code 0 up to 100 ns, then code 7, and code 0 again in power-down
vcode code 0 pwl(0 0 100n 0 100.1n {vdd} 135n {vdd} 135.1n 0)
rcode2 code code2 1k
rcode1 code code1 1k
rcode0 code code0 1k

* fine voltage 0 through the kick, where the varactor's gate-bulk voltage is
* largest, then mid fine voltage from 60 ns, and vdd in power-down
vtune fine 0 pwl(0 0 60n 0 60.1n {vdd/2} 135n {vdd/2} 135.1n {vdd})
rtune fine vtune 1k

* mixer load
xloadp outp 0 cap_cmim w=8.1u l=8.1u
xloadn outn 0 cap_cmim w=8.1u l=8.1u

* start kick at each wake-up, about 10 mV differential
iseed xdut.dn xdut.dp pwl(0 0 2n 0 2.01n 300u 2.02n 300u 2.03n 0 151n 0 151.01n 300u 151.02n 300u 151.03n 0)

.control
save v(xdut.dp) v(xdut.dn) v(xdut.gp) v(xdut.gn) v(xdut.xcore.tail) v(xdut.xcore.vgp) v(xdut.xcore.vgn) v(vtune) v(outp) v(outn) v(xdut.xcore.u0a1) v(xdut.xcore.u0b1) v(xdut.xcore.sw0) v(vdd) i(l.xdut.xtp.l1) i(l.xdut.xtn.l1)
tran 5p 200n 0 5p
write band.raw v(xdut.dp) v(xdut.dn) v(xdut.gp) v(xdut.gn) v(xdut.xcore.tail) v(xdut.xcore.vgp) v(xdut.xcore.vgn) v(vtune) v(outp) v(outn) v(xdut.xcore.u0a1) v(xdut.xcore.u0b1) v(xdut.xcore.sw0) v(vdd) i(l.xdut.xtp.l1) i(l.xdut.xtn.l1)
.endc

.end
