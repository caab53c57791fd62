tinstart re-wake after one power-down of length down, code 7, mid fine voltage
.include ../spice/tinstart.sp

* en falls at 15 ns, once the oscillation has grown from the kick at 2 ns,
* and rises again after the power-down; the run ends 60 ns after that edge
.param down=5n
.param fall=15n
.csparam stop={fall + down + 60n}

vsupply vdd 0 {vdd}
xdut vdd 0 en code2 code1 code0 vtune outp outn tinstart

* enabled from the start, so the operating point holds the settled bias that
* a power-down meets; the wake-up from a cold bias is the wake-up bench's
ven enable 0 pwl(0 {vdd} {fall} {vdd} {fall + 0.1n} 0 {fall + down} 0 {fall + down + 0.1n} {vdd})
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

* start kick at 2 ns, and the 100 uV differential seed of the wake-up bench
* at the rising edge
iseed xdut.dn xdut.dp pwl(0 0 2n 0 2.01n 300u 2.02n 300u 2.03n 0
+ {fall + down + 0.05n} 0 {fall + down + 0.06n} 3.0u {fall + down + 0.08n} 3.0u {fall + down + 0.09n} 0)

.options vntol=1n

.control
save v(xdut.dp) v(xdut.dn) v(enable)
tran 5p $&stop 0 5p
write rewake.raw v(xdut.dp) v(xdut.dn) v(enable)
.endc

.end
