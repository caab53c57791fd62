# tinstart

tinstart is a 2.4 GHz transformer-feedback LC oscillator hard macro on IHP SG13G2, the local
oscillator of a duty-cycled radio. A cross-coupled sg13_lv NMOS pair drives a helical transformer
on each side. The outer winding carries the tank current at the drain, and the inner winding
drives the gate of the opposite device, so the gates swing about vdd and above it. A two-phase
kick pre-charges the tail at the enable edge, and the oscillator wakes up to a settled,
on-frequency swing in under 200 ns at every corner. The core (pair, tail and the tail mirror's
input, bank, varactor and switches) is drawn in Magic Tcl and simulated extracted. The macro has one enable pin, a 3-bit coarse
capacitor code and a fine tuning voltage, and runs from 1.08 to 1.32 V over -40 to 85 C. An
envelope model in Verilog-A, fitted from block runs at each corner, follows the wake-up of the
transistors. The datasheet is doc/datasheet.rst.

```
                      vdd (lower terminals of all four windings)
          +-----------------+-----------------+
      xtp: drain winding to dp          xtn: drain winding to dn
           gate winding to gn                gate winding to gp
          |                                   |
 +--------+------------------ core -----------+----------------+
 | xm1 (dp, gate gp)   xm2 (dn, gate gn)   tail xm3 (vtail)    |
 | mirror input (iref)   bank 3 bit (cap_cmim + nmos)          |
 | varactor (pmos) with gate drop   drivers                    |
 +------^-------^-----------^---------------------^------------+
        | vtail | iref      | code[2:0], vtune     | dp, dn
 +------+-------+-+                         +-----+------+
 | bias_mirror    |-------- vbuf ---------->| buffer     |--> outp, outn
 | enable buffer  |<-- en                   | 2 x nmos SF|    (100 fF each)
 | kick one-shot  |                         +------------+
 +------^---------+
        | iref
 +------+--------+
 | bias_ref      |  beta multiplier on rppd, start-up
 +---------------+
```

## Results

Every figure below comes from one run: `.ci/run` on a clean clone of commit e813ae2 on
2026-12-25, which ran `signoff run` whole on signoff/crossings.toml, signoff/tinstart.toml and
signoff/tinstart_core.toml. The tables were written by `make results` (tools/results_table.tcl)
from that run's folders. "extracted" marks a bench whose netlist held the core as Magic extracted
it from the drawn layout, with the other blocks, which are not drawn, as schematics. signoff's own
table calls these rows "met on the schematic", and notes that xfmr, bias_ref, bias_mirror and
buffer were simulated from their netlists with no layout extracted. "layout" marks the
project's own measurements on the drawn GDS, and "model" the envelope model against the
extracted transistors. A row that runs several cases (rewake) shows the worst of them, "not run"
marks a corner at which the row's bench does not run, and the margin is the least distance to the
limit over every corner, sample and case. The model.* figures are the model's fitted constants.

The verdicts were SIGNOFF PASS for all three configurations, with both circuit faults and the
layout fault caught. The stretch figure of pushing is unmet and stays in signoff/pending; phase
noise, the other stretch figure, is met.

| tinstart row | limit | tt_1p20V_27C | ss_1p08V_m40C | ff_1p32V_85C | margin | source |
|---|---|---|---|---|---|---|
| wakeup | at most 200 ns | 14.91 | 21.3 | 13.7 | 179 ns | extracted |
| band_high | at least 2.52 GHz | 2.689 | 2.721 | 2.657 | 0.137 GHz | extracted |
| band_low | at most 2.36 GHz | 2.195 | 2.148 | 2.222 | 0.138 GHz | extracted |
| swing_code0 | at least 400 mV | 940.3 | 692.9 | 1137 | 293 mV | extracted |
| swing_code7 | at least 400 mV | 759.9 | 488.4 | 983.7 | 88.4 mV | extracted |
| sleep | at most 2 uA | 0.04983 | 0.0006339 | 1.465 | 0.535 uA | extracted |
| power | at most 8 mW, at tt_1p20V_27C only | 3.101 | not run | not run | 4.9 mW | extracted |
| bias | at least 6.0 mS, at most 10.0 mS | 7.913 | 6.706 | 9.061 | 0.706 mS | extracted |
| bias_mismatch | at least 6.0 mS, at most 10.0 mS, at tt_1p20V_27C only | 7.558 to 8.218 (30 samples) | not run | not run | 1.56 mS | extracted |
| model | at most 15 % | 2.1 | 7.873 | 3.5 | 7.13 % | model |
| function | at least 300 mV | 578.2 | 369.7 | 739.1 | 69.7 mV | extracted |
| function_codes | at least 5 MHz, at tt_1p20V_27C only | 55.2 | not run | not run | 50.2 MHz | extracted |
| startup_enable | at least 1 uA | 215.7 | 146.8 | 287.5 | 146 uA | schematic |
| startup_ramp | at least 1 uA | 216 | 147.3 | 287.5 | 146 uA | schematic |
| tank_q_drain | at least 9.8, at most 10.2, at tt_1p20V_27C only | 10 | not run | not run | 0.199 | schematic |
| tank_q_gate | at least 9.8, at most 10.2, at tt_1p20V_27C only | 10 | not run | not run | 0.198 | schematic |
| tank_srf_drain | at least 8 GHz, at tt_1p20V_27C only | 9.759 | not run | not run | 1.76 GHz | schematic |
| tank_srf_gate | at least 8 GHz, at tt_1p20V_27C only | 9.776 | not run | not run | 1.78 GHz | schematic |
| phase_noise | at most -108 dBc/Hz (stretch) | -114.9 | -113.5 | -115.4 | 5.53 dBc/Hz | extracted |
| pushing | at most 40 MHz/V, at tt_1p20V_27C only (stretch) | 185.2 | not run | not run | -145 MHz/V | extracted |
| rewake | at most 200 ns | 14.6 (worst of 4) | 25.84 (worst of 4) | 23.46 (worst of 4) | 174 ns | extracted |
| rewake_glitch | at most 200 ns, at tt_1p20V_27C, ss_1p08V_m40C only | 0 (worst of 3) | 20.55 (worst of 3) | not run | 179 ns | extracted |
| on_frequency | at most 200 ns | 36.08 | 51.34 | 19.23 | 149 ns | extracted |
| fine_range | at least 80 MHz | 116.2 | 115.4 | 103.6 | 23.6 MHz | extracted |
| fine_slope | at least 1 MHz | 10.72 | 8.47 | 12.37 | 7.47 MHz | extracted |
| varactor_oxide | at most 1.5 V | 1.316 | 1.182 | 1.45 | 0.05 V | extracted |
| pair_oxide_gs | at most 1.5 V | 0.8582 | 0.7007 | 1.053 | 0.447 V | extracted |
| bank_oxide | at most 1.5 V | 1.229 | 1.1 | 1.359 | 0.141 V | extracted |
| function_code0 | at least 300 mV | 613.4 | 392 | 799.2 | 92 mV | extracted |
| tune_settle | at most 50 ns | 18.76 | 18.03 | 20.01 | 30 ns | extracted |
| bias_mismatch_slow | at least 6.0 mS, at most 10.0 mS, at ss_1p08V_m40C only | not run | 6.294 to 7.038 (30 samples) | not run | 0.294 mS | extracted |
| bias_mismatch_fast | at least 6.0 mS, at most 10.0 mS, at ff_1p32V_85C only | not run | not run | 8.725 to 9.359 (30 samples) | 0.641 mS | extracted |
| pair_oxide_gd | at most 1.5 V | 0.8369 | 0.6274 | 1.036 | 0.464 V | extracted |
| kick_rise | at most 8 ns | 3.709 | 3.973 | 3.531 | 4.03 ns | schematic |

| tinstart_core row | limit | tt_1p20V_27C | ss_1p08V_m40C | ff_1p32V_85C | margin | source |
|---|---|---|---|---|---|---|
| core_swing | at least 400 mV | 491.7 | 464.2 | 501.4 | 64.2 mV | extracted |
| lub_far | at most 0 um2 | 0 | 0 | 0 | 0 um2 | layout |
| lub_worst | at most 20 um | 7.602 | 7.602 | 7.602 | 12.4 um | layout |
| lub_nplus | at least 1 | 25 | 25 | 25 | 24 | layout |
| lub_ties | at least 1 | 18 | 18 | 18 | 17 | layout |
| wide_space_m1 | at most 0 | 0 | 0 | 0 | 0 | layout |
| wide_space_m2to5 | at most 0 | 0 | 0 | 0 | 0 | layout |
| wide_space_10um | at most 0 | 0 | 0 | 0 | 0 | layout |
| wide_space_tm2 | at most 0 | 0 | 0 | 0 | 0 | layout |
| magic_drc | at most 0 | 0 | 0 | 0 | 0 | layout |

| crossings row | limit | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs | ff_1p32V_m40C | margin | source |
|---|---|---|---|---|---|---|
| band_low_crossing | at most 2.34 GHz | 2.295 | 2.1 | 2.258 | 0.0454 GHz | extracted |
| band_high_crossing | at least 2.54 GHz | 2.798 | 2.586 | 2.715 | 0.0458 GHz | extracted |
| swing_code7_crossing | at least 400 mV | 683.9 | 748.6 | 865.8 | 284 mV | extracted |
| varactor_oxide_crossing | at most 1.5 V | 1.191 | 1.438 | 1.472 | 0.028 V | extracted |

| figure | tt_1p20V_27C | ss_1p08V_m40C | ff_1p32V_85C |
|---|---|---|---|
| wakeup.tail_ma | 1.16 | 0.7772 | 1.544 |
| wakeup.amp_final_mv | 761.2 | 490.6 | 985.3 |
| wakeup.freq_ghz | 2.195 | 2.148 | 2.222 |
| wakeup.seed_floor_uv | 20.58 | 5.35 | 36.02 |
| band.tail_code0_ma | 1.157 | 0.7824 | 1.536 |
| band.tail_code7_ma | 1.162 | 0.7783 | 1.542 |
| band.out_amp_code7_mv | 576.9 | 367.5 | 738.1 |
| band.vds_peak_v | 0.9612 | 0.7671 | 1.154 |
| tune.range_code0_mhz | 176.7 | 229.5 | 153.1 |
| tune.range_code7_mhz | 116.2 | 115.4 | 103.6 |
| tune.step_mhz | 27.75 | 22.75 | 34.13 |
| tune.varactor_vgb_peak_v | 1.312 | 1.166 | 1.451 |
| codes.max_step_mhz | 88.21 | not run | not run |
| phase_noise.ql | 6.246 | 6.958 | 5.603 |
| phase_noise.noise_factor | 4.137 | 3.871 | 4.29 |
| phase_noise.amp_mv | 844.9 | 566.1 | 1074 |
| model.wakeup_ns | 15.2 | 23.23 | 14.11 |
| model.wakeup_transistor_ns | 14.88 | 21.53 | 13.63 |
| model.tail_ma | 1.139 | 0.7749 | 1.515 |
| model.share | 0.8003 | 1.124 | 0.7001 |
| model.tau_rise_ns | 1.213 | 1.657 | 0.9567 |
| model.delay_ns | 9.735 | 13.34 | 7.099 |
| model.width_ns | 1.829 | 1.367 | 1.323 |
| model.kick | 0.2548 | 0.371 | -0.04526 |
| model.tau_kick_ns | 2.975 | 6.332 | 33.99 |
| model.tail_fit_rms_pct | 1.145 | 1.586 | 0.5186 |
| model.decay_per_ns | 0.8418 | 0.8396 | 0.864 |
| model.growth_per_ns | 1.216 | 0.8685 | 1.558 |
| model.growth_low_per_ns | 0.7883 | 0.5068 | 1.071 |
| model.gain | 2.43 | 2.05 | 2.785 |
| model.gain_power | 0.6649 | 0.6806 | 0.6587 |
| model.limit_v | 0.7895 | 0.536 | 1.01 |
| model.limit_power | 0.8573 | 0.8299 | 0.823 |
| model.freq_ghz | 2.212 | 2.161 | 2.241 |

The whole `.ci/run` took 16 minutes 11 seconds on 8 cores, with 86.6 minutes of processor time
(user and system). The run times of the simulations, from the file times in the run folders, add
up to 86 minutes: wakeup 1208 s for its three corners (415 s at ff, the longest run), rewake 1205 s
for its 18 cases (at most 110 s each), tune 724 s, phase_noise 388 s, model 365 s (at most 126 s),
band 359 s, crossings 318 s, bias 230 s for its 93 runs, codes 137 s, tinstart_core 100 s,
pushing 76 s, and under 30 s each for kick, sleep, startup and tank. No run took more than 10
minutes.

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
| core | spice/core.sp | pair, tail and the tail mirror's input fingers, 3-bit cap_cmim bank with nmos switches, code drivers and a mid-supply bias for the open units, pmos varactor with gates held at vdd through rppd less a drop at low vtune, power-down pull-down; the one drawn block |
| bias_ref | spice/bias_ref.sp | constant-gm beta multiplier on rppd, start-up and power-down |
| bias_mirror | spice/bias_mirror.sp | enable buffer, two-phase kick (replica pre-charge, then filter bypass), delayed power-down, rppd-cmim filter from iref to vtail, buffer bias |
| buffer | spice/buffer.sp | two nmos source followers with mirrored sinks |

The pair, the bank switches and the varactor are drawn as the kit's RF devices and run on its RF
model card (rfmode=1), which puts gate, bulk and well resistance on each instance, so they are
written one instance per finger, as the extraction gives them. The reference's current enters
the core, where the tail mirror's input fingers sit in the tail's own array and share its source
ties, so the mirror ratio sees neither the return's drop nor a gradient. The buffer's sinks
mirror the same fingers through vbuf.

The varactor gates are held at vdd because the vtune range follows vdd. A fixed level would put
the varactor's capacitance minimum inside the range at high supply and turn the tuning slope
over, and a level that does not follow vdd carries the bias noise onto the gates
(doc/design_review.rst). At low vtune a sink on vtail takes each gate 0.13 to 0.22 V below vdd
through a pmos that vtune turns off, which keeps the varactor's gate-bulk voltage 0.1 V or more
inside the 1.5 V rule at the fast corner. The cost is frequency pushing, which is a stretch
figure and is unmet.

Power-down reaches the tail, the mirror and the reference about 1.5 ns after en falls, and
releases them at once when en rises. An enable glitch shorter than that clears the kick's
one-shots without touching the tail, so the oscillation runs on and the next rising edge restarts
the kick. A power-down of 5 ns or more gives a full kick.

## Layout

The core is drawn by layout/core.tcl, a Magic Tcl script that places the kit's device generators
and wires them. The pair is one RF device a side, mirrored about the vertical axis, with the
guard ring and the gate ring of the kit's RF generator, so every finger's gate is contacted at
both ends. The tail lies below the pair's common source, in one row with the mirror's three input
fingers placed symmetrically among its groups and a dummy at each end. The bank units, the
switches and the varactor halves, also drawn as RF devices, are mirrored about the axis, and the
tank wires run on TopMetal1 and TopMetal2. layout/rfmark.py adds the text by which the kit's
KLayout LVS deck recognises an RF device inside its ring. The tail's source ties share one tie
row under a stack to TopMetal1, and two TopMetal2 straps take its current down the sides to a
TopMetal2 vss pin along the bottom edge. dp, dn, gp and gn leave at the top edge, the other ports
at the bottom edge. The core measures 60.80 by 239.25 um.

`make layout` builds build/layout/core.gds and core.mag (never committed) and prints each tank
path's squares, vias, resistance and, for the drains, the series inductance of the TopMetal2
spines, computed in closed form by the geometric mean distance method. It also prints the
resistance of every path that carries dc, from each device's ties to its pin, and the worst
current density of each metal and cut layer at the fast corner's currents against the kit's
limits in its technology LEF. The capacitance-only extraction leaves all of this out, so the top
carries it: one series resistor and inductor a drain port, a resistor a gate port, and resistors
in the tail's return and the iref line. `make core-png` draws doc/core_layout.png.

![core layout](doc/core_layout.png)

The project's own script measures two of the kit's rules on the drawn GDS
(layout/kit_rules.tcl, with the geometry in KLayout's DRC language): every point of an N+ area
outside a well within 20 um of a substrate tie (LU.b), and the spacing beside wide metal.
layout/magic_drc.tcl counts Magic's own DRC errors on the flattened core. Both are rows of
signoff/tinstart_core.toml, and tests/kit_rules.test draws a passing and a failing case for each
rule. layout/dc_paths.tcl reads the dc figures of the layout script's log for the rows on the
tail's return (at most 1 ohm) and on each layer's current density.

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
| signoff/tinstart_core.toml | analog | the drawn core: DRC, LVS, extraction, core_swing, the kit-rule, Magic DRC, dc-path and current-density rows, the layout fault |
| signoff/crossings.toml | models | band, swing and every oxide and drain-source row at the passives-against-transistors crossings and at ff, 1.32 V, -40 C |

From a fresh clone, the wake-up at the typical corner runs and prints its figures with

    make wakeup

which first draws the core and compiles the envelope model, each only when its sources have
changed. The tests of the Tcl measurements and of the rule script run with

    make test

CI (.ci/run) draws the core and compiles the model, runs the tests and `signoff run` on the two
small configurations side by side, then `signoff run` whole on signoff/tinstart.toml, and prints
signoff/pending.

| bench | content |
|---|---|
| tb/tank.sp | ac on one transformer, each winding with the other open; L, Q and self-resonance from Z11 and Z22 |
| tb/wakeup.sp | whole macro, 100 ps enable edge through 1 kohm at 10 ns, 100 uV differential seed at the edge, code 7, vtune = vdd/2, vntol 1 nV, 510 ns |
| tb/band.sp | from power-down at code 0 and vtune 0 through the kick, then mid fine voltage and code 7, then a second wake-up at code 0 and vtune = vdd; frequencies, swings, outputs, and every oxide, drain-source and junction peak from the first enable edge |
| tb/codes.sp | all eight codes at vtune = vdd/2 in one run from the enabled operating point, 20 ns each |
| tb/tune.sp | vtune in steps of vdd/4 at codes 0 and 7 in one run, with one timed step of vdd/8 |
| tb/sleep.sp | supply current with en low at codes 0 and 7 and vtune 0 and vdd/2, from a transient |
| tb/bias.sp | pair transconductance from a 1 mV differential gate step at start-up bias, from power-down |
| tb/startup.sp | reference current after a supply ramp and after an enable toggle |
| tb/rewake.sp | one power-down or glitch of length down in a running oscillation, one run for each |
| tb/phase_noise.sp | Leeson estimate from .noise on an open-loop copy and the tank Q, plus the FM of the varactor gates' common-mode noise (tools/post_phase_noise.tcl) |
| tb/pushing.sp | code 3 at vdd 1.14 and 1.26 V, vtune held at 0.6 V |
| tb/core_swing.sp | the core alone with both transformers, 146 uA into the core's own mirror input, code 7 |
| tb/tank_ac.sp | open-loop tank resistance, for `make tank-loss` only |
| tb/kick.sp | bias_ref and bias_mirror alone with copies of the tail device and the mirror's input fingers, from power-down; tail current against time, its fitted shape, and the bias blocks' worst device voltage over the edge |
| tools/model_bench.tcl | command bench model: tb/kick.sp, tb/model_core.sp at held tail currents, the fit, tb/model_envelope.sp on the model, tb/model_wakeup.sp on the transistors, and the wake-up error |
| tb/supply_split.sp | supply current of each block, for `make supply-split` only |
| tb/tune_curves.sp | all eight codes against vtune at tt, for `make tune-curves` only |
| tb/stress.sp | every device's peak terminal voltages over a wake-up on the extracted core, twelve cases at ff and ff, 1.32 V, -40 C, for `make stress` only; tools/stress.tcl writes its save list |

The Tcl measurements in tools/ (raw file reader, port L and Q from Z, wake-up and frequency
settling from a transient, tone frequency and amplitude over a window, and the model's fit of the
tail shape, growth, ring-down and swing) are product code, tested by `make test`. The design-review
runs that are too long for every landing are make targets (`make review`, `make tank-loss`), and
their results are recorded in doc/design_review.rst. The datasheet's records are make targets too
(`make duty-cycle`, `make supply-split`, `make tune-curves`, `make stress`, `make pushing-split`),
and `make plots` and `make datasheet-tables` draw its plots and tables from the last whole run.
Design failures are kept in doc/failures.rst.

## Envelope model

model/tinstart.va is compiled by OpenVAF into build/model/tinstart.osdi (`make model`, never
committed), which the sign-off configuration loads. It has no events. en enters through a smooth
step, and in power-down the envelope is held at the seed, so the model has an operating point
there. The tail current is a fitted shape against the time since the enable edge, and the
envelope's logarithm follows the tank's loss against a current-limited pair. Its pins carry
A(t) sin(2 pi f t) on dp and dn, so the wake-up measurement reads model and transistors alike.
The model bench fits the constants at each corner from the bias blocks alone and from the core
and tank at held tail currents, then compares the model's wake-up with the transistors'. The
equations and the fit are in the datasheet.

## Faults

| fault | slip | fails |
|---|---|---|
| tests/faults/buffer_bias_from_supply.patch | the buffer bias resistor taken from vdd, so a current flows in power-down | sleep |
| tests/faults/replica_phase_cut_short.patch | the replica phase's delay resistor ten times too short, so the tail starts late and the model's fitted tail shape moves | kick_rise |
| tests/faults/pair_strip_loop_short.patch | layout/core.tcl's loop over the pair's strips stopping one short, so the outer source of xm2 is left on a net of its own | lvs (tinstart_core) |

signoff notes that the phase_noise and pushing benches, which start enabled, reach their
operating point only through ngspice's transient fallback (doc/failures.rst). Both then run a
settled oscillation before they measure.

The sign-off options are trapezoidal integration, reltol 1e-3, trtol 50 and the KLU solver. The
phase-noise deck returns to the sparse solver, which .noise needs, and to gear for its transient,
and the kick bench runs gear, at whose 50 ps step trapezoidal integration rings at the logic
edges. doc/design_review.rst compares
them with the earlier gear integration at reltol 1e-4 on the landed circuit.
