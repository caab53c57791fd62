rc step and sweep in both raw file formats
v1 in 0 dc 0 ac 1 pulse(0 1 0 1p 1p 1 2)
r1 in out 1k
c1 out 0 1p

.control
set num_threads=1
tran 10p 5n
write rc_tran.raw v(in) v(out)
ac lin 11 1e8 1e9
write rc_ac.raw v(out)
set filetype=ascii
setplot tran1
write rc_tran_ascii.raw v(in) v(out)
setplot ac1
write rc_ac_ascii.raw v(out)
.endc
.end
