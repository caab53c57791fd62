tinstart phase noise at 1 MHz offset, a Leeson estimate from .noise and the tank Q
* L(df) = 10 log10( 2 F k T / Psig * (f0 / (2 QL df))^2 ), the 1/f^2 region
* (Leeson's model). F, f0, QL and the differential tank resistance Rp come
* from an open-loop copy of the circuit at its operating point: the pair's
* gates are held at their dc level (vdd), so the pair loads the tank and adds
* its drain noise but gives no negative resistance. Psig = A^2 / (2 Rp) with
* A the differential amplitude of the running oscillator. Flicker
* up-conversion and tail noise folding are outside this estimate.
.include ../spice/tinstart.sp

vsupply vdd 0 {vdd}
ven en 0 {vdd}

* code 3, mid fine voltage, shared by both circuits
vcode2 code2 0 0
vcode1 code1 0 {vdd}
vcode0 code0 0 {vdd}
vtune vtune 0 {vdd/2}

* the running oscillator, for the amplitude
xdut vdd 0 en code2 code1 code0 vtune outp outn tinstart
xloadp outp 0 cap_cmim w=8.1u l=8.1u
xloadn outn 0 cap_cmim w=8.1u l=8.1u
iseed xdut.dn xdut.dp pulse(0 300u 0.2n 10p 10p 10p 1)

* the open-loop copy, block for block as in the top, with its wire loads
xtpo dpo gno vdd xfmr
xtno dno gpo vdd xfmr
xcoreo dpo dno vdd vdd vtailo enbo vtune code0 code1 code2 vdd 0 core
xrefo vdd 0 enao enbo irefo bias_ref
xmirroro vdd 0 en enao enbo irefo vtailo vbufo bias_mirror
xbuffero dpo dno vbufo outpo outno vdd 0 buffer
xloadpo outpo 0 cap_cmim w=8.1u l=8.1u
xloadno outno 0 cap_cmim w=8.1u l=8.1u
cwdpo dpo 0 20f
cwdno dno 0 20f
cwgpo gpo 0 15f
cwgno gno 0 15f
cwvtailo vtailo 0 25f
cwvbufo vbufo 0 25f
* the gate windings end on copies of the pair devices and tail, which load
* them as the pair does and send their own noise to ground, not to the tank
xgatep vdd gpo taild 0 sg13_lv_nmos w=48u l=0.13u ng=12 as=10.3p ad=9.12p ps=61.16u pd=52.56u
xgaten vdd gno taild 0 sg13_lv_nmos w=48u l=0.13u ng=12 as=10.3p ad=9.12p ps=61.16u pd=52.56u
xtaild taild vtailo 0 0 sg13_lv_nmos w=56u l=0.26u ng=28 as=11.2p ad=10.6p ps=71.24u pd=66.64u

* differential test current into the open-loop tank
iinj dno dpo dc 0 ac 1

.control
* tank impedance of the open-loop copy
ac lin 2001 1.6g 3.4g
let zmag = mag(v(dpo) - v(dno))
meas ac rp_ohm max zmag
meas ac f0 when zmag=rp_ohm
let half = rp_ohm / sqrt(2)
meas ac flo when zmag=half rise=1
meas ac fhi when zmag=half fall=1
if flo = 0 or fhi = 0
  echo "error: no resonance in the open-loop tank"
  quit 1
end
let ql = f0 / (fhi - flo)
let fa = f0 * 0.999
let fb = f0 * 1.001

* output noise of the open-loop copy at its resonance
noise v(dpo, dno) iinj lin 3 $&fa $&fb
setplot noise1
let sv = onoise_spectrum[1]^2
setplot ac1
let kt = 1.380649e-23 * (273.15 + $temp)
let noise_factor = noise1.sv / (4 * kt * rp_ohm)

* amplitude of the running oscillator, settled bias, 80 ns
tran 5p 80n 0 5p
let d = v(xdut.dp) - v(xdut.dn)
meas tran dmax max d from=70n to=80n
meas tran dmin min d from=70n to=80n
let tlast = time[length(time) - 1]
if tlast < 79.9e-9
  echo "error: transient stopped at $&tlast s"
  quit 1
end
let amp = (dmax - dmin) / 2
let psig = amp^2 / (2 * ac1.rp_ohm)
let offset = 1e6
let ratio = 2 * ac1.noise_factor * ac1.kt / psig * (ac1.f0 / (2 * ac1.ql * offset))^2
let pn_1mhz_dbc = 10 * log10(ratio)
let f0_ghz = ac1.f0 * 1e-9
let amp_mv = amp * 1e3
let rp = ac1.rp_ohm
let ql = ac1.ql
let nf = ac1.noise_factor
echo "f0_ghz = $&f0_ghz"
echo "ql = $&ql"
echo "rp_ohm = $&rp"
echo "noise_factor = $&nf"
echo "amp_mv = $&amp_mv"
echo "pn_1mhz_dbc = $&pn_1mhz_dbc"
.endc

.end
