.subckt tinstart vdd vss en code2 code1 code0 vtune outp outn

* tank, one transformer a side
* each gate winding drives the opposite device, so the drive is in phase with
* the far drain and the loop closes with positive feedback
xtp dp_tank gn_tank vdd xfmr
xtn dn_tank gp_tank vdd xfmr

* wire resistance of the drawn core, which its capacitance-only extraction
* leaves out: the port lines wire_dp_ohm to wire_gn_ohm that make layout prints
* (build/layout/core.log), each tank branch weighted by the square of its share
* of the port's current at code 7
rwdp dp_tank dp 0.153
rwdn dn_tank dn 0.153
rwgp gp_tank gp 2.28
rwgn gn_tank gn 2.35

xcore dp dn gp gn vtail sleep vtune code0 code1 code2 vdd vss core
xref vdd vss awake sleep iref bias_ref
xmirror vdd vss en ena enb sleep awake iref vtail vbuf bias_mirror
xbuffer dp dn vbuf outp outn vdd vss buffer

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
