.subckt tinstart vdd vss en code2 code1 code0 vtune outp outn

* tank, one transformer a side
* each gate winding drives the opposite device, so the drive is in phase with
* the far drain and the loop closes with positive feedback
xtp dp gn vdd xfmr
xtn dn gp vdd xfmr

xcore dp dn gp gn vtail sleep vtune code0 code1 code2 vdd vss core
xref vdd vss awake sleep iref bias_ref
xmirror vdd vss en ena enb sleep awake iref vtail vbuf bias_mirror
xbuffer dp dn vbuf outp outn vdd vss buffer

* core wire loads
* estimates for the routing inside the drawn core, removed once it is extracted
cwdp dp vss 20f
cwdn dn vss 20f
cwgp gp vss 15f
cwgn gn vss 15f

* bias wire loads
cwvtail vtail vss 25f
cwvbuf vbuf vss 25f
cwiref iref vss 10f
cwena ena vss 15f
cwenb enb vss 10f
cwsleep sleep vss 20f
cwawake awake vss 10f

* buffer wire loads
cwoutp outp vss 15f
cwoutn outn vss 15f

.ends tinstart
