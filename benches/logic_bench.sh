#!/bin/bash
# ============================================================================
# logic_bench.sh    SAR logic on the real-number model, in Icarus
# ============================================================================

set -u

work=${SIGNOFF_DIR:-build/logic_bench}
mkdir -p "$work"

# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------

# One MIM unit of 2.63 fF is 2 LSB. The parasitic only scales the top-plate
# swing. The hold is the arbiter's minimum of 1 ns after cmp_clk falls.
common=(+cap_256=336.64 +cap_128=168.32 +cap_32=42.08 +cap_8=10.52 +cap_4=5.26
        +cap_2=2.63 +cap_1=1.315 +cap_term=1.315
        +noise_uv=0 +noiseless +temp_c=27 +seed=1 +hold_ns=1.0)

nominal=(+run=nominal +nominal +cap_512=673.28 +cap_64=84.16 +cap_16=21.04
         +cap_32rp=21.04 +cap_32rn=21.04 +cap_parasitic=150 +offset_mv=0
         +decision_ns=30)

# 512 bank 1 % high, 64 bank 0.7 % low, 16 bank 1.5 % high, the 32r halves
# 2 % high and 1.5 % low, a larger parasitic, an offset of 0.4 mV and a late
# decision
skewed=(+run=skewed +cap_512=680.0128 +cap_64=83.57088 +cap_16=21.3556
        +cap_32rp=21.4608 +cap_32rn=20.7244 +cap_parasitic=210 +offset_mv=0.4
        +decision_ns=45)

# ----------------------------------------------------------------------------
# Compile
# ----------------------------------------------------------------------------

if ! iverilog -g2012 -o "$work/saflo_logic_bench.vvp" tests/logic/saflo_logic_bench.sv \
        model/saflo_core_model.sv rtl/saflo_sar.sv; then
    echo "logic_bench: compile failed" >&2
    exit 1
fi

# ----------------------------------------------------------------------------
# Simulate, once per set of weights
# ----------------------------------------------------------------------------

# Arguments go to both runs, for example +printed=100000 to list every failure
result=0
for run in nominal skewed; do
    if [ $run = nominal ]; then arguments=("${nominal[@]}"); else arguments=("${skewed[@]}"); fi
    log="$work/logic_bench_$run.log"
    vvp -n "$work/saflo_logic_bench.vvp" "${common[@]}" "${arguments[@]}" "$@" > "$log" 2>&1
    status=$?
    echo "== $run weights"
    cat "$log"
    if [ $status -ne 0 ]; then
        echo "logic_bench: $run simulation exited with $status" >&2
        result=1
    elif ! grep -Eq '^failures = [0-9]+$' "$log"; then
        echo "logic_bench: no failures figure in the $run log" >&2
        result=1
    fi
done
exit $result
