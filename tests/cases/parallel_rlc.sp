parallel rlc resonant at 8 ghz
.param pi = 3.141592653589793
i1 0 p dc 0 ac 1
r1 p 0 100
l1 p 0 4.4n
c1 p 0 {1/(4*pi*pi*64e18*4.4e-9)}

.control
set num_threads=1
ac lin 1601 1e9 17e9
write parallel_rlc.raw v(p)
.endc
.end
