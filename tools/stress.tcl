set here [file dirname [file normalize [info script]]]
source [file join $here rawfile.tcl]
source [file join $here options.tcl]

namespace eval stress {
    variable root [file dirname $::here]
    variable pairs {gs {g s} gd {g d} gb {g b} ds {d s} db {d b} sb {s b}}
    variable types {sg13_lv_nmos sg13g2_lv_nmos_psp sg13_lv_pmos sg13g2_lv_pmos_psp}
    variable summary_pairs {gs gd gb ds db}
    variable conditions {vdd en code0 code1 code2 vtune}
    variable group_order {pair tail {bank switches} varactors followers sinks drivers reference mirror}
}

proc stress::options {arguments} {
    variable root
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : {}}]
    set kit {}
    if {[info exists ::env(PDK_ROOT)]} {
        set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moslv_parm.lib]
    }
    set options [dict create \
        -raw [expr {$folder eq {} ? {} : [file join $folder stress.raw]}] \
        -table [expr {$folder eq {} ? {} : [file join $folder stress.md]}] \
        -cells [expr {$folder ne {} && [file isfile [file join $folder cells.spice]] ?
            [file join $folder cells.spice] : {}}] \
        -groups [expr {$folder eq {} ? {} : [file join $folder stress_groups.csv]}] \
        -deck [file join $root tb stress.sp] -blocks {} \
        -netlists [lsort [glob -nocomplain -directory [file join $root spice] *.sp]] \
        -kit $kit -corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : {}}] \
        -enable en -edge {} -wakeup 40e-9 -steady 20e-9 -rule 1.5 -top 15]
    set options [parse_options $options $arguments]
    foreach key {-wakeup -steady -rule} {
        if {![string is double -strict [dict get $options $key]]} {
            error "$key needs a number"
        }
    }
    if {![string is integer -strict [dict get $options -top]]} {
        error "-top needs a count of devices"
    }
    return $options
}

# spice cards, lower case, continuations joined, comments and control blocks dropped
proc stress::cards {path {title 0}} {
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    if {$title} {
        set lines [lrange $lines 1 end]
    }
    set cards {}
    set control 0
    foreach line $lines {
        set line [string tolower [string trim $line]]
        if {$line eq {} || [string index $line 0] eq "*"} continue
        if {[string match .control* $line]} {
            set control 1
        } elseif {[string match .endc* $line]} {
            set control 0
        } elseif {!$control} {
            if {[string index $line 0] eq "+" && [llength $cards]} {
                lset cards end "[lindex $cards end] [string range $line 1 end]"
            } else {
                lappend cards $line
            }
        }
    }
    return $cards
}

# an instance card as name, nets, model and parameters
proc stress::instance {card} {
    set words {}
    set parameters [dict create]
    foreach word [split [regsub -all {\s+} [regsub -all {\s*=\s*} $card =] " "]] {
        if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
            dict set parameters $key $value
        } elseif {$word ne "params:"} {
            lappend words $word
        }
    }
    return [list [lindex $words 0] [lrange $words 1 end-1] [lindex $words end] $parameters]
}

# subcircuits as name -> {ports instances}, and the cards outside any
proc stress::netlist {paths {title 0}} {
    set cells [dict create]
    set outside {}
    foreach path $paths {
        set inside {}
        foreach card [stress::cards $path $title] {
            set words [split [regsub -all {\s+} $card " "]]
            switch -glob -- [lindex $words 0] {
                .subckt {
                    set inside [lindex $words 1]
                    set ports [lsearch -all -inline -not -regexp [lrange $words 2 end] {=|^params:$}]
                    dict set cells $inside [dict create ports $ports instances {}]
                }
                .ends {
                    set inside {}
                }
                x* {
                    if {$inside eq {}} {
                        lappend outside [stress::instance $card]
                    } else {
                        dict with cells $inside {
                            lappend instances [stress::instance $card]
                        }
                    }
                }
            }
        }
    }
    return [list $cells $outside]
}

# every MOS device under the bench's instances, with its terminals as node names
proc stress::devices {cells instances prefix {block top} {map {}}} {
    variable types
    set devices {}
    foreach instance $instances {
        lassign $instance name nets model parameters
        set path [join [concat $prefix [list $name]] .]
        set global {}
        foreach net $nets {
            if {$net in {0 gnd}} {
                lappend global 0
            } elseif {[dict exists $map $net]} {
                lappend global [dict get $map $net]
            } else {
                lappend global [join [concat $prefix [list $net]] .]
            }
        }
        if {[dict exists $types $model]} {
            if {[llength $global] != 4} {
                error "$path: a $model needs four terminals, has [llength $global]"
            }
            set size [dict merge {w ? l ? ng 1} $parameters]
            lappend devices [dict create block $block device $name path $path type $model \
                w [dict get $size w] l [dict get $size l] ng [dict get $size ng] nets [dict create {*}[join [lmap terminal {d g s b} net $global {list $terminal $net}]]]]
        } elseif {[dict exists $cells $model]} {
            set ports [dict get $cells $model ports]
            if {[llength $ports] != [llength $global]} {
                error "$path: $model has [llength $ports] ports, the instance gives [llength $global] nets"
            }
            set inner [dict create]
            foreach port $ports net $global {
                dict set inner $port $net
            }
            lappend devices {*}[stress::devices $cells [dict get $cells $model instances] $path $model $inner]
        }
    }
    return $devices
}

# devices under a deck's instances. a later netlist replaces an earlier one's
# cells, so the run's own netlist (an extracted block) takes the place of the schematic
proc stress::load {deck netlists {blocks {}}} {
    foreach path $netlists {
        if {![file isfile $path]} {
            error "$path: no such netlist"
        }
    }
    lassign [stress::netlist $netlists] cells
    lassign [stress::netlist [list $deck] 1] own bench
    set devices [stress::devices [dict merge $cells $own] $bench {}]
    if {[llength $blocks]} {
        set devices [lmap device $devices {
            if {[dict get $device block] ni $blocks} continue
            set device
        }]
    }
    if {![llength $devices]} {
        error "$deck: no MOS device under its instances[expr {[llength $blocks] ? " in $blocks" : {}}]"
    }
    return $devices
}

# the datasheet's device groups, by block and gate net, so that an extracted
# block's renumbered devices fall in the same groups as the schematic's. the
# tail group takes the mirror's input fingers (gate iref) once they are drawn
# in the core
proc stress::group {device} {
    set gate [lindex [split [dict get $device nets g] .] end]
    switch -- [dict get $device block] {
        core {
            switch -- $gate {
                gp - gn {return pair}
                vtail - iref {return tail}
                sw0 - sw1 - sw2 {return "bank switches"}
                vgp - vgn {return varactors}
                default {return drivers}
            }
        }
        buffer {
            return [expr {$gate eq "vbuf" ? "sinks" : "followers"}]
        }
        bias_ref {
            return reference
        }
        bias_mirror {
            return mirror
        }
        default {
            return [dict get $device block]
        }
    }
}

# *_MAX values of each model card and the drain-source rating in the comment above it
proc stress::kit_limits {path} {
    variable types
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set models [dict create]
    set rated {}
    set model {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\*\s*maximum drain-source voltage:\s*(\S+)} $line -> value]} {
            set rated $value
        } elseif {[regexp -nocase {^\.model\s+(\S+)} $line -> name]} {
            set model [string tolower $name]
            dict set models $model rated $rated
            dict set models $model limits [dict create]
        }
        foreach {-> name value} [regexp -all -inline -nocase {\m(v[gdsb]{2})_max\s*=\s*([-+0-9.e]+)} $line] {
            if {$model eq {}} {
                error "$path: [string toupper $name]_MAX outside a model card"
            }
            dict set models $model limits [string range [string tolower $name] 1 end] $value
        }
    }

    set limits [dict create]
    dict for {type stem} $types {
        set cards [lsearch -all -inline [dict keys $models] ${stem}*]
        if {![llength $cards]} {
            error "$path: no model card $stem for $type"
        }
        set first [dict get $models [lindex $cards 0]]
        foreach card $cards {
            set entry [dict get $models $card]
            foreach pair {gs gd gb ds db sb} {
                if {![dict exists $entry limits $pair]} {
                    error "$path: $card gives no V[string toupper $pair]_MAX"
                }
                if {[dict get $entry limits $pair] != [dict get $first limits $pair]} {
                    error "$path: $card and [lindex $cards 0] give different V[string toupper $pair]_MAX"
                }
            }
        }
        dict set limits $type [dict create limits [dict get $first limits] rated [dict get $first rated] cards $cards]
    }
    return $limits
}

proc stress::check_nodes {raw devices} {
    set names [dict get $raw names]
    set missing {}
    foreach device $devices {
        dict for {terminal net} [dict get $device nets] {
            if {$net ne "0" && "v($net)" ni $names} {
                lappend missing "[dict get $device path] $terminal v($net)"
            }
        }
    }
    if {[llength $missing]} {
        set shown [lrange $missing 0 9]
        if {[llength $missing] > 10} {
            lappend shown "and [expr {[llength $missing] - 10}] more"
        }
        error "[dict get $raw path]: [llength $missing] device terminals have no node in the raw file: [join $shown {; }]"
    }
}

# first crossing of half the enable's final level
proc stress::edge {time enable} {
    set half [expr {[lindex $enable end] / 2.0}]
    if {$half <= 0} {
        error "enable never rises"
    }
    foreach moment $time level $enable {
        if {$level > $half} {
            return $moment
        }
    }
    error "enable never crosses [format %.3g $half] V"
}

proc stress::span {time start stop} {
    set first -1
    set last -1
    set index 0
    foreach moment $time {
        if {$moment >= $start && $first < 0} {
            set first $index
        }
        if {$moment <= $stop} {
            set last $index
        }
        incr index
    }
    if {$first < 0 || $last < $first} {
        error "no samples between $start s and $stop s"
    }
    return [list $first $last]
}

proc stress::mean {time values span} {
    lassign $span first last
    if {$last == $first} {
        return [lindex $values $first]
    }
    set area 0.0
    for {set index $first} {$index < $last} {incr index} {
        set next [expr {$index + 1}]
        set area [expr {$area + ([lindex $time $next] - [lindex $time $index]) *
            ([lindex $values $next] + [lindex $values $index]) / 2.0}]
    }
    return [expr {$area / ([lindex $time $last] - [lindex $time $first])}]
}

proc stress::largest {first second} {
    set largest 0.0
    foreach a $first b $second {
        set value [expr {abs($a - $b)}]
        if {$value > $largest} {
            set largest $value
        }
    }
    return $largest
}

# peak of every terminal pair of every device in one window, as path -> pair -> volts
proc stress::peaks {raw devices span} {
    variable pairs
    lassign $span first last
    set columns [dict create 0 [lrepeat [expr {$last - $first + 1}] 0.0]]
    set cache [dict create]
    set peaks [dict create]
    foreach device $devices {
        set nets [dict get $device nets]
        foreach {pair terminals} $pairs {
            set ends [lsort [lmap terminal $terminals {dict get $nets $terminal}]]
            if {![dict exists $cache $ends]} {
                foreach net $ends {
                    if {![dict exists $columns $net]} {
                        dict set columns $net [lrange [rawfile::real $raw v($net)] $first $last]
                    }
                }
                lassign $ends one other
                dict set cache $ends [expr {$one eq $other ? 0.0 :
                    [stress::largest [dict get $columns $one] [dict get $columns $other]]}]
            }
            dict set peaks [dict get $device path] $pair [dict get $cache $ends]
        }
    }
    return $peaks
}

# largest of some terminal pairs over every device of a peaks dict, as volts,
# device path and pair
proc stress::worst {peaks pairs} {
    if {![llength $pairs]} {
        error "no terminal pairs to judge"
    }
    set worst {}
    dict for {path device} $peaks {
        foreach pair $pairs {
            if {![dict exists $device $pair]} {
                error "$path has no $pair peak"
            }
            set value [dict get $device $pair]
            if {![string is double -strict $value]} {
                error "$path: $pair peak \"$value\" is not a number"
            }
            if {$worst eq {} || $value > [lindex $worst 0]} {
                set worst [list $value $path $pair]
            }
        }
    }
    if {$worst eq {}} {
        error "no device to judge"
    }
    return $worst
}

# worst pair, and each limit exceeded as a label and its excess
proc stress::judge {device peaks limits rule} {
    set worst {}
    set over_rule {}
    set over_kit {}
    set kit [dict get $limits [dict get $device type]]
    dict for {pair value} $peaks {
        if {$worst eq {} || $value > [lindex $worst 1]} {
            set worst [list $pair $value]
        }
        if {$value > $rule} {
            lappend over_rule V$pair [expr {$value - $rule}]
        }
        set limit [dict get $kit limits $pair]
        if {$value > $limit} {
            lappend over_kit V[string toupper $pair]_MAX [expr {$value - $limit}]
        }
        set rated [dict get $kit rated]
        if {$pair eq "ds" && $rated ne {} && $value > $rated} {
            lappend over_kit "Vds rating" [expr {$value - $rated}]
        }
    }
    return [dict create worst $worst over_rule $over_rule over_kit $over_kit]
}

proc stress::volts {value} {
    format %.3f $value
}

proc stress::excess {over} {
    set words {}
    foreach {label amount} $over {
        lappend words "$label +[format %.3f $amount]"
    }
    join $words ", "
}

proc stress::size {device} {
    return "[dict get $device w]/[dict get $device l]"
}

proc stress::write_table {table context devices windows limits rule top} {
    set lines {}
    dict with context {
        lappend lines "# Device stress at [expr {$corner eq {} ? {the run's corner} : $corner}]" ""
        lappend lines "The macro wakes from power-down at code $code. Over the steady window vtune is\
            [format %.2f [expr {abs($tune) < 0.005 ? 0.0 : $tune}]] V and vdd is [stress::volts $vdd] V. The enable edge crosses half its level at\
            [format %.2f [expr {1e9 * $edge}]] ns. The wake-up window runs from the edge to\
            [format %.0f [expr {1e9 * $wakeup}]] ns after it, and the steady window is the last\
            [format %.0f [expr {1e9 * $steady}]] ns of the run, which ends at [format %.1f [expr {1e9 * $end}]] ns." ""
    }
    if {[dict get $context cells] ne {}} {
        lappend lines "Devices are read from the netlist that was simulated. An extracted block's\
            devices carry the extractor's numbers, and the group column places them." ""
    }
    lappend lines "Every figure is the largest magnitude of the voltage between two terminals at the\
        subcircuit's pins, in volts. The project's rule is $rule V on every pair. The kit's limits\
        are the VGS_MAX to VSB_MAX parameters of the model cards in [file tail [dict get $context kit]], and\
        the drain-source rating in the comment above each card:" ""
    lappend lines "| type | model cards | VGS_MAX | VGD_MAX | VGB_MAX | VDS_MAX | VDB_MAX | VSB_MAX | Vds rating |"
    lappend lines "|---|---|---|---|---|---|---|---|---|"
    dict for {type entry} $limits {
        set kit [dict get $entry limits]
        lappend lines "| $type | [join [dict get $entry cards] {, }] | [join [lmap pair {gs gd gb ds db sb} {dict get $kit $pair}] { | }] | [dict get $entry rated] |"
    }
    lappend lines ""

    lappend lines "## Over a limit" ""
    set rows {}
    foreach {window title} {wakeup wake-up steady steady} {
        foreach device $devices {
            set verdict [dict get $windows $window verdicts [dict get $device path]]
            if {[llength [dict get $verdict over_rule]] || [llength [dict get $verdict over_kit]]} {
                lappend rows "| $title | [dict get $device block] | [dict get $device device] | [stress::excess [dict get $verdict over_rule]] | [stress::excess [dict get $verdict over_kit]] |"
            }
        }
    }
    if {[llength $rows]} {
        lappend lines "| window | block | device | over $rule V | over the kit's limit |" "|---|---|---|---|---|" {*}$rows
    } else {
        lappend lines "No device exceeds $rule V or a limit of the kit."
    }
    lappend lines ""

    lappend lines "## Highest peaks" ""
    set ranked {}
    foreach device $devices {
        set path [dict get $device path]
        lassign [dict get $windows wakeup verdicts $path worst] wakeup_pair wakeup_value
        lassign [dict get $windows steady verdicts $path worst] steady_pair steady_value
        lappend ranked [list [expr {max($wakeup_value, $steady_value)}] $device \
            $wakeup_pair $wakeup_value $steady_pair $steady_value]
    }
    lappend lines "| block | group | device | type | W/L | wake-up pair | wake-up (V) | steady pair | steady (V) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|"
    foreach entry [lrange [lsort -real -decreasing -index 0 $ranked] 0 [expr {$top - 1}]] {
        lassign $entry -> device wakeup_pair wakeup_value steady_pair steady_value
        lappend lines "| [dict get $device block] | [stress::group $device] | [dict get $device device] | [dict get $device type] | [stress::size $device] | V$wakeup_pair | [stress::volts $wakeup_value] | V$steady_pair | [stress::volts $steady_value] |"
    }
    lappend lines ""

    foreach {window title} {wakeup "Wake-up" steady "Steady oscillation"} {
        lappend lines "## $title" ""
        lappend lines "| block | group | device | type | W/L | ng | Vgs | Vgd | Vgb | Vds | Vdb | Vsb | worst | over $rule V | over the kit's limit |"
        lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
        foreach device $devices {
            set path [dict get $device path]
            set peaks [dict get $windows $window peaks $path]
            set verdict [dict get $windows $window verdicts $path]
            lassign [dict get $verdict worst] worst value
            lappend lines "| [dict get $device block] | [stress::group $device] | [dict get $device device] | [dict get $device type] | [stress::size $device] | [dict get $device ng] | [join [lmap pair {gs gd gb ds db sb} {stress::volts [dict get $peaks $pair]}] { | }] | [stress::volts $value] (V$worst) | [stress::excess [dict get $verdict over_rule]] | [stress::excess [dict get $verdict over_kit]] |"
        }
        lappend lines ""
    }

    file mkdir [file dirname $table]
    set channel [open $table w]
    puts -nonewline $channel [join $lines "\n"]
    close $channel
}

# every node that a device terminal touches, one list per block
proc stress::nodes {devices} {
    set blocks [dict create]
    set seen [dict create 0 {}]
    foreach device $devices {
        foreach net [dict values [dict get $device nets]] {
            if {![dict exists $seen $net]} {
                dict set seen $net {}
                dict lappend blocks [dict get $device block] v($net)
            }
        }
    }
    return [dict map {block nodes} $blocks {lsort -unique $nodes}]
}

# each group's worst of every pair from the edge to the end, as csv rows. an
# extracted device lists drain and source in either order, so its drain-bulk
# figure is the larger of its two junctions
proc stress::group_rows {devices peaks context} {
    variable summary_pairs
    set members [dict create]
    foreach device $devices {
        dict lappend members [stress::group $device] [dict get $device path]
    }
    set rows {}
    dict for {group paths} $members {
        set subset [dict create]
        foreach path $paths {
            set device [dict get $peaks $path]
            dict set device db [expr {max([dict get $device db], [dict get $device sb])}]
            dict set subset $path $device
        }
        foreach pair $summary_pairs {
            lassign [stress::worst $subset [list $pair]] value path
            lappend rows [join [list [dict get $context corner] [dict get $context code] \
                [format %.4f [dict get $context tune]] [format %.4f [dict get $context vdd]] \
                $group $pair [format %.4f $value] $path] ,]
        }
    }
    return $rows
}

proc stress::write_lines {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}

proc stress::analyse {options devices} {
    foreach key {-raw -table -kit} {
        if {[dict get $options $key] eq {}} {
            error "$key is not given, and SIGNOFF_DIR or PDK_ROOT is not set"
        }
    }
    set limits [stress::kit_limits [dict get $options -kit]]
    set raw [rawfile::load [dict get $options -raw]]
    stress::check_nodes $raw $devices

    set time [rawfile::real $raw time]
    set end [lindex $time end]
    set edge [dict get $options -edge]
    if {$edge eq {}} {
        set enable [dict get $options -enable]
        set edge [stress::edge $time [rawfile::real $raw v($enable)]]
    }
    set wakeup [dict get $options -wakeup]
    set steady [dict get $options -steady]
    if {$edge + $wakeup > $end} {
        error "the wake-up window ends at [expr {$edge + $wakeup}] s, after the run ([expr {$end}] s)"
    }
    if {$end - $steady < $edge} {
        error "the steady window starts before the enable edge"
    }

    set rule [dict get $options -rule]
    set windows [dict create]
    foreach {window start stop} [list wakeup $edge [expr {$edge + $wakeup}] steady [expr {$end - $steady}] $end] {
        set span [stress::span $time $start $stop]
        dict set windows $window span $span
        set peaks [stress::peaks $raw $devices $span]
        dict set windows $window peaks $peaks
        foreach device $devices {
            set path [dict get $device path]
            dict set windows $window verdicts $path \
                [stress::judge $device [dict get $peaks $path] $limits $rule]
        }
    }

    # conditions as the steady window saw them
    set span [dict get $windows steady span]
    set vdd [stress::mean $time [rawfile::real $raw v(vdd)] $span]
    set code 0
    foreach bit {code2 code1 code0} {
        set code [expr {2 * $code + ([stress::mean $time [rawfile::real $raw v($bit)] $span] > $vdd / 2)}]
    }
    set context [dict create corner [dict get $options -corner] code $code \
        tune [stress::mean $time [rawfile::real $raw v(vtune)] $span] vdd $vdd \
        edge $edge wakeup $wakeup steady $steady end $end kit [dict get $options -kit] \
        cells [dict get $options -cells]]
    stress::write_table [dict get $options -table] $context $devices $windows $limits $rule [dict get $options -top]

    # groups over the whole run from the edge, for the summary of several runs
    if {[dict get $options -groups] ne {}} {
        set peaks [stress::peaks $raw $devices [stress::span $time $edge $end]]
        stress::write_lines [dict get $options -groups] [stress::group_rows $devices $peaks $context]
    }

    # figures
    foreach window {wakeup steady} {
        set worst 0.0
        set over_rule 0
        set over_kit 0
        dict for {path verdict} [dict get $windows $window verdicts] {
            set worst [expr {max($worst, [lindex [dict get $verdict worst] 1])}]
            incr over_rule [expr {[llength [dict get $verdict over_rule]] > 0}]
            incr over_kit [expr {[llength [dict get $verdict over_kit]] > 0}]
        }
        puts [format "%s_worst_v = %.4g" $window $worst]
        puts "${window}_over_rule = $over_rule"
        puts "${window}_over_kit = $over_kit"
    }
    puts "devices = [llength $devices]"
}

proc stress::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        error "$name is not set; the stress bench runs under signoff"
    }
    return $::env($name)
}

# a deck parameter from signoff's --at, as SIGNOFF_<NAME>
proc stress::parameter {name default} {
    set key SIGNOFF_[string toupper $name]
    if {![info exists ::env($key)]} {
        return $default
    }
    set value $::env($key)
    if {![string is double -strict $value]} {
        error "$key is \"$value\", not a number"
    }
    return $value
}

# the deck under signoff's header and netlist, with its includes made
# absolute, the case's parameters, and a save of every node that a device
# touches in the simulated netlist. save all would also keep every PSP
# instance's internal nodes, and an extracted block's net names are only
# known once it is extracted
proc stress::compose {deck header netlist parameters devices target} {
    set channel [open $deck r]
    set body [lassign [split [read $channel] "\n"] title]
    close $channel

    set lines [list $title ".include $header" ".include $netlist"]
    dict for {name value} $parameters {
        lappend lines ".param $name=$value"
    }
    set control 0
    foreach line $body {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> include]} {
            set include [file normalize [file join [file dirname $deck] $include]]
            if {![file isfile $include]} {
                error "[file tail $deck] includes $include, which does not exist"
            }
            set line ".include $include"
        }
        lappend lines $line
        if {[string match -nocase .control* [string trim $line]]} {
            incr control
            set saved {}
            dict for {block nodes} [stress::nodes $devices] {
                lappend lines "* $block" "save $nodes"
                lappend saved {*}$nodes
            }
            set conditions [lmap node $stress::conditions {
                if {"v($node)" in $saved} continue
                string cat v($node)
            }]
            if {[llength $conditions]} {
                lappend lines "* conditions" "save $conditions"
            }
        }
    }
    if {$control != 1} {
        error "[file tail $deck] has $control control blocks, needs one"
    }
    stress::write_lines $target $lines
    return $target
}

proc stress::simulate {options} {
    set folder [stress::environment SIGNOFF_DIR]
    set netlist [stress::environment SIGNOFF_NETLIST]
    set deck [dict get $options -deck]
    set devices [stress::load $deck [concat [dict get $options -netlists] [list $netlist]] \
        [dict get $options -blocks]]
    set parameters [dict create code [stress::parameter code 0] tune [stress::parameter tune 0]]
    set path [stress::compose $deck [stress::environment SIGNOFF_HEADER] $netlist $parameters \
        $devices [file join $folder stress.sp]]

    set raw [file join $folder stress.raw]
    set log [file join $folder stress.log]
    file delete $raw
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b $path >$log 2>@1}]
    } finally {
        cd $here
    }
    if {$status || ![file isfile $raw]} {
        error "ngspice failed on [file tail $path] (see $log)"
    }
    dict set options -raw $raw
    dict set options -cells $netlist
    stress::analyse $options $devices
}

# the case of a groups file's row, as the datasheet names it
proc stress::case {corner code tune vdd} {
    set share [expr {$tune / $vdd}]
    if {abs($share) < 0.02} {
        set level 0
    } elseif {abs($share - 0.5) < 0.02} {
        set level vdd/2
    } elseif {abs($share - 1) < 0.02} {
        set level vdd
    } else {
        set level "[format %.2f $tune] V"
    }
    return "$corner, code $code, vtune $level"
}

# one table over several runs: each group's worst of every pair, and its case
proc stress::summary {folder table} {
    variable summary_pairs
    set paths [lsort [split [exec find $folder -name stress_groups.csv] "\n"]]
    if {![llength $paths]} {
        error "$folder holds no stress_groups.csv"
    }
    set worst [dict create]
    set cases {}
    foreach path $paths {
        set channel [open $path r]
        set rows [split [string trim [read $channel]] "\n"]
        close $channel
        if {![llength $rows]} {
            error "$path is empty"
        }
        foreach row $rows {
            set fields [split $row ,]
            if {[llength $fields] != 8} {
                error "$path: row \"$row\" does not have 8 fields"
            }
            lassign $fields corner code tune vdd group pair value device
            foreach number [list $code $tune $vdd $value] {
                if {![string is double -strict $number]} {
                    error "$path: row \"$row\" holds \"$number\" where a number belongs"
                }
            }
            set case [stress::case $corner $code $tune $vdd]
            lappend cases $case
            if {![dict exists $worst $group $pair] || $value > [lindex [dict get $worst $group $pair] 0]} {
                dict set worst $group $pair [list $value $case]
            }
        }
    }

    set cases [lsort -unique $cases]
    set lines [list "# Device stress over [llength $cases] runs" ""]
    lappend lines "Each figure is the largest magnitude between two terminals of any device of\
        the group, from the enable edge to the end of the run, in volts, with the run that gives it." ""
    lappend lines "| group | [join [lmap pair $summary_pairs {string cat V $pair}] { | }] |"
    lappend lines "|---|[string repeat ---| [llength $summary_pairs]]"
    set groups {}
    foreach group [concat $stress::group_order [lsort [dict keys $worst]]] {
        if {[dict exists $worst $group] && $group ni $groups} {
            lappend groups $group
        }
    }
    foreach group $groups {
        set entry [dict get $worst $group]
        set cells {}
        foreach pair $summary_pairs {
            if {![dict exists $entry $pair]} {
                error "group $group has no $pair figure"
            }
            lassign [dict get $entry $pair] value case
            lappend cells "[format %.3f $value] ($case)"
        }
        lappend lines "| $group | [join $cells { | }] |"
    }
    lappend lines "" "Runs:" ""
    foreach case $cases {
        lappend lines "- $case"
    }
    stress::write_lines $table $lines
    puts [join $lines "\n"]
}

proc stress::main {arguments} {
    set mode [lindex $arguments 0]
    switch -- $mode {
        summary {
            if {[llength $arguments] != 3} {
                error "usage: stress.tcl summary FOLDER TABLE"
            }
            stress::summary [lindex $arguments 1] [lindex $arguments 2]
            return
        }
        bench - nodes {
            set arguments [lrange $arguments 1 end]
        }
        default {
            set mode analyse
        }
    }
    set options [stress::options $arguments]
    if {$mode eq "bench"} {
        stress::simulate $options
        return
    }

    set netlists [dict get $options -netlists]
    if {[dict get $options -cells] ne {}} {
        lappend netlists [dict get $options -cells]
    }
    set devices [stress::load [dict get $options -deck] $netlists [dict get $options -blocks]]
    if {$mode eq "nodes"} {
        dict for {block nodes} [stress::nodes $devices] {
            puts "* $block"
            puts "save $nodes"
        }
        return
    }
    stress::analyse $options $devices
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {stress::main $argv} message]} {
        puts stderr "stress: $message"
        exit 1
    }
}
