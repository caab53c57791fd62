tinstart supply current in power-down, at two codes and two fine voltages
.include ../spice/tinstart.sp

vsupply vdd 0 {vdd}
xdut vdd 0 en code2 code1 code0 vtune outp outn tinstart

* enable held low
ven enable 0 0
ren enable en 1k

* code and fine voltage
.param code=7 tune=0.5
vcode2 bit2 0 {vdd*floor(code/4)}
vcode1 bit1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode0 bit0 0 {vdd*(code-2*floor(code/2))}
rcode2 bit2 code2 1k
rcode1 bit1 code1 1k
rcode0 bit0 code0 1k
vtune fine 0 {vdd*tune}
rtune fine vtune 1k

* mixer load
xloadp outp 0 cap_cmim w=8.1u l=8.1u
xloadn outn 0 cap_cmim w=8.1u l=8.1u

.control
* each setting starts from its own operating point, since the tail node and
* other nodes held only by leakage take microseconds to follow a change at -40 C
* a failed measure keeps its old value, so each one starts from a sentinel
save i(vsupply)
tran 100p 300n 0 1n
let supply = 1
meas tran supply avg i(vsupply) from=200n to=300n
alterparam tune = 0
reset
tran 100p 300n 0 1n
let supply = 1
meas tran supply avg i(vsupply) from=200n to=300n
alterparam code = 0
alterparam tune = 0.5
reset
tran 100p 300n 0 1n
let supply = 1
meas tran supply avg i(vsupply) from=200n to=300n
alterparam tune = 0
reset
tran 100p 300n 0 1n
let supply = 1
meas tran supply avg i(vsupply) from=200n to=300n

if tran1.supply > 0.5 or tran2.supply > 0.5 or tran3.supply > 0.5 or tran4.supply > 0.5
  echo "error: a supply current measure failed"
  quit 1
end
let idd_code7_mid_ua = -tran1.supply*1e6
let idd_code7_zero_ua = -tran2.supply*1e6
let idd_code0_mid_ua = -tran3.supply*1e6
let idd_code0_zero_ua = -tran4.supply*1e6
let idd_ua = idd_code7_mid_ua
if idd_code7_zero_ua > idd_ua
  let idd_ua = idd_code7_zero_ua
end
if idd_code0_mid_ua > idd_ua
  let idd_ua = idd_code0_mid_ua
end
if idd_code0_zero_ua > idd_ua
  let idd_ua = idd_code0_zero_ua
end
echo "idd_code7_mid_ua = $&idd_code7_mid_ua"
echo "idd_code7_zero_ua = $&idd_code7_zero_ua"
echo "idd_code0_mid_ua = $&idd_code0_mid_ua"
echo "idd_code0_zero_ua = $&idd_code0_zero_ua"
echo "idd_ua = $&idd_ua"
.endc

.end
