* whole macro from power-down, code 7, mid fine voltage, enable edge at 10 ns
vsupply vdd 0 {vdd}
xdut vdd 0 en code2 code1 code0 vtune outp outn tinstart

ven enable 0 pwl(0 0 10n 0 10.1n {vdd})
ren enable en 1k

vcode high 0 {vdd}
rcode2 high code2 1k
rcode1 high code1 1k
rcode0 high code0 1k
vtune tune 0 {vdd/2}
rtune tune vtune 1k

* mixer load
xloadp outp 0 cap_cmim w=8.1u l=8.1u
xloadn outn 0 cap_cmim w=8.1u l=8.1u

* seed, 100 uV differential on the code 7 tank: 3.0 uA for 20 ps gives 99 uV
* peak with enable held low (calibrated at tt by a run of this deck with en at 0);
* the seed scales linearly, so 30u gives 1 mV and 0.3u gives 10 uV
.param seed=3.0u vntol=1n
iseed xdut.dn xdut.dp pulse(0 {seed} 10.05n 10p 10p 10p 1)

.options vntol={vntol}
