# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl

# sizes of spice/core.sp, per finger for the devices it writes finger by finger
set pair_w 18
set pair_l 0.13
set pair_nf 4
set tail_w 64
set tail_l 2
set tail_nf 16
set pulldown_w 1
set switch_w 9
set switch_l 0.13
set bank_cap 7.1
set fixed_cap 3.9
set var_w 20
set var_l 0.5
set var_nf 12
set couple_cap 19.5
set var_res_w 0.5
set var_res_l 9.5
set driver_nw 1
set driver_pw 2
set driver_l 0.13
set pass_nw 1
set pass_tw 2
set pass_pw 2
set mid_pw 2
set mid_cap 26

# bent rppd: stripe length l, b bends and stripe gap ps, the values the schematic carries
set res_w 0.5
set res_ps 0.48
set bank_res_l 10.55
set bank_res_b 6
set mid_r1_l 18.315
set mid_r1_b 2
set mid_r2_l 18.49
set mid_r2_b 1

# floorplan choices
set bank_order {2 1 2 0 2 1 2}

# sheet and via resistance, typical values of "SG13G2 Process Specification"
# Rev. 1.2, section 2.13 (sheet resistance) and section 2.14 (contact and via resistance)
array set sheet {m1 0.110 m2 0.088 m3 0.088 m4 0.088 m5 0.088 m6 0.018 m7 0.011}
array set via_ohm {via1 9 via2 9 via3 9 via4 9 via5 2.2 via6 1.1}

# cmim per area and per edge, the generator's values, in fF
set cmim_area 1.5
set cmim_edge 0.19

set out [expr {[info exists env(CORE_OUT)] ? $env(CORE_OUT) : "build/layout"}]
file mkdir $out
drc off
snap internal
units microns

# geometry helpers, all in um on the 5 nm grid

proc grid {value} { expr {round($value * 200.0) / 200.0} }

# box values takes the current units and, unlike box, prints nothing
proc area {x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc unpaint {layers x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    foreach layer $layers { erase $layer }
}

# one contact box per cut, so that the cut count is the drawn count
array set cut_box {via1 0.2 via2 0.2 via3 0.2 via4 0.2 via5 0.62 via6 1.9}
array set cut_pitch {via1 0.41 via2 0.41 via3 0.41 via4 0.41 via5 0.84 via6 1.96}
# metal beyond the contact box: line-end enclosure below, TV1.d above
array set cut_inset {via1 0.05 via2 0.05 via3 0.05 via4 0.05 via5 0.32 via6 0}

proc vias {type x1 y1 x2 y2} {
    global cut_box cut_pitch cut_inset
    set size $cut_box($type)
    set pitch $cut_pitch($type)
    set w [expr {abs($x2 - $x1) - 2 * $cut_inset($type)}]
    set h [expr {abs($y2 - $y1) - 2 * $cut_inset($type)}]
    set nx [expr {max(1, int(($w - $size) / $pitch + 1e-6) + 1)}]
    set ny [expr {max(1, int(($h - $size) / $pitch + 1e-6) + 1)}]
    # arrays larger than 3 x 3 need the wider spacing of V1.b1
    if {$nx > 3 && $ny > 3 && $size < 0.5} {
        set pitch 0.48
        set nx [expr {max(1, int(($w - $size) / $pitch + 1e-6) + 1)}]
        set ny [expr {max(1, int(($h - $size) / $pitch + 1e-6) + 1)}]
    }
    set x0 [grid [expr {(min($x1, $x2) + max($x1, $x2) - ($nx - 1) * $pitch) / 2.0}]]
    set y0 [grid [expr {(min($y1, $y2) + max($y1, $y2) - ($ny - 1) * $pitch) / 2.0}]]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set cx [grid [expr {$x0 + $i * $pitch}]]
            set cy [grid [expr {$y0 + $j * $pitch}]]
            rect $type [expr {$cx - $size / 2}] [expr {$cy - $size / 2}] [expr {$cx + $size / 2}] [expr {$cy + $size / 2}]
        }
    }
    return [expr {$nx * $ny}]
}

# metal from layer a to layer b over one rectangle, with every via between
set metals {m1 m2 m3 m4 m5 m6 m7}
proc stack {a b x1 y1 x2 y2} {
    global metals
    set ia [lsearch $metals $a]
    set ib [lsearch $metals $b]
    set counts {}
    for {set i $ia} {$i <= $ib} {incr i} {
        rect [lindex $metals $i] $x1 $y1 $x2 $y2
    }
    for {set i $ia} {$i < $ib} {incr i} {
        lappend counts [vias via[expr {$i + 1}] $x1 $y1 $x2 $y2]
    }
    return $counts
}

# a generated device becomes a named cell; its active area centre is kept
proc device {name generator args} {
    global centre
    cellname create holder
    load holder
    box values 0 0 0 0
    magic::gencell sg13g2::$generator holder_device {*}$args
    set child [lindex [cellname list children holder] 0]
    cellname rename $child $name
    load $name
    box values -100000 -100000 100000 100000
    select area [expr {[string match *pmos* $generator] ? "pdiff" : "ndiff"}]
    set area [select bbox]
    select clear
    if {[llength $area] == 4} {
        set centre($name) [list [expr {([lindex $area 0] + [lindex $area 2]) / 2.0}] [expr {([lindex $area 1] + [lindex $area 3]) / 2.0}]]
    } else {
        set centre($name) {0 0}
    }
    cellname delete holder
}

# place a cell so that its active centre (or origin) lands on x y
proc place {cell x y {orient 0}} {
    global centre
    lassign [expr {[info exists centre($cell)] ? $centre($cell) : {0 0}}] cx cy
    if {$orient in {180 h}} { set cx [expr {-$cx}] }
    if {$orient in {180 v}} { set cy [expr {-$cy}] }
    set px [grid [expr {$x - $cx}]]
    set py [grid [expr {$y - $cy}]]
    return [getcell $cell $orient child 0 0 parent ${px}um ${py}um]
}

# an rppd of b + 1 stripes of length l, bent at alternate ends like the kit's PCell, so that
# its centre line is (b + 1) l + b (2 w + ps); stripes along x, or along y when upright,
# the first stripe on the origin; returns the two heads, start and end
proc res_at {u v} {
    global res_upright
    if {$res_upright} { return [list $v $u] }
    return [list $u [expr {-$v}]]
}
proc res_piece {layer u1 v1 u2 v2} {
    lassign [res_at $u1 $v1] x1 y1
    lassign [res_at $u2 $v2] x2 y2
    rect $layer $x1 $y1 $x2 $y2
}
proc bent_res {name w l b ps upright} {
    global res_upright
    set res_upright $upright
    cellname create $name
    load $name
    set pitch [expr {$w + $ps}]
    for {set i 0} {$i <= $b} {incr i} {
        set v [expr {$i * $pitch}]
        res_piece ppolyres 0 [expr {$v - $w / 2.0}] $l [expr {$v + $w / 2.0}]
        if {$i < $b} {
            set ua [expr {$i % 2 == 0 ? $l : -$w}]
            res_piece ppolyres $ua [expr {$v - $w / 2.0}] [expr {$ua + $w}] [expr {$v + $pitch + $w / 2.0}]
        }
    }
    set heads {}
    foreach end [list 0 [expr {$b % 2 == 0 ? $l : 0}]] v [list 0 [expr {$b * $pitch}]] dir [list -1 [expr {$b % 2 == 0 ? 1 : -1}]] {
        res_piece poly $end [expr {$v - $w / 2.0}] [expr {$end + $dir * 0.43}] [expr {$v + $w / 2.0}]
        res_piece polycont [expr {$end + $dir * 0.2}] [expr {$v - 0.18}] [expr {$end + $dir * 0.36}] [expr {$v + 0.18}]
        res_piece m1 [expr {$end + $dir * 0.135}] [expr {$v - 0.23}] [expr {$end + $dir * 0.425}] [expr {$v + 0.23}]
        lappend heads [res_at [expr {$end + $dir * 0.28}] $v]
    }
    return $heads
}

proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# wire resistance bookkeeping: each path is a list of series segments, a segment being
# parallel conductors {layer length width count}, vias {type count} and chains {chain piece ...}
proc segment {path args} {
    global paths
    lappend paths($path) $args
}

proc piece_ohm {piece} {
    global sheet via_ohm squares cuts
    lassign $piece kind a b c
    if {$kind eq "chain"} {
        set ohm 0.0
        foreach part [lrange $piece 1 end] { set ohm [expr {$ohm + [piece_ohm $part]}] }
        return $ohm
    }
    if {[string match via* $kind]} {
        set cuts($kind) [expr {([info exists cuts($kind)] ? $cuts($kind) : 0) + $a}]
        return [expr {$via_ohm($kind) / double($a)}]
    }
    set sq [expr {$a / double($b) / ($c eq "" ? 1 : $c)}]
    set squares($kind) [expr {([info exists squares($kind)] ? $squares($kind) : 0) + $sq}]
    return [expr {$sheet($kind) * $sq}]
}

proc path_ohm {path} {
    global paths squares cuts
    set ohm 0.0
    array unset squares
    array unset cuts
    foreach part $paths($path) {
        set conductance 0.0
        foreach piece $part { set conductance [expr {$conductance + 1.0 / [piece_ohm $piece]}] }
        set ohm [expr {$ohm + 1.0 / $conductance}]
    }
    return $ohm
}

proc wire_report {} {
    global paths squares cuts
    foreach path [lsort [array names paths]] {
        set ohm [path_ohm $path]
        set words {}
        foreach layer [lsort [array names squares]] { lappend words "$layer [format %.2f $squares($layer)] sq" }
        foreach type [lsort [array names cuts]] { lappend words "$type $cuts($type)" }
        puts "wire_${path}: [join $words {, }]"
        puts "wire_${path}_ohm = [format %.4f $ohm]"
    }
}

# length that, at the line's width, gives the resistance of a line fed at one
# point and drained equally at the taps (the power-weighted sum over its pieces)
proc tap_length {feed taps} {
    set n [llength $taps]
    set total 0.0
    foreach side {-1 1} {
        set far {}
        foreach t $taps { if {$side * ($t - $feed) > 0} { lappend far [expr {abs($t - $feed)}] } }
        set beyond [llength $far]
        set previous 0.0
        foreach d [lsort -real $far] {
            set total [expr {$total + ($d - $previous) * pow($beyond / double($n), 2)}]
            set previous $d
            incr beyond -1
        }
    }
    return $total
}

# devices

set pair_pitch [expr {$pair_l + 0.38}]
set island [list]
for {set f 0} {$f < $pair_nf} {incr f} { lappend island [lindex {A B B A} [expr {$f % 4}]] }
# drains on the even strips, so the fingers that share one must belong to one device
for {set s 2} {$s < $pair_nf} {incr s 2} {
    if {[lindex $island [expr {$s - 1}]] ne [lindex $island $s]} { error "pair island $island puts two drains on strip $s" }
}

# A is xm1 (dp, gp), B is xm2 (dn, gn); the island keeps the gate contacts of A on top and
# of B below, and the right island is the same cell turned over, which makes it BAAB
device pair_island sg13_lv_nmos w $pair_w l $pair_l nf $pair_nf guard 0 conn_gates 0 topc 1 botc 1
set half [expr {$pair_w / 2.0}]
set pad_lo [expr {$half + 0.075}]
set pad_hi [expr {$half + 0.365}]
# each finger keeps the gate contact on its device's side only
load pair_island
for {set f 0} {$f < $pair_nf} {incr f} {
    set x [expr {($f - ($pair_nf - 1) / 2.0) * $pair_pitch}]
    set sign [expr {[lindex $island $f] eq "A" ? -1 : 1}]
    unpaint {via1 polycont m1 m2} [expr {$x - 0.25}] [expr {$sign * ($half + 0.02)}] [expr {$x + 0.25}] [expr {$sign * ($pad_hi + 0.1)}]
    rect poly [expr {$x - 0.15}] [expr {$sign * ($pad_lo - 0.005)}] [expr {$x + 0.15}] [expr {$sign * ($pad_hi + 0.005)}]
    # neighbouring pads of one device are joined, as their Metal1 would be too close
    if {$f > 0 && [lindex $island $f] eq [lindex $island [expr {$f - 1}]]} {
        set y [expr {-$sign * ($half + 0.22)}]
        rect m1 [expr {$x - $pair_pitch - 0.215}] [expr {$y - 0.105}] [expr {$x + 0.215}] [expr {$y + 0.105}]
    }
}
# a cleared pad lends its place to a second Via1 for the neighbour that kept its pad
set pad_via1 $pair_nf
for {set g 0} {$g < $pair_nf} {incr g} {
    set letter [lindex $island $g]
    set y [expr {($letter eq "A" ? -1 : 1) * ($half + 0.22)}]
    set xg [expr {($g - ($pair_nf - 1) / 2.0) * $pair_pitch}]
    foreach f [list [expr {$g - 1}] [expr {$g + 1}]] {
        if {$f < 0 || $f >= $pair_nf || [lindex $island $f] eq $letter} continue
        set xf [expr {($f - ($pair_nf - 1) / 2.0) * $pair_pitch}]
        set xv [expr {$xg + ($xf > $xg ? 0.1 : -0.1)}]
        rect m1 [expr {min($xv - 0.15, $xf - 0.215)}] [expr {$y - 0.105}] [expr {max($xv + 0.15, $xf + 0.215)}] [expr {$y + 0.105}]
        rect via1 [expr {$xv - 0.1}] [expr {$y - 0.1}] [expr {$xv + 0.1}] [expr {$y + 0.1}]
        incr pad_via1
        break
    }
}
device pair_dummy sg13_lv_nmos w $pair_w l $pair_l nf 1 guard 0 topc 1 botc 1 viasrc 0 viadrn 0 viagate 0
# full strip vias would come within 0.2 um of the long gate's contact row (M2.b)
device tail sg13_lv_nmos w [expr {$tail_w / double($tail_nf)}] l $tail_l nf $tail_nf guard 0 conn_gates 1 topc 0 botc 1 \
    viasrc 90 viadrn 90
# the long gate's contact row is found in the generated cell
load tail
box values -100000 -100000 100000 100000
select area via1
set tail_row [expr {[lindex [select bbox] 1] - [lindex $centre(tail) 1]}]
select clear
device switch sg13_lv_nmos w $switch_w l $switch_l nf 1 guard 0 topc 0 botc 1
device varactor sg13_lv_pmos w $var_w l $var_l nf 1 guard 0 topc 1 botc 1 viasrc 0 viadrn 0
foreach {cell generator width} [list \
        nmos_driver sg13_lv_nmos $driver_nw nmos_pass sg13_lv_nmos $pass_nw nmos_gate sg13_lv_nmos $pass_tw \
        nmos_pulldown sg13_lv_nmos $pulldown_w \
        pmos_driver sg13_lv_pmos $driver_pw pmos_pass sg13_lv_pmos $pass_pw pmos_divider sg13_lv_pmos $mid_pw] {
    # nmos gates at the bottom, pmos gates at the top, drains and sources towards the row between
    set lower [string match *nmos* $generator]
    device $cell $generator w $width l $driver_l nf 1 guard 0 topc [expr {!$lower}] botc $lower
}

# the generator's Metal2 head pads are under M2.d, so resistors come without head vias and get them where needed
device gate_res rppd w $var_res_w l $var_res_l bar 0 guard 0 vias 0
lassign [bent_res bank_res $res_w $bank_res_l $bank_res_b $res_ps 0] bank_head_in bank_head_out
lassign [bent_res mid_res1 $res_w $mid_r1_l $mid_r1_b $res_ps 1] r1_head_a r1_head_b
lassign [bent_res mid_res2 $res_w $mid_r2_l $mid_r2_b $res_ps 1] r2_head_a r2_head_b
device bank_cap cap_cmim w $bank_cap l $bank_cap
device fixed_cap cap_cmim w $fixed_cap l $fixed_cap
device couple_cap cap_cmim w $couple_cap l $couple_cap
device mid_cap cap_cmim w $mid_cap l $mid_cap

cellname create core
load core
select top cell

# pair, centred on the axis at y 0, one island a side

set island_x [expr {($pair_nf / 2.0 + 1) * $pair_pitch}]
set strip_top [expr {$half - 0.135}]
# strips from left to right: x and kind (S, or the device whose drain it is)
set strips {}
foreach sign {-1 1} {
    set order [expr {$sign < 0 ? $island : [lmap f [lreverse $island] {expr {$f eq "A" ? "B" : "A"}}]}]
    for {set s 0} {$s <= $pair_nf} {incr s} {
        set x [expr {$sign * $island_x + ($s - $pair_nf / 2.0) * $pair_pitch}]
        set kind [expr {$s % 2 ? "S" : [lindex $order [expr {min($s, $pair_nf - 1)}]]}]
        lappend strips [list $x $kind]
    }
}
place pair_island [expr {-$island_x}] 0
place pair_island $island_x 0 180
set pair_edge [expr {$island_x + $pair_nf / 2.0 * $pair_pitch + 0.15}]
set dummy_x [expr {$pair_edge + 0.21 + 0.405}]
foreach x [list [expr {-$dummy_x}] $dummy_x] { place pair_dummy $x 0 }
set fingers(A) {}
set fingers(B) {}
foreach sign {-1 1} {
    set order [expr {$sign < 0 ? $island : [lmap f [lreverse $island] {expr {$f eq "A" ? "B" : "A"}}]}]
    for {set f 0} {$f < $pair_nf} {incr f} {
        lappend fingers([lindex $order $f]) [expr {$sign * $island_x + ($f - ($pair_nf - 1) / 2.0) * $pair_pitch}]
    }
}

# collectors on Metal5 beyond the gate buses, dp above and dn below, each stepping up to its spine,
# so that no drain metal lies over the other drain's strips
set xs 2.6
set spine_in $xs
set spine_out [expr {$xs + $bank_cap + 1.2}]
set exit_x [expr {$spine_out + 2.1}]
set exit_w 4.0
set exit_h 6.0
set bus_h 2.5
set collector_h 4.0
set top_edge [expr {$pad_lo + $bus_h + 0.3 + $collector_h + 0.5}]
set dp_bar [list [expr {$pad_lo + $bus_h + 0.3}] [expr {$pad_lo + $bus_h + 0.3 + $collector_h}]]
set dn_bar [list [expr {-$pad_lo - $bus_h - 0.3 - $collector_h}] [expr {-$pad_lo - $bus_h - 0.3}]]
set step_h 3.0
set source_h 4.0
set lane_h 1.0
set tail_bar [list [expr {[lindex $dn_bar 0] - 2.4}] [expr {[lindex $dn_bar 0] - 1.2}]]

# gate bars: Metal2 over the pads, a Metal3 bus beside, then a stack to TopMetal2 beside the spine
set pair_left [expr {[lindex $strips 0 0] - 0.1}]
set pair_right [expr {[lindex $strips end 0] + 0.1}]
set gp_x0 [expr {-$exit_x - $exit_w}]
rect m2 $gp_x0 $pad_lo $pair_right $pad_hi
rect m3 $gp_x0 $pad_lo $pair_right [expr {$pad_lo + $bus_h}]
set gp_via2 [vias via2 $gp_x0 $pad_lo $pair_right $pad_hi]
rect m2 $pair_left [expr {-$pad_hi}] [expr {$exit_x + $exit_w}] [expr {-$pad_lo}]
rect m3 $pair_left [expr {-$pad_lo - $bus_h}] [expr {$exit_x + $exit_w}] [expr {-$pad_lo}]
set gn_via2 [vias via2 $pair_left [expr {-$pad_hi}] [expr {$exit_x + $exit_w}] [expr {-$pad_lo}]]
set gp_stack [stack m3 m7 $gp_x0 $pad_lo [expr {-$exit_x}] [expr {$pad_lo + $exit_h}]]
set gn_stack [stack m3 m7 $exit_x [expr {-$pad_lo - $exit_h}] [expr {$exit_x + $exit_w}] [expr {-$pad_lo}]]
# both exits run the same length of TopMetal2 beside their spines, which keeps gp and gn alike
foreach sign {-1 1} {
    rect m7 [expr {$sign * $exit_x}] [expr {-$pad_lo - $exit_h}] [expr {$sign * ($exit_x + $exit_w)}] $top_edge
}

# strips: drains carry Metal3 and Metal4 along their length and step onto Metal5 at the end towards
# their collector; sources keep Metal3 and Metal4 to the end towards the tail, which is where
# their current leaves, and the shorter stacks couple less to the drains
set drain_x(A) {}
set drain_x(B) {}
foreach strip $strips {
    lassign $strip x kind
    if {$kind eq "S"} {
        set ya [expr {-$strip_top}]
        set yb [expr {-$strip_top + $source_h}]
        rect m3 [expr {$x - 0.1}] $ya [expr {$x + 0.1}] $yb
        vias via2 [expr {$x - 0.1}] $ya [expr {$x + 0.1}] $yb
        vias via3 [expr {$x - 0.1}] $ya [expr {$x + 0.1}] $yb
        rect m4 [expr {$x - 0.1}] [lindex $tail_bar 0] [expr {$x + 0.1}] $yb
        continue
    }
    lappend drain_x($kind) $x
    set sign [expr {$kind eq "A" ? 1 : -1}]
    set far [expr {$sign * [lindex [expr {$kind eq "A" ? $dp_bar : $dn_bar}] [expr {$sign > 0}]]}]
    rect m3 [expr {$x - 0.1}] [expr {-$strip_top}] [expr {$x + 0.1}] $strip_top
    rect m4 [expr {$x - 0.1}] [expr {-$strip_top}] [expr {$x + 0.1}] $strip_top
    set n2 [vias via2 [expr {$x - 0.1}] [expr {-$strip_top}] [expr {$x + 0.1}] $strip_top]
    set n3 [vias via3 [expr {$x - 0.1}] [expr {-$strip_top}] [expr {$x + 0.1}] $strip_top]
    rect m5 [expr {$x - 0.31}] [expr {$sign * ($strip_top - $step_h)}] [expr {$x + 0.31}] [expr {$sign * $far}]
    set n4 [vias via4 [expr {$x - 0.1}] [expr {$sign * ($strip_top - $step_h)}] [expr {$x + 0.1}] [expr {$sign * $strip_top}]]
    set drain_vias($kind) [list $n2 $n3 $n4]
}
set dp_reach [expr {[tcl::mathfunc::max {*}$drain_x(A)] + 0.31}]
set dn_reach [expr {[tcl::mathfunc::min {*}$drain_x(B)] - 0.31}]
# full height under the spine, a narrow lane along the far edge over the pair, where the
# source lines pass under the dn collector
foreach sign {-1 1} bar [list $dp_bar $dn_bar] reach [list $dp_reach $dn_reach] {
    lassign $bar ya yb
    rect m5 [expr {$sign * $spine_out}] $ya [expr {$sign * $spine_in}] $yb
    if {$sign < 0} {
        rect m5 [expr {$sign * $spine_in}] [expr {$yb - $lane_h}] $reach $yb
    } else {
        rect m5 [expr {$sign * $spine_in}] $ya $reach [expr {$ya + $lane_h}]
    }
    rect m6 [expr {$sign * $spine_out}] $ya [expr {$sign * $spine_in}] $yb
    set collector_via5($sign) [vias via5 [expr {$sign * $spine_out}] $ya [expr {$sign * $spine_in}] $yb]
}

# dummies and their ties, with Metal1 out past the collectors and a Metal5 line down to the tail's tie row
set tie_x0 [expr {$dummy_x + 0.405 + 0.5}]
set tie_x1 [expr {$tie_x0 + 0.5}]
set tie_line [expr {$spine_out + 0.6}]
foreach sign {-1 1} {
    rect m1 [expr {$sign * ($dummy_x - $pair_pitch / 2.0 - 0.13)}] [expr {-$pad_hi + 0.04}] [expr {$sign * $tie_x1}] [expr {$pad_hi - 0.04}]
    rect psd [expr {$sign * $tie_x0}] [expr {-$pad_hi}] [expr {$sign * $tie_x1}] $pad_hi
    rect psc [expr {$sign * ($tie_x0 + 0.17)}] [expr {-$pad_hi + 0.2}] [expr {$sign * ($tie_x1 - 0.17)}] [expr {$pad_hi - 0.2}]
    rect m1 [expr {$sign * $tie_x1}] -0.5 [expr {$sign * ($tie_line + 0.6)}] 0.5
    stack m1 m5 [expr {$sign * $tie_line}] -0.5 [expr {$sign * ($tie_line + 0.6)}] 0.5
}

# tail below the pair: the tail net on the even strips up to the tail bar, vss on the odd ones
set tail_fw [expr {$tail_w / double($tail_nf)}]
set tail_pitch [expr {$tail_l + 0.38}]
set tail_y [expr {[lindex $tail_bar 0] - 0.7 - $tail_fw / 2.0}]
set tail_top [expr {$tail_y + $tail_fw / 2.0 - 0.135}]
set tail_low [expr {$tail_y - $tail_fw / 2.0 + 0.135}]
set tail_pad [list [expr {$tail_y + $tail_row - 0.045}] [expr {$tail_y + $tail_row + 0.245}]]
set tail_via [expr {0.85 * ($tail_fw / 2.0 - 0.135)}]
set vss_bar [list [expr {[lindex $tail_pad 0] - 1.7}] [expr {[lindex $tail_pad 0] - 1.1}]]
place tail 0 $tail_y
set tail_half [expr {$tail_nf / 2.0 * $tail_pitch}]
rect m2 [expr {-$tail_half}] [lindex $tail_pad 0] $tail_half [lindex $tail_pad 1]
rect m4 [expr {-$tail_half - 0.1}] [lindex $tail_bar 0] [expr {$tail_half + 0.1}] [lindex $tail_bar 1]
for {set s 0} {$s <= $tail_nf} {incr s} {
    set x [expr {($s - $tail_nf / 2.0) * $tail_pitch}]
    if {$s % 2 == 0} {
        rect m3 [expr {$x - 0.1}] $tail_low [expr {$x + 0.1}] $tail_top
        rect m4 [expr {$x - 0.1}] $tail_low [expr {$x + 0.1}] [lindex $tail_bar 1]
        vias via3 [expr {$x - 0.1}] [expr {$tail_y - $tail_via}] [expr {$x + 0.1}] [expr {$tail_y + $tail_via}]
    } else {
        rect m3 [expr {$x - 0.1}] [lindex $vss_bar 0] [expr {$x + 0.1}] $tail_top
    }
    vias via2 [expr {$x - 0.1}] [expr {$tail_y - $tail_via}] [expr {$x + 0.1}] [expr {$tail_y + $tail_via}]
}

# substrate tie row under the tail, Metal1 to Metal3, and the pair's tie lines into it
set row_x [expr {$tail_half + 0.5}]
rect psd [expr {-$row_x}] [lindex $vss_bar 0] $row_x [lindex $vss_bar 1]
rect psc [expr {-$row_x + 0.2}] [expr {[lindex $vss_bar 0] + 0.2}] [expr {$row_x - 0.2}] [expr {[lindex $vss_bar 1] - 0.2}]
stack m1 m3 [expr {-$row_x}] [lindex $vss_bar 0] $row_x [lindex $vss_bar 1]
foreach sign {-1 1} {
    rect m5 [expr {$sign * $tie_line}] [lindex $vss_bar 0] [expr {$sign * ($tie_line + 0.6)}] 0.5
    stack m3 m5 [expr {$sign * $tie_line}] [lindex $vss_bar 0] [expr {$sign * ($tie_line + 0.6)}] [lindex $vss_bar 1]
}

# vtail from the gate bar down to the axis line on Metal4
set vtail_drop [expr {[lindex $vss_bar 1] + 0.3}]
rect m2 -0.15 $vtail_drop 0.15 [lindex $tail_pad 1]
stack m2 m4 -0.15 $vtail_drop 0.15 [expr {$vtail_drop + 0.5}]

# fixed capacitors, crossed over: each bottom plate runs across the axis on Metal5 to a TopMetal1
# landing under the other spine. A top plate takes TopVia2 only over its contact, as Magic keeps
# other TopMetal1 off the MIM (MIM.e); at 4.2 um that contact holds one TopVia2.
set fixed_m5 [expr {$fixed_cap + 1.2}]
set spine_x [expr {($spine_in + $spine_out) / 2.0}]
set band_top [expr {[lindex $vss_bar 0] - 2.0}]
set bands [list [list [expr {$band_top - $fixed_m5}] $band_top] \
    [list [expr {$band_top - 2 * $fixed_m5 - 1.0}] [expr {$band_top - $fixed_m5 - 1.0}]]]
set fixed_low [lindex $bands 1 0]
set plate [expr {$fixed_cap / 2.0 - 0.2}]
foreach sign {-1 1} band $bands {
    lassign $band ya yb
    set cy [expr {($ya + $yb) / 2.0}]
    set cx [expr {$sign * $spine_x}]
    place fixed_cap $cx $cy
    set fixed_top($sign) [vias via6 [expr {$cx - $plate}] [expr {$cy - $plate}] [expr {$cx + $plate}] [expr {$cy + $plate}]]
    rect m5 [expr {$cx - $sign * ($fixed_m5 / 2.0 - 0.2)}] $ya [expr {-$sign * $spine_out}] $yb
    rect m6 [expr {-$sign * $spine_in}] $ya [expr {-$sign * $spine_out}] $yb
    set fixed_via5($sign) [vias via5 [expr {-$sign * ($spine_in + 0.4)}] $ya [expr {-$sign * $spine_out}] $yb]
    set fixed_landing($sign) [vias via6 [expr {-$sign * $spine_in}] $ya [expr {-$sign * $spine_out}] $yb]
}

# coupling capacitors under the spines, which widen over them
set couple_m5 [expr {$couple_cap + 1.2}]
set couple_top [expr {$fixed_low - 2.0}]
set couple_bottom [expr {$couple_top - $couple_m5}]
set couple_x [expr {$xs + $couple_m5 / 2.0}]
set couple_y [expr {($couple_top + $couple_bottom) / 2.0}]
foreach sign {-1 1} {
    set cx [expr {$sign * $couple_x}]
    place couple_cap $cx $couple_y
    set plate [expr {$couple_cap / 2.0 - 0.2}]
    set couple_via6($sign) [vias via6 [expr {$cx - $plate}] [expr {$couple_y - $plate}] [expr {$cx + $plate}] [expr {$couple_y + $plate}]]
    rect m7 [expr {$sign * $xs}] $couple_bottom [expr {$sign * ($xs + $couple_m5)}] $couple_top
}

# varactors: one well across the axis, a tie column between every two fingers and at both ends,
# so each finger has a tie on both sides; the fingers of a side share gate bars above and below
set var_pitch 1.9
set var_half [expr {$var_w / 2.0}]
set var_bus 1.2
set var_y [expr {$couple_bottom - 0.8 - $var_bus - $var_half - 0.075}]
set var_pad_lo [expr {$var_half + 0.075}]
set var_edge [expr {$var_nf * $var_pitch}]
set var_fingers {}
for {set k 0} {$k < $var_nf} {incr k} { lappend var_fingers [expr {($k + 0.5) * $var_pitch}] }
set var_well [expr {$var_edge + 0.15 + 0.3}]
rect nwell [expr {-$var_well}] [expr {$var_y - $var_half - 0.35}] $var_well [expr {$var_y + $var_half + 0.35}]
set plate_h [expr {$var_half - 0.2}]
set plane_h [expr {$var_half - 1.5}]
for {set k [expr {-$var_nf}]} {$k <= $var_nf} {incr k} {
    set tx [expr {$k * $var_pitch}]
    rect nsd [expr {$tx - 0.15}] [expr {$var_y - $plate_h}] [expr {$tx + 0.15}] [expr {$var_y + $plate_h}]
    rect nsc [expr {$tx - 0.08}] [expr {$var_y - $plate_h + 0.1}] [expr {$tx + 0.08}] [expr {$var_y + $plate_h - 0.1}]
    rect m1 [expr {$tx - 0.64}] [expr {$var_y - $plate_h}] [expr {$tx + 0.64}] [expr {$var_y + $plate_h}]
    set n [vias via1 [expr {$tx - 0.64}] [expr {$var_y - $plane_h}] [expr {$tx + 0.64}] [expr {$var_y + $plane_h}]]
    if {$k > 0} { set plate_via1 $n }
}
# vtune plane on Metal2 over the whole well: the two sides' accumulation currents meet through it
set plane_x [expr {$var_edge + 0.64}]
rect m2 [expr {-$plane_x}] [expr {$var_y - $plane_h}] $plane_x [expr {$var_y + $plane_h}]
set strap_w 0.9
foreach sign {-1 1} {
    set bus_lo [expr {$var_y + $var_pad_lo}]
    set bus_hi [expr {$bus_lo + $var_bus}]
    set low_lo [expr {$var_y - $var_pad_lo - $var_bus}]
    set low_hi [expr {$var_y - $var_pad_lo}]
    set inner [expr {$sign * ([lindex $var_fingers 0] - 0.65)}]
    set outer [expr {$sign * ([lindex $var_fingers end] + 0.65)}]
    set res_x [expr {$sign * ($var_well + 1.6)}]
    # each gate pad gets three Via1 on a wider Metal1 pad, above and below
    foreach x $var_fingers {
        set fx [expr {$sign * $x}]
        place varactor $fx $var_y
        foreach side {-1 1} {
            set py [expr {$var_y + $side * ($var_half + 0.22)}]
            rect m1 [expr {$fx - 0.61}] [expr {$py - 0.105}] [expr {$fx + 0.61}] [expr {$py + 0.105}]
            foreach dx {-0.46 0.46} {
                rect via1 [expr {$fx + $dx - 0.1}] [expr {$py - 0.1}] [expr {$fx + $dx + 0.1}] [expr {$py + 0.1}]
            }
        }
    }
    rect m2 $inner $bus_lo [expr {$res_x + $sign * 0.25}] $bus_hi
    rect m2 $inner $low_lo $outer $low_hi
    # straps join the lower bar to the upper one, which steps up to the coupling capacitor's plate
    set strap_via2($sign) 0
    foreach x $var_fingers {
        set sx [expr {$sign * $x}]
        rect m3 [expr {$sx - $strap_w / 2.0}] $low_lo [expr {$sx + $strap_w / 2.0}] $bus_hi
        incr strap_via2($sign) [vias via2 [expr {$sx - $strap_w / 2.0}] $low_lo [expr {$sx + $strap_w / 2.0}] $low_hi]
    }
    set tab_in [expr {$sign * $xs}]
    set tab_out [expr {$sign * ([lindex $var_fingers end] + 0.215)}]
    rect m5 $tab_in $bus_lo $tab_out $couple_bottom
    lassign [stack m2 m4 $tab_in $bus_lo $tab_out $bus_hi] n2 n3
    set n4 [vias via4 $tab_in $bus_lo $tab_out $bus_hi]
    set var_via2($sign) $n2
    set var_via3($sign) $n3
    set var_via4($sign) $n4
    set var_tab($sign) [list $tab_in $tab_out $bus_lo]

    # gate resistor to vdd beside the well
    set head_y [expr {($bus_lo + $bus_hi) / 2.0}]
    set ry [expr {$head_y - $var_res_l / 2.0 - 0.28}]
    place gate_res $res_x $ry
    stack m1 m2 [expr {$res_x - 0.25}] [expr {$head_y - 0.15}] [expr {$res_x + 0.25}] [expr {$head_y + 0.15}]
    set vdd_head($sign) [list $res_x [expr {$ry - $var_res_l / 2.0 - 0.28}]]
}

# bank rows: capacitor per side under its spine, switch on the axis, bent bias resistors outside
set row_pitch [expr {max($bank_cap + 1.8, $switch_w + 1.3)}]
set cap_m5 [expr {$bank_cap + 1.2}]
set bank_top [expr {$var_y - $var_pad_lo - $var_bus - 1.5}]
set switch_half [expr {$switch_w / 2.0}]
set switch_pad [list [expr {-$switch_half - 0.365}] [expr {-$switch_half - 0.075}]]
foreach bit {0 1 2} { set sw_line($bit) [expr {($bit - 1) * 0.51}] }
set rows [llength $bank_order]
set row_y {}
for {set r 0} {$r < $rows} {incr r} { lappend row_y [expr {$bank_top - $switch_half - 0.3 - $r * $row_pitch}] }
set bank_bottom [expr {[lindex $row_y end] - $switch_half - 0.6}]
set res_x0 [expr {$spine_out + 1.7}]
set res_span [expr {$bank_res_b * ($res_w + $res_ps)}]
set res_out [expr {$res_x0 + $bank_res_l + 0.5}]
proc bias_x {bit} {
    global res_out
    expr {$res_out + 0.8 + 0.7 * $bit}
}
set bar_h [expr {$switch_half - 0.5}]

for {set r 0} {$r < $rows} {incr r} {
    set y [lindex $row_y $r]
    set bit [lindex $bank_order $r]
    place switch 0 $y
    foreach sign {-1 1} {
        set cx [expr {$sign * ($xs + $cap_m5 / 2.0)}]
        place bank_cap $cx $y
        set plate [expr {$bank_cap / 2.0 - 0.2}]
        set bank_via6($sign) [vias via6 [expr {$cx - $plate}] [expr {$y - $plate}] [expr {$cx + $plate}] [expr {$y + $plate}]]

        # switch end to its capacitor's bottom plate on a tall Metal3 bar
        set strip [expr {$sign * ($switch_l / 2.0 + 0.19)}]
        rect m3 [expr {$strip - $sign * 0.1}] [expr {$y - $bar_h}] [expr {$sign * ($xs - 0.2)}] [expr {$y + $bar_h}]
        set switch_via2($sign) [vias via2 [expr {$strip - 0.1}] [expr {$y - $bar_h}] [expr {$strip + 0.1}] [expr {$y + $bar_h}]]
        rect m5 [expr {$sign * ($xs + 0.1)}] [expr {$y - $bar_h}] [expr {$sign * ($xs - 1.5)}] [expr {$y + $bar_h}]
        set u_stack($sign) [stack m3 m5 [expr {$sign * ($xs - 0.2)}] [expr {$y - $bar_h}] [expr {$sign * ($xs - 1.5)}] [expr {$y + $bar_h}]]

        # ties beside the switch
        rect psd [expr {$sign * 1.4}] [expr {$y - $switch_half + 0.1}] [expr {$sign * 1.7}] [expr {$y + $switch_half - 0.1}]
        rect psc [expr {$sign * 1.47}] [expr {$y - $switch_half + 0.2}] [expr {$sign * 1.63}] [expr {$y + $switch_half - 0.2}]

        # bias resistor, mirrored, inner head to the plate and outer head to the bias line
        set ry [expr {$y + $res_span / 2.0}]
        place bank_res [expr {$sign * $res_x0}] $ry [expr {$sign < 0 ? "h" : 0}]
        lassign $bank_head_in hx hy
        set inner [expr {$sign * ($res_x0 + $hx)}]
        set edge [expr {$sign * ($xs + $cap_m5)}]
        stack m1 m2 [expr {$inner - 0.145}] [expr {$ry - 0.23}] [expr {$inner + 0.145}] [expr {$ry + 0.23}]
        rect m2 $inner [expr {$ry - 0.23}] [expr {$edge + $sign * 0.3}] [expr {$ry + 0.23}]
        rect m5 [expr {$edge + $sign * 1.0}] [expr {$ry - 0.3}] [expr {$edge - $sign * 0.1}] [expr {$ry + 0.3}]
        stack m2 m5 [expr {$edge + $sign * 1.0}] [expr {$ry - 0.3}] [expr {$edge + $sign * 0.3}] [expr {$ry + 0.3}]
        lassign $bank_head_out hx hy
        set outer [expr {$sign * ($res_x0 + $hx)}]
        set yn [expr {$ry + $hy}]
        set line [expr {$sign * [bias_x $bit]}]
        rect m1 [expr {$outer - $sign * 0.145}] [expr {$yn - 0.145}] [expr {$line + $sign * 0.15}] [expr {$yn + 0.145}]
        vias via1 [expr {$line - 0.15}] [expr {$yn - 0.145}] [expr {$line + 0.15}] [expr {$yn + 0.145}]
    }

    # switch gate to its bit's Metal4 line on the axis
    set xb $sw_line($bit)
    set pa [expr {$y + [lindex $switch_pad 0]}]
    set pb [expr {$y + [lindex $switch_pad 1]}]
    rect m2 [expr {min(0, $xb) - 0.3}] $pa [expr {max(0, $xb) + 0.3}] $pb
    rect m3 [expr {$xb - 0.15}] [expr {$pa - 0.2}] [expr {$xb + 0.15}] [expr {$pb + 0.05}]
    vias via2 [expr {$xb - 0.1}] [expr {$pa - 0.05}] [expr {$xb + 0.1}] [expr {$pb + 0.05}]
    vias via3 [expr {$xb - 0.1}] [expr {$pa - 0.05}] [expr {$xb + 0.1}] [expr {$pb + 0.05}]
    if {![info exists line_top($bit)]} { set line_top($bit) [expr {$pb + 0.1}] }
}

# spines, TopMetal2 from the top edge down over the bank
foreach sign {-1 1} bar [list $dp_bar $dn_bar] {
    set xa [expr {$sign * $spine_in}]
    set xb [expr {$sign * $spine_out}]
    rect m7 $xa $bank_bottom $xb $top_edge
    set spine_via6($sign) [vias via6 $xb [lindex $bar 0] $xa [lindex $bar 1]]
}

# axis lines: vtail on Metal4 above the bank and Metal5 through it, vss on Metal3 above the bank,
# which the bank's tie rails join at its top
set periphery_top [expr {$bank_bottom - 2.5}]
rect m4 -0.15 $bank_top 0.15 [expr {$vtail_drop + 0.5}]
rect m5 -0.2 $periphery_top 0.2 [expr {$bank_top + 0.6}]
vias via4 -0.15 $bank_top 0.15 [expr {$bank_top + 0.6}]
rect m3 -0.2 [expr {$bank_top - 0.5}] 0.2 [lindex $vss_bar 0]
rect m3 -1.7 [expr {$bank_top - 0.5}] 1.7 $bank_top
foreach sign {-1 1} {
    rect m1 [expr {$sign * 1.4}] $periphery_top [expr {$sign * 1.7}] $bank_top
    stack m1 m3 [expr {$sign * 1.4}] [expr {$bank_top - 0.5}] [expr {$sign * 1.7}] $bank_top
}

# periphery: pmos row over nmos row, a channel of Metal3 tracks between them for drains
# and sources, and one on the far side of each row for the gates. The bias lines' gates take
# code0 to code2 rather than the switch gates, as the extraction gives the RF model to every
# device on a switch gate net.
set pmos_y [expr {$periphery_top - 7.8}]
set nmos_y [expr {$pmos_y - 9.8}]
set channel_nets(sd) {vdd midtop code0b code1b code2b sw0 sw1 sw2 bias0 bias1 bias2 vmid vtail vss}
set channel_nets(gp) {sleep code0 code1 code2 code0b code1b code2b}
set channel_nets(gn) {code0 code1 code2 code0b code1b code2b sleep}
set channel_y(sd) [expr {$pmos_y - 1.6}]
set channel_y(gp) [expr {$periphery_top - 1.2}]
set channel_y(gn) [expr {$nmos_y - 2.0}]

proc track_y {channel net} {
    global channel_nets channel_y
    set t [lsearch $channel_nets($channel) $net]
    if {$t < 0} { error "no track for $net in $channel" }
    expr {$channel_y($channel) - 0.5 * $t}
}
proc reach {channel net x} {
    global reach_lo reach_hi
    set key $channel,$net
    set reach_lo($key) [expr {[info exists reach_lo($key)] ? min($reach_lo($key), $x) : $x}]
    set reach_hi($key) [expr {[info exists reach_hi($key)] ? max($reach_hi($key), $x) : $x}]
}
# a Metal2 stub from a device pin to its track
proc pin {channel net x from} {
    set ty [track_y $channel $net]
    set ya [expr {min($from, $ty - 0.15)}]
    set yb [expr {max($from, $ty + 0.15)}]
    rect m2 [expr {$x - 0.1}] $ya [expr {$x + 0.1}] $yb
    vias via2 [expr {$x - 0.1}] [expr {$ty - 0.125}] [expr {$x + 0.1}] [expr {$ty + 0.125}]
    reach $channel $net $x
}
# a Metal4 line across the channels, with a via on each track named
proc riser {x ya yb taps} {
    rect m4 [expr {$x - 0.15}] $ya [expr {$x + 0.15}] $yb
    foreach {channel net} $taps {
        set ty [track_y $channel $net]
        vias via3 [expr {$x - 0.15}] [expr {$ty - 0.125}] [expr {$x + 0.15}] [expr {$ty + 0.125}]
        reach $channel $net $x
    }
}

set nmos_row {}
set pmos_row {}
foreach k {0 1 2} {
    lappend nmos_row [list nmos_driver code${k}b code$k vss] [list nmos_driver sw$k code${k}b vss] \
        [list nmos_pass bias$k code$k vss] [list nmos_gate bias$k code${k}b vmid]
    lappend pmos_row [list pmos_driver code${k}b code$k vdd] [list pmos_driver sw$k code${k}b vdd] \
        [list pmos_pass bias$k code$k vmid]
}
lappend nmos_row [list nmos_pulldown vtail sleep vss]
lappend pmos_row [list pmos_divider midtop sleep vdd]
array set device_w [list nmos_driver $driver_nw nmos_pass $pass_nw nmos_gate $pass_tw nmos_pulldown $pulldown_w \
    pmos_driver $driver_pw pmos_pass $pass_pw pmos_divider $mid_pw]

foreach row [list $nmos_row $pmos_row] y [list $nmos_y $pmos_y] gate {gn gp} lower {1 0} {
    set n [llength $row]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $row $i] cell drain gatenet source
        set x [expr {2.0 * ($i - ($n - 1) / 2) + ($lower ? 0 : 1.0)}]
        place $cell $x $y
        set hw [expr {$device_w($cell) / 2.0}]
        set dir [expr {$lower ? 1 : -1}]
        pin sd $drain [expr {$x - 0.255}] [expr {$y + $dir * ($hw - 0.235)}]
        pin sd $source [expr {$x + 0.255}] [expr {$y + $dir * ($hw - 0.235)}]
        pin $gate $gatenet $x [expr {$y - $dir * ($hw + 0.22)}]
        set row_lo($lower) [expr {[info exists row_lo($lower)] ? min($row_lo($lower), $x) : $x}]
        set row_hi($lower) [expr {[info exists row_hi($lower)] ? max($row_hi($lower), $x) : $x}]
    }
}

# well, well tie and substrate rail
rect nwell [expr {$row_lo(0) - 2.4}] [expr {$pmos_y - 1.5}] [expr {$row_hi(0) + 1.2}] [expr {$pmos_y + 1.75}]
set ntap_x [expr {$row_lo(0) - 1.6}]
rect nsd [expr {$ntap_x - 0.15}] [expr {$pmos_y - 0.7}] [expr {$ntap_x + 0.15}] [expr {$pmos_y + 0.7}]
rect nsc [expr {$ntap_x - 0.08}] [expr {$pmos_y - 0.6}] [expr {$ntap_x + 0.08}] [expr {$pmos_y + 0.6}]
stack m1 m2 [expr {$ntap_x - 0.15}] [expr {$pmos_y - 0.65}] [expr {$ntap_x + 0.15}] [expr {$pmos_y + 0.65}]
pin sd vdd $ntap_x [expr {$pmos_y - 0.5}]
set rail [list [expr {$nmos_y - 7.2}] [expr {$nmos_y - 6.6}]]
set rail_x0 [expr {$row_lo(1) - 4.0}]
set rail_x1 [expr {$row_hi(1) + 5.0}]
rect psd $rail_x0 [lindex $rail 0] $rail_x1 [lindex $rail 1]
rect psc [expr {$rail_x0 + 0.2}] [expr {[lindex $rail 0] + 0.2}] [expr {$rail_x1 - 0.2}] [expr {[lindex $rail 1] - 0.2}]
rect m1 $rail_x0 [lindex $rail 0] $rail_x1 [lindex $rail 1]

# divider capacitor under the periphery; the port lines pass beneath it on Metal4
set mid_m5 [expr {$mid_cap + 1.2}]
set mid_top [expr {$nmos_y - 9.5}]
set mid_cy [expr {$mid_top - $mid_m5 / 2.0}]
set bottom_edge [expr {$mid_top - $mid_m5 - 1.0}]
place mid_cap 0 $mid_cy
set plate [expr {$mid_cap / 2.0 - 0.2}]
vias via6 [expr {-$plate}] [expr {$mid_cy - $plate}] $plate [expr {$mid_cy + $plate}]
rect m7 [expr {-$plate}] [expr {$mid_cy - $plate}] $plate [expr {$mid_cy + $plate}]

# lines between the channels and to the bottom edge
foreach k {0 1 2} {
    riser $sw_line($k) [expr {[track_y sd sw$k] - 0.2}] $line_top($k) [list sd sw$k]
    riser [expr {13.5 + 0.8 * $k}] [expr {[track_y gn code${k}b] - 0.2}] [expr {[track_y gp code${k}b] + 0.2}] \
        [list gp code${k}b sd code${k}b gn code${k}b]
    set code_x($k) [expr {-13.5 - 0.8 * $k}]
    riser $code_x($k) $bottom_edge [expr {[track_y gp code$k] + 0.2}] [list gp code$k gn code$k]
}
set port_x(sleep) -15.9
riser $port_x(sleep) $bottom_edge [expr {[track_y gp sleep] + 0.2}] {gp sleep gn sleep}
set port_x(vdd) -16.8
riser $port_x(vdd) $bottom_edge [expr {[track_y sd vdd] + 0.2}] {sd vdd}
set port_x(vss) 16.2
riser $port_x(vss) $bottom_edge [expr {[track_y sd vss] + 0.2}] {sd vss}
stack m1 m4 [expr {$port_x(vss) - 0.3}] [lindex $rail 0] [expr {$port_x(vss) + 0.3}] [lindex $rail 1]
set port_x(vtail) -2.0
rect m5 -2.3 [expr {$periphery_top - 0.6}] 0.2 $periphery_top
vias via4 -2.3 [expr {$periphery_top - 0.6}] -1.7 $periphery_top
riser $port_x(vtail) $bottom_edge $periphery_top {sd vtail}
rect m4 -2.3 [expr {$periphery_top - 0.6}] -1.7 $periphery_top

# the bank's tie rails reach the periphery's vss on Metal4
stack m1 m4 1.4 [expr {$periphery_top + 0.3}] 1.7 [expr {$periphery_top + 1.0}]
riser 1.55 [expr {[track_y sd vss] - 0.2}] [expr {$periphery_top + 1.0}] {sd vss}

# divider capacitor: bottom plate up to the substrate rail, top plate on TopMetal2 round to the vmid track
set tab [list 4.0 8.0]
rect m1 [lindex $tab 0] [expr {$nmos_y - 8.9}] [lindex $tab 1] [lindex $rail 1]
rect m5 [lindex $tab 0] [expr {$mid_top - 0.5}] [lindex $tab 1] [expr {$nmos_y - 7.5}]
stack m1 m5 [lindex $tab 0] [expr {$nmos_y - 8.9}] [lindex $tab 1] [expr {$nmos_y - 7.5}]
set stack_x [expr {-$mid_m5 / 2.0 - 7.4}]
set ty [track_y sd vmid]
rect m7 [expr {$stack_x - 1.0}] [expr {$mid_top - 4.0}] [expr {-$plate + 1.0}] [expr {$mid_top - 2.0}]
rect m7 [expr {$stack_x - 1.0}] [expr {$mid_top - 4.0}] [expr {$stack_x + 1.0}] [expr {$ty + 1.0}]
stack m6 m7 [expr {$stack_x - 1.0}] [expr {$ty - 1.0}] [expr {$stack_x + 1.0}] [expr {$ty + 1.0}]
stack m5 m6 [expr {$stack_x - 0.65}] [expr {$ty - 0.65}] [expr {$stack_x + 0.65}] [expr {$ty + 0.65}]
rect m4 [expr {$stack_x - 0.3}] [expr {$ty - 0.3}] [expr {$stack_x + 0.3}] [expr {$ty + 0.3}]
stack m3 m5 [expr {$stack_x - 0.15}] [expr {$ty - 0.125}] [expr {$stack_x + 0.15}] [expr {$ty + 0.125}]
reach sd vmid $stack_x

# divider resistors right of the rows, upright: r1 from midtop at its top to vmid at its foot,
# r2 from vmid to vss, both heads at its foot
set chain_x [expr {$row_hi(1) + 6.0}]
set chain_y [expr {$nmos_y - 5.0}]
set r2_x [expr {$chain_x + ($mid_r1_b + 1) * ($res_w + $res_ps)}]
place mid_res1 $chain_x $chain_y
place mid_res2 $r2_x $chain_y
proc head {cell_x cell_y head} {
    lassign $head hx hy
    list [expr {$cell_x + $hx}] [expr {$cell_y + $hy}]
}
lassign [head $chain_x $chain_y $r1_head_a] xa ya
lassign [head $chain_x $chain_y $r1_head_b] xb yb
lassign [head $r2_x $chain_y $r2_head_a] xc yc
lassign [head $r2_x $chain_y $r2_head_b] xd yd
foreach {x y} [list $xa $ya $xb $yb $xd $yd] {
    stack m1 m2 [expr {$x - 0.23}] [expr {$y - 0.145}] [expr {$x + 0.23}] [expr {$y + 0.145}]
}
rect m1 [expr {$xa - 0.23}] [expr {$ya - 0.145}] [expr {$xc + 0.23}] [expr {$yc + 0.145}]
pin sd midtop $xb $yb
pin sd vmid $xa $ya
pin sd vss $xd $yd

# vdd and vtune lines up the outside of the bank to the varactors
set vdd_line [expr {[bias_x 2] + 0.95}]
set vtune_line [expr {$vdd_line - 0.9}]
foreach sign {-1 1} {
    lassign $vdd_head($sign) x y
    stack m1 m4 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    rect m4 $x [expr {$y - 0.15}] [expr {$sign * ($vdd_line + 0.15)}] [expr {$y + 0.15}]
    riser [expr {$sign * $vdd_line}] [expr {[track_y sd vdd] - 0.2}] [expr {$y + 0.15}] {sd vdd}
}
set tune_y [expr {$var_y - $var_half / 2.0}]
set tune_x [expr {$var_edge}]
lassign [stack m2 m4 [expr {$tune_x - 0.15}] [expr {$tune_y - 0.3}] [expr {$tune_x + 0.15}] [expr {$tune_y + 0.3}]] tune_via2 tune_via3
rect m4 $tune_x [expr {$tune_y - 0.3}] [expr {$vtune_line + 0.15}] [expr {$tune_y + 0.3}]
set port_x(vtune) $vtune_line
riser $vtune_line $bottom_edge [expr {$tune_y + 0.3}] {}

# bias lines from the bank rows down to their tracks
foreach k {0 1 2} {
    foreach sign {-1 1} {
        set x [expr {$sign * [bias_x $k]}]
        set ty [track_y sd bias$k]
        rect m2 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {[lindex $row_y 0] + 3.5}]
        vias via2 [expr {$x - 0.15}] [expr {$ty - 0.125}] [expr {$x + 0.15}] [expr {$ty + 0.125}]
        reach sd bias$k $x
    }
}

# tracks, each as long as its pins
foreach key [array names reach_lo] {
    lassign [split $key ,] channel net
    set ty [track_y $channel $net]
    set extra [expr {max(0.2, 0.4 - ($reach_hi($key) - $reach_lo($key)) / 2.0)}]
    rect m3 [expr {$reach_lo($key) - $extra}] [expr {$ty - 0.125}] [expr {$reach_hi($key) + $extra}] [expr {$ty + 0.125}]
}

# ports
foreach {name layer x} [list dp m7 [expr {-$spine_x}] dn m7 $spine_x \
        gp m7 [expr {-$exit_x - $exit_w / 2.0}] gn m7 [expr {$exit_x + $exit_w / 2.0}]] {
    port_label $name $layer [expr {$x - 1.0}] [expr {$top_edge - 1.0}] [expr {$x + 1.0}] $top_edge
}
foreach name {code0 code1 code2} k {0 1 2} { set port_x($name) $code_x($k) }
foreach name {vtail sleep vtune code0 code1 code2 vdd vss} {
    port_label $name m4 [expr {$port_x($name) - 0.15}] $bottom_edge [expr {$port_x($name) + 0.15}] [expr {$bottom_edge + 1.0}]
}

# wire resistance of the tank paths, from the drawn widths, lengths and via counts

set spine_w [expr {$spine_out - $spine_in}]
set strip_via1 [expr {int((2 * $strip_top - 0.1 + 0.22) / 0.41)}]
foreach sign {-1 1} side {A B} drain {dp dn} gate {gp gn} bar [list $dp_bar $dn_bar] \
        stack [list $gp_stack $gn_stack] bus_via2 [list $gp_via2 $gn_via2] varactor {vgp vgn} {
    set n [llength $drain_x($side)]
    set bar_y [expr {([lindex $bar 0] + [lindex $bar 1]) / 2.0}]
    lassign $drain_vias($side) n2 n3 n4
    set along [expr {2.0 * $strip_top / 3.0}]

    # pair: spine, TopVia2 and TopVia1 down to the collector, along it to the strips, down each
    # strip's Metal5 step, and along the strips, whose current comes in evenly over their length
    segment ${drain}_pair [list m7 [expr {$top_edge - $bar_y}] $spine_w]
    segment ${drain}_pair [list via6 $spine_via6($sign)]
    segment ${drain}_pair [list via5 $collector_via5($sign)]
    segment ${drain}_pair [list m5 [tap_length [expr {$sign * $spine_in}] $drain_x($side)] $lane_h]
    set lane_y [expr {[lindex $dp_bar 1] - $lane_h / 2.0}]
    segment ${drain}_pair [list m5 [expr {$lane_y - $strip_top + $step_h / 2.0}] 0.62 $n]
    segment ${drain}_pair [list via4 [expr {$n * $n4}]]
    segment ${drain}_pair [list m4 $along 0.2 $n] [list m3 $along 0.2 $n] [list m2 $along 0.2 $n] [list m1 $along 0.26 $n]
    foreach type {via3 via2 via1} count [list $n3 $n2 $strip_via1] {
        segment ${drain}_pair [list $type [expr {$n * $count}]]
    }

    # gate: exit down the stack, along the bus to the pads
    lassign $stack n3 n4 n5 n6
    segment ${gate}_gate [list m7 [expr {$top_edge - $sign * -($pad_lo + $exit_h / 2.0)}] $exit_w]
    foreach type {via6 via5 via4 via3} count [list $n6 $n5 $n4 $n3] { segment ${gate}_gate [list $type $count] }
    segment ${gate}_gate [list m3 [tap_length [expr {$sign * ($exit_x + $exit_w / 2.0)}] $fingers($side)] $bus_h]
    segment ${gate}_gate [list via2 $bus_via2]
    segment ${gate}_gate [list via1 $pad_via1]

    # bank: spine past the rows, each capacitor's TopVia2, its bottom plate to the switch
    lassign $u_stack($sign) n3 n4
    segment ${drain}_bank [list m7 [tap_length $top_edge $row_y] $spine_w]
    segment ${drain}_bank [list via6 [expr {$rows * $bank_via6($sign)}]]
    segment ${drain}_bank [list via4 [expr {$rows * $n4}]]
    segment ${drain}_bank [list via3 [expr {$rows * $n3}]]
    segment ${drain}_bank [list m3 [expr {$xs - 0.2 - $switch_l / 2.0 - 0.19}] [expr {2 * $bar_h}] $rows]
    segment ${drain}_bank [list via2 [expr {$rows * $switch_via2($sign)}]]

    # coupling capacitor: spine down to it and its TopVia2
    segment ${drain}_coupling [list m7 [expr {$top_edge - $couple_top}] $spine_w]
    segment ${drain}_coupling [list m7 [expr {$couple_m5 / 2.0}] $couple_m5]
    segment ${drain}_coupling [list via6 $couple_via6($sign)]

    # varactor: bottom plate down the tab into the gate bars, then across the vtune plane to the axis
    lassign $var_tab($sign) tab_in tab_out bus_lo
    set tab_w [expr {abs($tab_out - $tab_in)}]
    segment ${varactor}_varactor [list m5 [expr {$couple_bottom - $bus_lo + $couple_m5 / 2.0}] $tab_w]
    segment ${varactor}_varactor [list via4 $var_via4($sign)]
    segment ${varactor}_varactor [list via3 $var_via3($sign)]
    segment ${varactor}_varactor [list via2 $var_via2($sign)]
    set along [tap_length [expr {($xs + [lindex $var_fingers end]) / 2.0}] $var_fingers]
    segment ${varactor}_varactor [list m2 $along $var_bus] [list m3 $along $var_bus] [list m4 $along $var_bus] [list m5 $along $var_bus]
    # upper pads, with the lower ones through the straps beside them
    segment ${varactor}_varactor [list via1 [expr {3 * $var_nf}]] \
        [list chain [list m3 [expr {2 * $var_pad_lo + $var_bus}] $strap_w $var_nf] [list via2 $strap_via2($sign)] [list via1 [expr {3 * $var_nf}]]]
    segment ${varactor}_varactor [list via1 [expr {$var_nf * $plate_via1}]]
    segment ${varactor}_varactor [list m2 [tap_length 0 $var_fingers] [expr {2 * $plane_h}]]

    # fixed capacitor whose top plate is on this side: spine to its top plate, bottom plate
    # across the axis, up through the landing onto the other spine
    set band [lindex $bands [expr {$sign < 0 ? 0 : 1}]]
    set band_y [expr {([lindex $band 0] + [lindex $band 1]) / 2.0}]
    segment ${drain}_fixed [list m7 [expr {$top_edge - $band_y}] $spine_w]
    segment ${drain}_fixed [list via6 $fixed_top($sign)]
    segment ${drain}_fixed [list m5 [expr {2 * $spine_x}] $fixed_m5]
    segment ${drain}_fixed [list via5 $fixed_via5($sign)]
    segment ${drain}_fixed [list via6 $fixed_landing($sign)]
    segment ${drain}_fixed [list m7 [expr {$top_edge - $band_y}] $spine_w]
}
wire_report

# each port as one series resistance: a branch counts with the square of its share of the port's
# capacitive current at code 7 and mid fine voltage, branch capacitances per side in fF
proc cmim {side} {
    global cmim_area cmim_edge
    expr {$cmim_area * $side * $side + 4 * $cmim_edge * $side}
}
# bank: seven units on, one capacitor each; varactor branch about 0.35 pF; a fixed capacitor
# counts twice per side, as it spans the two drains; pair drains about 70 fF, the kit model's
# 47 fF for four 18u fingers at the bias point with the gate-drain part doubled by the gate's
# opposite swing
set share(bank) [expr {7 * [cmim $bank_cap]}]
set share(varactor) 350.0
set share(fixed) [expr {2 * [cmim $fixed_cap]}]
set share(pair) 70.0
set total [expr {$share(bank) + $share(varactor) + 2 * $share(fixed) + $share(pair)}]
foreach branch [array names share] { set weight($branch) [expr {pow($share($branch) / $total, 2)}] }
foreach drain {dp dn} varactor {vgp vgn} other {dn dp} {
    # weights 0.263 bank, 0.100 varactor, 0.0029 for each fixed capacitor, 0.0040 pair;
    # a fixed capacitor's path runs from drain to drain, so half of it is this side's
    set ohm [expr {$weight(bank) * [path_ohm ${drain}_bank] \
        + $weight(varactor) * ([path_ohm ${drain}_coupling] + [path_ohm ${varactor}_varactor]) \
        + $weight(fixed) * ([path_ohm ${drain}_fixed] + [path_ohm ${other}_fixed]) / 2.0 \
        + $weight(pair) * [path_ohm ${drain}_pair]}]
    puts [format "wire_%s: weights bank %.3f, varactor %.3f, fixed %.4f each, pair %.4f" $drain \
        $weight(bank) $weight(varactor) $weight(fixed) $weight(pair)]
    puts "wire_${drain}_ohm = [format %.4f $ohm]"
}
# the pair's gates are the gate windings' only load
foreach gate {gp gn} {
    puts "wire_${gate}_ohm = [format %.4f [path_ohm ${gate}_gate]]"
}

# files first: after Magic's rule check, its GDS output lacks the pSD of the resistors
select top cell
lassign [select bbox] x1 y1 x2 y2
puts [format "core size: %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
set here [pwd]
cd $out
writeall force
gds write core.gds
cd $here

select top cell
drc style drc(full)
drc euclidean on
box grow c 2um
drc check
drc catchup
puts "magic_drc_total = [drc list count total]"
foreach {why boxes} [drc listall why] { puts "magic_drc: [llength $boxes] x $why" }
quit -noprompt
