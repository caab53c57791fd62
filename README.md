# tinstart

tinstart is a 2.4 GHz transformer-feedback LC oscillator hard macro on IHP SG13G2, the local
oscillator of a duty-cycled radio. A cross-coupled sg13_lv NMOS pair drives a helical transformer
on each side. The outer winding carries the tank current at the drain, and the inner winding
drives the gate of the opposite device, so the gates swing about vdd and above it. A two-phase
kick pre-charges the tail at the enable edge, and the oscillator wakes up to a settled,
on-frequency swing in under 200 ns at every corner. The core (pair, tail, bank, varactor and
switches) is drawn in Magic Tcl and simulated extracted. The macro has one enable pin, a 3-bit coarse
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

RESULTS_PLACEHOLDER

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
the devices. The top, spice/tinstart.sp, holds the instances, both transformer models, the wire
resistance of the drawn core and the estimated wire loads of the other blocks, and is included by
the benches.

| block | file | content |
|---|---|---|
| xfmr | spice/xfmr.sp | lumped model of one helical transformer in the topology of "An equivalent lumped circuit model for on-chip helical transformers" (Section 2, Fig. 1b), fitted for Q = 10 at 2.4 GHz |
| core | spice/core.sp | pair, tail, 3-bit cap_cmim bank with nmos switches, code drivers and a mid-supply bias for the open units, pmos varactor with gates held at vdd through rppd, power-down pull-down; the one drawn block |
| bias_ref | spice/bias_ref.sp | constant-gm beta multiplier on rppd, start-up and power-down |
| bias_mirror | spice/bias_mirror.sp | enable buffer, two-phase kick (replica pre-charge, then filter bypass), delayed power-down, tail mirror with rppd-cmim filter, buffer bias |
| buffer | spice/buffer.sp | two nmos source followers with mirrored sinks |

The pair, the bank switches and the varactor run on the kit's RF model card (rfmode=1), which
puts gate, bulk and well resistance on each instance, so they are written one instance per
finger, as the extraction gives them. The varactor gates are held at vdd because the vtune range
follows vdd. A fixed level would put the varactor's capacitance minimum inside the range at high
supply and turn the tuning slope over (doc/design_review.rst). The cost is frequency pushing,
which is a stretch figure and is unmet.

Power-down reaches the tail, the mirror and the reference about 1.5 ns after en falls, and
releases them at once when en rises. An enable glitch shorter than that clears the kick's
one-shots without touching the tail, so the oscillation runs on and the next rising edge restarts
the kick. A power-down of 5 ns or more gives a full kick.

## Layout

The core is drawn by layout/core.tcl, a Magic Tcl script that places the kit's device generators
and wires them: the pair interleaved about a common centroid with a dummy at each end, the tail
below its common source, the bank units and the varactor halves mirrored about the vertical axis
with n-well ties between varactor fingers, and the tank wires on TopMetal1 and TopMetal2. dp, dn,
gp and gn leave at the top edge, the other ports at the bottom edge. `make layout` builds
build/layout/core.gds and core.mag (never committed) and prints each tank path's squares, vias
and resistance. The capacitance-only extraction leaves that resistance out, so the top carries
it as one series resistor a port. `make core-png` draws doc/core_layout.png.

![core layout](doc/core_layout.png)

The project's own script measures two of the kit's rules on the drawn GDS
(layout/kit_rules.tcl, with the geometry in KLayout's DRC language): every point of an N+ area
outside a well within 20 um of a substrate tie (LU.b), and the spacing beside wide metal.
layout/magic_drc.tcl counts Magic's own DRC errors on the flattened core. Both are rows of
signoff/tinstart_core.toml, and tests/kit_rules.test draws a passing and a failing case for each
rule.

## Verification

Every figure is judged by `signoff`, the project's sign-off command, which must be installed on
the machine with ngspice, Magic, KLayout and netgen. It runs each bench in tb/ at the corners of
the specification, with the mismatch run where the limits ask for it, on the extracted core, and
plants the faults in tests/faults/ in a copy of the project. Its last line is the verdict. Only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, which holds every unmet figure and every part not built yet, each with its
reason.

| configuration | kind | content |
|---|---|---|
| signoff/tinstart.toml | models | every row of the specification and the project's own rows, whole circuit with the extracted core |
| signoff/tinstart_core.toml | analog | the drawn core: DRC, LVS, extraction, core_swing, the kit-rule and Magic DRC rows, the layout fault |
| signoff/crossings.toml | models | band and varactor oxide at the passives-against-transistors crossings and at ff, 1.32 V, -40 C |

From a fresh clone, the core is drawn and the wake-up at the typical corner runs and prints its
figures with

    make layout
    signoff sim signoff/tinstart.toml wakeup --corner tt_1p20V_27C

and the tests of the Tcl measurements and of the rule script run with

    make test

CI (.ci/run) runs the tests, draws the core, runs `signoff run` whole on each configuration in
signoff/, and prints signoff/pending.

| bench | content |
|---|---|
| tb/tank.sp | ac on one transformer, each winding with the other open; L, Q and self-resonance from Z11 and Z22 |
| tb/wakeup.sp | whole macro, 100 ps enable edge through 1 kohm at 10 ns, 100 uV differential seed at the edge, code 7, vtune = vdd/2, vntol 1 nV, 510 ns |
| tb/band.sp | from power-down at code 0 and vtune 0 through the kick, then mid fine voltage and code 7; frequencies, swings, outputs and every oxide peak from the enable edge |
| tb/codes.sp | all eight codes at vtune = vdd/2 in one run from the enabled operating point, 20 ns each |
| tb/tune.sp | vtune in steps of vdd/4 at codes 0 and 7 in one run, with one timed step of vdd/8 |
| tb/sleep.sp | supply current with en low at codes 0 and 7 and vtune 0 and vdd/2, from a transient |
| tb/bias.sp | pair transconductance from a 1 mV differential gate step at start-up bias, from power-down |
| tb/startup.sp | reference current after a supply ramp and after an enable toggle |
| tb/rewake.sp | one power-down or glitch of length down in a running oscillation, one run for each |
| tb/phase_noise.sp | Leeson estimate from .noise on an open-loop copy and the tank Q |
| tb/pushing.sp | code 3 at vdd 1.14 and 1.26 V, vtune held at 0.6 V |
| tb/core_swing.sp | the core alone with both transformers, tail from a mirror diode at 146 uA, code 7 |
| tb/tank_ac.sp | open-loop tank resistance, for `make tank-loss` only |

The Tcl measurements in tools/ (raw file reader, port L and Q from Z, wake-up and frequency
settling from a transient, tone frequency and amplitude over a window) are product code, tested by
`make test`. The design-review runs that are too long for every landing are make targets
(`make review`, `make tank-loss`), and their results are recorded in doc/design_review.rst.
Design failures are kept in doc/failures.rst.

The sign-off options are trapezoidal integration, reltol 1e-3, trtol 50 and the KLU solver (the
phase-noise deck returns to the sparse solver, which .noise needs). doc/design_review.rst compares
them with the earlier gear integration at reltol 1e-4 on the landed circuit.
