tinstart device stress, wake-up from power-down at code 0 and vtune 0, then steady oscillation
.include ../spice/tinstart.sp

* code as a number 0 to 7, tune as a fraction of vdd
.param code=0 tune=0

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
* every node that a MOS terminal touches, as tclsh tools/stress.tcl nodes lists them
* they are saved by name, because save all also keeps the internal nodes of
* every PSP instance, about 2300 vectors and 300 MB
* core
save v(code0) v(code1) v(code2) v(vdd) v(vtune) v(xdut.core_iref) v(xdut.core_vss)
save v(xdut.dn) v(xdut.dp) v(xdut.gn) v(xdut.gp)
save v(xdut.sleep) v(xdut.vtail) v(xdut.xcore.bias0) v(xdut.xcore.bias1) v(xdut.xcore.bias2)
save v(xdut.xcore.code0b) v(xdut.xcore.code1b) v(xdut.xcore.code2b) v(xdut.xcore.midtop)
save v(xdut.xcore.sw0) v(xdut.xcore.sw1) v(xdut.xcore.sw2) v(xdut.xcore.tail) v(xdut.xcore.u0a1)
save v(xdut.xcore.u0b1) v(xdut.xcore.u1a1) v(xdut.xcore.u1a2) v(xdut.xcore.u1b1) v(xdut.xcore.u1b2)
save v(xdut.xcore.u2a1) v(xdut.xcore.u2a2) v(xdut.xcore.u2a3) v(xdut.xcore.u2a4) v(xdut.xcore.u2b1)
save v(xdut.xcore.u2b2) v(xdut.xcore.u2b3) v(xdut.xcore.u2b4) v(xdut.xcore.vgn) v(xdut.xcore.vgp)
save v(xdut.xcore.vmid)
* bias_ref
save v(xdut.awake) v(xdut.iref) v(xdut.xref.bot1) v(xdut.xref.bot2) v(xdut.xref.pullmid) v(xdut.xref.sense)
save v(xdut.xref.shift) v(xdut.xref.src) v(xdut.xref.vcas) v(xdut.xref.vgn) v(xdut.xref.vgp)
* bias_mirror
save v(en) v(xdut.ena) v(xdut.enb) v(xdut.vbuf) v(xdut.xmirror.delay) v(xdut.xmirror.delay_b)
save v(xdut.xmirror.delay_bb) v(xdut.xmirror.early) v(xdut.xmirror.early_b) v(xdut.xmirror.edelay)
save v(xdut.xmirror.edelay_b) v(xdut.xmirror.edelay_bb) v(xdut.xmirror.elate) v(xdut.xmirror.enx)
save v(xdut.xmirror.erl_mid) v(xdut.xmirror.feed) v(xdut.xmirror.kck_mid) v(xdut.xmirror.kick)
save v(xdut.xmirror.kickb) v(xdut.xmirror.late) v(xdut.xmirror.rsrc) v(xdut.xmirror.sd_mid)
save v(xdut.xmirror.sdly) v(xdut.xmirror.sdly_b) v(xdut.xmirror.sdly_bb)
* buffer
save v(outn) v(outp)
tran 5p 80n 0 5p
write stress.raw
.endc

.end
