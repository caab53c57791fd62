# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl

# sizes of spice/core.sp, per finger for the devices it writes finger by finger
set pair_w 18
set pair_l 0.13
set pair_nf 4
set tail_w 64
set tail_l 2
set tail_nf 16
set input_nf 3
set pulldown_w 1
set switch_w 9
set switch_l 0.13
set bank_cap 7.1
set bank_cap_l 7.4
set fixed_cap 2.9
set var_w 21.2
set var_l 0.5
set var_nf 12
set couple_cap 19.5
set couple_cap_l 20.7
set var_res_w 0.5
set var_res_l 9.5
set drop_nw 4
set drop_nl 2
set drop_pw 2
set drop_pl 0.5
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
# tail fingers in groups between the input fingers, varactor fingers a device
set tail_group 4
set var_group 2

# sheet and via resistance, typical values of "SG13G2 Process Specification"
# Rev. 1.2, section 2.13 (sheet resistance) and section 2.14 (contact and via resistance)
array set sheet {m1 0.110 m2 0.088 m3 0.088 m4 0.088 m5 0.088 m6 0.018 m7 0.011}
array set via_ohm {via1 9 via2 9 via3 9 via4 9 via5 2.2 via6 1.1}

# dc current density limits of the kit's tech LEF (DCCURRENTDENSITY AVERAGE), in mA per um
# of width for metal and mA a cut for vias
array set dc_limit {m1 1 m2 2 m3 2 m4 2 m5 2 m6 15 m7 16 via1 0.4 via2 0.4 via3 0.4 via4 0.4 via5 1.4 via6 10}
# dc currents at ff in mA: the tail, the mirror input, and what the periphery's supplies carry
# (the divider's 31 uA with room for leakage)
set tail_ma 1.54
set input_ma 0.2
set periphery_ma 0.05
# the current of one varactor gate's drop at vtune 0, 5k against 0.22 V
set drop_ma 0.05
set spine_thickness 3.0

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


# a layer's bounding box in a generated cell, about the cell's active centre
proc cell_box {cell layer} {
    global centre
    load $cell
    box values -100000 -100000 100000 100000
    select area $layer
    lassign [select bbox] x1 y1 x2 y2
    select clear
    lassign $centre($cell) cx cy
    list [expr {$x1 - $cx}] [expr {$y1 - $cy}] [expr {$x2 - $cx}] [expr {$y2 - $cy}]
}

# dc paths: series segments as for the wire paths, each with the current in mA that it carries
# whole; its parallel pieces share that current in proportion to their conductance. -peak gives
# the worst piece's current over the mean, where equal pieces carry unequal currents
proc dc_segment {path current args} {
    global dc_paths
    set peak 1.0
    if {[lindex $args 0] eq "-peak"} {
        set args [lassign $args - peak]
    }
    lappend dc_paths($path) [list $current $peak $args]
}

# each path's resistance, and the worst current density of every layer and cut type
# against the kit's limit, as a ratio
proc dc_report {} {
    global dc_paths dc_limit worst_ratio worst_path
    foreach path [lsort [array names dc_paths]] {
        set ohm 0.0
        foreach entry $dc_paths($path) {
            lassign $entry current peak pieces
            set conductance 0.0
            foreach piece $pieces { set conductance [expr {$conductance + 1.0 / [piece_ohm $piece]}] }
            set ohm [expr {$ohm + 1.0 / $conductance}]
            foreach piece $pieces {
                lassign $piece kind a b c
                set share [expr {$peak * $current / ([piece_ohm $piece] * $conductance)}]
                if {[string match via* $kind]} {
                    set density [expr {$share / $a}]
                } else {
                    set density [expr {$share / ($c eq "" ? 1 : $c) / $b}]
                }
                set ratio [expr {$density / $dc_limit($kind)}]
                if {![info exists worst_ratio($kind)] || $ratio > $worst_ratio($kind)} {
                    set worst_ratio($kind) $ratio
                    set worst_path($kind) $path
                }
            }
        }
        puts "dc_${path}_ohm = [format %.4f $ohm]"
    }
    foreach {group kinds} {m1 m1 m2to5 {m2 m3 m4 m5} via1to4 {via1 via2 via3 via4} topvia1 via5
            topmetal1 m6 topvia2 via6 topmetal2 m7} {
        set ratio -1
        foreach kind $kinds {
            if {[info exists worst_ratio($kind)] && $worst_ratio($kind) > $ratio} {
                set ratio $worst_ratio($kind)
                set where "$kind on $worst_path($kind)"
            }
        }
        # a layer that no path uses prints nothing, which the dc_paths bench refuses
        if {$ratio >= 0} {
            puts "dc_density_$group: worst $where"
            puts "dc_density_${group}_ratio = [format %.4f $ratio]"
        }
    }
}

# partial inductance by the geometric-mean-distance method of "Analysis on the mutual
# inductance of planar transformer in CMOS technology" (section 2, "Analytical formula of mutual
# inductance of on-chip transformer"), with the segment formulas of "Design of planar rectangular
# microelectronic inductors" (Greenhouse): mutual inductance in nH of two parallel filaments a
# distance apart, one from 0 to l1 and one from offset to offset + l2 along it, lengths in um
proc filament_nh {l1 l2 offset distance} {
    set total 0.0
    foreach u [list [expr {$l1 - $offset}] [expr {$offset + $l2}] $offset [expr {$l1 - $offset - $l2}]] \
            sign {1 1 -1 -1} {
        set ratio [expr {$u / $distance}]
        set total [expr {$total + $sign * ($u * log($ratio + sqrt($ratio * $ratio + 1)) - sqrt($u * $u + $distance * $distance))}]
    }
    # mu0 / 4 pi is 1e-4 nH/um
    expr {1e-4 * $total}
}

# inductance in nH seen at a spine's top for a current that leaves it at taps (distance from
# the top, share of the current), with the opposite spine carrying the mirror current. A bar's
# cross-section has a geometric mean distance of 0.2235 (w + t) to itself; two bars of width w
# at a pitch d have ln g = ln d - sum of the series terms below.
proc spine_nh {taps width thickness pitch} {
    set own [expr {0.2235 * ($width + $thickness)}]
    set ratio [expr {$pitch / $width}]
    set log [expr {log($pitch)}]
    foreach k {2 4 6 8 10} term {12 60 168 360 660} {
        set log [expr {$log - 1.0 / ($term * pow($ratio, $k))}]
    }
    set other [expr {exp($log)}]

    # segments between successive taps, each with the current that passes it
    set segments {}
    set start 0.0
    set left 1.0
    foreach tap [lsort -real -index 0 $taps] {
        lassign $tap depth share
        if {$depth > $start} {
            lappend segments [list $start [expr {$depth - $start}] $left]
            set start $depth
        }
        set left [expr {$left - $share}]
    }
    set total 0.0
    foreach a $segments {
        lassign $a start_a length_a current_a
        foreach b $segments {
            lassign $b start_b length_b current_b
            set offset [expr {$start_b - $start_a}]
            set mutual [expr {[filament_nh $length_a $length_b $offset $own] - [filament_nh $length_a $length_b $offset $other]}]
            set total [expr {$total + $current_a * $current_b * $mutual}]
        }
    }
    return $total
}

# cuts that Magic's GDS output makes of a generated cell's contact area within a region about its
# active centre: border, cut and space of its square rules
array set cut_rule {via1 {0.005 0.19 0.22} via2 {0.005 0.19 0.22} via3 {0.005 0.19 0.22} via4 {0.005 0.19 0.22}}
proc generated_cuts {cell type region} {
    global centre cut_rule
    load $cell
    lassign $centre($cell) cx cy
    lassign $region x1 y1 x2 y2
    box values [expr {$x1 + $cx}] [expr {$y1 + $cy}] [expr {$x2 + $cx}] [expr {$y2 + $cy}]
    select area $type
    set found [select bbox]
    select clear
    if {[llength $found] != 4} { error "no $type in $cell within $region" }
    lassign $found ax1 ay1 ax2 ay2
    lassign $cut_rule($type) border size space
    set nx [expr {int((min($ax2, $x2 + $cx) - max($ax1, $x1 + $cx) - 2 * $border + $space) / ($size + $space) + 1e-6)}]
    set ny [expr {int((min($ay2, $y2 + $cy) - max($ay1, $y1 + $cy) - 2 * $border + $space) / ($size + $space) + 1e-6)}]
    return [expr {$nx * $ny}]
}

# devices

set pair_pitch [expr {$pair_l + 0.38}]
# the pair, the bank switches and the varactor are the kit's rf devices: a guard ring and a
# gate ring round each, so every finger's gate is contacted at both ends
device pair sg13_lv_rfnmos w $pair_w l $pair_l nf $pair_nf
set tail_fw [expr {$tail_w / double($tail_nf)}]
# full strip vias would come within 0.2 um of the long gates' contact rows (M2.b)
device tail_group sg13_lv_nmos w $tail_fw l $tail_l nf $tail_group guard 0 conn_gates 1 topc 0 botc 1 \
    viasrc 90 viadrn 90
device input sg13_lv_nmos w $tail_fw l $tail_l nf 1 guard 0 topc 1 botc 0 viasrc 90 viadrn 90
device tail_dummy sg13_lv_nmos w $tail_fw l $tail_l nf 1 guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
device switch sg13_lv_rfnmos w $switch_w l $switch_l nf 1
device varactor sg13_lv_rfpmos w $var_w l $var_l nf $var_group viasrc 90 viadrn 90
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
device drop_gate sg13_lv_pmos w $drop_pw l $drop_pl nf 1 guard 0 topc 1 botc 0
device drop_switch sg13_lv_pmos w $drop_pw l $drop_pl nf 1 guard 0 topc 0 botc 1
device drop_sink sg13_lv_nmos w $drop_nw l $drop_nl nf 1 guard 0 topc 0 botc 1
lassign [bent_res bank_res $res_w $bank_res_l $bank_res_b $res_ps 0] bank_head_in bank_head_out
lassign [bent_res mid_res1 $res_w $mid_r1_l $mid_r1_b $res_ps 1] r1_head_a r1_head_b
lassign [bent_res mid_res2 $res_w $mid_r2_l $mid_r2_b $res_ps 1] r2_head_a r2_head_b
device bank_cap cap_cmim w $bank_cap l $bank_cap_l
device fixed_cap cap_cmim w $fixed_cap l $fixed_cap
device couple_cap cap_cmim w $couple_cap l $couple_cap_l
device mid_cap cap_cmim w $mid_cap l $mid_cap

# rings of the rf devices, outer edges of their diffusion about the active centre
lassign [cell_box pair psd] - - ring_x ring_y
lassign [cell_box switch psd] - - switch_ring_x switch_ring_y
lassign [cell_box varactor nsd] - - var_ring_x var_ring_y
lassign [cell_box varactor nwell] - - var_well_x var_well_y
lassign [cell_box tail_group ndiff] - - group_half
lassign [cell_box input ndiff] - - input_half
lassign [cell_box tail_dummy ndiff] - - dummy_half
# Via1 on one contact row of the pair's and the varactor's rings
set row_via1 [generated_cuts pair via1 [list -1.2 [expr {$pair_w / 2.0}] 1.2 [expr {$pair_w / 2.0 + 0.45}]]]
set var_row_via1 [generated_cuts varactor via1 [list -1.2 [expr {$var_w / 2.0}] 1.2 [expr {$var_w / 2.0 + 0.45}]]]
# the guard ring's diffusion is 0.3 wide, so rings that overlap by that share one side
set ring_w 0.3
set rf_devices {}
proc rf_device {kind x y} {
    global rf_devices
    lappend rf_devices [list $kind $x $y]
}

cellname create core
load core
select top cell

# floorplan across: spines over the pair and the bank, gate exits beside them
set xs 2.6
set spine_in $xs
set spine_out [expr {$xs + $bank_cap + 1.2}]
set spine_x [expr {($spine_in + $spine_out) / 2.0}]
set spine_w [expr {$spine_out - $spine_in}]
set exit_x [expr {$spine_out + 2.1}]
set exit_w 4.0

# pair: one rf device a side under its spine, xm1 (dp, gp) left and xm2 (dn, gn) right. Sources
# are the outer and middle strips, drains the two between, stepping up to the collector under the
# spine. The drains and the middle source, which carries two fingers' current, keep Metal3 and
# Metal4 over their whole length; the outer sources take them only at their end towards the tail,
# so that less of them faces the drains

set half [expr {$pair_w / 2.0}]
set strip_top [expr {$half - 0.07}]
set gate_lo [expr {$half + 0.075}]
set gate_hi [expr {$half + 0.365}]
set step_h 3.0
set step_w 0.5
set source_h 4.0
set collector_h 4.0
set coll_lo [expr {$ring_y + 0.6}]
set coll_hi [expr {$coll_lo + $collector_h}]
set top_edge [expr {$coll_hi + 0.5}]
set lead_w 0.6
set lead_top [expr {-$gate_hi - 0.05}]
set exit_h 4.0
set tail_bar [list [expr {-$gate_lo - $exit_h - 2.4}] [expr {-$gate_lo - $exit_h - 0.4}]]

set strips {}
foreach sign {-1 1} side {A B} {
    set cx [expr {$sign * $spine_x}]
    place pair $cx 0
    rf_device rfnmos $cx 0
    for {set s 0} {$s <= $pair_nf} {incr s} {
        lappend strips [list [expr {$cx + ($s - $pair_nf / 2.0) * $pair_pitch}] [expr {$s % 2 ? $side : "S"}] $sign]
    }
}

set drain_x(A) {}
set drain_x(B) {}
set source_x {}
foreach strip $strips {
    lassign $strip x kind sign
    set middle [expr {abs($x - $sign * $spine_x) < 0.1}]
    set top [expr {$kind eq "S" && !$middle ? $source_h - $strip_top : $strip_top}]
    rect m3 [expr {$x - 0.1}] [expr {-$strip_top}] [expr {$x + 0.1}] $top
    rect m4 [expr {$x - 0.1}] [expr {-$strip_top}] [expr {$x + 0.1}] $top
    set n2 [vias via2 [expr {$x - 0.1}] [expr {-$strip_top + 0.1}] [expr {$x + 0.1}] [expr {$top - 0.1}]]
    set n3 [vias via3 [expr {$x - 0.1}] [expr {-$strip_top + 0.1}] [expr {$x + 0.1}] [expr {$top - 0.1}]]
    if {$kind eq "S"} {
        # leads down to the tail bar, wider once past the drains' ends
        lappend source_x $x
        rect m3 [expr {$x - 0.1}] $lead_top [expr {$x + 0.1}] [expr {-$strip_top}]
        rect m4 [expr {$x - 0.1}] $lead_top [expr {$x + 0.1}] [expr {-$strip_top}]
        stack m3 m4 [expr {$x - $lead_w / 2.0}] [lindex $tail_bar 1] [expr {$x + $lead_w / 2.0}] $lead_top
        set source_vias([expr {$middle ? "middle" : "outer"}]) [list $n2 $n3]
        continue
    }
    lappend drain_x($kind) $x
    rect m5 [expr {$x - $step_w / 2.0}] [expr {$strip_top - $step_h}] [expr {$x + $step_w / 2.0}] $coll_lo
    set n4 [vias via4 [expr {$x - 0.1}] [expr {$strip_top - $step_h}] [expr {$x + 0.1}] $strip_top]
    set drain_vias [list $n2 $n3 $n4]
}

# collectors under the spines
foreach sign {-1 1} {
    rect m5 [expr {$sign * $spine_in}] $coll_lo [expr {$sign * $spine_out}] $coll_hi
    rect m6 [expr {$sign * $spine_in}] $coll_lo [expr {$sign * $spine_out}] $coll_hi
    set collector_via5($sign) [vias via5 [expr {$sign * $spine_in}] $coll_lo [expr {$sign * $spine_out}] $coll_hi]
}

# gates: both contact rows of each ring run out on Metal2 and Metal3 to a stack beside the spine,
# which TopMetal2 joins on its way to the top edge; both exits are alike, which keeps gp and gn
# alike
foreach sign {-1 1} {
    set cx [expr {$sign * $spine_x}]
    set inner [expr {$cx - $sign * ($pair_nf / 2.0 * $pair_pitch)}]
    set outer [expr {$cx + $sign * ($ring_x + 0.3)}]
    set far [expr {$sign * ($exit_x + $exit_w)}]
    foreach vertical {-1 1} {
        set ya [expr {$vertical * $gate_lo}]
        set yb [expr {$vertical * $gate_hi}]
        set yc [expr {$vertical * ($gate_lo + $exit_h)}]
        rect m2 $inner $ya [expr {$sign * $exit_x}] $yb
        stack m2 m3 $outer $ya [expr {$sign * $exit_x}] $yc
    }
    foreach vertical {-1 1} {
        set gate_stack($sign,$vertical) [stack m2 m7 [expr {$sign * $exit_x}] [expr {$vertical * $gate_lo}] $far \
            [expr {$vertical * ($gate_lo + $exit_h)}]]
    }
    rect m7 [expr {$sign * $exit_x}] [expr {-$gate_lo - $exit_h}] $far $top_edge
}

# each ring to the tail's ties on a Metal5 line beside it
set tie_in [expr {$spine_x + 2.3}]
set tie_out [expr {$spine_x + 2.9}]
foreach sign {-1 1} {
    rect m1 [expr {$sign * ($spine_x + 1.75)}] -0.5 [expr {$sign * $tie_out}] 0.5
    stack m1 m5 [expr {$sign * $tie_in}] -0.5 [expr {$sign * $tie_out}] 0.5
}

# tail array below the pair: dummy, then the tail's groups of four with an input finger between
# each two, then a dummy; an input finger's drain faces the axis, or the right at the axis
set island_gap 0.3
set tail_pitch [expr {$tail_l + 0.38}]
set tail_strip_top [expr {$tail_fw / 2.0 - 0.135}]
set tail_via [expr {0.85 * $tail_strip_top}]
set islands [list dummy]
for {set g 0} {$g < $tail_nf / $tail_group} {incr g} {
    if {$g > 0} { lappend islands input }
    lappend islands group
}
lappend islands dummy
set inputs [llength [lsearch -all $islands input]]
if {$inputs != $input_nf} {
    error "the tail array holds $inputs input fingers, the schematic $input_nf"
}
set island_half(dummy) $dummy_half
set island_half(group) $group_half
set island_half(input) $input_half
set array_w [expr {([llength $islands] - 1) * $island_gap}]
foreach kind $islands { set array_w [expr {$array_w + 2 * $island_half($kind)}] }

set ta [expr {[lindex $tail_bar 0] - 4.6}]
set iref_bar [list [expr {$ta + 2.6}] [expr {$ta + 4.1}]]
set vtail_bar [list [expr {$ta - 3.0}] [expr {$ta - 2.55}]]
set coll_top [expr {$ta - 3.5}]
set coll_bot [expr {$coll_top - 4.0}]
set strap_in 25.5
set strap_w 4.9
set strap_out [expr {$strap_in + $strap_w}]

set x [expr {-$array_w / 2.0}]
set tail_sources {}
set tail_drains {}
set input_sources {}
set input_drains {}
set group_edges {}
foreach kind $islands {
    set cx [expr {$x + $island_half($kind)}]
    set x [expr {$x + 2 * $island_half($kind) + $island_gap}]
    switch $kind {
        dummy {
            place tail_dummy $cx $ta
            rect m1 [expr {$cx - $dummy_half}] [expr {$coll_top - 0.5}] [expr {$cx + $dummy_half}] [expr {$ta + $tail_fw / 2.0}]
        }
        group {
            place tail_group $cx $ta
            lappend group_edges [expr {$cx - $tail_group / 2.0 * $tail_pitch}] [expr {$cx + $tail_group / 2.0 * $tail_pitch}]
            for {set s 0} {$s <= $tail_group} {incr s} {
                set sx [expr {$cx + ($s - $tail_group / 2.0) * $tail_pitch}]
                if {$s % 2} { lappend tail_drains $sx } else { lappend tail_sources $sx }
            }
            # gate row down to the vtail bar
            rect m2 [expr {$cx - $tail_group / 2.0 * $tail_pitch}] [lindex $vtail_bar 1] \
                [expr {$cx + $tail_group / 2.0 * $tail_pitch}] [expr {$ta - $tail_fw / 2.0 - 0.075}]
        }
        input {
            place input $cx $ta
            set facing [expr {$cx > 0.1 ? -1 : 1}]
            set rx [expr {$cx + $facing * $tail_pitch / 2.0}]
            lappend input_drains $rx
            lappend input_sources [expr {$cx - $facing * $tail_pitch / 2.0}]
            # gate row and drain up to the iref bar, as one piece of Metal2
            set gx1 [expr {$facing > 0 ? $cx - 0.89 : $rx - 0.1}]
            set gx2 [expr {$facing > 0 ? $rx + 0.1 : $cx + 0.89}]
            rect m2 $gx1 [expr {$ta + $tail_fw / 2.0 + 0.075}] $gx2 [lindex $iref_bar 1]
            rect m2 [expr {$rx - 0.1}] [expr {$ta + $tail_via}] [expr {$rx + 0.1}] [lindex $iref_bar 1]
        }
    }
}

# sources down on Metal3 to the collector, tail drains up on Metal3 and Metal4 to the tail bar
foreach sx [concat $tail_sources $input_sources] {
    rect m3 [expr {$sx - 0.1}] $coll_top [expr {$sx + 0.1}] [expr {$ta + $tail_strip_top}]
    set tail_source_via2 [vias via2 [expr {$sx - 0.1}] [expr {$ta - $tail_via}] [expr {$sx + 0.1}] [expr {$ta + $tail_via}]]
}
foreach dx $tail_drains {
    rect m3 [expr {$dx - 0.1}] [expr {$ta - $tail_strip_top}] [expr {$dx + 0.1}] [lindex $tail_bar 0]
    rect m4 [expr {$dx - 0.1}] [expr {$ta - $tail_strip_top}] [expr {$dx + 0.1}] [lindex $tail_bar 0]
    set tail_drain_via2 [vias via2 [expr {$dx - 0.1}] [expr {$ta - $tail_via}] [expr {$dx + 0.1}] [expr {$ta + $tail_via}]]
    set tail_drain_via3 [vias via3 [expr {$dx - 0.1}] [expr {$ta - $tail_via}] [expr {$dx + 0.1}] [expr {$ta + $tail_via}]]
}

# tail bar from the outermost tail drain to the other, under the pair's source leads
set bar_x [expr {max(abs([lindex [lsort -real $tail_drains] 0]), abs([lindex [lsort -real $tail_drains] end])) + 0.1}]
set tail_bar_via3 [lindex [stack m3 m4 [expr {-$bar_x}] [lindex $tail_bar 0] $bar_x [lindex $tail_bar 1]] 0]

# iref bar over the input fingers; the iref line leaves it on TopMetal1 down the axis, from a
# stack over the middle input finger
set iref_x [expr {[tcl::mathfunc::max {*}[lmap v $input_drains {expr {abs($v)}}]] + 0.1}]
rect m2 [expr {-$iref_x}] [lindex $iref_bar 0] $iref_x [lindex $iref_bar 1]
set iref_w 1.64
set iref_half [expr {$iref_w / 2.0}]
set iref_drop_lo [expr {$ta - 1.6}]
foreach layer {m3 m4 m5 m6} {
    rect $layer [expr {-$iref_half}] $iref_drop_lo $iref_half [lindex $iref_bar 1]
}
set iref_drop [list [vias via2 [expr {-$iref_half}] [expr {$ta + $tail_fw / 2.0 + 0.1}] $iref_half [lindex $iref_bar 1]]]
foreach type {via3 via4 via5} {
    lappend iref_drop [vias $type [expr {-$iref_half}] $iref_drop_lo $iref_half [lindex $iref_bar 1]]
}

# vtail bar under the groups' gate rows, and its line down the axis on Metal4
rect m2 [lindex $group_edges 0] [lindex $vtail_bar 0] [lindex $group_edges end] [lindex $vtail_bar 1]
stack m2 m4 -0.4 [lindex $vtail_bar 0] 0.4 [lindex $vtail_bar 1]

# collector: the tail's substrate ties under a stack from Metal1 to TopMetal1 that runs out to
# TopMetal2 straps at both sides. The vtail line passes through it on Metal4 and the iref line on
# TopMetal1, in slots on the axis
set tie_row [list [expr {$coll_top - 1.0}] $coll_top]
rect psd [expr {-$strap_out}] [lindex $tie_row 0] $strap_out [lindex $tie_row 1]
rect psc [expr {-$strap_out + 0.2}] [expr {[lindex $tie_row 0] + 0.2}] [expr {$strap_out - 0.2}] [expr {[lindex $tie_row 1] - 0.2}]
foreach layer {m1 m2 m3 m5} {
    rect $layer [expr {-$strap_out}] $coll_bot $strap_out $coll_top
}
set m4_slot 0.6
set m6_slot [expr {$iref_half + 1.64}]
set collector_cuts [dict create]
foreach sign {-1 1} {
    rect m4 [expr {$sign * $m4_slot}] $coll_bot [expr {$sign * $strap_out}] $coll_top
    rect m6 [expr {$sign * $m6_slot}] $coll_bot [expr {$sign * $strap_out}] $coll_top
    foreach type {via1 via2} {
        dict incr collector_cuts $type [vias $type [expr {$sign * 0.3}] $coll_bot [expr {$sign * $strap_out}] $coll_top]
    }
    foreach type {via3 via4} {
        dict incr collector_cuts $type [vias $type [expr {$sign * ($m4_slot + 0.05)}] $coll_bot [expr {$sign * $strap_out}] $coll_top]
    }
    dict incr collector_cuts via5 [vias via5 [expr {$sign * $m6_slot}] $coll_bot [expr {$sign * $strap_out}] $coll_top]
    rect m5 [expr {$sign * $tie_in}] $coll_top [expr {$sign * $tie_out}] 0.5
}

# landings of the straps: TopMetal1 down beside the collector, under TopVia2 arrays
set landing_bot [expr {$coll_bot - 10.0}]
foreach sign {-1 1} {
    rect m6 [expr {$sign * $strap_in}] $landing_bot [expr {$sign * $strap_out}] $coll_top
    set strap_via6 [vias via6 [expr {$sign * $strap_in}] $landing_bot [expr {$sign * $strap_out}] $coll_top]
}
# fixed capacitors, crossed over: each bottom plate runs across the axis on Metal5 to a TopMetal1
# landing under the other spine. A top plate takes TopVia2 only over its contact, as Magic keeps
# other TopMetal1 off the MIM (MIM.e); at 4.2 um that contact holds one TopVia2.
set fixed_m5 [expr {$fixed_cap + 1.2}]
set band_top [expr {$coll_bot - 2.0}]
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
set couple_m5_l [expr {$couple_cap_l + 1.2}]
set couple_top [expr {$fixed_low - 2.0}]
set couple_bottom [expr {$couple_top - $couple_m5_l}]
set couple_x [expr {$xs + $couple_m5 / 2.0}]
set couple_y [expr {($couple_top + $couple_bottom) / 2.0}]
foreach sign {-1 1} {
    set cx [expr {$sign * $couple_x}]
    place couple_cap $cx $couple_y
    set plate [expr {$couple_cap / 2.0 - 0.2}]
    set plate_l [expr {$couple_cap_l / 2.0 - 0.2}]
    set couple_via6($sign) [vias via6 [expr {$cx - $plate}] [expr {$couple_y - $plate_l}] [expr {$cx + $plate}] [expr {$couple_y + $plate_l}]]
    rect m7 [expr {$sign * $xs}] $couple_bottom [expr {$sign * ($xs + $couple_m5)}] $couple_top
}

# varactors: rf devices of two fingers in a row across the axis, neighbours sharing a side of
# their guard rings. The ring columns carry vtune on Metal3, from pads at their ends, to two bands
# across the sources and drains, so the two sides' accumulation currents meet through that grid.
# Each device's upper gate row runs out to a bus, which steps up to the coupling capacitor's
# plate; the gate ring feeds the lower row. Straps and a lower bus were left out, as they put
# about 20 fF a side more between the gates and vtune, beside the rings' own 140 fF
set var_pitch [expr {2 * $var_ring_x - $ring_w}]
set var_devices [expr {$var_nf / $var_group}]
set var_bus 1.2
set var_row [expr {$var_group * ($var_l + 0.38) / 2.0}]
set var_half [expr {$var_w / 2.0}]
set bus_rel [expr {$var_ring_y + 1.3}]
set var_y [expr {$couple_bottom - 0.8 - $var_bus - $bus_rel}]
set var_centres {}
for {set i 0} {$i < $var_devices} {incr i} { lappend var_centres [expr {($i + 0.5) * $var_pitch}] }
set var_outer [expr {[lindex $var_centres end] + $var_well_x}]
rect nwell [expr {-$var_outer}] [expr {$var_y - $var_well_y}] $var_outer [expr {$var_y + $var_well_y}]
set column_pad [list [expr {$var_ring_y - 0.23}] [expr {$var_ring_y + 0.9}]]
set column_top [lindex $column_pad 1]
set var_bands {-5 5}
set band_h 0.6
set band_via2 0
for {set k [expr {-$var_devices}]} {$k <= $var_devices} {incr k} {
    set tx [expr {$k * $var_pitch}]
    foreach vertical {-1 1} {
        set ya [expr {$var_y + $vertical * [lindex $column_pad 0]}]
        set yb [expr {$var_y + $vertical * [lindex $column_pad 1]}]
        set pad_vias [stack m1 m3 [expr {$tx - 0.5}] $ya [expr {$tx + 0.5}] $yb]
    }
    rect m3 [expr {$tx - 0.15}] [expr {$var_y - $column_top}] [expr {$tx + 0.15}] [expr {$var_y + $column_top}]
}
foreach band $var_bands {
    set yb [expr {$var_y + $band}]
    rect m3 [expr {-$var_devices * $var_pitch}] [expr {$yb - $band_h / 2.0}] [expr {$var_devices * $var_pitch}] [expr {$yb + $band_h / 2.0}]
}

set bus_lo [expr {$var_y + $bus_rel}]
set bus_hi [expr {$bus_lo + $var_bus}]
foreach sign {-1 1} {
    set inner [expr {$sign * ([lindex $var_centres 0] - $var_row)}]
    set outer [expr {$sign * ([lindex $var_centres end] + $var_row)}]
    set res_x [expr {$sign * ($var_outer + 1.6)}]
    foreach c $var_centres {
        set cx [expr {$sign * $c}]
        place varactor $cx $var_y
        rf_device rfpmos $cx $var_y
        # sources and drains to the bands
        foreach dx [list [expr {-$var_row}] 0 $var_row] {
            foreach band $var_bands {
                set yb [expr {$var_y + $band}]
                incr band_via2 [vias via2 [expr {$cx + $dx - 0.1}] [expr {$yb - $band_h / 2.0}] [expr {$cx + $dx + 0.1}] [expr {$yb + $band_h / 2.0}]]
            }
        }
        rect m2 [expr {$cx - $var_row}] [expr {$var_y + $var_half + 0.075}] [expr {$cx + $var_row}] $bus_lo
    }
    rect m2 $inner $bus_lo [expr {$res_x + $sign * 0.25}] $bus_hi
    set bus_vias($sign) [stack m2 m4 $inner $bus_lo $outer $bus_hi]
    set tab_in [expr {$sign * $xs}]
    set tab_out $outer
    rect m5 $tab_in $bus_lo $tab_out $couple_bottom
    set var_via4($sign) [vias via4 $tab_in $bus_lo $tab_out $bus_hi]
    set var_tab($sign) [list $tab_in $tab_out $bus_lo]

    # gate resistor to vdd beside the well
    set head_y [expr {($bus_lo + $bus_hi) / 2.0}]
    set ry [expr {$head_y - $var_res_l / 2.0 - 0.28}]
    place gate_res $res_x $ry
    stack m1 m2 [expr {$res_x - 0.25}] [expr {$head_y - 0.15}] [expr {$res_x + 0.25}] [expr {$head_y + 0.15}]
    set vdd_head($sign) [list $res_x [expr {$ry - $var_res_l / 2.0 - 0.28}]]
}

# bank rows: capacitor per side under its spine, switch on the axis, bent bias resistors outside.
# The switches' guard rings abut from row to row and join rails of Metal1 beside them.
set cap_m5 [expr {$bank_cap + 1.2}]
set row_pitch [expr {max($bank_cap_l + 1.8, 2 * $switch_ring_y - $ring_w)}]
set bank_top [expr {$var_y - $column_top - 1.5}]
set switch_half [expr {$switch_w / 2.0}]
set switch_pad [list [expr {-$switch_half - 0.365}] [expr {-$switch_half - 0.075}]]
foreach bit {0 1 2} { set sw_line($bit) [expr {($bit - 1) * 0.51}] }
set rows [llength $bank_order]
set row_y {}
for {set r 0} {$r < $rows} {incr r} { lappend row_y [expr {$bank_top - $switch_ring_y - 0.5 - $r * $row_pitch}] }
set bank_bottom [expr {[lindex $row_y end] - $switch_ring_y - 0.3}]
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
    rf_device rfnmos 0 $y
    # the upper contact row, unused, grows to Metal2's minimum area
    rect m2 -0.3 [expr {$y - [lindex $switch_pad 1]}] 0.3 [expr {$y - [lindex $switch_pad 0]}]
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

        # guard ring to the rail, in stubs narrow enough to keep the ring beside the gate ring a
        # plain line (M1.e)
        foreach dy {-2.0 2.0} {
            rect m1 [expr {$sign * ($switch_ring_x - 0.2)}] [expr {$y + $dy - 0.14}] [expr {$sign * 1.7}] [expr {$y + $dy + 0.14}]
        }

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
foreach sign {-1 1} {
    set xa [expr {$sign * $spine_in}]
    set xb [expr {$sign * $spine_out}]
    rect m7 $xa $bank_bottom $xb $top_edge
    set spine_via6($sign) [vias via6 $xb $coll_lo $xa $coll_hi]
}

# axis lines: vtail on Metal4 above the bank and Metal5 through it, iref on TopMetal1 down to the
# periphery; the bank's tie rails
set periphery_top [expr {$bank_bottom - 2.5}]
rect m4 -0.15 $bank_top 0.15 [lindex $vtail_bar 0]
rect m5 -0.2 $periphery_top 0.2 [expr {$bank_top + 0.6}]
set vtail_via4 [vias via4 -0.15 $bank_top 0.15 [expr {$bank_top + 0.6}]]
foreach sign {-1 1} {
    rect m1 [expr {$sign * 1.4}] $periphery_top [expr {$sign * 1.7}] $bank_top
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
place mid_cap 0 $mid_cy
set plate [expr {$mid_cap / 2.0 - 0.2}]
# the vss pin, TopMetal2 along the bottom edge under the capacitor's plate
set vss_pin_h 3.0
set bottom_edge [expr {$mid_cy - $plate - 2.0 - $vss_pin_h}]
set vss_pin_top [expr {$bottom_edge + $vss_pin_h}]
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
set vdd_riser_w 1.0
set vdd_track [track_y sd vdd]
rect m4 [expr {$port_x(vdd) - $vdd_riser_w / 2.0}] $bottom_edge [expr {$port_x(vdd) + $vdd_riser_w / 2.0}] [expr {$vdd_track + 0.2}]
set vdd_track_via3 [vias via3 [expr {$port_x(vdd) - $vdd_riser_w / 2.0}] [expr {$vdd_track - 0.125}] [expr {$port_x(vdd) + $vdd_riser_w / 2.0}] [expr {$vdd_track + 0.125}]]
reach sd vdd [expr {$port_x(vdd) - $vdd_riser_w / 2.0 + 0.15}]
reach sd vdd [expr {$port_x(vdd) + $vdd_riser_w / 2.0 - 0.15}]
# the periphery's vss, a wide riser to the vss pin
set vss_x 16.2
set vss_riser_w 1.0
set vss_track [track_y sd vss]
rect m4 [expr {$vss_x - $vss_riser_w / 2.0}] $bottom_edge [expr {$vss_x + $vss_riser_w / 2.0}] [expr {$vss_track + 0.2}]
set vss_track_via3 [vias via3 [expr {$vss_x - $vss_riser_w / 2.0}] [expr {$vss_track - 0.125}] [expr {$vss_x + $vss_riser_w / 2.0}] [expr {$vss_track + 0.125}]]
reach sd vss [expr {$vss_x - $vss_riser_w / 2.0 + 0.15}]
reach sd vss [expr {$vss_x + $vss_riser_w / 2.0 - 0.15}]
set vss_pin_cuts [stack m4 m7 [expr {$vss_x - 1.0}] $bottom_edge [expr {$vss_x + 1.0}] $vss_pin_top]
stack m1 m4 [expr {$vss_x - 0.3}] [lindex $rail 0] [expr {$vss_x + 0.3}] [lindex $rail 1]
set port_x(vtail) -2.0
rect m5 -2.3 [expr {$periphery_top - 0.6}] 0.2 $periphery_top
vias via4 -2.3 [expr {$periphery_top - 0.6}] -1.7 $periphery_top
riser $port_x(vtail) $bottom_edge $periphery_top {sd vtail}
rect m4 -2.3 [expr {$periphery_top - 0.6}] -1.7 $periphery_top

# iref from TopMetal1 down to a wide Metal4 riser beside the divider capacitor's tab
set iref_riser [list 2.0 3.6]
set iref_drop_y [list [expr {$mid_top + 1.2}] [expr {$mid_top + 5.2}]]
rect m6 [expr {-$iref_half}] [lindex $iref_drop_y 0] [lindex $iref_riser 1] [lindex $iref_drop_y 1]
set iref_low_cuts [stack m4 m6 [lindex $iref_riser 0] [lindex $iref_drop_y 0] [lindex $iref_riser 1] [lindex $iref_drop_y 1]]
set iref_riser_via3 [lindex [stack m3 m4 [lindex $iref_riser 0] $bottom_edge [lindex $iref_riser 1] [lindex $iref_drop_y 0]] 0]
rect m6 [expr {-$iref_half}] [lindex $iref_drop_y 0] $iref_half $iref_drop_lo
set port_x(iref) [expr {([lindex $iref_riser 0] + [lindex $iref_riser 1]) / 2.0}]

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
set tune_y [expr {$var_y + [lindex $var_bands 0]}]
set tune_x [expr {$var_devices * $var_pitch}]
set tune_via3 [lindex [stack m3 m4 [expr {$tune_x - 0.15}] [expr {$tune_y - 0.3}] [expr {$tune_x + 0.15}] [expr {$tune_y + 0.3}]] 0]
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

# varactor gate drop, a column a side between the gate resistor and the strap: the pmos on
# vtune under the resistor's foot, the power-down switch, then the sink. The pmos well is on
# vdd, so the gate net carries no well. The gate net reaches the resistor's head on Metal5,
# vtune comes off the upper band, vtail off the axis line on Metal4 under the varactor row,
# sleep down a Metal5 line to its track, and the sink's source goes up to the strap.
set drop_x 24.0
set drop_strip_p [expr {$drop_pl / 2.0 + 0.19}]
set drop_strip_n [expr {$drop_nl / 2.0 + 0.19}]
set foot_y [expr {$head_y - $var_res_l - 0.56}]
set upper_band [expr {$var_y + [lindex $var_bands 1]}]
set drop_pad [expr {$drop_pw / 2.0 + 0.22}]
set drop_gate_y [expr {min($upper_band - $drop_pad, $foot_y - $drop_pad - 0.98)}]
set drop_switch_y [expr {$drop_gate_y - $drop_pw - 1.0}]
set drop_vtail_y [expr {$bank_top + 1.03}]
set drop_sink_y [expr {$drop_vtail_y + $drop_nw / 2.0 + 0.22}]
set drop_sleep_x [expr {$drop_x + 1.2}]
set drop_strap_x [list 27.3 29.3]
foreach sign {-1 1} {
    set x0 [expr {$sign * $drop_x}]
    set inner [expr {$x0 - $sign * $drop_strip_p}]
    set outer [expr {$x0 + $sign * $drop_strip_p}]
    set sink_in [expr {$x0 - $sign * $drop_strip_n}]
    set sink_out [expr {$x0 + $sign * $drop_strip_n}]
    set res_x [expr {$sign * ($var_outer + 1.6)}]
    place drop_gate $x0 $drop_gate_y
    place drop_switch $x0 $drop_switch_y
    place drop_sink $x0 $drop_sink_y

    # well on vdd, tied under the foot's Metal4
    rect nwell [expr {$x0 - 1.1}] [expr {$drop_switch_y - $drop_pw / 2.0 - 0.6}] [expr {$x0 + 1.1}] [expr {$foot_y + 0.45}]
    rect nsd [expr {$x0 - 0.6}] [expr {$foot_y - 0.15}] [expr {$x0 + 0.6}] [expr {$foot_y + 0.15}]
    rect nsc [expr {$x0 - 0.5}] [expr {$foot_y - 0.08}] [expr {$x0 + 0.5}] [expr {$foot_y + 0.08}]
    stack m1 m4 [expr {$x0 - 0.5}] [expr {$foot_y - 0.15}] [expr {$x0 + 0.5}] [expr {$foot_y + 0.15}]

    # gate net from the pmos source up to the resistor's head
    set drop_source_cuts [stack m2 m5 [expr {$inner - 0.1}] [expr {$drop_gate_y - 0.4}] [expr {$inner + 0.1}] [expr {$drop_gate_y + 0.4}]]
    rect m5 [expr {$inner - 0.2}] [expr {$drop_gate_y - 0.4}] [expr {$inner + 0.2}] [expr {$head_y + 0.2}]
    rect m5 $inner [expr {$head_y - 0.2}] $res_x [expr {$head_y + 0.2}]
    set drop_head_cuts [stack m2 m5 [expr {$res_x - 0.25}] [expr {$head_y - 0.15}] [expr {$res_x + 0.25}] [expr {$head_y + 0.15}]]

    # pmos gate on the upper vtune band
    set pad_y [expr {$drop_gate_y + $drop_pad}]
    set turn [expr {$x0 - $sign * 1.3}]
    rect m2 [expr {$x0 - 0.15}] [expr {$pad_y - 0.1}] [expr {$x0 + 0.15}] [expr {$pad_y + 0.45}]
    rect m1 $turn [expr {$pad_y - 0.08}] $x0 [expr {$pad_y + 0.12}]
    stack m1 m3 [expr {$turn - 0.3}] [expr {$pad_y - 0.15}] [expr {$turn + 0.3}] [expr {$pad_y + 0.15}]
    rect m3 [expr {$sign * $tune_x}] [expr {$upper_band - 0.3}] [expr {$turn + $sign * 0.15}] [expr {$upper_band + 0.3}]
    rect m3 [expr {$turn - 0.15}] [expr {min($pad_y, $upper_band) - 0.15}] [expr {$turn + 0.15}] [expr {max($pad_y, $upper_band) + 0.15}]

    # pmos drain to the switch's source
    rect m2 [expr {$outer - 0.1}] [expr {$drop_switch_y + $drop_pw / 2.0 - 0.3}] [expr {$outer + 0.1}] [expr {$drop_gate_y - $drop_pw / 2.0 + 0.3}]

    # switch drain down to the sink's drain on Metal3
    set jog [expr {$drop_sink_y + $drop_nw / 2.0 - 0.25}]
    set drop_switch_via2 [vias via2 [expr {$inner - 0.1}] [expr {$drop_switch_y - $drop_pw / 2.0 + 0.2}] [expr {$inner + 0.1}] [expr {$drop_switch_y - $drop_pw / 2.0 + 0.7}]]
    rect m3 [expr {$inner - 0.1}] [expr {$jog - 0.1}] [expr {$inner + 0.1}] [expr {$drop_switch_y - $drop_pw / 2.0 + 0.7}]
    rect m3 [expr {min($inner, $sink_in) - 0.1}] [expr {$jog - 0.1}] [expr {max($inner, $sink_in) + 0.1}] [expr {$jog + 0.2}]
    rect m3 [expr {$sink_in - 0.1}] [expr {$jog - 0.4}] [expr {$sink_in + 0.1}] [expr {$jog + 0.2}]
    set drop_sink_via2 [vias via2 [expr {$sink_in - 0.1}] [expr {$jog - 0.4}] [expr {$sink_in + 0.1}] [expr {$jog + 0.1}]]

    # switch gate out past the well and down to the sleep track
    set sleep_pad [expr {$drop_switch_y - $drop_pad}]
    set xs_sleep [expr {$sign * $drop_sleep_x}]
    rect m2 [expr {$x0 - 0.15}] [expr {$sleep_pad - 0.45}] [expr {$x0 + 0.15}] [expr {$sleep_pad + 0.1}]
    rect m1 $x0 [expr {$sleep_pad - 0.12}] $xs_sleep [expr {$sleep_pad + 0.08}]
    stack m1 m5 [expr {$xs_sleep - 0.2}] [expr {$sleep_pad - 0.2}] [expr {$xs_sleep + 0.2}] [expr {$sleep_pad + 0.2}]
    set sleep_track [track_y gp sleep]
    rect m5 [expr {$xs_sleep - 0.2}] [expr {$sleep_track - 0.2}] [expr {$xs_sleep + 0.2}] [expr {$sleep_pad + 0.2}]
    stack m3 m5 [expr {$xs_sleep - 0.2}] [expr {$sleep_track - 0.2}] [expr {$xs_sleep + 0.2}] [expr {$sleep_track + 0.2}]
    reach gp sleep $xs_sleep

    # sink gate on vtail, source and a substrate tie up to the strap
    stack m2 m4 [expr {$x0 - 0.3}] [expr {$drop_vtail_y - 0.15}] [expr {$x0 + 0.3}] [expr {$drop_vtail_y + 0.15}]
    set tie [expr {$x0 + $sign * 1.85}]
    set tie_h [expr {$drop_nw / 2.0 - 0.5}]
    rect psd [expr {$tie - 0.15}] [expr {$drop_sink_y - $tie_h}] [expr {$tie + 0.15}] [expr {$drop_sink_y + $tie_h}]
    rect psc [expr {$tie - 0.08}] [expr {$drop_sink_y - $tie_h + 0.1}] [expr {$tie + 0.08}] [expr {$drop_sink_y + $tie_h - 0.1}]
    rect m1 [expr {$tie - 0.15}] [expr {$drop_sink_y - $tie_h + 0.05}] [expr {$tie + 0.15}] [expr {$drop_sink_y + $tie_h - 0.05}]
    rect m1 [expr {min($sink_out, $tie) - 0.1}] [expr {$drop_sink_y - 0.3}] [expr {max($sink_out, $tie) + 0.1}] [expr {$drop_sink_y + 0.3}]
    lassign $drop_strap_x near far
    rect m2 $sink_out [expr {$drop_sink_y - 0.3}] [expr {$sign * $near}] [expr {$drop_sink_y + 0.3}]
    set drop_strap_cuts [stack m2 m7 [expr {$sign * $near}] [expr {$drop_sink_y - 1.0}] [expr {$sign * $far}] [expr {$drop_sink_y + 1.0}]]
}
rect m4 [expr {-$drop_x - 0.3}] [expr {$drop_vtail_y - 0.15}] [expr {$drop_x + 0.3}] [expr {$drop_vtail_y + 0.15}]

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
foreach name {vtail sleep vtune code0 code1 code2 vdd} {
    port_label $name m4 [expr {$port_x($name) - 0.15}] $bottom_edge [expr {$port_x($name) + 0.15}] [expr {$bottom_edge + 1.0}]
}
port_label iref m4 [lindex $iref_riser 0] $bottom_edge [lindex $iref_riser 1] [expr {$bottom_edge + 1.0}]
port_label vss m7 [expr {-$strap_out}] $bottom_edge $strap_out $vss_pin_top

# straps from the collector's landings down to the vss pin
foreach sign {-1 1} {
    rect m7 [expr {$sign * $strap_in}] $vss_pin_top [expr {$sign * $strap_out}] $coll_top
}

# wire resistance of the tank paths, from the drawn widths, lengths and via counts

set strip_via1 [expr {int((2 * $strip_top - 0.1 + 0.22) / 0.41)}]
set coll_y [expr {($coll_lo + $coll_hi) / 2.0}]
set along [expr {2.0 * $strip_top / 3.0}]
foreach sign {-1 1} side {A B} drain {dp dn} gate {gp gn} varactor {vgp vgn} {
    set cx [expr {$sign * $spine_x}]
    set n [llength $drain_x($side)]
    lassign $drain_vias n2 n3 n4

    # pair: spine, TopVia2 and TopVia1 down to the collector, down each drain's Metal5 step, and
    # along the strips, whose current comes in evenly over their length
    segment ${drain}_pair [list m7 [expr {$top_edge - $coll_y}] $spine_w]
    segment ${drain}_pair [list via6 $spine_via6($sign)]
    segment ${drain}_pair [list via5 $collector_via5($sign)]
    segment ${drain}_pair [list m5 [expr {$coll_lo - $strip_top + $step_h / 2.0}] $step_w $n]
    segment ${drain}_pair [list via4 [expr {$n * $n4}]]
    segment ${drain}_pair [list m4 $along 0.2 $n] [list m3 $along 0.2 $n] [list m2 $along 0.2 $n] [list m1 $along 0.26 $n]
    foreach type {via3 via2 via1} count [list $n3 $n2 $strip_via1] {
        segment ${drain}_pair [list $type [expr {$n * $count}]]
    }

    # gate: exit down to the upper row's stack, or on to the lower row's, each out along its row to
    # the ring, and the rows' Via1
    set ring_edge [expr {$spine_x + $ring_x + 0.3}]
    set gates {}
    for {set f 0} {$f < $pair_nf} {incr f} { lappend gates [expr {$spine_x + ($f - ($pair_nf - 1) / 2.0) * $pair_pitch}] }
    set row {}
    foreach type {via6 via5 via4 via3 via2} index {4 3 2 1 0} { lappend row [list $type [lindex $gate_stack($sign,1) $index]] }
    lappend row [list m2 [expr {$exit_x - $ring_edge}] $exit_h] [list m3 [expr {$exit_x - $ring_edge}] $exit_h]
    lappend row [list m2 [tap_length $ring_edge $gates] [expr {$gate_hi - $gate_lo}]] [list via1 $row_via1]
    segment ${gate}_gate [list m7 [expr {$top_edge - $gate_lo - $exit_h / 2.0}] $exit_w]
    segment ${gate}_gate [list chain {*}$row] [list chain [list m7 [expr {2 * $gate_lo + $exit_h}] $exit_w] {*}$row]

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
    segment ${drain}_coupling [list m7 [expr {$couple_m5_l / 2.0}] $couple_m5]
    segment ${drain}_coupling [list via6 $couple_via6($sign)]

    # varactor: bottom plate down the tab to the bus, along it, into each device's upper contact
    # row; then through the ring columns, fed at both ends, and across the vtune grid to the axis
    lassign $var_tab($sign) tab_in tab_out bus_lo
    set tab_w [expr {abs($tab_out - $tab_in)}]
    lassign $bus_vias($sign) n2 n3
    set reach [expr {$bus_lo - $var_y - $var_half - 0.365}]
    segment ${varactor}_varactor [list m5 [expr {$couple_bottom - $bus_lo + $couple_m5_l / 2.0}] $tab_w]
    segment ${varactor}_varactor [list via4 $var_via4($sign)]
    set on_bus [tap_length [expr {($xs + abs($tab_out)) / 2.0}] $var_centres]
    segment ${varactor}_varactor [list m4 $on_bus $var_bus] [list m3 $on_bus $var_bus] [list m2 $on_bus $var_bus]
    segment ${varactor}_varactor [list via3 $n3]
    segment ${varactor}_varactor [list via2 $n2]
    segment ${varactor}_varactor [list m2 $reach [expr {2 * $var_row}] $var_devices]
    segment ${varactor}_varactor [list via1 [expr {$var_devices * $var_row_via1}]]
    segment ${varactor}_varactor [list m1 [expr {$var_w / 12.0}] 0.16 [expr {$var_devices + 1}]]
    segment ${varactor}_varactor [list via1 [expr {2 * ($var_devices + 1) * [lindex $pad_vias 0]}]]
    segment ${varactor}_varactor [list via2 [expr {2 * ($var_devices + 1) * [lindex $pad_vias 1]}]]
    segment ${varactor}_varactor [list m3 [tap_length 0 $var_centres] $band_h [llength $var_bands]]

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
proc cmim {width {length {}}} {
    global cmim_area cmim_edge
    if {$length eq {}} { set length $width }
    expr {$cmim_area * $width * $length + 2 * $cmim_edge * ($width + $length)}
}
# bank: seven units on, one capacitor each; varactor branch about 0.35 pF; a fixed capacitor
# counts twice per side, as it spans the two drains; pair drains about 70 fF, the kit model's
# 47 fF for four 18u fingers at the bias point with the gate-drain part doubled by the gate's
# opposite swing
set share(bank) [expr {7 * [cmim $bank_cap $bank_cap_l]}]
set share(varactor) 350.0
set share(fixed) [expr {2 * [cmim $fixed_cap]}]
set share(pair) 70.0
set total [expr {$share(bank) + $share(varactor) + 2 * $share(fixed) + $share(pair)}]
foreach branch [array names share] { set weight($branch) [expr {pow($share($branch) / $total, 2)}] }
foreach drain {dp dn} varactor {vgp vgn} other {dn dp} {
    # weights 0.27 bank, 0.10 varactor, 0.002 for each fixed capacitor, 0.004 pair;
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

# spine inductance of each drain port: the branches leave the spine at their taps with the same
# shares of the port's current, and the other spine carries the mirror current
foreach sign {-1 1} drain {dp dn} {
    set taps [list [list [expr {$top_edge - $coll_y}] [expr {$share(pair) / $total}]]]
    foreach band $bands {
        lappend taps [list [expr {$top_edge - ([lindex $band 0] + [lindex $band 1]) / 2.0}] [expr {$share(fixed) / $total}]]
    }
    lappend taps [list [expr {$top_edge - $couple_y}] [expr {$share(varactor) / $total}]]
    foreach y $row_y {
        lappend taps [list [expr {$top_edge - $y}] [expr {$share(bank) / $rows / $total}]]
    }
    puts "wire_${drain}: spine [format %.2f $spine_w] um wide, [format %.1f [expr {$top_edge - [lindex $row_y end]}]] um to the last row, pitch [format %.2f [expr {2 * $spine_x}]] um"
    puts "wire_${drain}_nh = [format %.4f [spine_nh $taps $spine_w $spine_thickness [expr {2 * $spine_x}]]]"
}

# dc paths at ff currents, from each device's ties or strips to its pin

# tail's return: across the collector to both straps, TopVia2 onto them and down to the vss pin
set half_taps {}
foreach sx [concat $tail_sources $input_sources] { if {$sx > 0} { lappend half_taps $sx } }
set across [tap_length $strap_in $half_taps]
set return_ma [expr {$tail_ma + $input_ma}]
dc_segment tail_return $return_ma [list m1 $across 4.0 2] [list m2 $across 4.0 2] [list m3 $across 4.0 2] \
    [list m4 $across 4.0 2] [list m5 $across 4.0 2] [list m6 [tap_length $strap_in [lmap v $half_taps {expr {max($v, $m6_slot)}}]] 4.0 2]
foreach type {via3 via4 via5} {
    dc_segment tail_return $return_ma [list $type [dict get $collector_cuts $type]]
}
dc_segment tail_return $return_ma [list via6 [expr {2 * $strap_via6}]]
dc_segment tail_return $return_ma [list m7 [expr {$coll_top - $vss_pin_top}] $strap_w 2]

# the pair's tail path: a side's sources carry the whole tail, half of it in the middle one, down
# its lead, along the tail bar and up the tail's drains
set tail_along [expr {2.0 * $tail_strip_top / 3.0}]
set half_ma [expr {$tail_ma / 2.0}]
lassign $source_vias(middle) s2 s3
dc_segment tail $half_ma [list m1 $along 0.26] [list m2 $along 0.2] [list m3 $along 0.2] [list m4 $along 0.2]
dc_segment tail $half_ma [list via1 $strip_via1]
dc_segment tail $half_ma [list via2 $s2]
dc_segment tail $half_ma [list via3 $s3]
set lead [expr {$lead_top - [lindex $tail_bar 1]}]
dc_segment tail $half_ma [list m3 $lead $lead_w] [list m4 $lead $lead_w]
set on_bar [tap_length $spine_x $tail_drains]
dc_segment tail $tail_ma [list m3 $on_bar 2.0] [list m4 $on_bar 2.0]
dc_segment tail $tail_ma [list via3 $tail_bar_via3]
set up [expr {[lindex $tail_bar 0] - $ta - $tail_strip_top}]
set drains [llength $tail_drains]
dc_segment tail $tail_ma [list m3 $up 0.2 $drains] [list m4 $up 0.2 $drains]
dc_segment tail $tail_ma [list m1 $tail_along 0.3 $drains] [list m2 $tail_along 0.2 $drains] \
    [list m3 $tail_along 0.2 $drains] [list m4 $tail_along 0.2 $drains]
dc_segment tail $tail_ma [list via3 [expr {$drains * $tail_drain_via3}]]
dc_segment tail $tail_ma [list via2 [expr {$drains * $tail_drain_via2}]]
# an outer source of the pair: a quarter of the tail along Metal1 and Metal2 to its stacked end
lassign $source_vias(outer) s2 s3
set quarter_ma [expr {$tail_ma / 4.0}]
set upper [expr {2.0 * $strip_top - $source_h}]
dc_segment tail_outer $quarter_ma [list m1 [expr {$upper / 3.0}] 0.26] [list m2 [expr {$upper / 3.0}] 0.2]
dc_segment tail_outer $quarter_ma [list via2 $s2]
dc_segment tail_outer $quarter_ma [list m3 [expr {$source_h / 2.0}] 0.2] [list m4 [expr {$source_h / 2.0}] 0.2]

# the tail's sources, down to the collector: the middle source of a group carries two fingers
set sources [llength $tail_sources]
set down [expr {$ta - $tail_strip_top - $coll_top}]
dc_segment tail_sources $tail_ma -peak 1.5 [list m1 $tail_along 0.3 $sources] [list m2 $tail_along 0.2 $sources] \
    [list m3 $tail_along 0.2 $sources]
dc_segment tail_sources $tail_ma -peak 1.5 [list via2 [expr {$sources * $tail_source_via2}]]
dc_segment tail_sources $tail_ma -peak 1.5 [list m3 $down 0.2 $sources]

# drains: the whole tail through one side, from the pin down the spine to the strips
foreach sign {-1 1} side {A B} drain {dp dn} {
    set n [llength $drain_x($side)]
    lassign $drain_vias n2 n3 n4
    dc_segment $drain $tail_ma [list m7 [expr {$top_edge - $coll_y}] $spine_w]
    dc_segment $drain $tail_ma [list via6 $spine_via6($sign)]
    dc_segment $drain $tail_ma [list via5 $collector_via5($sign)]
    dc_segment $drain $tail_ma [list m5 [expr {$coll_lo - $strip_top + $step_h / 2.0}] $step_w $n]
    dc_segment $drain $tail_ma [list via4 [expr {$n * $n4}]]
    dc_segment $drain $tail_ma [list m4 $along 0.2 $n] [list m3 $along 0.2 $n] [list m2 $along 0.2 $n] [list m1 $along 0.26 $n]
    foreach type {via3 via2 via1} count [list $n3 $n2 $strip_via1] {
        dc_segment $drain $tail_ma [list $type [expr {$n * $count}]]
    }
}

# iref: the input fingers' current from the pin, up the riser, along TopMetal1 and the iref bar
set drops [llength $input_drains]
set riser_w [expr {[lindex $iref_riser 1] - [lindex $iref_riser 0]}]
dc_segment iref $input_ma [list m3 [expr {[lindex $iref_drop_y 0] - $bottom_edge}] $riser_w] \
    [list m4 [expr {[lindex $iref_drop_y 0] - $bottom_edge}] $riser_w]
foreach type {via4 via5} count $iref_low_cuts { dc_segment iref $input_ma [list $type $count] }
dc_segment iref $input_ma [list m6 [expr {$iref_drop_lo - [lindex $iref_drop_y 0]}] $iref_w]
foreach type {via2 via3 via4 via5} count $iref_drop { dc_segment iref $input_ma [list $type $count] }
dc_segment iref $input_ma [list m2 [tap_length 0 $input_drains] [expr {[lindex $iref_bar 1] - [lindex $iref_bar 0]}]]
dc_segment iref $input_ma [list m2 [expr {[lindex $iref_bar 0] - $ta - $tail_via}] 0.2 $drops]

# vtail carries no dc while running; its line is reported for the record
dc_segment vtail 0.0 [list m4 [expr {$periphery_top - $bottom_edge}] 0.3]
dc_segment vtail 0.0 [list via4 $vtail_via4]
dc_segment vtail 0.0 [list m5 [expr {$bank_top - $periphery_top}] 0.4]
dc_segment vtail 0.0 [list m4 [expr {[lindex $vtail_bar 0] - $bank_top}] 0.3]
dc_segment vtail 0.0 [list m2 [tap_length 0 [lmap {a b} $group_edges {expr {($a + $b) / 2.0}}]] [expr {[lindex $vtail_bar 1] - [lindex $vtail_bar 0]}]]

# the periphery's supplies: the divider's current through the risers and one track each
lassign $vss_pin_cuts n4 n5 n6
dc_segment vss $periphery_ma [list m4 [expr {$vss_track - $vss_pin_top}] $vss_riser_w]
foreach type {via4 via5 via6} count [list $n4 $n5 $n6] { dc_segment vss $periphery_ma [list $type $count] }
dc_segment vss $periphery_ma [list via3 $vss_track_via3]
dc_segment vss $periphery_ma [list m3 [expr {abs($vss_x - $xd)}] 0.25]
dc_segment vss $periphery_ma [list via2 1]
dc_segment vdd $periphery_ma [list m4 [expr {$vdd_track - $bottom_edge}] $vdd_riser_w]
dc_segment vdd $periphery_ma [list via3 $vdd_track_via3]
dc_segment vdd $periphery_ma [list m3 [expr {abs($port_x(vdd) - $row_hi(0))}] 0.25]
dc_segment vdd $periphery_ma [list via2 1]

# a varactor gate's drop at vtune 0: head, Metal5 line, the two pmos, the Metal3 jog, the sink's
# source and the stack onto the strap
set res_x [expr {$var_outer + 1.6}]
set inner [expr {$drop_x - $drop_strip_p}]
set sink_in [expr {$drop_x - $drop_strip_n}]
set sink_out [expr {$drop_x + $drop_strip_n}]
foreach type {via2 via3 via4} count $drop_head_cuts { dc_segment varactor_drop $drop_ma [list $type $count] }
dc_segment varactor_drop $drop_ma [list m5 [expr {$inner - $res_x}] 0.4]
dc_segment varactor_drop $drop_ma [list m5 [expr {$head_y - $drop_gate_y}] 0.4]
foreach type {via2 via3 via4} count $drop_source_cuts { dc_segment varactor_drop $drop_ma [list $type $count] }
dc_segment varactor_drop $drop_ma [list m2 [expr {$drop_gate_y - $drop_switch_y - $drop_pw + 0.6}] 0.2]
dc_segment varactor_drop $drop_ma [list via2 $drop_switch_via2]
dc_segment varactor_drop $drop_ma [list m3 [expr {$drop_switch_y - $drop_pw / 2.0 + 0.7 - $drop_sink_y - $drop_nw / 2.0 + 0.25}] 0.2]
dc_segment varactor_drop $drop_ma [list m3 [expr {$inner - $sink_in}] 0.3]
dc_segment varactor_drop $drop_ma [list via2 $drop_sink_via2]
dc_segment varactor_drop $drop_ma [list m2 [expr {[lindex $drop_strap_x 0] - $sink_out}] 0.6]
foreach type {via2 via3 via4 via5 via6} count $drop_strap_cuts { dc_segment varactor_drop $drop_ma [list $type $count] }
dc_report

# rf devices for the kit's lvs deck, which reads a device as rf only inside a tie ring that
# carries its text; layout/rfmark.py puts the texts into the GDS
set channel [open [file join $out core_rf.txt] w]
foreach device $rf_devices { puts $channel [join $device " "] }
close $channel
puts "rf devices: [llength $rf_devices]"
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
