set here [file dirname [info script]]
source [file join $here rawfile.tcl]
source [file join $here envelope.tcl]
source [file join $here tone.tcl]

proc main {} {
    set folder [tone::run_folder]
    foreach code {0 7} {
        set raw [rawfile::load [file join $folder band_code$code.raw]]
        lassign [tone::measure $raw v(xdut.dp) v(xdut.dn)] frequency amplitude
        tone::figure [format "freq_code%d_ghz = %.6g" $code [expr {1e-9 * $frequency}]]
        tone::figure [format "amp_code%d_mv = %.6g" $code [expr {1e3 * $amplitude}]]
        set tail [expr {-[tone::mean $raw i(l.xdut.xtp.l1)] - [tone::mean $raw i(l.xdut.xtn.l1)]}]
        tone::figure [format "tail_code%d_ma = %.6g" $code [expr {1e3 * $tail}]]
    }

    # device stress at code 0, the largest swing
    set raw [rawfile::load [file join $folder band_code0.raw]]
    set pair {v(xdut.dp) v(xdut.gp) v(xdut.xcore.tail)}
    set stress [dict create \
        vgs_peak_v [list {drain gate tail} {expr {$gate - $tail}}] \
        vgd_peak_v [list {drain gate tail} {expr {abs($gate - $drain)}}] \
        vds_peak_v [list {drain gate tail} {expr {$drain - $tail}}]]
    dict for {name recipe} $stress {
        lassign $recipe arguments body
        tone::figure [format "%s = %.4g" $name [tone::peak $raw $arguments $body $pair]]
    }
    tone::figure [format "varactor_vgb_peak_v = %.4g" [tone::peak $raw {gate tune} {expr {abs($gate - $tune)}} \
        {v(xdut.xcore.vgp) v(vtune)}]]
}

if {[catch main message]} {
    puts stderr "post_band: $message"
    exit 1
}
tone::report
