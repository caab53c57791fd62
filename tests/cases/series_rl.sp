series rl of 4.4 nh with a q of 10 at 2.4 ghz
.param pi = 3.141592653589793
i1 0 p dc 0 ac 1
r1 p m {2*pi*2.4e9*4.4e-9/10}
l1 m 0 4.4n

.control
set num_threads=1
ac lin 201 1e9 4e9
write series_rl.raw v(p)
set filetype=ascii
write series_rl_ascii.raw v(p)
.endc
.end
