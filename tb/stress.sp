tinstart device stress, wake-up from power-down, then steady oscillation
.include ../spice/tinstart.sp

* code (a number 0 to 7) and tune (a fraction of vdd) are parameters of the
* run, which tools/stress.tcl writes ahead of this deck

vsupply vdd 0 {vdd}
xdut vdd 0 en code2 code1 code0 vtune outp outn tinstart

* enabled at 5 ns, so the operating point is taken in power-down
ven enable 0 pwl(0 0 5n 0 5.1n {vdd})
ren enable en 1k

vcode2 bit2 0 {floor(code/4)*vdd}
vcode1 bit1 0 {(floor(code/2)-2*floor(code/4))*vdd}
vcode0 bit0 0 {(code-2*floor(code/2))*vdd}
rcode2 bit2 code2 1k
rcode1 bit1 code1 1k
rcode0 bit0 code0 1k

vtune fine 0 {tune*vdd}
rtune fine vtune 1k

* mixer load
xloadp outp 0 cap_cmim w=8.1u l=8.1u
xloadn outn 0 cap_cmim w=8.1u l=8.1u

* seed at the enable edge, about 10 mV differential
iseed xdut.dn xdut.dp pulse(0 300u 5.05n 10p 10p 10p 1)

.control
* tools/stress.tcl saves every node that a MOS terminal of the simulated
* netlist touches, here, because an extracted block's inner nets are only
* known once it is extracted
tran 5p 80n 0 5p
write stress.raw
.endc

.end
