# Bad input cases

Each folder holds `case.txt` and the inputs it needs; `tests/badinput.tcl` runs them all.
Each must end non-zero with a clear message (the `pattern`), and touch no run folder but its
own (`own`).

Every case runs in its own copy of the repository, `run/tests/badinput/<case>/tree`: the sources
(flow bench blocks cells spec, tests/faults; tests/tree.tcl `tree_copy`), tests/*.tcl, a link to
tests/cases, the hand sizing and the netlists when the run has them (`tree_netlists`), and a guard
file, `run/badinput_guard.txt`, dated an hour back. The command runs from the copy's root, so the
flow scripts it names (and the scripts they call, which find run/ from their own place) write into
the copy's run/. The snapshot before and after (every file's mtime, size and inode, every folder)
is of the copy's run/ only, and must agree outside the case's own folder: a case that makes,
rewrites or deletes anything there fails, the copied hand sizing, netlists and guard file
included. Nothing outside the copy is looked at, so other jobs writing under the repository's run/
meanwhile (`make -j` runs `runtests` beside `selftest`; tests/pex_repeat.tcl writes
run/tests/pex_repeat) cannot fail a case. A case's copy is removed when it behaved and left for a
look when it did not.

    cmd ARGS...     the command, run from the copy's root; @CASE@ is this case's folder (in the
                    repository), @TREE@ the copy
    pattern REGEX   the output must match it (the message names the fault)
    own PATH        the one run folder the command may create or change, relative to the copy
                    (run/...; optional); the folders above it that it had to make are its too
    patch FILE      a patch in this folder (first lines: a deliberate test bug), applied with
                    patch -p1 to the copy, so that the unchanged flow runs on the patched sources

## The guard's own cases

`tests/cases/badinput_guard/<case>/case.txt` (same format, run by tests/badinput.tcl after these)
hold the guard itself to account; each has one more line:

    guard pass           the guard must pass the case
    guard fail REGEX     the guard must fail it for touching its copy's run/, its message
                         matching REGEX (a planted case: its patch makes the flow touch run/)
    writer FILE          (optional) a Tcl script in the case's folder started in the background
                         with the folder run/tests/badinput_writer of the repository: another
                         job writing under run/ from before the first snapshot until after the
                         second (it writes DIR/count; it stops on DIR/stop and writes DIR/done)

- `concurrent_writer`: another job writes, rewrites and removes files under
  run/tests/badinput_writer while the case runs (at least three writes between the snapshots, or
  the case cannot run and fails): the guard must pass.
- `own_folder`: the patched bench makes its run folder (and the folders above) before it refuses
  the corner, and the case owns that folder: the guard must pass.
- `planted_new_folder`: the same patch without `own`: the guard must fail on run/gm.
- `planted_rewrite`, `planted_delete`: the patched bench's usage appends to every file under the
  copy's run/, or deletes all of run/: the guard must fail on the guard file (and the hand sizing
  and netlists copied beside it).
