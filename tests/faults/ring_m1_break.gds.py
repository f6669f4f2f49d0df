# DELIBERATE TEST BUG (tests/fault.tcl runs it on a copy of the built GDS): the guard ring's Metal1 cut across its right side over 1 um (with the contacts under the cut), diffusion left whole.
# Must be caught by the ring check (Metal1 on the ring is broken).
import os, sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gdsedit import gap, m1_break, thin
m1_break(sys.argv[1], "right", 1.0)
