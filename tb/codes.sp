tinstart coarse codes 0 to 7 at mid fine voltage after the bias has settled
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
save v(xdut.dp) v(xdut.dn)
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  tran 5p 80n 0 5p
  write codes_{$code}.raw v(xdut.dp) v(xdut.dn)
end
.endc

.end
