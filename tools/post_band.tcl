set here [file dirname [info script]]
source [file join $here rawfile.tcl]
source [file join $here envelope.tcl]
source [file join $here tone.tcl]

# the band deck: enable edge, and the end of the settled window at each code
set edge 1e-9
set windows {0 100e-9 7 130e-9}

proc main {} {
    set raw [rawfile::load [file join [tone::run_folder] band.raw]]
    foreach {code end} $::windows {
        lassign [tone::measure $raw v(xdut.dp) v(xdut.dn) 20e-9 $end] frequency amplitude
        tone::figure [format "freq_code%d_ghz = %.6g" $code [expr {1e-9 * $frequency}]]
        tone::figure [format "amp_code%d_mv = %.6g" $code [expr {1e3 * $amplitude}]]
        lassign [tone::measure $raw v(outp) v(outn) 20e-9 $end] -> output
        tone::figure [format "out_amp_code%d_mv = %.6g" $code [expr {1e3 * $output}]]
        set tail [expr {-[tone::mean $raw i(l.xdut.xtp.l1) 20e-9 $end] - [tone::mean $raw i(l.xdut.xtn.l1) 20e-9 $end]}]
        tone::figure [format "tail_code%d_ma = %.6g" $code [expr {1e3 * $tail}]]
    }

    # stress from the enable edge on, so that the kick's overshoot counts;
    # the bank switch is off at code 0 and on at code 7
    set span [tone::since $raw $::edge]
    set bank {}
    foreach node {v(xdut.xcore.u0a1) v(xdut.xcore.u0b1)} {
        lappend bank [tone::peak $raw {node gate} {expr {abs($gate - $node)}} [list $node v(xdut.xcore.sw0)] $span]
    }
    tone::figure [format "bank_oxide_peak_v = %.4g" [tcl::mathfunc::max {*}$bank]]

    set stress [dict create \
        vgs_peak_v {expr {abs($gate - $tail)}} \
        vgd_peak_v {expr {abs($gate - $drain)}} \
        vds_peak_v {expr {$drain - $tail}}]
    dict for {name body} $stress {
        set peaks {}
        foreach side {{v(xdut.dp) v(xdut.gp)} {v(xdut.dn) v(xdut.gn)}} {
            lappend peaks [tone::peak $raw {drain gate tail} $body [list {*}$side v(xdut.xcore.tail)] $span]
        }
        tone::figure [format "%s = %.4g" $name [tcl::mathfunc::max {*}$peaks]]
    }

    # buffer followers, gate on the tank and source on the output
    set follower {}
    foreach side {{v(xdut.dp) v(outp)} {v(xdut.dn) v(outn)}} {
        lappend follower [tone::peak $raw {gate source} {expr {abs($gate - $source)}} $side $span]
    }
    tone::figure [format "follower_vgs_peak_v = %.4g" [tcl::mathfunc::max {*}$follower]]

    # against the grounded bulk: pair drains and gates, follower drains (vdd)
    # and gates (the tank). printed for the datasheet, held by no row
    set drains {}
    foreach node {v(xdut.dp) v(xdut.dn) v(vdd)} {
        lappend drains [tone::peak $raw level {expr {abs($level)}} $node $span]
    }
    tone::figure [format "vdb_peak_v = %.4g" [tcl::mathfunc::max {*}$drains]]
    set gates {}
    foreach node {v(xdut.gp) v(xdut.gn) v(xdut.dp) v(xdut.dn)} {
        lappend gates [tone::peak $raw level {expr {abs($level)}} $node $span]
    }
    tone::figure [format "vgb_peak_v = %.4g" [tcl::mathfunc::max {*}$gates]]

    set varactor {}
    foreach gate {v(xdut.xcore.vgp) v(xdut.xcore.vgn)} {
        lappend varactor [tone::peak $raw {gate tune} {expr {abs($gate - $tune)}} [list $gate v(vtune)] $span]
    }
    tone::figure [format "varactor_vgb_peak_v = %.4g" [tcl::mathfunc::max {*}$varactor]]
}

if {[catch main message]} {
    puts stderr "post_band: $message"
    exit 1
}
tone::report
