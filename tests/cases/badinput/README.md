# Bad input cases

Each folder holds `case.txt` and the inputs it needs; `tests/badinput.tcl` runs them all.
Each must end non-zero with a clear message (the `pattern`), and touch no run folder but its
own (`own`, relative to the repository; the snapshot of `run/` before and after must agree
outside it).

    cmd ARGS...     the command, run from the repository root; @CASE@ is this case's folder
    pattern REGEX   the output must match it (the message names the fault)
    own PATH        the one run folder the command may create or change (optional)
    patch FILE      a patch in this folder (first lines: a deliberate test bug), applied with
                    patch -p1 to a copy of the repository in OWN/tree; @TREE@ is that copy, so the
                    unchanged flow runs on the patched sources (needs own)
