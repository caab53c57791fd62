tinstart core and tank at held tail currents
* idiode, start, t_high and t_off are set by the model bench

vsupply vdd 0 {vdd}
xtp dp_tank gn_tank vdd xfmr
xtn dn_tank gp_tank vdd xfmr
rwdp dp_tank dp 0.153
rwdn dn_tank dn 0.153
rwgp gp_tank gp 2.28
rwgn gn_tank gn 2.35
xcore dp dn gp gn vtail sleep vtune code0 code1 code2 vdd 0 core

* tail from a copy of the mirror's input device: idiode at the operating
* point, start times idiode from 0.5 ns, 1.3 times idiode from t_high, then
* cut by sleep from t_off. a held run at a lower current starts from the
* settled one, because at ss a start there stopped with timestep too small
iref vdd vtail pwl(0 {idiode} 0.5n {idiode} 0.7n {start*idiode} {t_high} {start*idiode} {t_high+0.2n} {1.3*idiode} {t_off} {1.3*idiode} {t_off+0.2n} 0)
xdiode vtail vtail 0 0 sg13_lv_nmos w=12u l=2u ng=3 as=3.04p ad=1.52p ps=16.76u pd=8.76u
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
