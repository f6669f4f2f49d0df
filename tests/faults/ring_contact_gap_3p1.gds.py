# DELIBERATE TEST BUG (tests/fault.tcl runs it on a copy of the built GDS): a 3.1 um stretch of the guard ring's top side without contacts, just past the ring check's 3.0 um; the other three sides keep theirs.
# Must be caught by the ring check (ring stretch without contacts).
import os, sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gdsedit import gap, m1_break, thin
gap(sys.argv[1], "top", 3.1)
