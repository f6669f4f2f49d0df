# flow/cand.tcl -- transconductor candidates for linear range, compared at the same supply current.
# The candidates are cells/gm/candidates/NAME.spice (subckt `cand vdd vss
# inp inn outp outn iref vref`), listed with their bias rule in cells/gm/candidates/candidates.tsv.
#
# usage: tclsh flow/cand.tcl list | ref           the candidates' names | the reference's
#        tclsh flow/cand.tcl bias NAME            bias at the typical corner (bench/gm_cand_bias.sp):
#                                                 the reference (bias ref) measures its supply current
#                                                 at its iref; every other one finds, by secant steps,
#                                                 the iref that draws the same; also writes the
#                                                 headroom lines run/cand/NAME/opdump.inc and the
#                                                 op there as run/cand/NAME/nodeset.inc
#                                                 -> run/cand/NAME/gm_cand_bias/TYP/: bias.txt (the
#                                                 search: iref, idd_target, steps, ok), meas.txt (idd
#                                                 at that iref; xcheck.txt holds it against gm_cand's
#                                                 idd at TYP)
#        tclsh flow/cand.tcl run NAME CORNER      bench/gm_cand.sp at that iref -> run/cand/NAME/gm_cand/CORNER/
#        tclsh flow/cand.tcl table                docs/gm_candidates.md and the candidates block of
#                                                 cells/gm/README.md from run/cand/
# The runs go through flow/bench.tcl (block cand/NAME). After a run, THD (from ngspice's fourier
# files), V1% and the dynamic range are added to meas.txt, and their second values to xcheck.txt
# (THD by flow/dft.tcl over whole periods of the written waveforms; flow/xcheck.tcl -root run/cand).
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] dft.tcl]

set cdir [file join $::root cells gm candidates]
set outroot [file join $::root run cand]

proc die {msg} { puts "cand: $msg"; exit 1 }

# candidates.tsv -> ordered dict name -> {bias iref periods notes}: bias ref (the reference, at iref)
# or match (its supply current made the reference's, the search starting from iref); periods: the
# length of the THD .tran
proc candidates {} {
    set f [file join $::cdir candidates.tsv]
    if {[catch {spectab::read $f {name bias iref periods notes}} rows]} { die $rows }
    set d {}
    foreach r $rows {
        lassign $r ln row
        dict with row {}
        if {![regexp {^[a-z0-9_]+$} $name] || $bias ni {ref match} || ![string is double -strict $iref] || $iref <= 0
            || ![string is integer -strict $periods] || $periods < 12} {
            die "$f line $ln: bad row"
        }
        if {![file readable [file join $::cdir $name.spice]]} { die "$f: no netlist $name.spice" }
        dict set d $name [list $bias $iref $periods $notes]
    }
    set refs [dict keys [dict filter $d script {k v} {expr {[lindex $v 0] eq "ref"}}]]
    if {[llength $refs] != 1} { die "$f: want exactly one reference candidate (an iref value), have [llength $refs]" }
    set ::ref [lindex $refs 0]
    return $d
}

# ---------------------------------------------------------------- netlist walk (headroom)
# SPICE file -> dict subckt -> {ports lines}, following .include (relative to the file)
proc net_read {file {subs {}}} {
    set text [string map [list "\n+" " "] [slurp $file]]
    set cur ""
    foreach line [split $text \n] {
        set l [string trim $line]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        set w [regexp -all -inline {\S+} $l]
        set kw [string tolower [lindex $w 0]]
        if {$kw eq ".include"} {
            set inc [string trim [lindex $w 1] {"'}]
            set subs [net_read [file join [file dirname $file] $inc] $subs]
        } elseif {$kw eq ".subckt"} {
            set cur [string tolower [lindex $w 1]]
            set ports {}
            foreach p [lrange $w 2 end] { if {![string match *=* $p]} { lappend ports [string tolower $p] } }
            dict set subs $cur [list $ports {}]
        } elseif {$kw eq ".ends"} {
            set cur ""
        } elseif {$cur ne ""} {
            dict set subs $cur [list [lindex [dict get $subs $cur] 0] [concat [lindex [dict get $subs $cur] 1] [list $w]]]
        }
    }
    return $subs
}
# the MOS of subckt CELL instantiated as PATH with port -> net map PM: {path d s n|p}, nets as
# ngspice names them (top nets bare, internal ones PATH.node)
proc flat_mos {subs cell path pm} {
    set out {}
    foreach w [lindex [dict get $subs $cell] 1] {
        set nm [string tolower [lindex $w 0]]
        if {[string index $nm 0] ne "x"} continue
        set toks {}
        foreach x [lrange $w 1 end] { if {[string match *=* $x]} break; lappend toks [string tolower $x] }
        set model [lindex $toks end]
        set nets {}
        foreach n [lrange $toks 0 end-1] {
            lappend nets [expr {[dict exists $pm $n] ? [dict get $pm $n] : ($n eq "0" ? "0" : "$path.$n")}]
        }
        if {[regexp {^sg13_lv_(n|p)mos$} $model -> np]} {
            lappend out [list $path.$nm [lindex $nets 0] [lindex $nets 2] $np]
        } elseif {[dict exists $subs $model]} {
            set sub {}
            foreach p [lindex [dict get $subs $model] 0] n $nets { dict set sub $p $n }
            lappend out {*}[flat_mos $subs $model $path.$nm $sub]
        }
    }
    return $out
}
# the transistors the headroom is taken over: all but dummies (MD*), pseudo-resistors (MPR*) and
# MOS resistors in triode by design (MT*)
# the bench's instance of the candidate: {name nets}, as ngspice names them
proc bench_inst {} {
    set deck [slurp [file join $::root bench gm_cand.sp]]
    if {![regexp -nocase -line {^(X\S+)\s+(.*)\s+cand\s*$} $deck -> inst nets]} { die "bench/gm_cand.sp: no instance of cand" }
    return [list [string tolower $inst] $nets]
}
proc headroom_devs {name} {
    lassign [bench_inst] inst nets
    set subs [net_read [file join $::cdir $name.spice]]
    if {![dict exists $subs cand]} { die "$name.spice defines no subckt cand" }
    set pm {}
    foreach p [lindex [dict get $subs cand] 0] n $nets { dict set pm $p [string tolower $n] }
    set devs {}
    foreach d [flat_mos $subs cand $inst $pm] {
        if {![regexp {^xm(d|pr|t)} [lindex [split [lindex $d 0] .] end]]} { lappend devs $d }
    }
    if {![llength $devs]} { die "$name.spice: no transistor for the headroom" }
    return $devs
}
proc vnode {n} { expr {$n eq "0" ? "0" : "v($n)"} }
# control lines for gm_cand.sp (after its op): hr = smallest PSP vds - vdss, and its second value
# hr_ekv = smallest Vds (node voltages) - EKV Vdsat = 2UT sqrt(IC + 1/4) + 3UT, with IC from the
# op gm/Id (gm n UT / Id = 2/(1 + sqrt(1 + 4 IC)), n = 1 + gmb/gm), as flow/xcheck.tcl's @vsat
proc opdump {name} {
    set devs [headroom_devs $name]
    set o "* written by flow/cand.tcl for candidate $name: headroom over [llength $devs] transistors\n"
    append o "let hr = 10\nlet hr_ekv = 10\nset hr_dev = none\nset hr_ekv_dev = none\n"
    foreach d $devs {
        lassign $d path dn sn np
        set v "@n.$path.nsg13_lv_${np}mos"
        set vds [expr {$np eq "n" ? "[vnode $dn] - [vnode $sn]" : "[vnode $sn] - [vnode $dn]"}]
        append o "let m = $v\[vds\] - $v\[vdss\]\nif m < hr\n  let hr = m\n  set hr_dev = $path\nend\n"
        append o "let gq = abs($v\[gm\])\nlet nq = 1 + abs($v\[gmb\])/gq\n"
        append o "let rq = 2*abs($v\[ids\])/(gq*nq*ut) - 1\nlet iq = (rq*rq - 1)/4\nif iq < 0\n  let iq = 0\nend\n"
        append o "let m = $vds - 2*ut*sqrt(iq + 0.25) - 3*ut\nif m < hr_ekv\n  let hr_ekv = m\n  set hr_ekv_dev = $path\nend\n"
    }
    spit [file join $::outroot $name opdump.inc] $o
    return [llength $devs]
}

# ---------------------------------------------------------------- runs
proc bench {name bench corner params} {
    set cmd [list [info nameofexecutable] [file join $::root flow bench.tcl] cand/$name $bench $corner -dut [file join $::cdir $name.spice]]
    foreach p $params { lappend cmd -param $p }
    if {[catch {exec {*}$cmd 2>@1} out]} { puts $out; die "$name $bench $corner failed" }
    return [read_meas [file join $::outroot $name $bench $corner meas.txt]]
}
# the bias search's settings (bias.txt) and the idd it reached (meas.txt)
proc bias_of {name} {
    set d [file join $::outroot $name gm_cand_bias $::typ_corner]
    foreach f {bias.txt meas.txt} {
        if {![file exists $d/$f]} { die "no bias for $name ($d/$f): run tclsh flow/cand.tcl bias $name" }
    }
    set m [dict merge [read_meas $d/bias.txt] [read_meas $d/meas.txt]]
    foreach k {iref idd bias_ok bias_steps idd_target} { if {![dict exists $m $k]} { die "$name: no $k in $d/bias.txt or meas.txt" } }
    if {[dict get $m bias_ok] != 1} { die "$name: the bias search did not reach its tolerance ($d/bias.txt)" }
    return $m
}

proc do_bias {name} {
    set cands [candidates]
    if {![dict exists $cands $name]} { die "unknown candidate '$name' ([join [dict keys $cands] {, }])" }
    set n [opdump $name]
    set iref [lindex [dict get $cands $name] 1]
    if {$name eq $::ref} {
        set tgt 0
    } else {
        set tgt [dict get [bias_of $::ref] idd]
    }
    bench $name gm_cand_bias $::typ_corner [list iref_a=$iref idd_target=$tgt]
    set bd [file join $::outroot $name gm_cand_bias $::typ_corner]
    if {![file exists $bd/bias.txt]} { die "$name: the bias deck wrote no bias.txt" }
    set m [dict merge [read_meas $bd/bias.txt] [read_meas $bd/meas.txt]]
    # (a failed search leaves no bias.txt: make tries again)
    if {[dict get $m bias_ok] != 1} { file delete $bd/bias.txt; die "$name: no iref within tolerance after [dict get $m bias_steps] steps" }
    # idd is measured again by gm_cand at the same iref and corner (flow/xcheck.tcl -root run/cand)
    spit $bd/xcheck.txt "idd @meas $name/gm_cand/$::typ_corner idd\n"
    # the cell's own nodes at that bias, and its reference pin (two Vgs up in the chosen cell): the
    # starting point (.nodeset) of gm_cand at every corner, each scaled by the corner's supply over
    # this one's (a start 60-120 mV off the nodes that follow VDD sent the chosen cell's op at
    # tt_1v08 to gmin stepping; scaled, plain Newton converges at all six corners)
    set ns "* written by flow/cand.tcl: $name's operating point at $::typ_corner, iref [dict get $m iref]\n"
    set nn 0
    foreach line [split [slurp [file join $::outroot $name gm_cand_bias $::typ_corner op_ic.txt]] \n] {
        if {[regexp {^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)} $line -> node v] && ([string match "[lindex [bench_inst] 0].*" $node] || $node eq "iref")} {
            append ns ".nodeset v($node)=\{$v/[lindex [corner $::typ_corner] 2]*vsup\}\n"; incr nn
        }
    }
    if {!$nn} { die "$name: no node voltages of the cell in op_ic.txt" }
    spit [file join $::outroot $name nodeset.inc] $ns
    puts [format "cand bias %s: iref %.4g uA -> idd %.4g uA at %s (%s, %d secant steps; headroom over %d transistors)" \
        $name [expr {[dict get $m iref]*1e6}] [expr {[dict get $m idd]*1e6}] $::typ_corner \
        [expr {$name eq $::ref ? "the reference" : [format "target %.4g uA" [expr {[dict get $m idd_target]*1e6}]]}] \
        [expr {int([dict get $m bias_steps])}] $n]
}

proc mkey {a} { return "[expr {round($a*1000)}]m" }

# make test's short form: at most NPER_MAX periods ("": PERIODS, the settling att needs 400, run by make)
proc cap_periods {periods nper_max} { expr {$nper_max eq "" ? $periods : min($periods, $nper_max)} }
# the largest relative THD drift of a run, 0 for none
proc largest_drift {drift} { expr {[llength $drift] ? [tcl::mathfunc::max {*}$drift] : 0} }
proc do_run {name corner {nper_max ""}} {
    set cands [candidates]
    if {![dict exists $cands $name]} { die "unknown candidate '$name' ([join [dict keys $cands] {, }])" }
    if {$corner ni $::all_corners} { die "unknown corner '$corner' (spec/corners.tsv has [join $::all_corners {, }])" }
    set idx [expr {[lsearch [dict keys $cands] $name]*[llength $::all_corners] + [lsearch $::all_corners $corner] + 1}]
    set tot [expr {[dict size $cands]*[llength $::all_corners]}]
    set b [bias_of $name]
    foreach f {opdump.inc nodeset.inc} {
        if {![file exists [file join $::outroot $name $f]]} { die "no $f for $name: run tclsh flow/cand.tcl bias $name" }
    }
    set t0 [clock milliseconds]
    set periods [lindex [dict get $cands $name] 2]
    set periods [cap_periods $periods $nper_max]
    set m [bench $name gm_cand $corner [list iref_a=[dict get $b iref] nper=$periods]]
    set dir [file join $::outroot $name gm_cand $corner]
    set su [read_meas $dir/setup.txt]
    set fin [dict get $su fin]; set nper [expr {int([dict get $su xc_nper])}]; set nh [expr {int([dict get $su nh])}]
    set amps {}
    foreach line [split [slurp $dir/amps.txt] \n] {
        if {[llength $line] == 2 && [string index $line 0] ne "#"} { lappend amps [lindex $line 1] }
    }
    set meas ""; set xc ""
    set tp {}; set tp2 {}; set tpe {}; set drift {}
    set T [expr {1.0/$fin}]
    for {set k 0} {$k < [llength $amps]} {incr k} {
        set a [lindex $amps $k]
        foreach {w col} {p ip d idf} {
            set ff $dir/fourier_${w}_$k.txt
            if {![regexp {THD: *([-0-9.eE+]+) *%} [slurp $ff] -> thd]} { die "$name $corner: no THD in $ff" }
            append meas "thd_${w}_[mkey $a] $thd\n"
            append xc "thd_${w}_[mkey $a] @thd xc_tran_$k.dat $fin end $nper $col $nh\n"
            if {$w eq "p"} {
                lappend tp $thd
                set wv [read_wave $dir/xc_tran_$k.dat]
                set tw [wave_col $wv time xc_tran_$k.dat]; set yw [wave_col $wv ip xc_tran_$k.dat]
                lappend tp2 [set t2 [thd_pct $tw $yw $fin end $nper $nh]]
                # settling: the same window ending at three quarters of the run, and the early
                # window (periods 8 to 11, the first 12 periods after the signal starts)
                set tb [thd_pct $tw $yw $fin [expr {(round(0.75*$periods) - $nper)*$T}] $nper $nh]
                if {$t2 >= 0.1} { lappend drift [expr {abs($t2 - $tb)/$t2}] }
                lappend tpe [thd_pct $tw $yw $fin [expr {8*$T}] 4 $nh]
            }
        }
    }
    # V1 %: peak differential input at 1 % THD of Ip; second from the DFT's THD curve
    lassign [crossing $amps $tp 1.0] v1 v1f
    lassign [crossing $amps $tp2 1.0] v1b v1fb
    append meas "v1pct $v1\nv1pct_bound $v1f\n"
    append xc "v1pct $v1b\nv1pct_bound $v1fb\n"
    # information beside the figures (not figures: no second value): the THD drift between the
    # last two windows, and V1 % in the first 12 periods
    lassign [crossing $amps $tpe 1.0] v1e v1fe
    set inf "# THD(Ip) in the first 12 periods (periods 8 to 11), V1 % from it; drift_max: largest relative\n"
    append inf "# change of THD(Ip) over the last quarter of the .tran ($periods periods) where THD >= 0.1 %\n"
    foreach a $amps e $tpe { append inf "thd_early_[mkey $a] $e\n" }
    append inf "drift_max [largest_drift $drift]\nv1pct_early $v1e\nv1pct_early_bound $v1fe\nperiods $periods\n"
    spit $dir/settle.txt $inf
    # idd's second (mean over whole periods of the smallest-amplitude .tran), for DR/uA's second
    append xc "idd @mean xc_tran_0.dat $fin end $nper iddt\n"
    set w0 [read_wave $dir/xc_tran_0.dat]
    set t0w [wave_col $w0 time xc_tran_0.dat]
    set idd2 [lindex [dft $t0w [wave_col $w0 iddt xc_tran_0.dat] $fin end $nper 0] 0 0]
    # G's second: |Ip/vd| of the fundamentals of the smallest-amplitude .tran
    set xi [lindex [dft $t0w [wave_col $w0 vdt xc_tran_0.dat] $fin end $nper 1] 0]
    set xo [lindex [dft $t0w [wave_col $w0 ip xc_tran_0.dat] $fin end $nper 1] 0]
    append xc "G [expr {[cabs $xo]/[cabs $xi]}]\n"
    set x2 [read_meas $dir/xcheck.txt]
    foreach {k v vn idd} [list dr $v1 [dict get $m vn_int] [dict get $m idd] dr2 $v1b [dict get $x2 vn_int] $idd2] {
        set db [expr {20*log10($v/sqrt(2.0)/$vn)}]
        set $k [list $db [expr {$db - 10*log10($idd/1e-6)}]]
    }
    append meas "dr_db [lindex $dr 0]\ndr_ua_db [lindex $dr 1]\n"
    append xc "dr_db [lindex $dr2 0]\ndr_ua_db [lindex $dr2 1]\n"
    set h [open $dir/meas.txt a]; puts -nonewline $h $meas; close $h
    set h [open $dir/xcheck.txt a]; puts -nonewline $h $xc; close $h
    set m [read_meas $dir/meas.txt]
    spit $dir/cand.ok ""
    puts [format "cand %d/%d %s %s: idd %.3g uA, G %.3g uS, CMRR %.3g dB, V1%% %s%.3g mV, vn %.3g nV/rtHz, DR %.3g dB, %.3g dB/uA, headroom %.0f mV (%.1f s)" \
        $idx $tot $name $corner [expr {[dict get $m idd]*1e6}] [expr {[dict get $m G]*1e6}] [dict get $m cmrr_db] \
        [expr {$v1f > 0 ? ">" : ($v1f < 0 ? "<" : "")}] [expr {$v1*1e3}] [expr {[dict get $m vn]*1e9}] \
        [dict get $m dr_db] [dict get $m dr_ua_db] [expr {[dict get $m headroom]*1e3}] [expr {([clock milliseconds] - $t0)/1000.0}]]
}

# ---------------------------------------------------------------- the table
# MOS section -> {corner at the lowest VDD, corner at the highest}, for sections with two supplies
proc corners_by_mos {} {
    set by {}
    dict for {n d} [spectab::corners] { dict lappend by [dict get $d mos] [list $n [dict get $d vdd]] }
    set out {}
    dict for {mos l} $by {
        if {[llength $l] < 2} continue
        set l [lsort -real -index 1 $l]
        lappend out $mos [list [lindex $l 0 0] [lindex $l end 0]]
    }
    return $out
}
# the worst {corner value} of PAIRS {corner value}: HOW max the largest, min the smallest; the first of equals
proc worst_of {pairs how} {
    set w ""
    foreach p $pairs {
        lassign $p c v
        if {$w eq "" || ($how eq "max" ? $v > [lindex $w 1] : $v < [lindex $w 1])} { set w [list $c $v] }
    }
    return $w
}
# {smallest largest} of XS
proc range_of {xs} { list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] }
# column: title, key, unit scale, format, worst is min|max
set ::cols {
    {"idd (uA)"            idd        1e6 %.2f max}
    {"G (uS)"              G          1e6 %.2f min}
    {"CMRR (dB)"           cmrr_db    1   %.1f min}
    {"THD Ip 100 mV (%)"   thd_p_100m 1   %.2f max}
    {"THD Ip 200 mV (%)"   thd_p_200m 1   %.2f max}
    {"THD Ip-In 100 mV (%)" thd_d_100m 1  %.2f max}
    {"V1% (mV pk diff)"    v1pct      1e3 %.0f min}
    {"vn (nV/rtHz)"        vn         1e9 %.1f max}
    {"DR (dB)"             dr_db      1   %.1f min}
    {"DR/uA (dB)"          dr_ua_db   1   %.1f min}
    {"headroom (mV)"       headroom   1e3 %.0f min}
}
proc do_table {} {
    set cands [candidates]
    set typ $::typ_corner
    set rows {}; set fit {}; set irefs ""
    set r [bias_of $::ref]
    set target [dict get $r idd]
    foreach name [dict keys $cands] {
        set res {}
        foreach c $::all_corners {
            set dir [file join $::outroot $name gm_cand $c]
            if {![file exists $dir/cand.ok]} { die "no finished run $dir (tclsh flow/cand.tcl run $name $c)" }
            dict set res $c [read_meas $dir/meas.txt]
        }
        set b [bias_of $name]
        # same supply current: the typical run's idd against the reference's (1 %, the bias tolerance)
        set it [dict get $res $typ idd]
        if {abs($it/$target - 1) > 0.01} { die [format "%s: idd %.4g uA at %s, the reference draws %.4g uA (not within 1 %%)" $name [expr {$it*1e6}] $typ [expr {$target*1e6}]] }
        append irefs [format "| %s | %.4g | %.4g | %d |\n" $name [expr {[dict get $b iref]*1e6}] [expr {$it*1e6}] [expr {int([dict get $b bias_steps])}]]
        set row "| $name |"
        foreach col $::cols {
            lassign $col title key sc fmt how
            lassign [worst_of [lmap c $::all_corners { list $c [dict get $res $c $key] }] $how] wc wv
            set pre ""; set tpre ""
            if {$key in {v1pct dr_db dr_ua_db}} {
                set bw [dict get $res $wc v1pct_bound]; set bt [dict get $res $typ v1pct_bound]
                set pre [expr {$bw > 0 ? "> " : ($bw < 0 ? "< " : "")}]; set tpre [expr {$bt > 0 ? "> " : ($bt < 0 ? "< " : "")}]
            }
            append row " $pre[format $fmt [expr {$wv*$sc}]] ($wc) / $tpre[format $fmt [expr {[dict get $res $typ $key]*$sc}]] |"
            dict set worst $name $key $wv
        }
        # notes: the candidate's own, then what the runs show
        set notes [lindex [dict get $cands $name] 3]
        set sat {}
        foreach c $::all_corners {
            if {[dict get $res $c headroom] < 0} {
                set hd [lindex [slurp [file join $::outroot $name gm_cand $c headroom_dev.txt]] 0]
                lappend sat "$c ([lindex [split $hd .] end])"
            }
        }
        if {[llength $sat]} { append notes "; out of saturation at [join $sat {, }]" }
        set nb [llength [lsearch -all -exact [lmap c $::all_corners {dict get $res $c v1pct_bound}] 1]]
        if {$nb} { append notes "; 1 % THD not reached at the largest amplitude at $nb corner(s)" }
        # settling: V1 % in the first 12 periods against the settled one, and what still drifts
        foreach c $::all_corners { dict set set_ $c [read_meas [file join $::outroot $name gm_cand $c settle.txt]] }
        set ew [worst_of [lmap c $::all_corners { list $c [dict get $set_ $c v1pct_early] }] min]
        set dw [worst_of [lmap c $::all_corners { list $c [dict get $set_ $c drift_max] }] max]
        set et [dict get $set_ $typ v1pct_early]
        if {abs($et/[dict get $res $typ v1pct] - 1) > 0.05 || abs([lindex $ew 1]/[dict get $worst $name v1pct] - 1) > 0.05} {
            append notes [format "; settled after %d periods: in the first 12 periods V1%% is %.0f mV (%s) / %.0f mV" \
                [dict get $set_ $typ periods] [expr {[lindex $ew 1]*1e3}] [lindex $ew 0] [expr {$et*1e3}]]
        }
        # the DC slope against G at fin (quasi-floating gates: the attenuation acts above the
        # pseudo-resistors' corner only)
        set gr [expr {[dict get $res $typ G_dc]/[dict get $res $typ G]}]
        if {abs($gr - 1) > 0.1} { append notes [format "; DC slope G_dc = %.2f x G (%s)" $gr $typ] }
        # supply: G at the lowest VDD over G at the highest, per MOS corner
        set gv {}
        foreach {mos cs} [corners_by_mos] {
            lassign $cs lo hi
            lappend gv [expr {[dict get $res $lo G]/[dict get $res $hi G]}]
        }
        if {[llength $gv]} {
            append notes [format "; G(VDD %s V)/G(VDD %s V) %.2f to %.2f over the MOS corners" [dict get [spectab::corners] $lo vdd] \
                [dict get [spectab::corners] $hi vdd] {*}[range_of $gv]]
        }
        if {[lindex $dw 1] > 0.02} {
            append notes [format "; THD(Ip) still moves %.1f %% over the last quarter of the run (%s)" [expr {[lindex $dw 1]*100}] [lindex $dw 0]]
        }
        append row " $notes |"
        lappend rows $row
        if {![llength $sat]} { lappend fit [list $name [dict get $worst $name dr_ua_db]] }
    }
    set best [worst_of $fit max]
    set hdr "| candidate |"; set sep "|---|"
    foreach col $::cols { append hdr " [lindex $col 0] |"; append sep "---|" }
    append hdr " notes |"; append sep "---|"
    set tab "$hdr\n$sep\n[join $rows \n]\n"
    set corners [join $::all_corners {, }]
    set btxt [expr {$best eq "" ? "No candidate keeps every transistor in saturation at every corner." : \
        [format "Best on the worst-corner DR per microampere among the candidates whose transistors all stay in saturation at every corner: **%s** (%.1f dB)." [lindex $best 0] [lindex $best 1]]}]
    set su [read_meas [file join $::outroot $::ref gm_cand $typ setup.txt]]
    set mhz {x {format %.4g [expr {$x/1e6}]}}
    set md "# gm candidates for linear range (measured)\n\n"
    # the runs read: every candidate at every corner (make; make test runs the typical corner only and
    # writes no table), at the THD settling length run/param/CAND_NPER_MAX kept (empty: make's own)
    set pf [file join $::root run param CAND_NPER_MAX]
    set cap [expr {[file exists $pf] ? [string trim [slurp $pf]] : ""}]
    set runs "The runs read: run/cand/<candidate>/gm_cand/<corner>/ (meas.txt, settle.txt) at every corner, as the full `make` runs them (`make candidates`; `make test` runs the typical corner only and writes no table), and the bias search run/cand/<candidate>/gm_cand_bias/$typ/bias.txt"
    append runs [expr {$cap eq "" ? "; the THD runs at their full length (no CAND_NPER_MAX)." : "; the THD runs capped at $cap periods (run/param/CAND_NPER_MAX: `make test`'s short form, not the full `make`'s)."}]
    append md "Written by `make candidates` (flow/cand.tcl table) from run/cand/; bench bench/gm_cand.sp, candidates\n"
    append md "cells/gm/candidates/ (list and notes in candidates.tsv). Each cell is biased for the same supply\n"
    append md "current as `$::ref` at its nominal iref, at $typ ([format %.4g [expr {$target*1e6}]] uA, bias by secant steps\n"
    append md "to 1 %), and that iref is kept at every corner ($corners).\n\n"
    append md "Each cell: worst case over the [llength $::all_corners] corners (its corner) / the typical value ($typ). Drive: ideal\n"
    append md "differential, peak amplitude differential (v(inp) - v(inn)), outputs held at VDD/2 by 0 V sources.\n"
    append md "G = |i(outp)| / vd at [apply $mhz [dict get $su fin]] MHz. CMRR = 20 log10(G / |i(outp)| for a common-mode input). THD of\n"
    set per {}
    dict for {n c} $cands { dict lappend per [lindex $c 2] $n }
    set ptxt [join [lmap {p ns} $per {format "%s periods for %s" $p [join $ns {, }]}] "; "]
    set amps [lmap l [split [slurp [file join $::outroot $::ref gm_cand $typ amps.txt]] \n] {
        if {[llength $l] != 2 || [string index $l 0] eq "#"} continue; expr {round([lindex $l 1]*1e3)} }]
    append md "i(outp) and of i(outp) - i(outn) at [apply $mhz [dict get $su fin]] MHz: ngspice fourier (harmonics 2 to 9) over the last period of a\n"
    append md ".tran long enough to settle ($ptxt). V1% = the input at 1 % THD of\n"
    append md "i(outp), log-log interpolation between the amplitudes [join $amps {, }] mV.\n"
    append md "vn = input-referred noise density at [apply $mhz [dict get $su fin]] MHz (outputs on [format %.3g [expr {[dict get $su cload]*1e12}]] pF, DC held by an inductor), single\n"
    append md "output outp. DR = (V1%/sqrt 2) / (vn integrated over f0/Q = [format %.4g [expr {[dict get $su fbw]/1e3}]] kHz, mean power of the densities at\n"
    append md "[apply $mhz [dict get $su flo]], [apply $mhz [dict get $su fin]] and [apply $mhz [dict get $su fhi]] MHz). DR/uA = DR - 10 log10(idd / 1 uA). Headroom = smallest PSP vds - vdss over the\n"
    append md "cell's transistors (dummies MD*, pseudo-resistors MPR* and the triode MT* left out).\n\n"
    append md "$runs\n\n"
    append md $tab
    append md "\n$btxt\n\n"
    append md "Bias found (secant steps at $typ; the reference takes its own; run/cand/<candidate>/gm_cand_bias/$typ/bias.txt, idd from run/cand/<candidate>/gm_cand/$typ/meas.txt):\n\n| candidate | iref (uA) | idd at $typ (uA) | steps |\n|---|---|---|---|\n$irefs"
    spit [file join $::root docs gm_candidates.md] $md
    # the same table in the cell's README, between the markers (added under their heading once)
    set rf [file join $::root cells gm README.md]
    set rd [slurp $rf]
    set block "<!-- candidates:begin -->\n$tab\n$btxt\nFrom run/cand/<candidate>/gm_cand/<corner>/meas.txt (`make candidates`, part of `make`). Method, bias and corners: docs/gm_candidates.md.\n<!-- candidates:end -->"
    if {![regexp {<!-- candidates:begin -->.*<!-- candidates:end -->} $rd]} {
        set rd "[string trimright $rd \n]\n\n## Candidates (measured)\n\n$block\n"
    } else {
        regsub {<!-- candidates:begin -->.*<!-- candidates:end -->} $rd [string map {\\ \\\\ & \\&} $block] rd
    }
    spit $rf $rd
    puts "cand table: [dict size $cands] candidates x [llength $::all_corners] corners -> docs/gm_candidates.md, cells/gm/README.md"
    puts $tab
    puts $btxt
}

switch -- [lindex $argv 0] {
    list  { puts [join [dict keys [candidates]] " "] }
    ref   { candidates; puts $::ref }
    bias - run { kit_check }
}
switch -- [lindex $argv 0] {
    list - ref {}
    bias  { if {[llength $argv] != 2} { die "usage: tclsh flow/cand.tcl bias NAME" }; do_bias [lindex $argv 1] }
    run   {
        set use "usage: tclsh flow/cand.tcl run NAME CORNER ?-nper_max N?"
        if {[llength $argv] ni {3 5} || ([llength $argv] == 5 && ([lindex $argv 3] ne "-nper_max" || ![string is integer -strict [lindex $argv 4]] || [lindex $argv 4] < 1))} { die $use }
        do_run {*}[lrange $argv 1 2] [lindex $argv 4]
    }
    table { do_table }
    default { die "usage: tclsh flow/cand.tcl list | ref | bias NAME | run NAME CORNER | table" }
}
