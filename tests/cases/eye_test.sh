#!/usr/bin/env bash
# eye_test: tools/eye against waveforms whose eye is known by construction (eye_gen.cpp).
#   tests/cases/eye_test.sh [WORKDIR]      (default build/run/tools/eye_test)
# Tolerances: height 0.5 mV, width 0.01 UI, centre 0.5 ps (the 0.25 ps phase grid
# quantises width and centre by one step), UIs exact. Prints "N passed, N failed".
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${1:-$root/build/run/tools/eye_test}
mkdir -p "$work"
cxx="g++ -O2 -std=c++17"
$cxx -o "$work/eye" "$root/tools/eye.cpp" || exit 1
$cxx -o "$work/eye_gen" "$root/tests/cases/eye_gen.cpp" || exit 1
pass=0; fail=0
ok()  { echo "ok   $1"; pass=$((pass + 1)); }
bad() { echo "FAIL $1: $2"; fail=$((fail + 1)); }
win=(--from 1.01e-9 --to 18.51e-9)   # 140 whole clock periods, so the clock's mean is its mid-level

# figure NAME from "name = value" lines
fig() { awk -v n="$1" '$1 == n {print $3}' "$2"; }
near() { awk -v a="$1" -v b="$2" -v t="$3" 'BEGIN {exit !(a != "" && a - b <= t && b - a <= t)}'; }

# CASE: generate with GEN_ARGS, run eye with EYE_ARGS, compare with the generator's figures
known() {
    local name=$1; shift
    local gen=() eye=(); while [[ $1 != -- ]]; do gen+=("$1"); shift; done; shift; eye=("$@")
    local d=$work/$name
    if ! "$work/eye_gen" "${gen[@]}" "${win[@]}" --out "$d.txt" --bits-out "$d.bits" > "$d.expect"
    then bad "$name" "eye_gen failed"; return; fi
    "$work/eye" "${win[@]}" "${eye[@]}" --dump "$d.dump" "$d.txt" > "$d.out" 2> "$d.err"
    local rc=$? why=""
    [[ $rc -eq 0 ]] || why="exit $rc: $(cat "$d.err")"
    for f in height_mv:0.5 width_ui:0.01 centre_ps:0.5 uis:0; do
        local n=eye_${f%%:*} tol=${f#*:}
        local got; got=$(fig "$n" "$d.out"); local want; want=$(fig "expect_$n" "$d.expect")
        near "$got" "$want" "$tol" || why="$why $n = ${got:-none}, expected $want +- $tol;"
    done
    if [[ -z $why ]]; then ok "$name ($(tr '\n' ' ' < "$d.out"))"; else bad "$name" "$why"; fi
}

# CASE: EYE must exit with CODE (and print eye_height_mv = 0 when CODE is 2)
refuses() {
    local name=$1 code=$2 input=$3; shift 3
    "$work/eye" "$@" "$input" > "$work/$name.out" 2> "$work/$name.err"
    local rc=$?
    if [[ $rc -ne $code ]]; then bad "$name" "exit $rc, expected $code"; return; fi
    if [[ $code -eq 2 && $(fig eye_height_mv "$work/$name.out") != 0 ]]; then
        bad "$name" "no eye_height_mv = 0"; return
    fi
    ok "$name (exit $rc: $(head -1 "$work/$name.err"))"
}

# open eyes: clean NRZ; one post-cursor; post-cursor with edge jitter and clock skew;
# the same with the bits given; a negative skew; clock duty-cycle distortion; slow edges
known clean   --alpha 0    --rise 30e-12 -- 
known isi     --alpha 0.2  --rise 40e-12 --
known jitter  --alpha 0.15 --rise 35e-12 --jitter 8e-12 --skew 3e-12 --seed 7 --
known bits    --alpha 0.15 --rise 35e-12 --jitter 8e-12 --skew 3e-12 --seed 7 -- \
              --bits "$work/bits.bits"
known skewneg --alpha 0.1  --rise 25e-12 --jitter 4e-12 --skew -6e-12 --seed 3 --
known dcd     --alpha 0.1  --rise 30e-12 --ck-dcd 4e-12 --skew 1e-12 --
known slow    --alpha 0.25 --rise 55e-12 --jitter 2e-12 --amp 0.12 --low 0.04 --seed 5 --

# refusals: closed eye (post-cursor above the main cursor, bits given), clock at the wrong
# UI, a glitch on the clock, empty window, bits file too short, unparsable input,
# mismatched time columns, no file
"$work/eye_gen" --alpha 0.55 "${win[@]}" --out "$work/closed.txt" --bits-out "$work/closed.bits" \
    > /dev/null
refuses closed 2 "$work/closed.txt" "${win[@]}" --bits "$work/closed.bits"
refuses wrong_ui 1 "$work/clean.txt" "${win[@]}" --ui 125e-12
refuses empty_window 1 "$work/clean.txt" --from 30e-9
awk 'NR > 5000 && !done && $4 > 0.17 {$4 = 0; done = 1} 1' "$work/clean.txt" > "$work/glitch.txt"
refuses clock_glitch 1 "$work/glitch.txt" "${win[@]}"
head -5 "$work/clean.bits" > "$work/short.bits"
refuses short_bits 1 "$work/clean.txt" "${win[@]}" --bits "$work/short.bits"
printf ' 0 0.1 0\n 1e-12 0.1 1e-12\n' > "$work/three_columns.txt"
refuses three_columns 1 "$work/three_columns.txt"
printf ' 0 0.1 0 0.2\n 1e-12 0.1 2e-12 0.2\n' > "$work/time_columns.txt"
refuses time_columns 1 "$work/time_columns.txt"
refuses no_file 1 "$work/does_not_exist.txt"

echo "$pass passed, $fail failed"
[[ $fail -eq 0 ]]
