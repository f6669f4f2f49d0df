# Pins of `.subckt TOP ...` in a SPICE file (continuation lines joined, parameters dropped),
# "" when the file or the subckt is absent. Sourced by flow/extract.tcl (inside Magic),
# flow/pinorder.tcl and flow/layout.tcl: one parser for the pin order they compare.
proc subckt_pins {f top} {
    if {![file exists $f]} { return "" }
    set h [open $f]; set txt [read $h]; close $h
    regsub -all {\n\+} $txt " " txt
    foreach l [split $txt \n] {
        if {[regexp -nocase "^\\.subckt\\s+$top\\s+(.*)$" [string trim $l] -> rest]} {
            set pins {}
            foreach t $rest { if {[string first = $t] < 0} { lappend pins $t } }
            return $pins
        }
    }
    return ""
}
