tinstart frequency pushing by contributor, one supply group at 1.14 and 1.26 V, fine voltage held at 0.6 V
.include ../build/pushing_split/core_split.sp
.include ../build/pushing_split/tinstart_split.sp

* part picks the stepped group: 0 every group, 1 varactor gates, 2 tank
* centre taps, 3 bank bias and code drivers, 4 bias blocks, 5 buffer. the
* others are held at the middle of the step. the choice is written into each
* source, not into a derived .param, because signoff's value of part comes
* after the deck's own .param lines
.param part=0
.param supply=1.14
.param held=1.2

vvaractor vdd_var 0 {part == 0 || part == 1 ? supply : held}
vtank vdd_tank 0 {part == 0 || part == 2 ? supply : held}
vbank vdd_bank 0 {part == 0 || part == 3 ? supply : held}
vbias vdd_bias 0 {part == 0 || part == 4 ? supply : held}
vbuffer vdd_buffer 0 {part == 0 || part == 5 ? supply : held}
xdut vdd_tank vdd_var vdd_bank vdd_bias vdd_buffer 0 en code2 code1 code0 vtune outp outn tinstart_split

* enabled from the start, so the operating point holds the settled bias and
* the oscillation grows from the kick at 2 ns without waiting for it. the
* enable and code levels follow the supply of the gates that they drive
ven enable 0 {part == 0 || part == 4 ? supply : held}
ren enable en 1k

* code 3, fine voltage from its own reference
vcode2 bit2 0 0
vcode1 bit1 0 {part == 0 || part == 3 ? supply : held}
vcode0 bit0 0 {part == 0 || part == 3 ? supply : held}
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
save v(xdut.dp) v(xdut.dn) v(vdd_var) v(vdd_tank) v(vdd_bank) v(vdd_bias) v(vdd_buffer)
tran 5p 40n 0 5p
write pushing_low.raw v(xdut.dp) v(xdut.dn) v(vdd_var) v(vdd_tank) v(vdd_bank) v(vdd_bias) v(vdd_buffer)
alterparam supply=1.26
reset
tran 5p 40n 0 5p
write pushing_high.raw v(xdut.dp) v(xdut.dn) v(vdd_var) v(vdd_tank) v(vdd_bank) v(vdd_bias) v(vdd_buffer)
.endc

.end
