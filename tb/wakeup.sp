tinstart wake-up from power-down, code 7, mid fine voltage
.include ../spice/tinstart.sp
.include wakeup_drive.sp

.control
save v(vdd) i(vsupply) v(xdut.dp) v(xdut.dn) v(outp) v(outn) i(l.xdut.xtp.l1) i(l.xdut.xtn.l1)
tran 5p 510n 0 5p
let supply_power = -v(vdd)*i(vsupply)
let tail = -i(l.xdut.xtp.l1)-i(l.xdut.xtn.l1)
meas tran power avg supply_power from=450n to=500n
meas tran tail_current avg tail from=450n to=500n
let power_mw = power*1e3
let tail_ma = tail_current*1e3
echo "power_mw = $&power_mw"
echo "tail_ma = $&tail_ma"
write wakeup.raw v(xdut.dp) v(xdut.dn) v(outp) v(outn)
.endc

.end
