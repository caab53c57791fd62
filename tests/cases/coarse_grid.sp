dc level and ramp on a 1 ns grid that misses the window edges
vmid mid 0 0.6
vramp ramp 0 pwl(0 0 60n 1.2)

.control
set num_threads=1
tran 1n 60n 0 1n
write coarse_grid.raw v(mid) v(ramp)
.endc
.end
