tinstart core and tank at held tail currents
* idiode, start, t_high and t_off are set by the model bench

vsupply vdd 0 {vdd}
xtp dp_tank gn_tank vdd xfmr
xtn dn_tank gp_tank vdd xfmr
rwdp dp_tank dp_spine 0.296
lwdp dp_spine dp 0.0239n
rwdn dn_tank dn_spine 0.296
lwdn dn_spine dn 0.0239n
rwgp gp_tank gp 1.95
rwgn gn_tank gn 1.95
rwvss core_vss 0 0.297
xcore dp dn gp gn vtail core_iref sleep vtune code0 code1 code2 vdd core_vss core

* tail from the core's own mirror input, with vtail joined to it: idiode at
* the operating point, start times idiode from 0.5 ns, 1.3 times idiode from
* t_high, then cut by sleep from t_off. a held run at a lower current starts
* from the settled one, because at ss a start there stopped with timestep too
* small
iref vdd vtail pwl(0 {idiode} 0.5n {idiode} 0.7n {start*idiode} {t_high} {start*idiode} {t_high+0.2n} {1.3*idiode} {t_off} {1.3*idiode} {t_off+0.2n} 0)
rwiref vtail core_iref 5.63
vsleep sleep 0 pwl(0 0 {t_off} 0 {t_off+0.1n} {vdd})

* code 7, mid fine voltage
vcode high 0 {vdd}
rcode2 high code2 1k
rcode1 high code1 1k
rcode0 high code0 1k
vtune tune 0 {vdd/2}
rtune tune vtune 1k

* seed, about 100 uV differential
iseed dn dp pulse(0 3u 2n 10p 10p 10p 1)

.control
save v(dp) v(dn) i(l.xtp.l1) i(l.xtn.l1)
tran 5p 40n 0 5p
write model_core.raw v(dp) v(dn) i(l.xtp.l1) i(l.xtn.l1)
.endc

.end
