#!/usr/bin/env tclsh
# tests/deck_largest.tcl -- the largest change of bench/gm_supply.sp (dI_vdd_pct): the deck's own
# lines between "* largest:begin" and "* largest:end" (and "largest-idd"), run by ngspice on planted
# currents (no circuit). Unequal changes with the largest first, last and in between, of either
# sign; each must give the signed change of largest magnitude, by PSP ids and by the partners.
set here [file dirname [file normalize [info script]]]
set repo [file dirname $here]
proc slurp {p} { set f [open $p]; set s [read $f]; close $f; return $s }
set deck [slurp [file join $repo bench gm_supply.sp]]
proc block {deck tag} {
    if {![regexp "\\* $tag:begin\n(.*?)\\* $tag:end" $deck -> b]} { puts "deck-largest: no '$tag' block in bench/gm_supply.sp"; exit 1 }
    return $b
}
set main [block $deck largest]
set idd [block $deck largest-idd]
if {[auto_execok ngspice] eq ""} { puts "deck-largest: no ngspice"; exit 1 }
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] deck_largest.[pid]]
file mkdir $tmp
set npass 0; set nfail 0
# changes (%) of idd mb1 mb3p mb4p m3pa m6pa, the partners' of mb1..m6pa, the .tran idd's; want: dmax, dpmax
proc run {name ch pch tch want} {
    set s "* deck_largest\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n"
    foreach c $ch k {0 1 2 3 4 5} { append s "set i${k}1 = \"1e-6\"\nset i${k}2 = \"[expr {1e-6*(1 + $c/100.0)}]\"\n" }
    foreach c $pch k {1 2 3 4 5} { append s "set p${k}1 = \"2e-6\"\nset p${k}2 = \"[expr {2e-6*(1 + $c/100.0)}]\"\n" }
    append s $::main
    append s "let dit = $tch\n" $::idd
    append s "echo \"RESULT \$&dmax \$&dpmax\"\n.endc\n.end\n"
    set f [file join $::tmp deck.sp]; set h [open $f w]; puts -nonewline $h $s; close $h
    if {[catch {exec sh -c "cd $::tmp && ngspice -b deck.sp 2>&1"} out]} { incr ::nfail; puts "FAIL $name: ngspice: $out"; return }
    if {![regexp {RESULT (\S+) (\S+)} $out -> d dp]} { incr ::nfail; puts "FAIL $name: no result:\n$out"; return }
    lassign $want wd wdp
    if {abs($d - $wd) < 1e-6 && abs($dp - $wdp) < 1e-6} { incr ::npass; puts "ok   $name ($d, $dp)" } else {
        incr ::nfail; puts "FAIL $name: got $d, $dp; want $wd, $wdp"
    }
}
run "largest first (supply, negative)"  {-7 1 -2 3 -4 5}  {1 -2 3 -4 5}  0.5  {-7 5}
run "largest last (output, positive)"   {1 -2 3 -4 5 -7}  {-7 5 -4 3 -2}  0.5  {-7 -7}
run "largest in between (sink)"         {1 -2 3 -8 5 -4}  {1 -2 3 -6 5}   -9   {-8 -9}
run "all positive, largest mid"         {1 2 6 3 4 5}     {5 4 3 6 2}    1     {6 6}
# planted: a small change everywhere but one large positive one, so that the smallest (or the most
# negative) taken for the largest gives another answer
run "one large positive among small negatives" {-1 -1 9 -1 -1 -1} {-1 9 -1 -1 -1} -1 {9 9}
file delete -force $tmp
puts "deck-largest: $npass passed, $nfail failed"
exit [expr {$nfail > 0}]
