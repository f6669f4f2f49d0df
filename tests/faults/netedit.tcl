# Edits of a copy of an LVS netlist for the planted faults (tests/faults/*.net.tcl source it).
# Each fails loudly when its target is not found, so a fault is never planted silently wrong.
proc netedit_read {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc netedit_write {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

# the parameter PARAM of device DEV (its instance line) set to VALUE
proc netedit_param {f dev param value} {
    set t [netedit_read $f]
    set n [regsub -line -nocase "^($dev\\s\[^\\n\]*\\m$param=)\\S+" $t "\\1$value" t]
    if {$n != 1} { puts "netedit: $dev $param= found $n times in $f"; exit 1 }
    netedit_write $f $t
    puts "netedit: $dev $param=$value in $f"
}

# two pins swapped in the .subckt TOP line
proc netedit_swap_pins {f top a b} {
    set t [netedit_read $f]
    if {![regexp -line -nocase "^\\.subckt\\s+$top\\s+(.*)$" $t line rest]} { puts "netedit: no .subckt $top in $f"; exit 1 }
    set toks [split [string trim $rest]]
    set ia [lsearch -exact $toks $a]; set ib [lsearch -exact $toks $b]
    if {$ia < 0 || $ib < 0} { puts "netedit: .subckt $top has no pin $a or $b"; exit 1 }
    lset toks $ia $b; lset toks $ib $a
    set new ".subckt $top [join $toks { }]"
    set t [string map [list $line $new] $t]
    netedit_write $f $t
    puts "netedit: $line -> $new"
}
