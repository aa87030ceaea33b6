#!/bin/sh
# sh benches/logic/run.sh [PARAMS], from any folder; builds and runs in $SIGNOFF_DIR (build/logic without it)
set -eu
cd "$(dirname "$0")/../.."
params=${1:-tests/cases/model_ideal.params}
run_dir=${SIGNOFF_DIR:-build/logic}
model=model/ratio_analog_model.sv
bench=benches/logic/ratio_logic_tb.sv
mkdir -p "$run_dir"

fail() {
    echo "logic bench: $*" >&2
    exit 1
}

[ -f "$params" ] || fail "$params is missing"

# one name = number a line; any other line stops the bench, before the model reads the file itself
parsed=$(awk '
    { sub(/#.*/, "") }
    /^[ \t]*$/ { next }
    /^[ \t]*[a-z][a-z0-9_]*[ \t]*=[ \t]*[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?[ \t]*$/ {
        gsub(/[ \t]/, "")
        split($0, pair, "=")
        if (pair[1] in seen) { print FILENAME ":" NR ": " pair[1] " given twice" > "/dev/stderr"; bad = 1 }
        seen[pair[1]] = 1
        printf "+%s ", $0
        next
    }
    { print FILENAME ":" NR ": not a parameter line: " $0 > "/dev/stderr"; bad = 1 }
    END { exit bad }' "$params") || fail "$params does not parse"

for name in ota_gain ota_slew loop_tau cs_a cf_a cs_b cf_b cin amplify_time sample_delay comparator_delay \
        tap1 tap3 tap5 tap7 refp refn stage_trip_high stage_trip_low comparator_cm_gain residue_cm flash_trip1 flash_trip2 flash_trip3 \
        noise_rms input_tau input_cap ron_1 ron_2 ron_3 ron_4 ron_5; do
    case " $parsed" in
        *" +$name="*) ;;
        *) fail "$params has no $name" ;;
    esac
done

[ -f "$model" ] || fail "$model is missing"
iverilog -g2012 -s ratio_logic_tb -o "$run_dir/logic_model.vvp" "$bench" rtl/ratio_ctrl.sv "$model" \
    || fail "the model bench does not compile"
iverilog -g2012 -s ratio_logic_tb -DBENCH_BITS -o "$run_dir/logic_bits.vvp" "$bench" rtl/ratio_ctrl.sv \
    || fail "the bench-driven bench does not compile"

codes=0
failures=0
unknowns=0

# one run, whose counts go to the totals, or which must fail when its bits come too late
simulate() {
    expect=$1
    label=$2
    kind=$3
    shift 3
    log="$run_dir/$label.log"
    vvp -n "$run_dir/logic_$kind.vvp" "$@" > "$log" 2>&1 || { tail -n 20 "$log" >&2; fail "run $label stopped"; }
    [ "$expect" = late ] || grep '^FAIL' "$log" | head -n 5 | sed "s/^/$label: /"
    counts=$(awk '
        /^codes_checked = [0-9]+$/ { c = $3; n++ }
        /^failures = [0-9]+$/ { f = $3; n++ }
        /^unknown_outputs = [0-9]+$/ { u = $3; n++ }
        END { if (n != 3) exit 1; print c, f, u }' "$log") || fail "run $label printed no summary"
    set -- $counts
    echo "$label: codes checked $1, failures $2, unknown outputs $3"
    if [ "$expect" = late ]; then
        if [ "$2" -eq 0 ]; then
            echo "$label: bits outside the capture window went unnoticed"
            failures=$((failures + 1))
        fi
        return
    fi
    codes=$((codes + $1))
    failures=$((failures + $2))
    unknowns=$((unknowns + $3))
}

# model on the given parameters
simulate counted model model +params="$params"

# comparator delay swept through the capture window: a group's bits settle sample_delay + comparator_delay
# after its latch edge, and must do so before its own capture edge half a period (50 ns) later
sample_delay=$(echo "$parsed" | tr ' ' '\n' | sed -n 's/^+sample_delay=//p')
for delay in 0.1e-9 5e-9 20e-9 35e-9 45e-9; do
    swept="$run_dir/comparator_delay_$delay.params"
    sed "s/^[ \t]*comparator_delay[ \t]*=.*/comparator_delay = $delay/" "$params" > "$swept"
    margin=$(awk -v s="$sample_delay" -v d="$delay" 'BEGIN { print (s + d < 49e-9) ? "inside" : "outside" }')
    [ "$margin" = inside ] || fail "comparator_delay $delay with sample_delay $sample_delay leaves the capture window"
    simulate counted "model_comparator_delay_$delay" model +params="$swept"
done
late_delay=$(awk -v s="$sample_delay" 'BEGIN { printf "%.4g", 51e-9 - s }')
sed "s/^[ \t]*comparator_delay[ \t]*=.*/comparator_delay = $late_delay/" "$params" > "$run_dir/comparator_delay_late.params"
simulate late model_comparator_delay_late model +params="$run_dir/comparator_delay_late.params"

# bench-driven bits with an offset, settling across the whole window, then outside it
simulate counted bits bits
simulate late bits_late bits +late_bits

echo "codes_checked = $codes"
echo "unknown_outputs = $unknowns"
echo "failures = $failures"
