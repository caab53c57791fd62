tinstart phase noise at 1 MHz offset, a Leeson estimate from .noise and the tank Q
* L(df) = 10 log10( 2 F k T / Psig * (f0 / (2 QL df))^2 ), the 1/f^2 region
* (Leeson's model). F, f0, QL and the differential tank resistance Rp come
* from an open-loop copy of the circuit at its operating point: the pair's
* gates are held at their dc level (vdd), so the pair loads the tank and adds
* its drain noise but gives no negative resistance. Psig = A^2 / (2 Rp) with
* A the differential amplitude of the running oscillator. Flicker
* up-conversion and tail noise folding are outside this estimate.
* tools/post_phase_noise.tcl adds the FM that the varactor gates' common-mode
* noise makes, L = (K vn)^2 / (2 df^2), also an estimate: vn from .noise at
* the copy's gates, K from two runs of the oscillator with the gates shifted.
.include ../spice/tinstart.sp

vsupply vdd 0 {vdd}

* .noise runs only under the sparse solver, so this deck sets it back from
* the klu solver of the other benches. the transient integrates with gear,
* because with trap under that solver it stopped at its first steps at ss,
* timestep too small at the core's vss node, which the tail's return resistor
* holds. at tt gear moves the amplitude by 0.1 % and the estimate by 0.01 dB
.options sparse method=gear

* code 3, mid fine voltage, shared by both circuits
vcode2 code2 0 0
vcode1 code1 0 {vdd}
vcode0 code0 0 {vdd}
vtune vtune 0 {vdd/2}

* the running oscillator, for the amplitude, enabled from the start like
* the open-loop copy, so the operating point holds the settled bias
ven enable 0 {vdd}
ren enable en 1k
xdut vdd 0 en code2 code1 code0 vtune outp outn tinstart
xloadp outp 0 cap_cmim w=8.1u l=8.1u
xloadn outn 0 cap_cmim w=8.1u l=8.1u
iseed xdut.dn xdut.dp pulse(0 300u 2n 10p 10p 10p 1)

* gate shift for the gain from the gates' common level to the frequency,
* off in the first run and 10 ua out of each gate in the second
.param gshift=0
igsp xdut.xcore.vgp 0 dc {gshift}
igsn xdut.xcore.vgn 0 dc {gshift}

* the open-loop copy, block for block as in the top, with its wire loads
* its pair gates sit at vdd, so the pair loads the tank and adds its drain
* noise but gives no negative resistance. a second core with its drains at
* vdd ends the gate windings on a pair of the same size and bias, which loads
* them as the real pair does and sends its noise to ground, not to the tank
veno eno 0 {vdd}
xtpo dpo_tank gno_tank vdd xfmr
xtno dno_tank gpo_tank vdd xfmr
rwdpo dpo_tank dpo_spine 0.296
lwdpo dpo_spine dpo 0.0239n
rwdno dno_tank dno_spine 0.296
lwdno dno_spine dno 0.0239n
rwgpo gpo_tank gpo 1.95
rwgno gno_tank gno 1.95
rwirefo irefo core_irefo 5.63
* the copy's core returns to ground directly, which moves its operating
* point by under 1 mV. trap had stopped at this node too, with the tail's
* 0.3 ohm return in series
xcoreo dpo dno vdd vdd vtailo core_irefo sleepo vtune code0 code1 code2 vdd 0 core
* the second core's mirror input is held off, so the reference feeds the
* first one's alone, as in the top
xcoreg vdd vdd gpo gno vtailo 0 sleepo vtune code0 code1 code2 vdd 0 core
xrefo vdd 0 awakeo sleepo irefo bias_ref
xmirroro vdd 0 eno enao enbo sleepo awakeo irefo vtailo vbufo bias_mirror
xbuffero dpo dno vbufo outpo outno vdd 0 buffer
xloadpo outpo 0 cap_cmim w=8.1u l=8.1u
xloadno outno 0 cap_cmim w=8.1u l=8.1u
cwvtailo vtailo 0 25f
cwvbufo vbufo 0 25f
cwirefo irefo 0 10f
cwenao enao 0 15f
cwenbo enbo 0 10f
cwsleepo sleepo 0 20f
cwawakeo awakeo 0 10f
cwoutpo outpo 0 15f
cwoutno outno 0 15f

* common level of the copy's varactor gates, for its noise
egcmo gcmo 0 vol='(v(xcoreo.vgp) + v(xcoreo.vgn)) / 2'

* differential test current into the open-loop tank
iinj dno dpo dc 0 ac 1

.control
* tank impedance of the open-loop copy
* a failed meas keeps the value it had, so every result starts negative and
* is checked before use
ac lin 401 1.6g 3.4g
let zmag = mag(v(dpo) - v(dno))
let rp_ohm = -1
let f0 = -1
let flo = -1
let fhi = -1
meas ac rp_ohm max zmag
meas ac f0 max_at zmag
let half = rp_ohm / sqrt(2)
meas ac flo when zmag=half rise=1
meas ac fhi when zmag=half fall=1
if rp_ohm < 0 or f0 < 0 or flo < 0 or fhi < 0
  echo "error: no resonance in the open-loop tank"
  quit 1
end
if flo >= f0 or fhi <= f0
  echo "error: band edges $&flo and $&fhi do not enclose the peak at $&f0"
  quit 1
end
let ql = f0 / (fhi - flo)

* output noise at resonance
* .noise runs only under the default sparse solver, it refuses klu. the
* spectrum lands in plot noise1 and the integrated totals in noise2.
let fa = f0 * 0.999
let fb = f0 * 1.001
let sv = -1
let noise_factor = -1
noise v(dpo,dno) iinj lin 3 $&fa $&fb
setplot ac1
let sv = noise1.onoise_spectrum[1]^2
let kt = 1.380649e-23 * (273.15 + $temp)
let noise_factor = sv / (4 * kt * rp_ohm)
if not (noise_factor >= 1)
  echo "error: noise analysis failed or gave a noise factor below 1"
  quit 1
end

* common-mode noise of the copy's varactor gates at the offset
let gate_noise = -1
noise v(gcmo) iinj lin 3 0.999e6 1.001e6
setplot ac1
let gate_noise = noise3.onoise_spectrum[1]
if not (gate_noise > 0)
  echo "error: no gate noise"
  quit 1
end

* amplitude of the running oscillator
* the save list is given only here because one in force during .noise leaves
* that analysis nothing to write. the oscillation grows from the kick within
* about 10 ns, which the two swing windows check
save v(xdut.dp) v(xdut.dn) v(xdut.xcore.vgp) v(xdut.xcore.vgn)
tran 5p 30n 0 5p
write pn_gate_low.raw v(xdut.dp) v(xdut.dn) v(xdut.xcore.vgp) v(xdut.xcore.vgn)
let tlast = time[length(time) - 1]
if tlast < 29.9e-9
  echo "error: transient stopped at $&tlast s"
  quit 1
end
let d = v(xdut.dp) - v(xdut.dn)
let swing = -1
let swing_early = -1
meas tran swing pp d from=25n to=30n
meas tran swing_early pp d from=20n to=25n
if swing < 0 or swing_early < 0
  echo "error: no swing measured"
  quit 1
end
let amp = swing / 2
if amp < 0.1
  echo "error: the oscillator did not start, amplitude $&amp V"
  quit 1
end
if abs(swing - swing_early) > 0.02 * swing
  echo "error: amplitude not settled, swing $&swing_early V then $&swing V"
  quit 1
end

* leeson estimate
let rp = ac1.rp_ohm
let f0 = ac1.f0
let ql = ac1.ql
let noise_factor = ac1.noise_factor
let psig = amp^2 / (2 * rp)
let offset = 1e6
let ratio = 2 * noise_factor * ac1.kt / psig * (f0 / (2 * ql * offset))^2
let pn_leeson_dbc = 10 * log10(ratio)
let gate_noise_nv = ac1.gate_noise * 1e9
let f0_ghz = f0 * 1e-9
let amp_mv = amp * 1e3
echo "f0_ghz = $&f0_ghz"
echo "ql = $&ql"
echo "rp_ohm = $&rp"
echo "noise_factor = $&noise_factor"
echo "amp_mv = $&amp_mv"
echo "pn_leeson_dbc = $&pn_leeson_dbc"
echo "gate_noise_nv = $&gate_noise_nv"

* the same run with the gates pulled down
alterparam gshift=10u
reset
tran 5p 30n 0 5p
let tlast = time[length(time) - 1]
if tlast < 29.9e-9
  echo "error: gate shift transient stopped at $&tlast s"
  quit 1
end
write pn_gate_high.raw v(xdut.dp) v(xdut.dn) v(xdut.xcore.vgp) v(xdut.xcore.vgn)
.endc

.end
