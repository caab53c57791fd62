source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $tools rawfile.tcl]
source [file join $tools envelope.tcl]
source [file join $tools tone.tcl]

set folder [scratch]
foreach deck {sines.sp coarse_grid.sp tone_ladder.sp code_ladder.sp fine_tune.sp band_edges.sp core_swing.sp} {
    simulate $deck $folder
}
file mkdir $synthetic [file join $synthetic empty]

set sine [rawfile::load [file join $folder sine_2g4.raw]]
set slow [rawfile::load [file join $folder sine_1g2.raw]]
set coarse [rawfile::load [file join $folder coarse_grid.raw]]

# copy of a run folder with one raw file removed or cut in half
proc damaged {run name how} {
    set damaged [file join $::synthetic [file tail $run]_[file rootname $name]_$how]
    file delete -force $damaged
    file copy $run $damaged
    switch $how {
        missing {file delete [file join $damaged $name]}
        half {copy_head [file join $run $name] [file join $damaged $name] 0.5}
    }
    return $damaged
}

# 0.3 V a side in antiphase, so 0.6 V differential
test tone-1.1 "frequency of a 2.4 GHz differential sine" -body {
    lindex [tone::measure $sine v(xdut.dp) v(xdut.dn)] 0
} -match within -result {2.4e9 1e-4}

test tone-1.2 "differential amplitude" -body {
    lindex [tone::measure $sine v(xdut.dp) v(xdut.dn)] 1
} -match within -result {0.6 1e-2}

test tone-1.3 "1.2 GHz is told apart" -body {
    set frequency [lindex [tone::measure $slow v(xdut.dp) v(xdut.dn)] 0]
    list [within {1.2e9 1e-4} $frequency] [within {2.4e9 1e-4} $frequency]
} -result {1 0}

test tone-1.4 "single-ended swing is told apart from the differential one" -body {
    set single [lindex [tone::measure $sine v(xdut.dp) v(mid)] 1]
    set differential [lindex [tone::measure $sine v(xdut.dp) v(xdut.dn)] 1]
    list [within {0.3 1e-2} $single] [within {0.6 1e-2} $single] \
        [within {0.3 1e-2} $differential]
} -result {1 0 0}

test tone-1.5 "swapped sides give the same tone" -body {
    lassign [tone::measure $sine v(xdut.dn) v(xdut.dp)] frequency amplitude
    list [within {2.4e9 1e-4} $frequency] [within {0.6 1e-2} $amplitude]
} -result {1 1}

test tone-1.6 "shorter span" -body {
    lindex [tone::measure $slow v(xdut.dp) v(xdut.dn) 5e-9] 0
} -match within -result {1.2e9 1e-4}

test tone-1.7 "span longer than the run" -body {
    tone::measure $sine v(xdut.dp) v(xdut.dn) 80e-9
} -returnCodes error -match glob -result {*outside the data*}

test tone-1.8 "absent vector" -body {
    tone::measure $sine v(xdut.dp) v(xdut.outn)
} -returnCodes error -match glob -result {*no vector "v(xdut.outn)"*}

# 0.6 V dc plus 0.3 V at 2.4 GHz, and a ramp from 0 to 1.2 V over 60 ns
test tone-2.1 "peak of a dc plus sine" -body {
    tone::peak $sine drain {expr {$drain}} v(xdut.dp)
} -match within -result {0.9 1e-3}

test tone-2.2 "peak of an expression of two vectors" -body {
    tone::peak $sine {positive negative} {expr {$positive - $negative}} {v(xdut.dp) v(xdut.dn)}
} -match within -result {0.6 1e-3}

test tone-2.3 "peak over the last span only" -body {
    list [within {-0.8 1e-3} [tone::peak $sine level {expr {-$level}} v(ramp)]] \
        [within {-1.0 1e-3} [tone::peak $sine level {expr {-$level}} v(ramp) 10e-9]]
} -result {1 1}

test tone-2.4 "mean of a dc plus sine" -body {
    tone::mean $sine v(xdut.dp)
} -match within -result {0.6 1e-3}

test tone-2.5 "mean of a ramp over the last span" -body {
    list [within {1.0 1e-3} [tone::mean $sine v(ramp)]] \
        [within {1.1 1e-3} [tone::mean $sine v(ramp) 10e-9]]
} -result {1 1}

# a grid that misses the window's start
test tone-2.6 "mean of a constant on a coarse grid" -body {
    tone::mean $coarse v(mid)
} -match within -result {0.6 1e-6}

# a window that starts and ends between the 1 ns samples, early in the run
test tone-2.8 "mean of a ramp over a window that ends before the run" -body {
    tone::mean $coarse v(ramp) 10e-9 30.5e-9
} -match within -result {0.51 1e-3}

# the peak is the last sample before 30.5 ns, which lies within a 1 ns step
test tone-2.9 "peak over a window that ends before the run" -body {
    tone::peak $coarse level {expr {$level}} v(ramp) 10e-9 30.5e-9
} -match within -result {0.6 2e-2}

test tone-2.10 "window that ends after the run" -body {
    tone::mean $coarse v(ramp) 10e-9 61e-9
} -returnCodes error -match glob -result {window end * lies after the end of the run*}

test tone-2.7 "mean over a span longer than the run" -body {
    tone::mean $coarse v(mid) 80e-9
} -returnCodes error -match glob -result {span of * is longer than the run}

# code sweeps in MHz, codes 0 to 7
set sweeps {
    middle {2800 2720 2650 2600 2570 2510 2420 2380}
    first {2800 2770 2690 2620 2570 2510 2420 2380}
    last {2800 2720 2650 2600 2540 2450 2410 2380}
    rise {2800 2720 2650 2600 2630 2570 2480 2440}
}

# the code ladder deck writes one run a sweep, in the order above
proc code_sweep {name} {
    set index [lsearch [dict keys $::sweeps] $name]
    stage [file join $::synthetic codes_$name] [dict create codes.raw [file join $::folder codes_$index.raw]]
}

proc code_figures {name least largest} {
    set expectations {}
    foreach mhz [dict get $::sweeps $name] code {0 1 2 3 4 5 6 7} {
        lappend expectations freq_code${code}_ghz [expr {$mhz / 1e3}] 1e-4
    }
    lappend expectations min_step_mhz $least 1e-3 max_step_mhz $largest 1e-3
}

test tone-3.1 "post_codes, smallest step in the middle" -body {
    lassign [post post_codes.tcl [code_sweep middle]] status output
    set figures [figures $output]
    list $status [dict size $figures] [mismatches $figures [code_figures middle 30 90]]
} -result {0 10 {}}

test tone-3.2 "post_codes, smallest step first" -body {
    lassign [post post_codes.tcl [code_sweep first]] status output
    list $status [mismatches [figures $output] [code_figures first 30 90]]
} -result {0 {}}

test tone-3.3 "post_codes, smallest step last" -body {
    lassign [post post_codes.tcl [code_sweep last]] status output
    list $status [mismatches [figures $output] [code_figures last 30 90]]
} -result {0 {}}

test tone-3.4 "post_codes, a code that raises the frequency gives a negative step" -body {
    lassign [post post_codes.tcl [code_sweep rise]] status output
    list $status [mismatches [figures $output] [code_figures rise -30 90]]
} -result {0 {}}

test tone-3.5 "post_codes on an empty folder" -body {
    post post_codes.tcl [file join $synthetic empty]
} -match glob -result {1 {*post_codes: couldn't open "*codes.raw"*}}

test tone-3.6 "post_codes with the run cut in half" -body {
    post post_codes.tcl [damaged [file join $synthetic codes_middle] codes.raw half]
} -match glob -result {1 {*post_codes: *codes.raw: truncated*}}

# supply 1.14 and 1.26 V
proc pushing_run {name low high} {
    stage [file join $::synthetic pushing_$name] [dict create \
        pushing_low.raw [file join $::folder tone_$low.raw] \
        pushing_high.raw [file join $::folder tone_$high.raw]]
}
set pushing [pushing_run rising 2410 2420]

test tone-4.1 "post_pushing figures" -body {
    lassign [post post_pushing.tcl $pushing] status output
    set figures [figures $output]
    list $status [dict size $figures] [mismatches $figures \
        {freq_low_ghz 2.41 1e-4 freq_high_ghz 2.42 1e-4 pushing_mhz_per_v 83.3333 1e-3}]
} -result {0 3 {}}

test tone-4.2 "post_pushing, frequency falling with the supply" -body {
    lassign [post post_pushing.tcl [pushing_run falling 2420 2410]] status output
    list $status [mismatches [figures $output] {pushing_mhz_per_v 83.3333 1e-3}]
} -result {0 {}}

test tone-4.3 "post_pushing, a larger shift is told apart" -body {
    lassign [post post_pushing.tcl [pushing_run wide 2410 2440]] status output
    list $status [mismatches [figures $output] {pushing_mhz_per_v 250 1e-3}]
} -result {0 {}}

test tone-4.4 "post_pushing on an empty folder" -body {
    post post_pushing.tcl [file join $synthetic empty]
} -match glob -result {1 {*post_pushing: couldn't open "*pushing_low.raw"*}}

test tone-4.5 "post_pushing without the high supply" -body {
    post post_pushing.tcl [damaged $pushing pushing_high.raw missing]
} -match glob -result {1 {*post_pushing: couldn't open "*pushing_high.raw"*}}

test tone-4.6 "post_pushing with the low supply cut in half" -body {
    post post_pushing.tcl [damaged $pushing pushing_low.raw half]
} -match glob -result {1 {*post_pushing: *pushing_low.raw: truncated*}}

test tone-4.7 "post_pushing with the high supply cut in half" -body {
    post post_pushing.tcl [damaged $pushing pushing_high.raw half]
} -match glob -result {1 {*post_pushing: *pushing_high.raw: truncated*}}

# frequencies in MHz rise with vtune in shrinking steps; the tune deck holds
# both codes in one run
proc tune_frequency {code step} {
    if {$code == 0} {
        expr {2300 + 40 * $step - 4 * $step * $step}
    } else {
        expr {2600 + 30 * $step - 2 * $step * $step}
    }
}

set tune [stage [file join $synthetic tune] [dict create tune.raw [file join $folder tune.raw]]]

# the peak gate to bulk voltage comes from vgn at code 7 (0.37 V about 0.5 V
# against 1.2 V), ahead of vgp at code 0 (0.35 V, so 1.05 V). the vdd/8 step
# of 11 MHz settles with 8 ns, so its ten-cycle frequency is within 1 MHz
# about 19 ns after the step, plus half a window
test tone-5.1 "post_tune figures" -body {
    lassign [post post_tune.tcl $tune] status output
    set figures [figures $output]
    set expectations {}
    foreach code {0 7} {
        for {set step 0} {$step <= 4} {incr step} {
            lappend expectations freq_code${code}_step${step}_ghz [expr {[tune_frequency $code $step] / 1e3}] 1e-4
        }
    }
    lappend expectations range_code0_mhz 96 1e-3 range_code7_mhz 88 1e-3 \
        min_rise_code0_mhz 12 1e-3 min_rise_code7_mhz 16 1e-3 \
        min_range_mhz 88 1e-3 min_rise_mhz 12 1e-3 varactor_vgb_peak_v 1.07 1e-3 \
        step_mhz 11 1e-2 settle_ns 21.2 3e-2
    list $status [dict size $figures] [mismatches $figures $expectations]
} -result {0 19 {}}

test tone-5.2 "post_tune, a vtune step that lowers the frequency" -body {
    set swapped [stage [file join $synthetic tune_swapped] [dict create \
        tune.raw [file join $folder tune_swapped.raw]]]
    lassign [post post_tune.tcl $swapped] status output
    set figures [figures $output]
    list $status [mismatches $figures {range_code0_mhz 96 1e-3 min_rise_code0_mhz -20 1e-3 min_rise_mhz -20 1e-3}] \
        [expr {[dict get $figures min_rise_mhz] < 0}]
} -result {0 {} 1}

test tone-5.3 "post_tune on an empty folder" -body {
    post post_tune.tcl [file join $synthetic empty]
} -match glob -result {1 {*post_tune: couldn't open "*tune.raw"*}}

test tone-5.4 "post_tune with the run cut in half" -body {
    post post_tune.tcl [damaged $tune tune.raw half]
} -match glob -result {1 {*post_tune: *tune.raw: truncated*}}

# band edges
# code 0 runs at 2.55 GHz with 0.3 V a side and 1.5 mA a winding, code 7 at
# 2.33 GHz with 0.22 V and 1.2 mA
set band [stage [file join $synthetic band] [dict create band.raw [file join $folder band.raw]]]

# code 0 is read over 80 to 100 ns and code 7 over 110 to 130 ns. the peaks
# run from the 1 ns edge to the end: the n side's gate bump sets vgs (0.97 V,
# not 0.87 V), the bank bump at code 0 (1.2 V) beats the on switch at code 7
# (1.02 V), and the n side's varactor gate sets its peak (0.55 V); the p
# side's gate bump before the edge would give 1.35 V if it counted. the n
# follower's dip gives 0.9 V against 0.7 V on the p side, and the drains'
# 1.5 V peak sets both bulk figures, over vdd (1.2 V) and the gates (1.17 V)
test tone-6.1 "post_band figures" -body {
    lassign [post post_band.tcl $band] status output
    set figures [figures $output]
    list $status [dict size $figures] [mismatches $figures {
        freq_code0_ghz 2.55 1e-4 amp_code0_mv 600 1e-2 tail_code0_ma 3.0 1e-3 out_amp_code0_mv 400 1e-2
        freq_code7_ghz 2.33 1e-4 amp_code7_mv 440 1e-2 tail_code7_ma 2.4 1e-3 out_amp_code7_mv 300 1e-2
        vgs_peak_v 0.97 2e-3 vgd_peak_v 1.17 2e-3 vds_peak_v 1.3 2e-3 varactor_vgb_peak_v 0.55 2e-3
        bank_oxide_peak_v 1.2 2e-3 follower_vgs_peak_v 0.9 2e-3 vdb_peak_v 1.5 2e-3 vgb_peak_v 1.5 2e-3
    }]
} -result {0 16 {}}

test tone-6.2 "post_band on an empty folder" -body {
    post post_band.tcl [file join $synthetic empty]
} -match glob -result {1 {*post_band: couldn't open "*band.raw"*}}

test tone-6.3 "post_band with the run cut in half" -body {
    post post_band.tcl [damaged $band band.raw half]
} -match glob -result {1 {*post_band: *band.raw: truncated*}}

set core_run [stage [file join $synthetic core_swing] [dict create core_swing.raw [file join $folder core_swing.raw]]]

test tone-9.1 "post_core_swing figures" -body {
    lassign [post post_core_swing.tcl $core_run] status output
    set figures [figures $output]
    list $status [dict size $figures] [mismatches $figures {amp_code7_mv 500 1e-2 freq_code7_ghz 2.2 1e-4}]
} -result {0 2 {}}

test tone-9.2 "post_core_swing on an empty folder" -body {
    post post_core_swing.tcl [file join $synthetic empty]
} -match glob -result {1 {*post_core_swing: couldn't open "*core_swing.raw"*}}

test tone-9.3 "post_core_swing with the run cut in half" -body {
    post post_core_swing.tcl [damaged $core_run core_swing.raw half]
} -match glob -result {1 {*post_core_swing: *core_swing.raw: truncated*}}

test tone-7.1 "span from a moment to the end of the run" -body {
    set stop [lindex [rawfile::real $sine time] end]
    expr {abs([tone::since $sine 5e-9] - ($stop - 5e-9)) < 1e-15}
} -result 1

test tone-7.2 "span from the end of the run is refused" -body {
    tone::since $sine [lindex [rawfile::real $sine time] end]
} -returnCodes error -match glob -result {time * lies at or after the end of the run*}

file delete -force $folder $synthetic
cleanupTests
