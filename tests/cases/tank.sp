lossy winding across its own capacitance, drain values then gate values
i1 0 p dc 0 ac 1
rwinding p m 6.5
lwinding m 0 4.4n
cwinding p 0 60f

.control
set num_threads=1
ac lin 3801 1e9 20e9
write tank_drain.raw v(p)
alter rwinding = 9.5
alter lwinding = 6.267n
alter cwinding = 40f
ac lin 3801 1e9 20e9
write tank_gate.raw v(p)
.endc
.end
