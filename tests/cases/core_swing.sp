core alone at 2.2 GHz with 0.25 V a side, the core_swing deck's nodes
vdp dp 0 sin(1.2 0.25 2.2e9 0 0 0)
vdn dn 0 sin(1.2 0.25 2.2e9 0 0 180)

.control
set num_threads=1
tran 5p 40n 0 5p
write core_swing.raw v(dp) v(dn)
.endc
.end
