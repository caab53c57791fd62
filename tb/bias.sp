tinstart pair transconductance at start-up bias

vsupply vdd 0 {vdd}

* enabled at 1 ns, so the operating point is taken in power-down; one with
* the reference running converges only through the transient fallback
ven enable 0 pwl(0 0 1n 0 1.1n {vdd})
ren enable en 1k

xref vdd 0 awake sleep iref bias_ref
xmirror vdd 0 en ena enb sleep awake iref vtail vbuf bias_mirror
xcore dp dn gp gn vtail core_iref sleep vtune code0 code1 code2 vdd core_vss core

* the core's dc returns, as in the top
rwvss core_vss 0 0.297
rwiref iref core_iref 5.63

* tank at dc, drain currents read by the drain sources
vdrainp vdd dp 0
vdrainn vdd dn 0

* differential gate step, -1 mV from 300 ns, +1 mV from 400 ns
vgatep gp vdd pwl(0 0 300n 0 300.1n -0.5m 400n -0.5m 400.1n 0.5m)
vgaten gn vdd pwl(0 0 300n 0 300.1n 0.5m 400n 0.5m 400.1n -0.5m)

* code 7, mid fine voltage
vcode high 0 {vdd}
rcode2 high code2 1k
rcode1 high code1 1k
rcode0 high code0 1k
vtune tune 0 {vdd/2}
rtune tune vtune 1k

* buffer, as the load on vbuf
xbuffer vdd vdd vbuf outp outn vdd 0 buffer

.control
save i(vdrainp) i(vdrainn)
tran 100p 500n 0 1n
meas tran low avg i(vdrainp) from=380n to=400n
meas tran high avg i(vdrainp) from=480n to=500n
meas tran tail avg i(vdrainp) from=280n to=300n
meas tran tailn avg i(vdrainn) from=280n to=300n
let gm_ms = (high-low)/1e-3*1e3
let tail_ma = (tail+tailn)*1e3
echo "gm_ms = $&gm_ms"
echo "tail_ma = $&tail_ma"
.endc

.end
