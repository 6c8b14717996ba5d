#!/bin/bash
# ============================================================================
# logic_reset.sh    Reset test of the SAR logic in Icarus
# ============================================================================

set -u

work=${SIGNOFF_DIR:-build/logic_reset}
mkdir -p "$work"

# Compile
if ! iverilog -g2012 -o "$work/saflo_sar_reset.vvp" \
        tests/logic/saflo_sar_reset_tb.sv rtl/saflo_sar.sv; then
    echo "logic_reset: compile failed" >&2
    exit 1
fi

# Simulate
vvp -n "$work/saflo_sar_reset.vvp" > "$work/logic_reset.log" 2>&1
status=$?
cat "$work/logic_reset.log"
if [ $status -ne 0 ]; then
    echo "logic_reset: simulation exited with $status" >&2
    exit 1
fi

# A run that printed no figure did not finish its test.
if ! grep -Eq '^unknown_outputs = [0-9]+$' "$work/logic_reset.log"; then
    echo "logic_reset: no unknown_outputs figure in the log" >&2
    exit 1
fi
