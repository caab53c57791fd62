tinstart re-wake after short power-downs of 5, 20 and 100 ns and a 2 ns glitch
.include ../spice/tinstart.sp

vsupply vdd 0 {vdd}
xdut vdd 0 en code2 code1 code0 vtune outp outn tinstart

* enable, first wake at 10 ns then low for 5, 20, 100 and 2 ns
ven enable 0 pwl(0 0 10n 0 10.1n {vdd}
+ 260n {vdd} 260.1n 0 265n 0 265.1n {vdd}
+ 515n {vdd} 515.1n 0 535n 0 535.1n {vdd}
+ 785n {vdd} 785.1n 0 885n 0 885.1n {vdd}
+ 1135n {vdd} 1135.1n 0 1137n 0 1137.1n {vdd})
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

* seed, 100 uV differential at every rising edge, as in the wake-up bench
iseed xdut.dn xdut.dp pwl(0 0 10.05n 0 10.06n 3.0u 10.08n 3.0u 10.09n 0
+ 265.05n 0 265.06n 3.0u 265.08n 3.0u 265.09n 0
+ 535.05n 0 535.06n 3.0u 535.08n 3.0u 535.09n 0
+ 885.05n 0 885.06n 3.0u 885.08n 3.0u 885.09n 0
+ 1137.05n 0 1137.06n 3.0u 1137.08n 3.0u 1137.09n 0)

.options vntol=1n

.control
save v(xdut.dp) v(xdut.dn)
tran 5p 1387n 0 5p
write rewake.raw v(xdut.dp) v(xdut.dn)
.endc

.end
