tinstart open-loop tank resistance and resonance at code 7, mid fine voltage
* the loop is opened as in the phase-noise bench: the pair's gates sit at vdd,
* and a second core with its drains at vdd loads the gate windings
.include ../spice/tinstart.sp
.param wire=1 followers=1

vsupply vdd 0 {vdd}

vcode code 0 {vdd}
vtune vtune 0 {vdd/2}
veno eno 0 {vdd}

xtpo dpo_tank gno_tank vdd xfmr
xtno dno_tank gpo_tank vdd xfmr
rwdpo dpo_tank dpo_spine {max(wire*0.296, 1u)}
lwdpo dpo_spine dpo 0.0239n
rwdno dno_tank dno_spine {max(wire*0.296, 1u)}
lwdno dno_spine dno 0.0239n
rwgpo gpo_tank gpo {max(wire*1.95, 1u)}
rwgno gno_tank gno {max(wire*1.95, 1u)}
rwirefo irefo core_irefo 5.63
* the copy's core returns to ground directly, as in the phase-noise bench
xcoreo dpo dno vdd vdd vtailo core_irefo sleepo vtune code code code vdd 0 core
* the second core's mirror input is held off, so the reference feeds the
* first one's alone, as in the top
xcoreg vdd vdd gpo gno vtailo 0 sleepo vtune code code code vdd 0 core
xrefo vdd 0 awakeo sleepo irefo bias_ref
xmirroro vdd 0 eno enao enbo sleepo awakeo irefo vtailo vbufo bias_mirror
* followers = 0 leaves the followers biased but cuts them off the tank
xbuffero dpb dnb vbufo outpo outno vdd 0 buffer
rbufp dpo dpb {1m + (1 - followers)*1t}
rbufn dno dnb {1m + (1 - followers)*1t}
rbiasp dpb vdd 1g
rbiasn dnb vdd 1g
xloadpo outpo 0 cap_cmim w=8.1u l=8.1u
xloadno outno 0 cap_cmim w=8.1u l=8.1u

* differential test current into the open-loop tank
iinj dno dpo dc 0 ac 1

.control
let rp_ohm = -1
let f0 = -1
ac lin 2001 1.6g 3.4g
let zmag = mag(v(dpo) - v(dno))
meas ac rp_ohm max zmag
meas ac f0 max_at zmag
if rp_ohm < 0 or f0 < 0
  echo "error: no resonance in the open-loop tank"
  quit 1
end
let f0_ghz = f0 * 1e-9
echo "rp_ohm = $&rp_ohm"
echo "f0_ghz = $&f0_ghz"
.endc

.end
