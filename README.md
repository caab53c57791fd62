# tinstart

tinstart is a 2.4 GHz transformer-feedback LC oscillator hard macro on IHP SG13G2, the local
oscillator of a duty-cycled radio. A cross-coupled sg13_lv NMOS pair drives a helical transformer
on each side. The outer winding carries the tank current at the drain, and the inner winding
drives the gate of the opposite device, so the gates swing about vdd and above it. A two-phase
kick pre-charges the tail at the enable edge, and the oscillator wakes up to a settled,
on-frequency swing in under 200 ns at every corner. The macro has one enable pin, a 3-bit coarse
capacitor code and a fine tuning voltage, and runs from 1.08 to 1.32 V over -40 to 85 C.

```
                      vdd (lower terminals of all four windings)
          +-----------------+-----------------+
      xtp: drain winding to dp          xtn: drain winding to dn
           gate winding to gn                gate winding to gp
          |                                   |
 +--------+------------------ core -----------+----------------+
 | xm1 (dp, gate gp)   xm2 (dn, gate gn)   tail xm3 (vtail)    |
 | bank 3 bit (cap_cmim + nmos)   varactor (pmos)   drivers    |
 +------^-------------------^---------------------^------------+
        | vtail             | code[2:0], vtune     | dp, dn
 +------+--------+                          +-----+------+
 | bias_mirror   |--------- vbuf ---------->| buffer     |--> outp, outn
 | enable buffer |<-- en                    | 2 x nmos SF|    (100 fF each)
 | kick one-shot |                          +------------+
 +------^--------+
        | iref
 +------+--------+
 | bias_ref      |  beta multiplier on rppd, start-up
 +---------------+
```

## Results

RESULTS_TABLE

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | input | enable, active high, CMOS level; low opens every current path |
| code2, code1, code0 | input | coarse bank, binary weighted; code 0 is the highest frequency |
| vtune | input | fine tuning, 0 to vdd; the frequency rises with vtune |
| outp, outn | output | buffered differential output into 100 fF per side |

## Circuit

Each block is a hand-written ngspice subcircuit in spice/, with the reasons for its sizes beside
the devices. The top, spice/tinstart.sp, holds the instances, both transformer models and the
estimated wire loads, and is included by the benches.

| block | file | content |
|---|---|---|
| xfmr | spice/xfmr.sp | lumped model of one helical transformer in the topology of "An equivalent lumped circuit model for on-chip helical transformers" (Section 2, Fig. 1b), fitted for Q = 10 at 2.4 GHz |
| core | spice/core.sp | pair, tail, 3-bit cap_cmim bank with nmos switches and code drivers, pmos varactor with gates held at vdd through rppd, power-down pull-down |
| bias_ref | spice/bias_ref.sp | constant-gm beta multiplier on rppd, start-up and power-down |
| bias_mirror | spice/bias_mirror.sp | enable buffer, two-phase kick (replica pre-charge, then filter bypass) re-armed by enb, tail mirror with rppd-cmim filter, buffer bias |
| buffer | spice/buffer.sp | two nmos source followers with mirrored sinks |

The varactor gates are held at vdd because the vtune range follows vdd. A fixed level would put
the varactor's capacitance minimum inside the range at high supply and turn the tuning slope over
(doc/design_review.rst). The cost is frequency pushing, which is a stretch figure and is unmet.

## Verification

Every figure is judged by `signoff`, the project's sign-off command, which must be installed on
the machine. It runs each bench in tb/ at the corners of the specification, with the mismatch run
where the limits ask for it, and plants the faults in tests/faults/ in a copy of the project. Its
last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in signoff/pending, which holds every unmet figure and every part not built
yet, each with its reason.

From a fresh clone, the wake-up at the typical corner runs and prints its figures with

    signoff sim signoff/tinstart.toml wakeup --corner tt_1p20V_27C

and the tests of the Tcl measurements run with

    make test

CI (.ci/run) runs the tests, then `signoff run signoff/tinstart.toml` whole, and prints
signoff/pending.

| bench | content |
|---|---|
| tb/tank.sp | ac on one transformer, each winding with the other open; L, Q and self-resonance from Z11 and Z22 |
| tb/wakeup.sp | whole macro, 100 ps enable edge through 1 kohm at 10 ns, 100 uV differential seed at the edge, code 7, vtune = vdd/2, vntol 1 nV, 510 ns |
| tb/band.sp | codes 0 and 7 at vtune = vdd/2 after the bias has settled, 100 ns each; tail current and peak device voltages |
| tb/codes.sp | all eight codes at vtune = vdd/2, 80 ns each |
| tb/tune.sp | vtune in five steps of vdd/4 at codes 0 and 7, 70 ns each |
| tb/sleep.sp | supply current with en low, from a transient |
| tb/bias.sp | pair transconductance from a 1 mV differential gate step at start-up bias |
| tb/startup.sp | reference current after a supply ramp and after an enable toggle |
| tb/rewake.sp | power-downs of 5, 20 and 100 ns and a 2 ns glitch |
| tb/phase_noise.sp | Leeson estimate from .noise on an open-loop copy and the tank Q |
| tb/pushing.sp | code 3 at vdd 1.14 and 1.26 V, vtune held at 0.6 V |

The Tcl measurements in tools/ (raw file reader, port L and Q from Z, wake-up and frequency
settling from a transient, tone frequency and amplitude) are product code, tested by `make test`.
The design-review runs that are too long for every landing are make targets (`make review`), and
their results are recorded in doc/design_review.rst. Design failures are kept in
doc/failures.rst.
