#!/usr/bin/env bash
# Run one command and write one CPU-budget record of it (flow/budget.tcl prints the table).
# usage: flow/timed.sh TARGET COMMAND ARG...     (the Makefile's $(TIMED): TARGET is make's $@)
# CPU = user + system of the command's process tree (bash's `times` for the children it waited
# for); wall = its elapsed time. The record is one file of run/budget/rec/ (UNGYRE_BUDGET_DIR
# overrides run/budget), so parallel jobs never write the same file; a .run file marks the
# command while it runs and is left behind if it is killed (budget.tcl then fails).
# Nested under another timed command (UNGYRE_BUDGET_IN set) it only runs the command: the outer
# record already counts it.
target=$1; shift
if [ -n "${UNGYRE_BUDGET_IN:-}" ]; then "$@"; exit $?; fi
here=${BASH_SOURCE[0]%/*}; [ "$here" = "${BASH_SOURCE[0]}" ] && here=.
dir=${UNGYRE_BUDGET_DIR:-$here/../run/budget}/rec

# the record's key from the target: run/BLOCK.../KIND/CORNER/FILE is a bench run; fault-NAME a
# planted fault; another target is named by the script it runs (selftest: gates, ...)
script=$1
for a in "$@"; do case $a in *.tcl|*.py|*.sh) script=$a; break;; esac; done
script=${script##*/}; script=${script%.*}
IFS=/ read -r -a p <<< "$target"
n=${#p[@]}
if [ "${p[0]}" = run ] && [ "$n" -ge 5 ]; then
    section=bench; kind=${p[n-3]}; corner=${p[n-2]}
    block=$(IFS=/; echo "${p[*]:1:n-4}")
elif [[ $target == fault-* ]]; then
    section=fault; kind=fault; block=${target#fault-}; corner=-
elif [[ $target == */* ]]; then
    section=flow; kind=$script; block=$target; corner=-
else
    section=group; kind=$target; block=$script; corner=-
fi

# user + system of the children this shell has waited for, from `times` (its second line), in ms
child_ms() {
    local l
    times > "$f.t" && { read -r _; read -r l; } < "$f.t" || return 1
    [[ $l =~ ^([0-9]+)m([0-9]+)\.([0-9]{3})s\ ([0-9]+)m([0-9]+)\.([0-9]{3})s$ ]] || { echo "timed.sh: cannot read bash's times: '$l'" >&2; return 1; }
    local r=("${BASH_REMATCH[@]/#/10#}")
    ms=$(( ((r[1] + r[4]) * 60 + r[2] + r[5]) * 1000 + r[3] + r[6] ))
}
fmt() { printf '%d.%03d' $(($1 / 1000)) $(($1 % 1000)); }

mkdir -p "$dir" || { echo "timed.sh: cannot make $dir" >&2; exit 1; }
start=$EPOCHREALTIME
f=$dir/${start/[.,]/}.$$
printf 'target %s\nstart %s\n' "$target" "${start/,/.}" > "$f.run" || { echo "timed.sh: cannot write $f.run" >&2; exit 1; }
child_ms || exit 1; c0=$ms
export UNGYRE_BUDGET_IN=$target
"$@"; rc=$?
end=$EPOCHREALTIME
child_ms || exit 1
w=$(( (${end/[.,]/} - ${start/[.,]/}) / 1000 ))
printf 'section %s\nkind %s\nblock %s\ncorner %s\ncpu_s %s\nwall_s %s\nrc %d\nstart %s\ntarget %s\n' \
    "$section" "$kind" "$block" "$corner" "$(fmt $((ms - c0)))" "$(fmt $w)" "$rc" "${start/,/.}" "$target" > "$f.tmp" \
    && mv "$f.tmp" "$f.rec" && rm -f "$f.run" "$f.t" || { echo "timed.sh: cannot write the record $f.rec" >&2; exit 1; }
exit $rc
