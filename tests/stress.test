source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set folder [file join [scratch] stress]
file delete -force $folder
file mkdir $folder

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# one cell under the bench, an nmos and a pmos on an internal node
set netlist [write_file [file join $folder cell.sp] {.subckt cell in out vdd vss
xn mid in vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xp mid in vdd vdd sg13_lv_pmos w=4u l=0.13u
+ ng=1
r1 mid out 1k
.ends
}]
set deck [write_file [file join $folder bench.sp] {synthetic stress bench
.include cell.sp
vsupply vdd 0 1.2
xdut en out vdd 0 cell
xdrv code0 code1 vdd 0 cell
.control
save all
.endc
.end
}]

proc kit_file {name vgs_nmos_rf} {
    write_file [file join $::folder $name] [string map [list @RF@ $vgs_nmos_rf] {* Maximum drain-source voltage:         1.5
.model sg13g2_lv_nmos_psp psp103va type = +1
+ SWSOA = 'SWSOA'
+ VGS_MAX = 1.6 VGD_MAX = 1.6 VGB_MAX = 1.6
+ VDS_MAX = 1.6 VDB_MAX = 1.6 VSB_MAX = 1.6
.model sg13g2_lv_nmos_psp_rf pspnqs103va type = +1
+ VGS_MAX = @RF@ VGD_MAX = 1.6 VGB_MAX = 1.6
+ VDS_MAX = 1.6 VDB_MAX = 1.6 VSB_MAX = 1.6
* Maximum drain-source voltage:         1.5
.model sg13g2_lv_pmos_psp psp103va type = -1
+ VGS_MAX = 1.6 VGD_MAX = 1.6 VGB_MAX = 1.6
+ VDS_MAX = 1.6 VDB_MAX = 1.6 VSB_MAX = 1.6
}]
}
set kit [kit_file kit.lib 1.6]

# 100 ns in 1 ns steps with enable at 10 ns. The gate peaks at 1.7 V at 20 ns,
# in the wake-up window, and the internal node at 1.55 V at 90 ns, in the steady window
proc waves {names} {
    set columns {}
    foreach name $names {
        set column {}
        for {set step 0} {$step <= 100} {incr step} {
            switch -- $name {
                time {lappend column [expr {$step * 1e-9}]}
                v(en) {lappend column [expr {$step == 20 ? 1.7 : $step >= 10 ? 1.0 : 0.0}]}
                v(xdut.mid) {lappend column [expr {$step == 90 ? 1.55 : 0.5}]}
                v(vdd) - v(code0) - v(code1) {lappend column 1.2}
                default {lappend column 0.3}
            }
        }
        lappend columns $column
    }
    return $columns
}

proc stage_raw {name names} {
    set run [file join $::folder $name]
    file delete -force $run
    file mkdir $run
    write_raw [file join $run stress.raw] binary $names [waves $names]
    return $run
}

set names {time v(en) v(out) v(vdd) v(xdut.mid) v(code0) v(code1) v(xdrv.mid) v(vtune) v(code2)}
set options [list -netlists [list $netlist] -deck $deck -kit $kit]

proc table_row {run window device} {
    set channel [open [file join $run stress.md] r]
    set lines [split [read $channel] "\n"]
    close $channel
    set section [lsearch -exact $lines "## $window"]
    foreach line [lrange $lines $section end] {
        if {[string match "| cell | cell | $device |*" $line]} {
            return [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        }
    }
    return {}
}

test stress-1.1 "figures of both windows" -body {
    set run [stage_raw clean $names]
    lassign [post stress.tcl $run {*}$options] status output
    list $status [mismatches [figures $output] {
        wakeup_worst_v 1.7 1e-9 wakeup_over_rule 1 0 wakeup_over_kit 1 0
        steady_worst_v 1.55 1e-9 steady_over_rule 1 0 steady_over_kit 1 0 devices 4 0
    }]
} -result {0 {}}

test stress-1.2 "wake-up row of the nmos, gate over both limits" -body {
    table_row [file join $folder clean] Wake-up xn
} -result {cell cell xn sg13_lv_nmos 2u/0.13u 2 1.700 1.200 1.700 0.500 0.500 0.000 {1.700 (Vgs)} {Vgs +0.200, Vgb +0.200} {VGS_MAX +0.100, VGB_MAX +0.100}}

test stress-1.3 "steady row of the nmos, drain over 1.5 V and the rating, under VDS_MAX" -body {
    table_row [file join $folder clean] "Steady oscillation" xn
} -result {cell cell xn sg13_lv_nmos 2u/0.13u 2 1.000 0.550 1.000 1.550 1.550 0.000 {1.550 (Vds)} {Vds +0.050, Vdb +0.050} {Vds rating +0.050}}

test stress-1.4 "pmos source and bulk on the supply, continuation card read" -body {
    table_row [file join $folder clean] "Steady oscillation" xp
} -result {cell cell xp sg13_lv_pmos 4u/0.13u 1 0.200 0.550 0.200 0.700 0.700 0.000 {0.700 (Vds)} {} {}}

test stress-1.5 "an explicit edge moves the wake-up window past the gate's peak" -body {
    set run [stage_raw edge $names]
    lassign [post stress.tcl $run {*}$options -edge 30e-9] status output
    list $status [dict get [figures $output] wakeup_worst_v]
} -result {0 1.2}

test stress-2.1 "a device node absent from the raw file fails the run" -body {
    set run [stage_raw missing [lsearch -all -inline -not -exact $names v(xdrv.mid)]]
    lassign [post stress.tcl $run {*}$options] status output
    list $status [string match "*xdrv.xn d v(xdrv.mid)*" $output] [file exists [file join $run stress.md]]
} -result {1 1 0}

test stress-2.2 "the supply is read from the raw file, not assumed" -body {
    set run [stage_raw no_supply [lsearch -all -inline -not -exact $names v(vdd)]]
    lassign [post stress.tcl $run {*}$options] status output
    list $status [string match "*xdut.xp s v(vdd)*" $output]
} -result {1 1}

test stress-2.3 "model cards of one type that disagree" -body {
    set run [stage_raw disagree $names]
    lassign [post stress.tcl $run {*}[lrange $options 0 end-1] [kit_file other.lib 1.5]] status output
    list $status [string match "*different VGS_MAX*" $output]
} -result {1 1}

# an extracted cell: renumbered, drain and source swapped, one device only
test stress-2.4 "the run's own cells take the place of the schematics" -body {
    set run [stage_raw extracted $names]
    write_file [file join $run cells.spice] ".subckt cell in out vdd vss\nX0 vss in mid vss sg13_lv_nmos w=2u l=0.13u\n.ends\n"
    lassign [post stress.tcl $run {*}$options] status output
    list $status [dict get [figures $output] devices] [llength [table_row $run Wake-up x0]] [llength [table_row $run Wake-up xn]]
} -result {0 2 15 0}

proc groups_row {run pair} {
    set channel [open [file join $run stress_groups.csv] r]
    set rows [split [string trim [read $channel]] "\n"]
    close $channel
    lsearch -inline -glob $rows "*,cell,$pair,*"
}

# from the edge to the end: the gate's 1.7 V and the internal node's 1.55 V
test stress-2.6 "each group's worst pair over the whole run" -body {
    lmap pair {gs ds db} {lrange [split [groups_row [file join $folder clean] $pair] ,] 4 7}
} -result {{cell gs 1.7000 xdut.xn} {cell ds 1.5500 xdut.xn} {cell db 1.5500 xdut.xn}}

# X0 has mid as its source, so its mid junction is read as drain-bulk
test stress-2.7 "drain-bulk takes the junction that the extractor calls the source" -body {
    lrange [split [groups_row [file join $folder extracted] db] ,] 4 7
} -result {cell db 1.5500 xdut.x0}

test stress-2.5 "a netlist that is not there fails" -body {
    set run [stage_raw no_netlist $names]
    lassign [post stress.tcl $run {*}$options -cells [file join $run absent.spice]] status output
    list $status [string match "*absent.spice: no such netlist*" $output]
} -result {1 1}

proc deck_saves {path} {
    set channel [open $path r]
    set saved {}
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^save\s+(.*)$} $line -> nodes]} {
            lappend saved {*}[regexp -all -inline {v\([^)]*\)} $nodes]
        }
    }
    close $channel
    return $saved
}

# the devices' nodes, then the conditions that the table reads and no device touches
test stress-3.1 "the composed deck saves each node that a device touches, once, inside its control block" -body {
    source [file join $tools stress.tcl]
    set devices [stress::load $deck [list $netlist]]
    set composed [stress::compose $deck /kit/header.spice [file join $folder cells.spice] {code 7 tune 0.5} \
        $devices [file join $folder composed.sp]]
    set channel [open $composed r]
    set lines [split [read $channel] "\n"]
    close $channel
    set saved [deck_saves $composed]
    set expected {v(code0) v(code1) v(code2) v(en) v(vdd) v(vtune) v(xdrv.mid) v(xdut.mid)}
    list [expr {[lsort $saved] eq $expected}] [llength $saved] \
        [expr {[lsearch $lines .control] < [lsearch -glob $lines save*]}] \
        [lrange $lines 0 4] [lsearch -inline -glob $lines .include*cell.sp]
} -result [list 1 8 1 [list "synthetic stress bench" ".include /kit/header.spice" ".include $folder/cells.spice" ".param code=7" ".param tune=0.5"] ".include $folder/cell.sp"]

test stress-3.2 "a deck without a control block is refused" -body {
    set plain [write_file [file join $folder plain.sp] "plain bench\n.include cell.sp\nxdut en out vdd 0 cell\n.end\n"]
    stress::compose $plain h.spice n.spice {} [stress::load $plain [list $netlist]] [file join $folder plain_out.sp]
} -returnCodes error -match glob -result {*has 0 control blocks*}

test stress-3.3 "the kick deck saves each node of a bias block device, once" -body {
    set listed [regexp -all -inline {v\([^)]*\)} [exec [info nameofexecutable] [file join $tools stress.tcl] nodes \
        -deck [file join $root tb kick.sp] -blocks {bias_ref bias_mirror}]]
    set saved [deck_saves [file join $root tb kick.sp]]
    list [expr {[lsort $listed] eq [lsort $saved]}] [expr {[llength $saved] == [llength [lsort -unique $saved]]}] \
        [expr {[llength $saved] > 30}]
} -result {1 1 1}

# largest of some pairs over a peaks dict
set peaks_first {a {gs 1.2 ds 1.45 db 1.9} b {gs 1.3 ds 1.1 db 1.0}}
set peaks_second {b {gs 1.3 ds 1.1 db 1.0} a {gs 1.2 ds 1.45 db 1.9}}

test stress-4.1 "worst of the named pairs only" -body {
    list [stress::worst $peaks_first {gs ds}] [stress::worst $peaks_first {gs}]
} -result {{1.45 a ds} {1.3 b gs}}

test stress-4.2 "the same worst in either order of devices" -body {
    list [stress::worst $peaks_second {gs ds}] [stress::worst $peaks_second {gs}]
} -result {{1.45 a ds} {1.3 b gs}}

test stress-4.3 "a pair that a device lacks" -body {
    stress::worst $peaks_first {gs gd}
} -returnCodes error -result {a has no gd peak}

test stress-4.4 "no devices" -body {
    stress::worst {} {gs}
} -returnCodes error -result {no device to judge}

test stress-4.5 "a peak that is not a number" -body {
    stress::worst {a {gs failed}} {gs}
} -returnCodes error -match glob -result {*is not a number}

proc device {block gate} {
    dict create block $block nets [dict create d x g $gate s y b 0]
}

test stress-5.1 "groups by block and gate net, whatever the device's name" -body {
    lmap entry {{core xdut.gn} {core xdut.vtail} {core xdut.iref} {core xdut.xcore.sw2} {core xdut.xcore.vgp}
        {core xdut.xcore.code1b} {core xdut.sleep} {buffer xdut.dp} {buffer xdut.vbuf}
        {bias_ref xdut.xref.vgn} {bias_mirror xdut.enb} {cell in}} {
        stress::group [device {*}$entry]
    }
} -result {pair tail tail {bank switches} varactors drivers drivers followers sinks reference mirror cell}

# groups files of two runs, the second worse in gs and the first in db
proc groups_file {name rows} {
    file mkdir [file join $::folder summary $name]
    write_file [file join $::folder summary $name stress_groups.csv] [join $rows "\n"]\n
}

set cold {ff_1p32V_m40C,0,0.0000,1.3200,pair,gs,1.0500,xdut.xcore.x15
ff_1p32V_m40C,0,0.0000,1.3200,pair,gd,1.0000,xdut.xcore.x15
ff_1p32V_m40C,0,0.0000,1.3200,pair,gb,1.7000,xdut.xcore.x15
ff_1p32V_m40C,0,0.0000,1.3200,pair,ds,1.1000,xdut.xcore.x17
ff_1p32V_m40C,0,0.0000,1.3200,pair,db,1.9600,xdut.xcore.x17}
set hot {ff_1p32V_85C,7,0.6600,1.3200,pair,gs,1.0800,xdut.xcore.x17
ff_1p32V_85C,7,0.6600,1.3200,pair,gd,0.9000,xdut.xcore.x15
ff_1p32V_85C,7,0.6600,1.3200,pair,gb,1.6000,xdut.xcore.x15
ff_1p32V_85C,7,0.6600,1.3200,pair,ds,1.1000,xdut.xcore.x17
ff_1p32V_85C,7,0.6600,1.3200,pair,db,1.9000,xdut.xcore.x17}

proc summary_row {table} {
    set channel [open $table r]
    set lines [split [read $channel] "\n"]
    close $channel
    lmap cell [lrange [split [lsearch -inline -glob $lines "| pair |*"] |] 1 end-1] {string trim $cell}
}

test stress-6.1 "each group's worst pair and its run, over two runs" -body {
    file delete -force [file join $folder summary]
    groups_file a [split $cold "\n"]
    groups_file b [split $hot "\n"]
    stress::summary [file join $folder summary] [file join $folder summary.md]
    summary_row [file join $folder summary.md]
} -output * -match glob -result {pair {1.080 (ff_1p32V_85C, code 7, vtune vdd/2)} {1.000 (ff_1p32V_m40C, code 0, vtune 0)} {1.700 (ff_1p32V_m40C, code 0, vtune 0)} {1.100 (ff_1p32V_m40C, code 0, vtune 0)} {1.960 (ff_1p32V_m40C, code 0, vtune 0)}}

test stress-6.2 "the same table with the runs named the other way round" -body {
    file delete -force [file join $folder summary]
    groups_file a [split $hot "\n"]
    groups_file b [split $cold "\n"]
    stress::summary [file join $folder summary] [file join $folder summary.md]
    lrange [summary_row [file join $folder summary.md]] 1 2
} -output * -match glob -result {{1.080 (ff_1p32V_85C, code 7, vtune vdd/2)} {1.000 (ff_1p32V_m40C, code 0, vtune 0)}}

test stress-6.7 "groups in the datasheet's order, others after them" -body {
    file delete -force [file join $folder summary]
    set rows {}
    foreach group {mirror extra pair} {
        foreach pair {gs gd gb ds db} {
            lappend rows "ff_1p32V_85C,0,0.0,1.32,$group,$pair,1.0,x1"
        }
    }
    groups_file a $rows
    stress::summary [file join $folder summary] [file join $folder summary.md]
    set channel [open [file join $folder summary.md] r]
    set lines [split [read $channel] "\n"]
    close $channel
    lmap line [lsearch -all -inline -regexp $lines {^\| (pair|mirror|extra) \|}] {lindex [split $line |] 1}
} -output * -match glob -result {{ pair } { mirror } { extra }}

test stress-6.3 "a garbled row fails" -body {
    file delete -force [file join $folder summary]
    groups_file a [list {*}[split $cold "\n"] "ff_1p32V_85C,7,0.66,1.32,pair,gs"]
    stress::summary [file join $folder summary] [file join $folder summary.md]
} -returnCodes error -match glob -result {*does not have 8 fields}

test stress-6.4 "a figure that is not a number fails" -body {
    file delete -force [file join $folder summary]
    groups_file a [list "ff_1p32V_85C,7,0.66,1.32,pair,gs,nan?,x1"]
    stress::summary [file join $folder summary] [file join $folder summary.md]
} -returnCodes error -match glob -result {*where a number belongs}

test stress-6.5 "a folder with no runs fails" -body {
    file delete -force [file join $folder summary]
    file mkdir [file join $folder summary]
    stress::summary [file join $folder summary] [file join $folder summary.md]
} -returnCodes error -match glob -result {*holds no stress_groups.csv}

test stress-6.6 "a group short of a pair fails" -body {
    file delete -force [file join $folder summary]
    groups_file a [lrange [split $cold "\n"] 0 3]
    stress::summary [file join $folder summary] [file join $folder summary.md]
} -returnCodes error -result {group pair has no db figure}

testConstraint kit [expr {[info exists env(PDK_ROOT)] &&
    [file exists [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moslv_parm.lib]]}]

test stress-3.2 "the kit's limits as its file gives them" -constraints kit -body {
    source [file join $tools stress.tcl]
    set limits [stress::kit_limits [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moslv_parm.lib]]
    lmap type {sg13_lv_nmos sg13_lv_pmos} {
        list [dict get $limits $type limits] [dict get $limits $type rated]
    }
} -result {{{gs 1.6 gd 1.6 gb 1.6 ds 1.6 db 1.6 sb 1.6} 1.5} {{gs 1.6 gd 1.6 gb 1.6 ds 1.6 db 1.6 sb 1.6} 1.5}}

cleanupTests
