tinstart bias blocks alone, tail current after the enable edge
vsupply vdd 0 {vdd}
xref vdd 0 awake sleep iref bias_ref
xmirror vdd 0 en ena enb sleep awake iref vtail vbuf bias_mirror

* the mirror's input fingers, which the core holds, behind the iref line as
* in the top, so that iref does not rise towards vdd
rwiref iref core_iref 5.63
xinput_1 core_iref core_iref 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.013p ad=0.507p ps=5.587u pd=2.92u
xinput_2 core_iref core_iref 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.013p ad=0.507p ps=5.587u pd=2.92u
xinput_3 core_iref core_iref 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.013p ad=0.507p ps=5.587u pd=2.92u

* tail device copy, drain held near the pair's common source
xtail tail vtail 0 0 sg13_lv_nmos w=64u l=2u ng=16 as=13p ad=12.2p ps=77.1u pd=69.1u
vtailmeter common tail 0
vcommon common 0 {vdd/2}

* buffer sinks on vbuf, inputs at the tank's common mode
xbuffer vdd vdd vbuf outp outn vdd 0 buffer
xloadp outp 0 cap_cmim w=8.1u l=8.1u
xloadn outn 0 cap_cmim w=8.1u l=8.1u

* bias wire loads, as in the top
cwvtail vtail 0 25f
cwvbuf vbuf 0 25f
cwiref iref 0 10f
cwena ena 0 15f
cwenb enb 0 10f
cwsleep sleep 0 20f
cwawake awake 0 10f

* enable edge at 10 ns
ven enable 0 pwl(0 0 10n 0 10.1n {vdd})
ren enable en 1k

.control
save i(vtailmeter) i(vsupply)
* every node of a bias block device, for the stress peak over the edge, as
* tclsh tools/stress.tcl nodes -deck tb/kick.sp -blocks "bias_ref bias_mirror" lists them
* bias_ref
save v(awake) v(iref) v(sleep) v(vdd) v(xref.bot1) v(xref.bot2) v(xref.injsrc) v(xref.pullmid) v(xref.sense)
save v(xref.shift) v(xref.src) v(xref.vcas) v(xref.vgn) v(xref.vgp)
* bias_mirror
save v(en) v(ena) v(enb) v(vbuf) v(vtail) v(xmirror.delay) v(xmirror.delay_b) v(xmirror.delay_bb)
save v(xmirror.early) v(xmirror.early_b) v(xmirror.edelay) v(xmirror.edelay_b) v(xmirror.edelay_bb)
save v(xmirror.elate) v(xmirror.enx) v(xmirror.erl_mid) v(xmirror.feed) v(xmirror.kck_mid)
save v(xmirror.kick) v(xmirror.kickb) v(xmirror.late) v(xmirror.rsrc) v(xmirror.sd_mid)
save v(xmirror.sdly) v(xmirror.sdly_b) v(xmirror.sdly_bb)
* gear, because trap at this step rings at the logic edges, up to 90 mV past
* the rails, and the stress peak would read the ringing
option method=gear
tran 10p 200n 0 50p
write kick.raw
.endc

.end
