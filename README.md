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

Every figure below comes from one run: `signoff run signoff/tinstart.toml`, whole, as called by
`.ci/run` on a clean clone on 2026-12-25, the first whole run of the current circuit, on the schematic with estimated wire loads (no layout is
drawn yet). The tables were written by `make results` (tools/results_table.tcl) from that run's
folder. "not run" marks a corner at which the row's bench does not run; the rows of the project's
own (rewake to pair_oxide_gd) follow the specification's.

| row | limit | tt_1p20V_27C | ss_1p08V_m40C | ff_1p32V_85C | source |
|---|---|---|---|---|---|
| wakeup | at most 200 ns | 23.1 | 43.55 | 13.43 | schematic |
| band_high | at least 2.52 GHz | 2.692 | 2.733 | 2.668 | schematic |
| band_low | at most 2.36 GHz | 2.241 | 2.208 | 2.256 | schematic |
| swing_code0 | at least 400 mV | 1102 | 867.4 | 1280 | schematic |
| swing_code7 | at least 400 mV | 930.4 | 573.2 | 1188 | schematic |
| sleep | at most 2 uA | 0.02208 | 0.0003608 | 1.187 | schematic |
| power | at most 8 mW, at tt_1p20V_27C only | 3.05 | 1.713 | 4.658 | schematic |
| bias | at least 6.0 mS, at most 10.0 mS | 7.923 | 6.321 | 9.447 | schematic |
| bias_mismatch | at least 6.0 mS, at most 10.0 mS, at tt_1p20V_27C only | 7.321 to 8.651 (30 samples) | not run | not run | schematic |
| model | at most 15 % | not run | not run | not run | not built |
| function | at least 300 mV | 694.4 | 406.4 | 903.5 | schematic |
| function_codes | at least 5 MHz, at tt_1p20V_27C only | 52.58 | not run | not run | schematic |
| startup_enable | at least 1 uA | 214.8 | 145.7 | 287 | schematic |
| startup_ramp | at least 1 uA | 214.8 | 145.7 | 287 | schematic |
| tank_q_drain | at least 9.8, at most 10.2, at tt_1p20V_27C only | 10 | not run | not run | schematic |
| tank_q_gate | at least 9.8, at most 10.2, at tt_1p20V_27C only | 10 | not run | not run | schematic |
| tank_srf_drain | at least 8 GHz, at tt_1p20V_27C only | 9.757 | not run | not run | schematic |
| tank_srf_gate | at least 8 GHz, at tt_1p20V_27C only | 9.772 | not run | not run | schematic |
| phase_noise | at most -108 dBc/Hz (stretch) | -116.9 | -115.6 | -117.2 | schematic (see below) |
| pushing | at most 40 MHz/V, at tt_1p20V_27C only (stretch) | 217.5 | not run | not run | schematic |
| rewake | at most 200 ns | 23.61 | 46.36 | 13.43 | schematic |
| on_frequency | at most 200 ns | 33.08 | 34.07 | 24.27 | schematic |
| fine_range | at least 80 MHz | 113.9 | 122.6 | 97.38 | schematic |
| fine_slope | at least 1 MHz | 10.71 | 8.745 | 8.789 | schematic |
| varactor_oxide | at most 1.5 V | 1.298 | 1.171 | 1.421 | schematic |
| pair_oxide_gs | at most 1.5 V | 1.075 | 0.8096 | 1.305 | schematic |
| pair_oxide_gd | at most 1.5 V | 1.066 | 0.8013 | 1.296 | schematic |

Further figures of the same run, printed by the benches for the design review:

| figure | tt_1p20V_27C | ss_1p08V_m40C | ff_1p32V_85C |
|---|---|---|---|
| wakeup.tail_ma | 1.096 | 0.6798 | 1.506 |
| wakeup.amp_final_mv | 924.6 | 563.2 | 1184 |
| wakeup.freq_ghz | 2.242 | 2.208 | 2.256 |
| wakeup.seed_floor_uv | 44.6 | 20.45 | 70.05 |
| band.tail_code0_ma | 1.089 | 0.7063 | 1.507 |
| band.tail_code7_ma | 1.106 | 0.6908 | 1.517 |
| band.vds_peak_v | 1.111 | 0.8899 | 1.287 |
| band.varactor_vgb_peak_v | 0.78 | 0.7086 | 0.8303 |
| tune.range_code0_mhz | 180.3 | 199.8 | 153.4 |
| tune.range_code7_mhz | 113.9 | 122.6 | 97.38 |
| codes.max_step_mhz | 78.34 | not run | not run |
| phase_noise.ql | 7.273 | 8.398 | 6.307 |
| phase_noise.noise_factor | 4.171 | 3.962 | 4.25 |
| phase_noise.amp_mv | 1041 | 698.2 | 1307 |

The spec group of that run took 1750 s on 8 cores, and the whole of `.ci/run` 29 minutes. The
longest runs, from the file times in the run's folders, were rewake at ff (1491 s), rewake at tt
(891 s), tune at ff (863 s), tune at tt (744 s), codes (700 s) and wakeup at ff (597 s). Every other
run took under 8 minutes, and the 30 mismatch samples of the bias bench 25 s together.

The phase-noise figures are the exception. After both whole runs, the open-loop copy in
tb/phase_noise.sp was found to load its gate windings with devices of the pair's first-cut width
(48 um instead of 96 um). They were corrected, and the phase-noise figures above come from
`signoff sim signoff/tinstart.toml phase_noise --corner NAME` at each corner after that fix (the
whole runs had read -116.6, -115.3 and -116.8 dBc/Hz).

A second whole run of `.ci/run`, after the fault patch had been renewed and two measurement
procedures shared, gave every figure equal (values.csv of the two runs compared), took 28 minutes,
and ended in SIGNOFF OPEN with only the model row open. Unmet and unbuilt items are listed in
signoff/pending. Of the figures above, only the stretch
figure of pushing is unmet.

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
