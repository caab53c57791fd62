tinstart supply current by block, settled oscillation and power-down
* the top's netlist with one supply source a block; the core's source also
* feeds the windings' centre taps

vcore vdd_core 0 {vdd}
vref vdd_ref 0 {vdd}
vmirror vdd_mirror 0 {vdd}
vbuffer vdd_buffer 0 {vdd}

xtp dp_tank gn_tank vdd_core xfmr
xtn dn_tank gp_tank vdd_core xfmr
rwdp dp_tank dp_spine 0.296
lwdp dp_spine dp 0.0239n
rwdn dn_tank dn_spine 0.296
lwdn dn_spine dn 0.0239n
rwgp gp_tank gp 1.95
rwgn gn_tank gn 1.95
rwvss core_vss 0 0.297
rwiref iref core_iref 5.63
xcore dp dn gp gn vtail core_iref sleep vtune code0 code1 code2 vdd_core core_vss core
xref vdd_ref 0 awake sleep iref bias_ref
xmirror vdd_mirror 0 en ena enb sleep awake iref vtail vbuf bias_mirror
xbuffer dp dn vbuf outp outn vdd_buffer 0 buffer
cwvtail vtail 0 25f
cwvbuf vbuf 0 25f
cwiref iref 0 10f
cwena ena 0 15f
cwenb enb 0 10f
cwsleep sleep 0 20f
cwawake awake 0 10f
cwoutp outp 0 15f
cwoutn outn 0 15f

* enabled from the start, as in the pushing bench, or held low
.param enable=1
ven enable 0 {enable*vdd}
ren enable en 1k

* code 7, mid fine voltage
vcode high 0 {vdd}
rcode2 high code2 1k
rcode1 high code1 1k
rcode0 high code0 1k
vtune tune 0 {vdd/2}
rtune tune vtune 1k

* mixer load
xloadp outp 0 cap_cmim w=8.1u l=8.1u
xloadn outn 0 cap_cmim w=8.1u l=8.1u

* start kick, about 10 mV differential
iseed dn dp pulse(0 300u 2n 10p 10p 10p 1)

.control
save i(vcore) i(vref) i(vmirror) i(vbuffer)
tran 5p 40n 0 5p
meas tran on_core avg i(vcore) from=30n to=40n
let on_core_ma = -on_core*1e3
echo "on_core_ma = $&on_core_ma"
meas tran on_ref avg i(vref) from=30n to=40n
let on_ref_ma = -on_ref*1e3
echo "on_ref_ma = $&on_ref_ma"
meas tran on_mirror avg i(vmirror) from=30n to=40n
let on_mirror_ma = -on_mirror*1e3
echo "on_mirror_ma = $&on_mirror_ma"
meas tran on_buffer avg i(vbuffer) from=30n to=40n
let on_buffer_ma = -on_buffer*1e3
echo "on_buffer_ma = $&on_buffer_ma"
alterparam enable=0
reset
tran 100p 300n 0 1n
meas tran off_core avg i(vcore) from=200n to=300n
let off_core_ua = -off_core*1e6
echo "off_core_ua = $&off_core_ua"
meas tran off_ref avg i(vref) from=200n to=300n
let off_ref_ua = -off_ref*1e6
echo "off_ref_ua = $&off_ref_ua"
meas tran off_mirror avg i(vmirror) from=200n to=300n
let off_mirror_ua = -off_mirror*1e6
echo "off_mirror_ua = $&off_mirror_ua"
meas tran off_buffer avg i(vbuffer) from=200n to=300n
let off_buffer_ua = -off_buffer*1e6
echo "off_buffer_ua = $&off_buffer_ua"
.endc

.end
