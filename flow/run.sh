#!/bin/sh
# sar_cal through the stock ORFS flow on sky130hd, from a clean folder, then its figures
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)

# Under signoff every run gets its own folder, so that runs side by side stay apart.
if [ -n "${SIGNOFF_DIR:-}" ]; then
    mkdir -p "$SIGNOFF_DIR"
    work=$(cd "$SIGNOFF_DIR" && pwd)/orfs
else
    work=$root/build/flow
fi

: "${FLOW_HOME:?is not set}" "${PDK_ROOT:?is not set}"
for tool in make yosys openroad klayout python3; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "flow: $tool is not installed" >&2
        exit 1
    fi
done

rm -rf "$work"
mkdir -p "$work/home"

# KLayout reads its settings and macros from HOME and writes there, so the
# tools get a HOME of their own and a user's setup stays out of the run.
HOME=$work/home
export HOME

# An outer make passes its flags and variables down, and ORFS must not see them.
unset MAKEFLAGS MAKELEVEL MFLAGS MAKEOVERRIDES

# The platform's KLayout deck runs on the final GDS too. ORFS's own lvs target
# fails as installed, so nothing here calls it.
if ! make -C "$work" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" FLOW_VARIANT=base \
        all drc > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: ORFS failed, see $work/flow.log" >&2
    exit 1
fi

python3 "$root/flow/report.py" "$work"
