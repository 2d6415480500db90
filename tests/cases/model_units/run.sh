#!/usr/bin/env bash
# model tests: known answers (model_units.cpp), garbled params that must fail, the lane
# replay on the synthetic folder.   tests/cases/model_units/run.sh [WORKDIR]
set -uo pipefail
root=$(cd "$(dirname "$0")/../../.." && pwd)
work=${1:-$root/build/run/model_units}
mkdir -p "$work"
src=(params.cpp lane.cpp wave.cpp measure.cpp replay.cpp)
rm -f "$work/model_units" "$work/model_lane"
g++ -O2 -std=c++17 -Wall -Wextra -I"$root/model" -o "$work/model_units" "$root/tests/cases/model_units/model_units.cpp" \
    "${src[@]/#/$root/model/}" 2>&1 | sed 's/^/  /' || true
g++ -O2 -std=c++17 -Wall -Wextra -DMODEL_NO_LOGIC -I"$root/model" -o "$work/model_lane" "$root/model/erdwin_model.cpp" \
    "${src[@]/#/$root/model/}" 2>&1 | sed 's/^/  /' || true
for p in model_units model_lane; do
    [[ -x $work/$p ]] || { echo "FAIL build of $p"; echo "0 passed, 1 failed"; exit 1; }
done
pass=0; fail=0
ok()  { echo "ok   $1"; pass=$((pass + 1)); }
bad() { echo "FAIL $1: $2"; fail=$((fail + 1)); }

# the synthetic folder, written by its generator (not committed)
syn=$work/synthetic
python3 "$root/tests/cases/model_synthetic/make_params.py" "$syn" || { echo "FAIL make_params"; echo "0 passed, 1 failed"; exit 1; }
"$work/model_units" "$syn" > "$work/units.out"
rc=$?
cat "$work/units.out" | grep -v "passed,"
read -r up _ uf _ < <(tail -1 "$work/units.out")
pass=$((pass + ${up:-0})); fail=$((fail + ${uf:-1}))
[[ $rc -eq 0 || ${uf:-1} -gt 0 ]] || bad model_units "exit $rc"

# garbled params: each copy of the synthetic folder with one fault must be refused
refuse() {
    local name=$1 edit=$2 d=$work/garbled_$1
    rm -rf "$d"; cp -r "$syn" "$d"; (cd "$d" && eval "$edit")
    if "$work/model_units" --read "$d" > /dev/null 2> "$d.err"; then bad "garbled_$name" "accepted"
    else ok "garbled_$name ($(head -1 "$d.err" | sed "s|$work/||"))"; fi
}
refuse missing_name     "sed -i '/^ins_mck /d' params.txt"
refuse bad_number       "sed -i 's/^t_ck0 = .*/t_ck0 = 5.4e-1x/' params.txt"
refuse short_table      "sed -i 's/^\(dref_v = \S*\) /\1XX/; s/XX\S* / /' params.txt"
refuse twice            "echo 'vdd = 0.7' >> params.txt"
refuse no_value         "sed -i 's/^vddq = .*/vddq =/' params.txt"
refuse not_integer      "sed -i 's/^a_even = .*/a_even = -5.5/' params.txt"
refuse phase_disagrees  "sed -i 's/^rx_phase = .*/rx_phase = 2/' params.txt"
refuse dat_columns      "sed -i '5s/$/ 0.1/' pulse_even.dat"
refuse dat_time_back    "sed -i '6s/^\S*/1e-12/' pulse_odd.dat"
refuse dat_missing      "rm aggr_ck.dat"
refuse dat_text         "sed -i '7s/.*/nan 0/' ck_period.dat"
refuse missing_dcc_step "sed -i '/^dcc_step_ps /d' params.txt"
refuse dcc_step_sign    "sed -i 's/^dcc_step_ps = .*/dcc_step_ps = -1.0/' params.txt"
"$work/model_units" --read "$syn" > /dev/null 2>&1 && ok "synthetic_read" || bad synthetic_read "refused"

# lane replay on the synthetic folder: ddly 25 samples the eye's centre, ddly 43 its edge
lane() { "$work/model_lane" lane --params "$syn" --ddly "$1" --dref 28 --mdly 40 --mref 40 --trim-e 30 --trim-o 33 \
         --trim-m 31 --dcc 16 --out "$work"; }
fig() { awk -v n="$1" '$1 == n {print $3}' "$2"; }
lane 25 > "$work/lane25.out" 2> "$work/lane25.err"
if [[ $? -eq 0 && $(fig model_lane_errors "$work/lane25.out") == 0 && -n $(fig model_latency_bits "$work/lane25.out") ]]
then ok "lane_centre ($(tr '\n' ' ' < "$work/lane25.out"))"; else bad lane_centre "$(cat "$work/lane25.out" "$work/lane25.err")"; fi
# the eye file reads back through tools/eye with the figures the model printed
g++ -O2 -std=c++17 -o "$work/eye" "$root/tools/eye.cpp" || bad eye_build "g++"
t_end=$(awk '$1 == "t_word0" {printf "%.6e", $3 - 30e-12 + 76 * 8 * 62.5e-12}' "$syn/params.txt")
"$work/eye" --from 4e-9 --to "$t_end" "$work/model_eye.dat" > "$work/eye.out" 2> /dev/null
h1=$(fig eye_height_mv "$work/eye.out"); h2=$(fig model_eye_height_mv "$work/lane25.out")
[[ -n $h1 && $h1 == "$h2" ]] && ok "lane_eye_file ($h1 mV)" || bad lane_eye_file "tools/eye $h1, model $h2"
lane 45 > "$work/lane45.out" 2>&1
e45=$(fig model_lane_errors "$work/lane45.out")
[[ -n $e45 && $e45 -gt 0 ]] && ok "lane_edge_has_errors ($e45)" || bad lane_edge_has_errors "errors ${e45:-none}"
"$work/model_lane" lane --params "$syn" --ddly 25 > /dev/null 2>&1 && bad lane_missing_code "accepted" || ok lane_missing_code
"$work/model_lane" lane --params "$syn" --ddly 64 --dref 28 --mdly 0 --mref 0 --trim-e 0 --trim-o 0 --trim-m 0 \
    --dcc 16 > /dev/null 2>&1 && bad lane_code_range "accepted" || ok lane_code_range
"$work/model_lane" lane --params "$syn" --ddly 25 --dref 28 --mdly 40 --mref 40 --trim-e 30 --trim-o 33 --trim-m 31 \
    --dcc 32 > /dev/null 2>&1 && bad lane_dcc_range "accepted" || ok lane_dcc_range

echo "$pass passed, $fail failed"
[[ $fail -eq 0 ]]
