# Shared by the generators of the datasheets (flow/datasheet.tcl: gm and integ; flow/filtdoc.tcl: the
# filters): numbers with their unit, the limit of a spec row as text, a measured value from run/, the
# head of a sheet and the table of a block's spec rows (min, typ and max over the corners the row
# names and that were run, limit, specification, result). Sourced after flow/common.tcl.
namespace eval sheet {
    variable run [file join $::root run]
    variable errors 0
    # the hand figures (the bounds' hand:KEY) and the hand sizing's bias (design.txt)
    variable hand [expr {[file exists $::hand_meas] ? [read_meas $::hand_meas] : {}}]
    variable hdes [expr {[file exists $::hand_design] ? [read_meas $::hand_design] : {}}]
    variable rows [lmap r [spectab::read [file join $::root spec spec.tsv] {id block kind figure key corners unit specification lo hi reason}] { dict values [lindex $r 1] }]
    variable unmet {}
    foreach line [lrange [split [slurp [file join $::root spec unmet.tsv]] \n] 1 end] {
        if {$line ne "" && [string index $line 0] ne "#"} { lappend unmet [lindex [split $line \t] 0] }
    }
    variable ct [spectab::corners]
    variable ran [lmap k $::all_corners { expr {[llength [glob -nocomplain [file join $::root run] */*/$k/meas.txt]] ? $k : [continue]} }]
}
proc sheet::eng {v unit} {
    if {![string is double -strict $v]} { return $v }
    if {$unit eq "m2"} { return [format "%.4g mm2" [expr {$v*1e6}]] }
    if {$unit in {% dB deg}} { return [format "%.4g %s" $v $unit] }
    if {$unit in {fraction 1 count -} || $v == 0} { return [format %.4g $v] }
    foreach {m p} {1e9 G 1e6 M 1e3 k 1 "" 1e-3 m 1e-6 u 1e-9 n 1e-12 p 1e-15 f 1e-18 a} {
        if {abs($v) >= $m*0.9995} { return [format "%.4g %s%s" [expr {$v/$m}] $p $unit] }
    }
    return [format "%.3g %s" $v $unit]
}
proc sheet::bound {b} {
    if {[regexp {^hand:(\w+)\*(\S+)$} $b -> k f]} {
        if {![dict exists $sheet::hand $k]} { return "" }
        return [expr {[dict get $sheet::hand $k]*$f}]
    }
    return $b
}
proc sheet::limit_text {lo hi unit} {
    if {$lo eq "-" && $hi eq "-"} { return "-" }
    # a bound relative to the hand sizing is written as such, then its value when known
    set sym ""
    if {[string match hand:* $lo] || [string match hand:* $hi]} {
        set sym [limit_join [bound_sym $lo] [bound_sym $hi]]
        if {![dict size $sheet::hand]} { return $sym }
    }
    set l [expr {$lo eq "-" ? "" : [eng [bound $lo] $unit]}]
    set h [expr {$hi eq "-" ? "" : [eng [bound $hi] $unit]}]
    set num [limit_join $l $h]
    return [expr {$sym eq "" ? $num : "$sym = $num"}]
}
proc sheet::bound_sym {b} {
    if {[regexp {^hand:(\w+)\*(\S+)$} $b -> k f]} { return "$f $k" }
    return [expr {$b eq "-" ? "" : $b}]
}
proc sheet::limit_join {l h} {
    if {$l ne "" && $l eq $h} { return "== $l" }
    if {$l eq ""} { return "<= $h" }
    if {$h eq ""} { return ">= $l" }
    return "$l .. $h"
}
# measured value of KEY for BLOCK at CORNER, from whichever bench holds it
proc sheet::meas {block corner key} {
    foreach f [glob -nocomplain $sheet::run/$block/*/$corner/meas.txt] {
        set d [read_meas $f]
        if {[dict exists $d $key]} { return [dict get $d $key] }
    }
    return ""
}
# head of a sheet: what made it, the bias, the corners
proc sheet::head {title {by "make datasheet"} {script flow/datasheet.tcl}} {
    variable hdes; variable ct; variable ran
    set md "# $title\n\nMade by \`$by\` ($script) from run/. "
    append md "Bias as the hand sizing picked it: [sheet::eng [dict get $hdes I0_hand] A] into the reference pin iref; the inputs at VDD/2.\n\n"
    append md "Corners (spec/corners.tsv; those run for this sheet are marked):\n\n| corner | MOS | MIM | VDD | T | run |\n|---|---|---|---|---|---|\n"
    dict for {k d} $ct {
        append md "| $k | [dict get $d mos] | [dict get $d cap] | [dict get $d vdd] V | [dict get $d temp] C | [expr {$k in $ran ? "yes" : "no"}] |\n"
    }
    append md "\nmin and max are over the corners the row names and that were run, each with its corner; typ is at the typical corner $::typ_corner.\n\n"
    return $md
}
# the table of the spec rows of BLOCKS
proc sheet::rows {blocks} {
    variable rows; variable unmet; variable errors
    set md "| row | figure | corners run | min | typ | max | limit | specification | result |\n|---|---|---|---|---|---|---|---|---|\n"
    foreach c $rows {
        lassign $c id block kind figure key corners unit specification lo hi reason
        if {$block ni $blocks} continue
        set figure [sheet::cell $figure]
        set cl [expr {$corners eq "all" ? $::all_corners : [split $corners ,]}]
        set vals {}
        foreach k $cl {
            set v [sheet::meas $block $k $key]
            if {$v ne ""} { lappend vals [list $v $k] }
        }
        set lim [sheet::limit_text $lo $hi $unit]
        if {![llength $vals]} {
            append md "| $id | $figure | 0 of [llength $cl] | - | - | - | $lim | $specification | not measured |\n"; continue
        }
        set srt [lsort -real -index 0 $vals]
        lassign [lindex $srt 0] mn mnk
        lassign [lindex $srt end] mx mxk
        set typ [expr {$::typ_corner in $cl ? [sheet::meas $block $::typ_corner $key] : ""}]
        if {$typ ne "" && !($mn <= $typ && $typ <= $mx)} { puts "sheet: $id: typ $typ outside min $mn .. max $mx"; incr errors }
        set ok 1
        set lob [sheet::bound $lo]; set hib [sheet::bound $hi]
        foreach vk $vals { set v [lindex $vk 0]; if {($lo ne "-" && $v < $lob) || ($hi ne "-" && $v > $hib)} { set ok 0 } }
        set res [expr {$lim eq "-" ? "printed" : ($ok ? "pass" : "FAIL")}]
        if {$id in $unmet} { set res "unmet (on the list)" }
        append md "| $id | $figure | [llength $vals] of [llength $cl] | [sheet::eng $mn $unit] ($mnk) | [expr {$typ eq "" ? "-" : [sheet::eng $typ $unit]}] | [sheet::eng $mx $unit] ($mxk) | $lim | $specification | $res |\n"
    }
    return $md
}
# a text for a Markdown table cell (a | of the text would end the cell)
proc sheet::cell {t} { string map {| \\|} $t }

# where the rows of BLOCKS were read: each row's key found in a run folder, grouped by bench folder ->
# Markdown lines "- run/BLOCK/BENCH/<corner>/meas.txt (`target`; corners): rows"; TARGET is a command
# that gives the make target of {block bench}
proc sheet::sources {blocks target} {
    variable rows
    set src {}
    foreach c $rows {
        lassign $c id block kind figure key corners
        if {$block ni $blocks} continue
        foreach k [expr {$corners eq "all" ? $::all_corners : [split $corners ,]}] {
            foreach f [glob -nocomplain $::root/run/$block/*/$k/meas.txt] {
                if {![dict exists [read_meas $f] $key]} continue
                dict set src "$block/[lindex [file split $f] end-2]" rows $id 1
                dict set src "$block/[lindex [file split $f] end-2]" corners $k 1
                break
            }
        }
    }
    set md ""
    dict for {bb d} $src {
        set ks [dict keys [dict get $d corners]]
        set where [expr {$ks eq "mc" ? "run/$bb/mc/meas.txt" : "run/$bb/<corner>/meas.txt"}]
        set kt [expr {$ks eq "mc" ? "[dict get [spectab::mc] corner], the summary of its runs" : [join [lmap k $::all_corners { expr {$k in $ks ? $k : [continue]} }] {, }]}]
        append md "- $where (`[{*}$target {*}[split $bb /]]`; $kt): [join [dict keys [dict get $d rows]] {, }]\n"
    }
    return $md
}
