tinstart supply current in power-down
.include ../spice/tinstart.sp

vsupply vdd 0 {vdd}
xdut vdd 0 en code2 code1 code0 vtune outp outn tinstart

* enable held low
ven enable 0 0
ren enable en 1k

* code 7, mid fine voltage
vcode high 0 {vdd}
rcode2 high code2 1k
rcode1 high code1 1k
rcode0 high code0 1k
vtune tune 0 {vdd/2}
rtune tune vtune 1k

* mixer load
xloadp outp 0 cap_cmim w=8.1u l=8.1u
xloadn outn 0 cap_cmim w=8.1u l=8.1u

.control
save i(vsupply)
tran 100p 300n 0 1n
meas tran supply avg i(vsupply) from=200n to=300n
let idd_ua = -supply*1e6
echo "idd_ua = $&idd_ua"
.endc

.end
