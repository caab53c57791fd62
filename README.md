# tinstart

tinstart is a 2.4 GHz transformer-feedback LC oscillator hard macro on IHP SG13G2, the local
oscillator of a duty-cycled radio. A cross-coupled sg13_lv NMOS pair drives a helical transformer on
each side. The outer winding carries the tank current at the drain, and the inner winding drives the
gate of the opposite device, so the gates swing about vdd and above it. A two-phase kick pre-charges
the tail at the enable edge, and the oscillator wakes up to a settled, on-frequency swing in under
200 ns at every corner. The core (pair, tail and the tail mirror's input, bank, varactor and
switches) is drawn in Magic Tcl and simulated extracted. The macro has one enable pin, a 3-bit
coarse capacitor code and a fine tuning voltage, and runs from 1.08 to 1.32 V over -40 to 85 C. An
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

Every figure below comes from one run: `.ci/run` on a clean clone of commit f7eeba6 on 2026-12-26,
with an empty HOME, which ran `signoff run` whole on signoff/crossings.toml, signoff/tinstart.toml
and signoff/tinstart_core.toml. The tables were written by `make results` (tools/results_table.tcl)
from that run's folders. "extracted" marks a bench whose netlist held the core as Magic extracted it
from the drawn layout, with the other blocks, which are not drawn, as schematics. signoff's own
table calls these rows "met on the schematic", and notes that xfmr, bias_ref, bias_mirror and buffer
were simulated from their netlists with no layout extracted. "schematic" marks a bench of blocks
that are not drawn, simulated from their netlists, "layout" the project's own measurements on the
drawn GDS, and "model" the envelope model against the extracted transistors. A row that runs several
cases (rewake) shows the worst of them, "not run" marks a corner at which the row's bench does not
run, and the margin is the least distance to the limit over every corner, sample and case. The
model.* figures are the model's fitted constants.

The verdicts were SIGNOFF PASS for all three configurations, with both circuit faults and the
layout fault caught. The stretch figure of pushing is unmet and stays in signoff/pending; phase
noise, the other stretch figure, is met.

| tinstart row | limit | tt_1p20V_27C | ss_1p08V_m40C | ff_1p32V_85C | margin | source |
|---|---|---|---|---|---|---|
| wakeup | at most 200 ns | 19.33 | 19.1 | 20.18 | 180 ns | extracted |
| band_high | at least 2.52 GHz | 2.687 | 2.726 | 2.657 | 0.137 GHz | extracted |
| band_low | at most 2.36 GHz | 2.189 | 2.138 | 2.218 | 0.142 GHz | extracted |
| swing_code0 | at least 400 mV | 977.1 | 733.5 | 1173 | 333 mV | extracted |
| swing_code7 | at least 400 mV | 768.4 | 490.8 | 986.3 | 90.8 mV | extracted |
| sleep | at most 2 uA | 0.05008 | 0.0006713 | 1.468 | 0.532 uA | extracted |
| power | at most 8 mW, at tt_1p20V_27C only | 3.139 | not run | not run | 4.86 mW | extracted |
| bias | at least 6.0 mS, at most 10.0 mS | 7.941 | 6.742 | 9.092 | 0.742 mS | extracted |
| bias_mismatch | at least 6.0 mS, at most 10.0 mS, at tt_1p20V_27C only | 7.591 to 8.287 (30 samples) | not run | not run | 1.59 mS | extracted |
| model | at most 15 % | 5.319 | 7.69 | 6.67 | 7.31 % | model |
| function | at least 300 mV | 585 | 373.2 | 743.7 | 73.2 mV | extracted |
| function_codes | at least 5 MHz, at tt_1p20V_27C only | 56.63 | not run | not run | 51.6 MHz | extracted |
| startup_enable | at least 1 uA | 215.7 | 147.4 | 287.5 | 146 uA | schematic |
| startup_ramp | at least 1 uA | 215.9 | 147.3 | 287.5 | 146 uA | schematic |
| tank_q_drain | at least 9.8, at most 10.2, at tt_1p20V_27C only | 10 | not run | not run | 0.199 | schematic |
| tank_q_gate | at least 9.8, at most 10.2, at tt_1p20V_27C only | 10 | not run | not run | 0.198 | schematic |
| tank_srf_drain | at least 8 GHz, at tt_1p20V_27C only | 9.759 | not run | not run | 1.76 GHz | schematic |
| tank_srf_gate | at least 8 GHz, at tt_1p20V_27C only | 9.776 | not run | not run | 1.78 GHz | schematic |
| phase_noise | at most -108 dBc/Hz (stretch) | -114.8 | -113.7 | -114.9 | 5.74 dBc/Hz | extracted |
| pushing | at most 40 MHz/V, at tt_1p20V_27C only (stretch) | 118.4 | not run | not run | -78.4 MHz/V | extracted |
| on_frequency | at most 200 ns | 19.75 | 62.41 | 46.29 | 138 ns | extracted |
| fine_range | at least 80 MHz | 95.14 | 92.96 | 87.51 | 7.51 MHz | extracted |
| fine_slope | at least 1 MHz | 9.333 | 7.635 | 10.79 | 6.63 MHz | extracted |
| varactor_oxide | at most 1.5 V | 1.201 | 1.086 | 1.324 | 0.176 V | extracted |
| pair_oxide_gs | at most 1.5 V | 0.9767 | 0.7982 | 1.21 | 0.29 V | extracted |
| bank_oxide | at most 1.5 V | 1.236 | 1.111 | 1.363 | 0.137 V | extracted |
| pair_drain_source | at most 1.5 V | 1.053 | 0.8915 | 1.25 | 0.25 V | extracted |
| follower_oxide_gs | at most 1.5 V | 0.8015 | 0.7989 | 0.8082 | 0.692 V | extracted |
| function_code0 | at least 300 mV | 627.9 | 402.7 | 812.3 | 103 mV | extracted |
| tune_settle | at most 50 ns | 10.83 | 13.32 | 11.96 | 36.7 ns | extracted |
| bias_mismatch_slow | at least 6.0 mS, at most 10.0 mS, at ss_1p08V_m40C only | not run | 6.331 to 7.113 (30 samples) | not run | 0.331 mS | extracted |
| bias_mismatch_fast | at least 6.0 mS, at most 10.0 mS, at ff_1p32V_85C only | not run | not run | 8.752 to 9.42 (30 samples) | 0.58 mS | extracted |
| pair_oxide_gd | at most 1.5 V | 0.9614 | 0.7736 | 1.195 | 0.305 V | extracted |
| kick_rise | at most 8 ns | 3.731 | 3.991 | 3.553 | 4.01 ns | schematic |
| bias_stress | at most 1.5 V | 1.313 | 1.212 | 1.412 | 0.0879 V | schematic |
| rewake | at most 200 ns | 17.83 (worst of 4) | 21.03 (worst of 4) | 24.53 (worst of 4) | 175 ns | extracted |
| rewake_glitch | at most 200 ns, at tt_1p20V_27C, ss_1p08V_m40C only | 0 (worst of 3) | 20.37 (worst of 3) | not run | 180 ns | extracted |

| tinstart_core row | limit | tt_1p20V_27C | ss_1p08V_m40C | ff_1p32V_85C | margin | source |
|---|---|---|---|---|---|---|
| core_swing | at least 400 mV | 499.5 | 466.3 | 516.4 | 66.3 mV | extracted |
| lub_far | at most 0 um2 | 0 | 0 | 0 | 0 um2 | layout |
| lub_worst | at most 20 um | 7.602 | 7.602 | 7.602 | 12.4 um | layout |
| lub_nplus | at least 1 | 33 | 33 | 33 | 32 | layout |
| lub_ties | at least 1 | 7 | 7 | 7 | 6 | layout |
| wide_space_m1 | at most 0 | 0 | 0 | 0 | 0 | layout |
| wide_space_m2to5 | at most 0 | 0 | 0 | 0 | 0 | layout |
| wide_space_10um | at most 0 | 0 | 0 | 0 | 0 | layout |
| wide_space_tm2 | at most 0 | 0 | 0 | 0 | 0 | layout |
| magic_drc | at most 0 | 0 | 0 | 0 | 0 | layout |
| tail_return | at most 1 ohm | 0.2974 | 0.2974 | 0.2974 | 0.703 ohm | layout |
| density_m1 | at most 1 | 0.7624 | 0.7624 | 0.7624 | 0.238 | layout |
| density_m2to5 | at most 1 | 0.77 | 0.77 | 0.77 | 0.23 | layout |
| density_via1to4 | at most 1 | 0.275 | 0.275 | 0.275 | 0.725 | layout |
| density_topvia1 | at most 1 | 0.0357 | 0.0357 | 0.0357 | 0.964 | layout |
| density_topmetal1 | at most 1 | 0.0081 | 0.0081 | 0.0081 | 0.992 | layout |
| density_topvia2 | at most 1 | 0.0192 | 0.0192 | 0.0192 | 0.981 | layout |
| density_topmetal2 | at most 1 | 0.0116 | 0.0116 | 0.0116 | 0.988 | layout |

| crossings row | limit | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs | ff_1p32V_m40C | margin | source |
|---|---|---|---|---|---|---|
| band_low_crossing | at most 2.34 GHz | 2.288 | 2.099 | 2.252 | 0.0518 GHz | extracted |
| band_high_crossing | at least 2.54 GHz | 2.786 | 2.603 | 2.71 | 0.0626 GHz | extracted |
| swing_code7_crossing | at least 400 mV | 700.4 | 755.6 | 877.5 | 300 mV | extracted |
| varactor_oxide_crossing | at most 1.5 V | 1.104 | 1.321 | 1.347 | 0.153 V | extracted |
| pair_oxide_gs_crossing | at most 1.5 V | 0.8855 | 0.9879 | 1.352 | 0.148 V | extracted |
| pair_oxide_gd_crossing | at most 1.5 V | 0.868 | 0.9717 | 1.341 | 0.159 V | extracted |
| pair_drain_source_crossing | at most 1.5 V | 0.9694 | 1.058 | 1.389 | 0.111 V | extracted |
| follower_oxide_gs_crossing | at most 1.5 V | 0.8333 | 0.7638 | 0.8102 | 0.667 V | extracted |
| bank_oxide_crossing | at most 1.5 V | 1.119 | 1.344 | 1.349 | 0.151 V | extracted |

| figure | tt_1p20V_27C | ss_1p08V_m40C | ff_1p32V_85C |
|---|---|---|---|
| wakeup.tail_ma | 1.165 | 0.7809 | 1.552 |
| wakeup.amp_final_mv | 771.5 | 495.3 | 990 |
| wakeup.freq_ghz | 2.189 | 2.139 | 2.217 |
| wakeup.seed_floor_uv | 15.85 | 7.229 | 24.19 |
| band.tail_code0_ma | 1.154 | 0.7817 | 1.531 |
| band.tail_code7_ma | 1.164 | 0.7782 | 1.547 |
| band.out_amp_code7_mv | 582.5 | 369.3 | 741.5 |
| band.vds_peak_v | 1.053 | 0.8915 | 1.25 |
| tune.range_code0_mhz | 127.6 | 165.8 | 120.7 |
| tune.range_code7_mhz | 95.14 | 92.96 | 87.51 |
| tune.step_mhz | 14.22 | 13.93 | 17.74 |
| tune.varactor_vgb_peak_v | 1.159 | 1.049 | 1.26 |
| codes.max_step_mhz | 86.27 | not run | not run |
| phase_noise.ql | 6.246 | 6.926 | 5.64 |
| phase_noise.noise_factor | 4.156 | 3.879 | 4.337 |
| phase_noise.amp_mv | 872.7 | 596.5 | 1098 |
| model.wakeup_ns | 18.13 | 17.6 | 18.43 |
| model.wakeup_transistor_ns | 19.15 | 19.07 | 19.74 |
| model.tail_ma | 1.145 | 0.7787 | 1.522 |
| model.share | 2.035 | 1.064 | 0.6725 |
| model.tau_rise_ns | 1.57 | 1.582 | 0.9294 |
| model.delay_ns | 4.686 | 18.36 | 8.13 |
| model.width_ns | 2.521 | 1.663 | 1.263 |
| model.kick | -0.08411 | 0.2596 | -0.1879 |
| model.tau_kick_ns | 29.8 | 1.692 | 16.16 |
| model.tail_fit_rms_pct | 1.175 | 2.201 | 0.7842 |
| model.decay_per_ns | 0.8433 | 0.8409 | 0.8612 |
| model.growth_per_ns | 1.233 | 0.8722 | 1.598 |
| model.growth_low_per_ns | 0.8128 | 0.5136 | 1.131 |
| model.gain | 2.447 | 2.043 | 2.836 |
| model.gain_power | 0.6666 | 0.6642 | 0.6248 |
| model.limit_v | 0.7952 | 0.5386 | 1.016 |
| model.limit_power | 0.8513 | 0.8281 | 0.7973 |
| model.freq_ghz | 2.206 | 2.151 | 2.236 |

The whole `.ci/run` took 16 minutes 20 seconds on 8 cores, with 112.2 minutes of processor time
(user and system), within the budget of 120 core-minutes. The run times of the simulations, from
the file times in the run folders, add up to 109 minutes: rewake 1421 s for its 18 cases (at most
140 s each), wakeup 1192 s for its three corners (408 s at ff, the longest run), phase_noise 969 s
(at most 355 s), tune 832 s, crossings 547 s, band 507 s, model 361 s (at most 130 s), bias 265 s
for its 93 runs, tinstart_core 181 s, codes 140 s, pushing 69 s, and under 40 s each for kick,
sleep, startup and tank. No run took more than 10 minutes.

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

signoff notes that the phase_noise bench, which starts enabled, reaches some of its operating
points only through ngspice's transient fallback: all five of them at tt and two of the five at ss
in the run named under Results. It then runs a settled oscillation before it measures.

The sign-off options are trapezoidal integration, reltol 1e-3, trtol 50 and the KLU solver. The
phase-noise deck returns to the sparse solver, which .noise needs, and to gear for its transient,
and the kick bench runs gear, at whose 50 ps step trapezoidal integration rings at the logic edges.
doc/design_review.rst compares them with the earlier gear integration at reltol 1e-4 on the landed
circuit.
