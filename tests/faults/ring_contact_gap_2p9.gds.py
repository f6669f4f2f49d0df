# DELIBERATE TEST BUG (tests/fault.tcl runs it on a copy of the built GDS): a 2.9 um stretch of the guard ring's top side without contacts, just inside the ring check's 3.0 um.
# Must pass the ring check (its just-inside case).
import os, sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gdsedit import gap, m1_break, thin
gap(sys.argv[1], "top", 2.9)
