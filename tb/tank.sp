tinstart tank impedance, drain and gate windings in turn

vsupply vdd 0 {vdd}
xtank d g vdd xfmr

* port drives and probe
* the probe gains are swapped with the drives, so v(p) is always the driven
* port's voltage and both raw files carry the same vector name.
idrain vdd d dc 0 ac 1
igate vdd g dc 0 ac 0
edrain p probe d vdd 1
egate probe 0 g vdd 0

.control
ac dec 400 100meg 20g
write tank_drain.raw v(p)

alter idrain acmag=0
alter igate acmag=1
alter edrain gain=0
alter egate gain=1
ac dec 400 100meg 20g
write tank_gate.raw v(p)
.endc

.end
