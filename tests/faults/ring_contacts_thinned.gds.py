# DELIBERATE TEST BUG (tests/fault.tcl runs it on a copy of the built GDS): the guard ring's left side keeps one contact in ten (3.4 um pitch, 3.24 um between contacts).
# Must be caught by the ring check (ring stretch without contacts).
import os, sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gdsedit import gap, m1_break, thin
thin(sys.argv[1], "left", 10)
