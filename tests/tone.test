source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $tools rawfile.tcl]
source [file join $tools envelope.tcl]
source [file join $tools tone.tcl]

set folder [scratch]
foreach deck {sines.sp coarse_grid.sp tone_ladder.sp fine_tune.sp band_edges.sp} {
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

proc code_sweep {name} {
    set files {}
    foreach mhz [dict get $::sweeps $name] code {0 1 2 3 4 5 6 7} {
        dict set files codes_$code.raw [file join $::folder tone_$mhz.raw]
    }
    stage [file join $::synthetic codes_$name] $files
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
} -match glob -result {1 {*post_codes: couldn't open "*codes_0.raw"*}}

test tone-3.6 "post_codes without code 5" -body {
    post post_codes.tcl [damaged [file join $synthetic codes_middle] codes_5.raw missing]
} -match glob -result {1 {*post_codes: couldn't open "*codes_5.raw"*}}

test tone-3.7 "post_codes with code 0 cut in half" -body {
    post post_codes.tcl [damaged [file join $synthetic codes_middle] codes_0.raw half]
} -match glob -result {1 {*post_codes: *codes_0.raw: truncated*}}

test tone-3.8 "post_codes with code 7 cut in half" -body {
    post post_codes.tcl [damaged [file join $synthetic codes_middle] codes_7.raw half]
} -match glob -result {1 {*post_codes: *codes_7.raw: truncated*}}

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

# frequencies in MHz rise with vtune in shrinking steps
proc tune_frequency {code step} {
    if {$code == 0} {
        expr {2300 + 40 * $step - 4 * $step * $step}
    } else {
        expr {2600 + 30 * $step - 2 * $step * $step}
    }
}

proc tune_run {name {swaps {}}} {
    set files {}
    foreach code {0 7} {
        for {set step 0} {$step <= 4} {incr step} {
            set file tune_${code}_$step.raw
            set source [expr {[dict exists $swaps $file] ? [dict get $swaps $file] : $file}]
            dict set files $file [file join $::folder $source]
        }
    }
    stage [file join $::synthetic tune_$name] $files
}
set tune [tune_run normal]

# the peak gate to bulk voltage comes from vgn at code 7 (0.37 V about 0.5 V
# against 1.2 V), ahead of vgp at code 0 (0.35 V, so 1.05 V)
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
        min_range_mhz 88 1e-3 min_rise_mhz 12 1e-3 varactor_vgb_peak_v 1.07 1e-3
    list $status [dict size $figures] [mismatches $figures $expectations]
} -result {0 17 {}}

test tone-5.2 "post_tune, a vtune step that lowers the frequency" -body {
    set swapped [tune_run swapped {tune_0_2.raw tune_0_3.raw tune_0_3.raw tune_0_2.raw}]
    lassign [post post_tune.tcl $swapped] status output
    set figures [figures $output]
    list $status [mismatches $figures {range_code0_mhz 96 1e-3 min_rise_code0_mhz -20 1e-3 min_rise_mhz -20 1e-3}] \
        [expr {[dict get $figures min_rise_mhz] < 0}]
} -result {0 {} 1}

test tone-5.3 "post_tune on an empty folder" -body {
    post post_tune.tcl [file join $synthetic empty]
} -match glob -result {1 {*post_tune: couldn't open "*tune_0_0.raw"*}}

test tone-5.4 "post_tune without the last step at code 7" -body {
    post post_tune.tcl [damaged $tune tune_7_4.raw missing]
} -match glob -result {1 {*post_tune: couldn't open "*tune_7_4.raw"*}}

test tone-5.5 "post_tune with the first step at code 0 cut in half" -body {
    post post_tune.tcl [damaged $tune tune_0_0.raw half]
} -match glob -result {1 {*post_tune: *tune_0_0.raw: truncated*}}

test tone-5.6 "post_tune with a middle step at code 7 cut in half" -body {
    post post_tune.tcl [damaged $tune tune_7_2.raw half]
} -match glob -result {1 {*post_tune: *tune_7_2.raw: truncated*}}

# band edges
# code 0 runs at 2.55 GHz with 0.3 V a side and 1.5 mA a winding, code 7 at
# 2.33 GHz with 0.22 V and 1.2 mA
set band [stage [file join $synthetic band] [dict create \
    band_code0.raw [file join $folder band_code0.raw] \
    band_code7.raw [file join $folder band_code7.raw]]]

test tone-6.1 "post_band figures" -body {
    lassign [post post_band.tcl $band] status output
    set figures [figures $output]
    list $status [dict size $figures] [mismatches $figures {
        freq_code0_ghz 2.55 1e-4 amp_code0_mv 600 1e-2 tail_code0_ma 3.0 1e-3
        freq_code7_ghz 2.33 1e-4 amp_code7_mv 440 1e-2 tail_code7_ma 2.4 1e-3
        vgs_peak_v 0.85 2e-3 vgd_peak_v 1.15 2e-3 vds_peak_v 1.3 2e-3 varactor_vgb_peak_v 0.5 2e-3
    }]
} -result {0 10 {}}

test tone-6.2 "post_band on an empty folder" -body {
    post post_band.tcl [file join $synthetic empty]
} -match glob -result {1 {*post_band: couldn't open "*band_code0.raw"*}}

test tone-6.3 "post_band without code 7" -body {
    post post_band.tcl [damaged $band band_code7.raw missing]
} -match glob -result {1 {*post_band: couldn't open "*band_code7.raw"*}}

test tone-6.4 "post_band with code 0 cut in half" -body {
    post post_band.tcl [damaged $band band_code0.raw half]
} -match glob -result {1 {*post_band: *band_code0.raw: truncated*}}

test tone-6.5 "post_band with code 7 cut in half" -body {
    post post_band.tcl [damaged $band band_code7.raw half]
} -match glob -result {1 {*post_band: *band_code7.raw: truncated*}}

file delete -force $folder $synthetic
cleanupTests
