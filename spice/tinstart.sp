.subckt tinstart vdd vss en code2 code1 code0 vtune outp outn

* tank, one transformer a side
* each gate winding drives the opposite device, so the drive is in phase with
* the far drain and the loop closes with positive feedback
xtp dp_tank gn_tank vdd xfmr
xtn dn_tank gp_tank vdd xfmr

* wire resistance and spine inductance of the drawn core, which its
* capacitance-only extraction leaves out: the port lines wire_dp_ohm to
* wire_gn_ohm, wire_dp_nh and wire_dn_nh that make layout prints
* (build/layout/core.log), each tank branch weighted by its share of the
* port's current at code 7
rwdp dp_tank dp_spine 0.296
lwdp dp_spine dp 0.0239n
rwdn dn_tank dn_spine 0.296
lwdn dn_spine dn 0.0239n
rwgp gp_tank gp 1.95
rwgn gn_tank gn 1.95

* the core's dc returns from the same report: the tail's return to the vss
* pin (dc_tail_return_ohm) and the iref line (dc_iref_ohm), whose drop the
* filter passes on to vtail
rwvss core_vss vss 0.297
rwiref iref core_iref 5.63

xcore dp dn gp gn vtail core_iref sleep vtune code0 code1 code2 vdd core_vss core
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
