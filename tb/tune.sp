tinstart fine tuning, vtune swept at codes 0 and 7 after the bias has settled
.include ../spice/tinstart.sp

.param code=0 tune=0
vsupply vdd 0 {vdd}
xdut vdd 0 en code2 code1 code0 vtune outp outn tinstart

* enabled at 1 ns
* the operating point is taken in power-down, because one with the loop
* already running does not converge
ven enable 0 pwl(0 0 1n 0 1.1n {vdd})
ren enable en 1k

* code and fine voltage
vcode2 bit2 0 {vdd*floor(code/4)}
vcode1 bit1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode0 bit0 0 {vdd*(code-2*floor(code/2))}
rcode2 bit2 code2 1k
rcode1 bit1 code1 1k
rcode0 bit0 code0 1k
vtune fine 0 {vdd*tune}
rtune fine vtune 1k

* mixer load
xloadp outp 0 cap_cmim w=8.1u l=8.1u
xloadn outn 0 cap_cmim w=8.1u l=8.1u

* start kick, about 10 mV differential
iseed xdut.dn xdut.dp pulse(0 300u 2n 10p 10p 10p 1)

.control
save v(xdut.dp) v(xdut.dn) v(xdut.xcore.vgp) v(xdut.xcore.vgn) v(vtune)
foreach code 0 7
  foreach step 0 1 2 3 4
    let fraction = $step/4
    alterparam code = $code
    alterparam tune = $&fraction
    reset
    tran 5p 70n 0 5p
    write tune_{$code}_{$step}.raw v(xdut.dp) v(xdut.dn) v(xdut.xcore.vgp) v(xdut.xcore.vgn) v(vtune)
  end
end
.endc

.end
