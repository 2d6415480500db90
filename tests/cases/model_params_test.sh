#!/usr/bin/env bash
# model_params_test: tools/model_params on inputs whose answer is known by construction.
#   tests/cases/model_params_test.sh [WORKDIR]      (default build/run/tools/model_params_test)
# toggle: in each code's window three decisions sample in - ref at toggle + 0.3, - 0.1 and
# + 0.1 mV (q = 1, 0, 1), toggle = (code - 31.5) x 1.5 mV + offset, for two slicers written
# in both orders; the table, the zero code and the trim code (nearest zero) must come back. quiet: a pulse run whose
# quiet part repeats every word, with a bump after t_quiet; t_ck0 and ck_start.dat must be
# the quiet clock's. dac: 64 operating points, the ladder rows (a fall, the worst of two
# differences). aperture: three slicers in two orders, the
# widest taken. first edges: two ideal clock paths whose dividers start on different pad
# edges (the build's merge keeps lo's and prints first_edge_code_dependent = 1), and a
# start window. Refusals: a garbled number (also in a start window), a short line, a
# missing windows file, a quiet part that does not repeat, an op that reused a plot.
# build: a whole decks folder (described at its section), run twice with the lo and hi
# clock decks' replay errors and divider phases swapped; the pulse responses, tables,
# insertion per code, word offsets, first edges and the worse replay error must come back.
# The word fit compares decisions from --t-settle on only: a word slip planted before it
# must pass and the same slip after it must fail, and so must words with the even and odd
# slicers swapped or a word's bits rotated. The clock decks' trims must be each toggle
# table's code nearest zero, within 3 mV of it. The lines' outputs: every half-period is
# 62.5 ps (printed as the narrowest); when a line loses a pulse or stops, the insertion or
# divider check that then fails names it, its time and code. The duty-cycle trim's step and
# its sensor's offset pass to params.txt as given; without either, the build refuses.
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${1:-$root/build/run/tools/model_params_test}
mkdir -p "$work"
g++ -O2 -std=c++17 -Wall -Wextra -o "$work/model_params" "$root/tools/model_params.cpp" || exit 1
mp=$work/model_params
source "$root/tests/cases/cases.sh"
# the delay line's node and loaded-node counts, from benches/lane.py
read -r line_nodes loaded_nodes < <(cd "$root/benches" && python3 -c 'import lane; print(lane.LINE_NODES, lane.LOADED_NODES)')
[[ -n $loaded_nodes ]] || { echo "FAIL setup: no LINE_NODES, LOADED_NODES in benches/lane.py"; exit 1; }

# ---- toggle: toggle.dat columns t in t q t ck for slicers A and B, 1 ns a code, decisions
# at 100, 350 and 600 ps into each window
mk() {
    local d=$1 oa=$2 ob=$3; mkdir -p "$d"
    awk -v oa="$oa" -v ob="$ob" -v dir="$d" 'BEGIN {
        for (c = 0; c < 64; c++) printf "%d %.6e %.6e\n", c, c * 1e-9, (c + 1) * 1e-9 > dir "/windows.txt"
        printf "0.1\n0.1\n" > dir "/refs.txt"
        offs[0] = 0.3e-3; offs[1] = -0.1e-3; offs[2] = 0.1e-3
        for (n = 0; n <= 64000; n++) {
            t = n * 1e-12; c = int(n / 1000); if (c > 63) c = 63; u = n - 1000 * c
            i = int((u - 100 + 125) / 250); if (i < 0) i = 0; if (i > 2) i = 2
            ck = 0; qi = -1
            for (j = 0; j < 3; j++) { r = 100 + 250 * j; if (u >= r && u < r + 60) ck = 0.7; if (u >= r + 50) qi = j }
            q = (qi < 0 || offs[qi] > 0) ? 0.7 : 0
            tg = (c - 31.5) * 1.5e-3
            printf "%.6e %.6e %.6e %g %.6e %g %.6e %.6e %.6e %g %.6e %g\n",
                t, 0.1 + tg + oa + offs[i], t, q, t, ck, t, 0.1 + tg + ob + offs[i], t, q, t, ck
        } }' > "$d/toggle.dat"
}
mk "$work/ab" 2e-3 -3e-3
mk "$work/ba" -3e-3 2e-3
check() {   # NAME DIR TAG1 TAG2 OFFSET_OF_TAG1 OFFSET_OF_TAG2
    local out; out=$("$mp" toggle "$2" "$3" "$4" 2> "$work/$1.err")
    local rc=$? why=""
    [[ $rc -eq 0 ]] || why="exit $rc: $(cat "$work/$1.err")"
    for k in 1 2; do
        local tag off; [[ $k == 1 ]] && { tag=$3; off=$5; } || { tag=$4; off=$6; }
        local v32; v32=$(awk -v n="toggle_$tag" '$1 == n {print $35}' <<< "$out")
        awk -v a="$v32" -v b="$off" 'BEGIN {exit !(a != "" && (a - (0.75e-3 + b))^2 < 1e-12)}' ||
            why="$why toggle_$tag at code 32 = ${v32:-none}, expected $(awk -v b="$off" 'BEGIN {print 0.75e-3 + b}');"
    done
    local za; za=$(awk -v n="zero_code_$3" '$1 == n {print $3}' <<< "$out")
    local want=$([[ $5 == 2e-3 ]] && echo 31 || echo 34)
    [[ "$za" == "$want" ]] || why="$why zero_code_$3 = ${za:-none}, expected $want;"
    local tc; tc=$(awk '$1 == "trim_code_a" {print $3}' <<< "$out")
    [[ "$tc" == 30 ]] || why="$why trim_code_a = ${tc:-none}, expected 30;"
    local os; os=$(awk -v n="one_sided_$3" '$1 == n {print $3}' <<< "$out")
    [[ "$os" == 0 ]] || why="$why one_sided_$3 = ${os:-none}, expected 0;"
    if [[ -z $why ]]; then ok "$1"; else bad "$1" "$why"; fi
}
check toggle_known_ab "$work/ab" a b 2e-3 -3e-3
check toggle_known_ba "$work/ba" b a -3e-3 2e-3
mkdir -p "$work/garbled" "$work/short" "$work/nowin"
cp "$work/ab/windows.txt" "$work/ab/refs.txt" "$work/garbled/"
sed '500s/^\([^ ]*\) [^ ]*/\1 0.1x/' "$work/ab/toggle.dat" > "$work/garbled/toggle.dat"
refuses toggle_garbled "$mp" toggle "$work/garbled" a b
cp "$work/ab/windows.txt" "$work/ab/refs.txt" "$work/short/"
sed '700s/ [^ ]*$//' "$work/ab/toggle.dat" > "$work/short/toggle.dat"
refuses toggle_short_line "$mp" toggle "$work/short" a b
cp "$work/ab/toggle.dat" "$work/ab/refs.txt" "$work/nowin/"
refuses toggle_no_windows "$mp" toggle "$work/nowin" a b

# ---- quiet: dq a 500 ps ripple, ck 0.1 + 0.1 sin rising through 0.1 V at 0.3 ns + k 125 ps;
# after 3 ns a 40 mV bump on both, which the quiet lane must not hold
mkq() {   # DIR DRIFT(V/s before t_quiet)
    mkdir -p "$1"
    awk -v drift="$2" 'BEGIN { pi = 3.14159265358979
        for (n = 0; n <= 6000; n++) { t = n * 1e-12
            b = (t > 3e-9) ? 0.04 * exp(-((t - 3.1e-9) / 50e-12)^2) : 0
            dq = 0.01 * sin(2 * pi * t / 500e-12) + b + drift * t
            ck = 0.1 + 0.1 * sin(2 * pi * (t - 0.3e-9) / 125e-12) + b + drift * t
            printf "%.6e %.6e %.6e %.6e\n", t, dq, t, ck } }' > "$1/pulse.dat"
}
mkq "$work/quiet" 0
out=$("$mp" quiet "$work/quiet" --vddq 0.4 --t-quiet 2.35e-9 --t-steady 2.0e-9 2> "$work/quiet.err")
rc=$?
t0=$(awk '$1 == "t_ck0" {print $3}' <<< "$out")
v31=$(awk '$1 + 0 > 3.0995e-9 && $1 + 0 < 3.1005e-9 {print $2}' "$work/quiet/ck_start.dat" 2> /dev/null)
want31=$(awk 'BEGIN {print 0.1 + 0.1 * sin(2 * 3.14159265358979 * (3.1e-9 - 0.3e-9) / 125e-12)}')
if [[ $rc -eq 0 ]] && awk -v a="$t0" 'BEGIN {exit !(a != "" && (a - 2.05e-9)^2 < (0.05e-12)^2)}' &&
   awk -v a="$v31" -v b="$want31" 'BEGIN {exit !(a != "" && (a - b)^2 < 1e-8)}'; then
    ok "quiet_known (t_ck0 $t0, ck at 3.1 ns $v31)"
else
    bad quiet_known "exit $rc, t_ck0 = ${t0:-none} (2.05e-9), ck at 3.1 ns = ${v31:-none} ($want31): $(head -1 "$work/quiet.err")"
fi
mkq "$work/quiet_drift" 1e7
refuses quiet_not_repeating "$mp" quiet "$work/quiet_drift" --vddq 0.4 --t-quiet 2.35e-9 --t-steady 2.0e-9
mkdir -p "$work/quiet_garbled"
sed '1200s/^\([^ ]*\) [^ ]*/\1 nan5/' "$work/quiet/pulse.dat" > "$work/quiet_garbled/pulse.dat"
refuses quiet_garbled "$mp" quiet "$work/quiet_garbled" --vddq 0.4 --t-quiet 2.35e-9 --t-steady 2.0e-9

# ---- dac: 2 mV + 3.5 mV x code on both ladders, each op its own plot
awk 'BEGIN { print "dac_begin"; for (c = 0; c < 64; c++) printf "dac %d %.6g %.6g op%d\n", c, 0.002 + 0.0035 * c, 0.002 + 0.0035 * c, c + 1 }' > "$work/dac.txt"
out=$("$mp" dac "$work/dac.txt" 2> "$work/dac.err")
v32=$(awk '$1 == "dref_v" {print $35}' <<< "$out")
if awk -v a="$v32" 'BEGIN {exit !(a != "" && (a - 0.114)^2 < 1e-12)}'; then ok "dac_known"; else bad dac_known "dref_v at 32 = ${v32:-none}, expected 0.114"; fi
rows=$(awk '$1 ~ /^(mdac_|dac_match)/ {printf "%s=%s ", $1, $3}' <<< "$out")
if [[ "$rows" == "mdac_low_mv=2.000 mdac_high_mv=222.500 mdac_step_max_mv=3.500 mdac_reversals=0 dac_match_max_mv=0.0000 " ]]
then ok "dac_rows_known ($rows)"; else bad dac_rows_known "got '$rows'"; fi
# the monitor ladder's code 32 2 mV below code 31 (a fall, then a 9 mV step); apart,
# dref - mref of +1 mV at code 5 and -2 mV at code 60 (the larger magnitude is taken)
awk '$1 == "dac" && $2 == 32 {$4 = 0.1085} {print}' "$work/dac.txt" > "$work/dac_fall.txt"
out=$("$mp" dac "$work/dac_fall.txt" 2> "$work/dac_fall.err")
rows=$(awk '$1 ~ /^(mdac_step|mdac_rev|dref_rev)/ {printf "%s=%s ", $1, $3}' <<< "$out")
if [[ "$rows" == "mdac_step_max_mv=9.000 mdac_reversals=1 dref_reversals=0 " ]]
then ok "dac_rows_fall ($rows)"; else bad dac_rows_fall "got '$rows'"; fi
awk '$1 == "dac" && $2 == 5 {$3 = $3 + 0.001} $1 == "dac" && $2 == 60 {$3 = $3 - 0.002} {print}' \
    "$work/dac.txt" > "$work/dac_match.txt"
out=$("$mp" dac "$work/dac_match.txt" 2> "$work/dac_match.err")
rows=$(awk '$1 ~ /^(dac_match|mdac_rev)/ {printf "%s=%s ", $1, $3}' <<< "$out")
if [[ "$rows" == "mdac_reversals=0 dac_match_max_mv=2.0000 " ]]
then ok "dac_match_worst ($rows)"; else bad dac_match_worst "got '$rows'"; fi
sed 's/ op40$/ op39/' "$work/dac.txt" > "$work/dac_reused.txt"
refuses dac_reused_plot "$mp" dac "$work/dac_reused.txt"
sed 's/^dac 12 0.044 /dac 12 0.0x44 /' "$work/dac.txt" > "$work/dac_garbled.txt"
refuses dac_garbled "$mp" dac "$work/dac_garbled.txt"

# ---- aperture: 10 windows of 10 clock periods; in the last period the input step's middle
# arrives d = -28 + 8 w ps after the clock's rise; the loop's level x moves linearly from
# -10 to +10 mV between d1 and d2: t_aperture = (d1 + d2) / 2 + 0.5 ps (the 1 ps samples put
# the clock's crossing half a sample early), width 0.8 (d2 - d1).
# Slicers A (d1 -4, d2 20: 8 ps, 19.2), B (4, 20: 12 ps, 12.8), C (-12, 28: 8 ps, 32);
# w_aperture, the widest, must be C's in the orders A B C and C A B.
mka() {   # DIR then three "d1 d2" pairs
    mkdir -p "$1"
    awk -v p="$2 $3 $4 $5 $6 $7" -v dir="$1" 'BEGIN { split(p, q, " ")
        for (w = 0; w < 10; w++) printf "%d %.6e %.6e %.6e 0 0.02\n", w, (-28 + 8 * w) * 1e-12, 0.1e-9 + w * 1.25e-9, 0.1e-9 + (w + 1) * 1.25e-9 > dir "/taus.txt"
        for (n = 0; n <= 12700; n++) { t = n * 1e-12; w = int((n - 100) / 1250); if (w < 0) w = 0; if (w > 9) w = 9
            u = n - 100 - 1250 * w; k = (u < 50) ? -1 : int((u - 50) / 125); r = 50 + 125 * k
            ck = (k >= 0 && u - r < 60) ? 0.7 : 0
            d = -28 + 8 * w; v = 0
            for (kk = k; kk <= k + 1; kk++) {   # the step of this period and of the next (d < 0)
                if (kk < 0 || kk > 9) continue
                rr = 50 + 125 * kk; a = u - (rr + d); b = u - (rr + 80)
                up = (a < -5) ? 0 : (a > 5 ? 1 : (a + 5) / 10); dn = (b < 0) ? 0 : (b > 10 ? 1 : b / 10)
                if (up * (1 - dn) > v) v = up * (1 - dn) }
            ts = sprintf("%.6e", t); line = ""
            for (s = 0; s < 3; s++) { d1 = q[2 * s + 1]; d2 = q[2 * s + 2]
                f = (d - d1) / (d2 - d1); if (f < 0) f = 0; if (f > 1) f = 1
                line = line sprintf("%s %.6e %s %g %s %.6e %s 0.1 ", ts, -0.01 + 0.02 * f, ts, ck, ts, 0.09 + 0.02 * v, ts) }
            print line } }' > "$1/aperture.dat"
}
ap_check() {   # NAME DIR WANT_T_O WANT_W
    local out; out=$("$mp" aperture "$2" --vdd 0.7 2> "$work/$1.err"); local rc=$?
    local to w; to=$(awk '$1 == "t_aperture_o" {print $3}' <<< "$out"); w=$(awk '$1 == "w_aperture" {print $3}' <<< "$out")
    if [[ $rc -eq 0 ]] && awk -v a="$to" -v b="$3" -v c="$w" -v e="$4" 'BEGIN {exit !(a != "" && c != "" && (a - b)^2 < (0.3e-12)^2 && (c - e)^2 < (0.3e-12)^2)}'; then
        ok "$1 (t_aperture_o $to, w_aperture $w)"
    else
        bad "$1" "exit $rc, t_aperture_o = ${to:-none} ($3), w_aperture = ${w:-none} ($4): $(head -1 "$work/$1.err")"
    fi
}
mka "$work/ap_abc" -4 20 4 20 -12 28
ap_check aperture_known_abc "$work/ap_abc" 12.5e-12 32e-12
mka "$work/ap_cab" -12 28 -4 20 4 20
ap_check aperture_known_cab "$work/ap_cab" 8.5e-12 32e-12
mkdir -p "$work/ap_garbled"
cp "$work/ap_abc/taus.txt" "$work/ap_garbled/"
sed '3000s/^\([^ ]*\) [^ ]*/\1 -0.0o1/' "$work/ap_abc/aperture.dat" > "$work/ap_garbled/aperture.dat"
refuses aperture_garbled "$mp" aperture "$work/ap_garbled" --vdd 0.7

# ---- first divider edges: ideal clock paths, pad clock from 0.5 ns (edge -4 of t_ck0 = 1 ns),
# every node a 125 ps square wave (each line's chain nodes evenly from 5 to 50 ps after its
# input's edges, even ones inverted), c4 20 ps after every second dckb rise, ck2g 40 ps after every second c4 rise, starting on
# the dckb edge of pad edge -4 + phase, and one stray ck2g rise at 0.1 ns: the first edge
# is phase - 8. lo: rx phase 0, mon 1; hi: both 1; the build's merge keeps lo's.
mkc() {   # DIR RX_PHASE MON_PHASE
    mkdir -p "$1"
    awk -v pr="$2" -v pm="$3" -v dir="$1" -v nodes="$line_nodes" 'function sq(n, r, per, w) { return (n >= r && n - r - per * int((n - r) / per) < w) }
        BEGIN { for (n = 0; n <= 2500; n++) { t = sprintf("%.6e", n * 1e-12)
            c4d = sq(n, 722 + (pr % 2) * 125, 250, 125); c4m = sq(n, 722 + (pm % 2) * 125, 250, 125)
            c2r = sq(n, 762 + pr * 125, 500, 250) || (n >= 100 && n < 150)
            c2m = sq(n, 762 + pm * 125, 500, 250) || (n >= 100 && n < 150)
            v[1] = 0.4 * sq(n, 500, 125, 62); v[2] = v[3] = 0.7 * sq(n, 520, 125, 62)
            v[4] = v[6] = 0.7 * sq(n, 640, 125, 62); v[5] = v[7] = 0.7 * sq(n, 702, 125, 62)
            v[8] = 0.7 * c4d; v[9] = 0.7 * c4m; v[10] = 0.7 * c2r; v[11] = 0.7 * c2m
            line = ""; for (i = 1; i <= 11; i++) line = line t " " v[i] " "
            print line > dir "/clock.dat"
            line = ""
            for (c = 0; c < 2; c++) for (k = 1; k <= nodes; k++) {
                s = sq(n, 525 + 45 * (k - 1) / (nodes - 1), 125, 62); if (k % 2 == 0) s = 1 - s
                line = line t " " 0.7 * s " " }
            print line > dir "/chains.dat" } }'
}
mkc "$work/edges_lo" 0 1
mkc "$work/edges_hi" 1 1
edges_check() {   # NAME LO HI WANT_DEPENDENT WANT_RX WANT_MON
    local out; out=$("$mp" edges "$2" "$3" --vdd 0.7 --vddq 0.4 --t-ck0 1e-9 2> "$work/$1.err"); local rc=$?
    local dep rx mon
    dep=$(awk '$1 == "first_edge_code_dependent" {print $3}' <<< "$out")
    rx=$(awk '$1 == "rx_first_edge" {print $3}' <<< "$out"); mon=$(awk '$1 == "mon_first_edge" {print $3}' <<< "$out")
    if [[ $rc -eq 0 && "$dep" == "$4" && "$rx" == "$5" && "$mon" == "$6" ]]; then
        ok "$1 (dependent $dep, rx $rx, mon $mon)"
    else
        bad "$1" "exit $rc, dependent ${dep:-none} ($4), rx ${rx:-none} ($5), mon ${mon:-none} ($6): $(head -1 "$work/$1.err")"
    fi
}
edges_check first_edge_lo_hi_differ "$work/edges_lo" "$work/edges_hi" 1 -8 -7
edges_check first_edge_lo_hi_agree "$work/edges_hi" "$work/edges_hi" 0 -7 -7
out=$("$mp" start "$work/edges_lo" --vdd 0.7 --vddq 0.4 --t-ck0 1e-9 2> "$work/start.err"); rc=$?
rx=$(awk '$1 == "rx_first_edge" {print $3}' <<< "$out"); lead=$(awk '$1 == "start_rises_rx" {print $3}' <<< "$out")
if [[ $rc -eq 0 && "$rx" == -8 && "$lead" == 1 ]]; then ok "start_known (rx_first_edge $rx, $lead start rise)"
else bad start_known "exit $rc, rx_first_edge ${rx:-none} (-8), start rises ${lead:-none} (1): $(head -1 "$work/start.err")"; fi
mkdir -p "$work/edges_garbled"
cp "$work/edges_lo/clock.dat" "$work/edges_garbled/"
sed '900s/^\([^ ]*\) [^ ]*/\1 0.7q/' "$work/edges_lo/chains.dat" > "$work/edges_garbled/chains.dat"
refuses edges_garbled "$mp" edges "$work/edges_garbled" "$work/edges_hi" --vdd 0.7 --vddq 0.4 --t-ck0 1e-9
refuses start_garbled "$mp" start "$work/edges_garbled" --vdd 0.7 --vddq 0.4 --t-ck0 1e-9

refuses build_missing "$mp" build "$work/nowin" "$work/nowin" --vdd 0.7

# ---- build: a whole decks folder whose parameters are known by construction.
# pulse: the quiet lane as above (ck rising through 0.1 V at 0.25 ns + k 125 ps, so t_ck0
# is 1 ns after t_steady 0.95 ns) on a 0.2 V dq level; after t_quiet 2.35 ns, Gaussian
# bumps on dq of 120 mV at te + 150 ps (te = 2.5 ns + 4 UI), 90 mV at to + 150 ps
# (to = 2.5 ns + 9 UI), +20 and -35 mV at ta + 100 and + 200 ps (ta = 3.5 ns + 2 UI), and
# 30 mV on ck at te + 200 ps. toggles: as above, offsets e 2, o -2.8, m0 1, m1 -1, m2 4,
# m3 -2 mV; the clock decks' trims (trims.txt) e 30, o 33, m1 32, the codes nearest zero. cal: codes 20..45 walked, the decision 1 up to the flip code (e 33, o 30,
# m0 35, m1 29, m2 32, m3 31), so cal_shift = -(flip - 32) x 1.5 mV - offset. aperture:
# e (-4, 20), o (4, 20), m (-12, 20) ps: 8.5, 12.5 and 4.5 ps, widest m's 25.6 ps.
mkpulse() {
    mkdir -p "$1"
    awk 'function g(t, a, tp, w) { return a * exp(-((t - tp) / w)^2) }
        BEGIN { pi = 3.14159265358979
        for (n = 0; n <= 5000; n++) { t = n * 1e-12; b = 0; bc = 0
            if (t > 2.35e-9) { b = g(t, 0.12, 2.9e-9, 40e-12) + g(t, 0.09, 3.2125e-9, 40e-12) + g(t, 0.02, 3.725e-9, 30e-12) + g(t, -0.035, 3.825e-9, 30e-12)
                bc = g(t, 0.03, 2.95e-9, 40e-12) }
            printf "%.6e %.9e %.6e %.9e\n", t, 0.2 + 0.01 * sin(2 * pi * t / 500e-12) + b, t, 0.1 + 0.1 * sin(2 * pi * (t - 0.25e-9) / 125e-12) + bc } }' > "$1/pulse.dat"
}
mkcal() {   # DIR: q and ck of e o m0 m1 m2 m3; code 20 + w in [0.1 + 0.25 w, 0.1 + 0.25 (w + 1)) ns
    mkdir -p "$1"
    awk -v dir="$1" 'BEGIN { split("e o m0 m1 m2 m3", tag, " "); split("33 30 35 29 32 31", flip, " ")
        for (i = 1; i <= 6; i++) for (w = 0; w < 26; w++)
            printf "%d %.6e %.6e\n", 20 + w, 0.1e-9 + w * 0.25e-9, 0.1e-9 + (w + 1) * 0.25e-9 > dir "/codes_" tag[i] ".txt"
        for (n = 0; n <= 3400; n++) { u = n * 2 - 100; w = int(u / 250); r = u - 250 * w
            ck = (u >= 0 && w < 26 && r >= 50 && r < 110) ? 0.7 : 0; line = ""
            for (i = 1; i <= 6; i++) line = line sprintf("%.6e %g %.6e %g ", n * 2e-12, (u >= 0 && 20 + w < flip[i]) ? 0.7 : 0, n * 2e-12, ck)
            print line } }' > "$1/cal.dat"
}
# clock decks: DIR C0 RX_PHASE MON_PHASE SHIFT WORDS [never62] [slip=E] [swap] [rotate]
# [trims=E,O,M] [drop=E] [stop=E]. Pad edge e rises at
# 1 ns + e x 125 ps + SHIFT (from e = -4, 0 to 0.2 V), falls 62.5 ps later; ckd and ckm
# 10 ps after it (rise and fall); each line's chain n1 .. n_last (benches/lane.py's counts)
# from 5 (rx) or 7 (mon) ps after its input to 47 (49) ps after it, evenly spaced, even nodes
# inverted, each passed by the input's rise and 62.5 ps later by its fall; the outputs
# 5 ps + slope x code after n_last (rx 1.5, mon 1.25 ps a code), dck and mck from the
# rise, dckb and mckb from the fall, so dck = 62 + 1.5 code, dckb = 124.5 + 1.5 code,
# mck = 64 + 1.25 code, mckb = 126.5 + 1.25 code ps after the pad's rise. Pad edge e
# carries code C0 + e - 2 (clamped to C0 .. C0 + 31): unit k (on n((k mod loaded) + 1))
# switches 95 ps after pad edge k - C0 + 2 plus its node's offset, between that edge's
# fall pass of the node and the next edge's rise pass, so every edge is clean. c4d 20 ps after every second dckb rise
# from pad edge -4 + RX_PHASE, ck2g_rx 40 ps after every second c4d rise, one stray ck2g
# rise at 0.1 ns (c4m 25 ps after mckb, ck2g_mon 40 after it); the first edges are
# phase - 8. words.dat:
# rxd[2k + 1] = the dck decision of edge e + k - 6, rxd[2k] dckb's of e + k - 5, rxm[k]
# mck's of e_mon + k - 7, PRBS-7 dq bits from 0.3 ns with 20 ps edges, the sampling
# instants 8.5, 12.5 and 4.5 ps after the edges (the apertures above). never62: unit 62
# never switches in; slip=E: the odd decision of pad edge E inverted in its word; swap:
# the even and odd decisions trade places in each word; rotate: each word's even bits
# rotated by one (rxd[2k + 1] holds k + 1's); trims.txt holds e 30, o 33, m1 32 unless
# trims= gives others; drop=E: dckb's pulse from pad edge E left out; stop=E: dckb has no
# pulse from pad edge E on.
mkclock() {
    LINE_NODES=$line_nodes LOADED_NODES=$loaded_nodes python3 - "$@" <<'EOF'
import math, os, sys
d, c0, prx, pmon, shift, with_words = sys.argv[1], int(sys.argv[2]), int(sys.argv[3]), int(sys.argv[4]), \
    float(sys.argv[5]), sys.argv[6] == "1"
NODES, LOADED = int(os.environ["LINE_NODES"]), int(os.environ["LOADED_NODES"])
flags = dict((a.split("=") + [""])[:2] for a in sys.argv[7:])
never62 = "never62" in flags
os.makedirs(d, exist_ok=True)
with open(os.path.join(d, "trims.txt"), "w") as f:
    f.write("e %s\no %s\nm1 %s\n" % tuple((flags.get("trims") or "30,33,32").split(",")))
ps, T0, PER, UI, VDD = 1e-12, 1e-9, 125e-12, 62.5e-12, 0.7
grid = [i * 2e-12 for i in range(int((T0 + 46 * PER) / 2e-12) + 1)]
edges = range(-4, 45)
P = {e: T0 + e * PER + shift for e in edges}
code = {e: c0 + min(max(e - 2, 0), 31) for e in edges}

def wave(trans, v0):
    """samples of a level v0 stepping to each (time, level) in trans through a 10 ps ramp"""
    trans = sorted(trans)
    out, lvl, k = [], v0, 0
    for t in grid:
        while k < len(trans) and t >= trans[k][0] + 5 * ps:
            lvl = trans[k][1]
            k += 1
        if k < len(trans) and t > trans[k][0] - 5 * ps:
            out.append(lvl + (trans[k][1] - lvl) * (t - trans[k][0] + 5 * ps) / (10 * ps))
        else:
            out.append(lvl)
    return out

def square(rises, high, width):
    return wave([x for r in rises for x in ((r, high), (r + width, 0.0))], 0.0)

SPACING = 42 * ps / (NODES - 1)
def node(line, side, j, e):   # time pad edge e passes node j (1 .. NODES): side 0 its rise, 1 its fall
    return P[e] + 62.5 * ps * side + 10 * ps + (5 if line == 0 else 7) * ps + SPACING * (j - 1)

slope = (1.5 * ps, 1.25 * ps)
def out(line, side, e):
    return node(line, side, NODES, e) + 5 * ps + slope[line] * code[e]

pad = square([P[e] for e in edges], 0.2, 62.5 * ps)
ckd = square([P[e] + 10 * ps for e in edges], VDD, 62.5 * ps)
ckm = ckd
def kept(l, s, e):   # drop=E: dckb's pulse of pad edge E left out; stop=E: dckb's from E on
    if (l, s) != (0, 1):
        return True
    return not ("drop" in flags and e == int(flags["drop"]) or "stop" in flags and e >= int(flags["stop"]))

outs = [square([out(l, s, e) for e in edges if kept(l, s, e)], VDD, 62.5 * ps) for l, s in ((0, 0), (0, 1), (1, 0), (1, 1))]
div = {}
for name, line, phase, d4 in (("rx", 0, prx, 20 * ps), ("mon", 1, pmon, 25 * ps)):
    src = [e for e in edges if e >= -4 + phase and (e + 4 - phase) % 2 == 0]
    c4 = [out(line, 1, e) + d4 for e in src]
    c2 = [(out(line, 1, e) + d4 + 40 * ps, e) for e in src if (e + 4 - phase) % 4 == 0]
    div[name] = c2
    div[name + "4"] = square(c4, VDD, 125 * ps)
    div[name + "2"] = wave([(0.1e-9, VDD), (0.15e-9, 0.0)] + [x for t, _ in c2 for x in ((t, VDD), (t + 250 * ps, 0.0))], 0.0)
chains = []
for line in (0, 1):
    for j in range(1, NODES + 1):
        hi0 = 0.0 if j % 2 else VDD   # even nodes fall as the input rises
        tr = [x for e in edges for x in ((node(line, 0, j, e), VDD - hi0), (node(line, 1, j, e), hi0))]
        chains.append(wave(tr, hi0))

def write(name, vecs):
    with open(os.path.join(d, name), "w") as f:
        for i, t in enumerate(grid):
            f.write(" ".join("%.6e %.6e" % (t, v[i]) for v in vecs) + "\n")

write("clock.dat", [pad, ckd, ckm] + outs + [div["rx4"], div["mon4"], div["rx2"], div["mon2"]])
write("chains.dat", chains)
with open(os.path.join(d, "steps.txt"), "w") as f:
    for k in range(63):
        if k < c0:
            s = -1e-9
        elif k <= c0 + 30 and not (never62 and k == 62):
            s = P[k - c0 + 2] + SPACING * (k % LOADED) + 95 * ps
        else:
            s = 1.0
        f.write("%d %.6e\n" % (k, s))
if not with_words:
    sys.exit(0)
bits = [1] * 7
while len(bits) < 200:
    bits.append((bits[-7] + bits[-6]) % 2)
t_first, tedge = 0.3e-9, 20e-12
with open(os.path.join(d, "dq_bits.txt"), "w") as f:
    f.write("%.6e %.6e %.6e %s\n" % (t_first, UI, tedge, "".join(map(str, bits))))

def decision(line, side, e, t_ap):   # the dq bit an edge samples (0 before 1.1 ns or off the pattern)
    if e not in P:
        return 0
    t = out(line, side, e)
    b = math.floor((t + t_ap - t_first - tedge / 2 - 3 * ps) / UI)
    return bits[b] if t >= 1.1e-9 and 0 <= b < len(bits) else 0

def column(c2, value):   # a demux output: each word's value from 150 ps after the rise before
    ws = [(t, value(e)) for t, e in c2]
    return wave([(ws[i - 1][0] + 150 * ps, ws[i][1] * VDD) for i in range(1, len(ws))], ws[0][1] * VDD)

slip = int(flags["slip"]) if "slip" in flags else None
def even(e, k):
    k = (k + 1) % 4 if "rotate" in flags else k
    return decision(0, 0, e + k - 6, 8.5 * ps)

def odd(e, k):
    return decision(0, 1, e + k - 5, 12.5 * ps) ^ (e + k - 5 == slip)

rxd = []
for j in range(8):
    k = j // 2
    first, second = (odd, even) if "swap" in flags else (even, odd)
    rxd.append(column(div["rx"], lambda e, k=k, f=first if j % 2 else second: f(e, k)))
rxm = [column(div["mon"], lambda e, k=k: decision(1, 0, e + k - 7, 4.5 * ps)) for k in range(4)]
write("words.dat", rxd + rxm)
EOF
}
mkdir -p "$work/build"; b=$(cd "$work/build" && pwd)   # absolute: the runs link to shared decks
mkpulse "$b/shared/pulse"
mkdir -p "$b/shared/dac"; cp "$work/dac.txt" "$b/shared/dac/"
mk "$b/shared/toggle_eo" 2e-3 -2.8e-3
mk "$b/shared/toggle_m01" 1e-3 -1e-3
mk "$b/shared/toggle_m23" 4e-3 -2e-3
mkcal "$b/shared/cal"
mka "$b/shared/aperture" -4 20 4 20 -12 20
# A: lo 0.4 ps off the pulse deck's grid, dividers rx 0, mon 1; hi 0.7 ps, rx 1, mon 1
# B: lo 0.7 ps, rx 1, mon 0; hi 0.4 ps, rx 0, mon 0
mkrun() {   # RUN LO_ARGS HI_ARGS
    mkdir -p "$1" "$1/out"
    for p in pulse dac toggle_eo toggle_m01 toggle_m23 cal aperture; do ln -sfn "$b/shared/$p" "$1/$p"; done
    mkclock "$1/clock_lo" 0 $2 1
    mkclock "$1/clock_hi" 32 $3 0
}
mkrun "$b/a" "0 1 0.4e-12" "1 1 0.7e-12"
mkrun "$b/b" "1 0 0.7e-12" "0 0 0.4e-12"
bopts=(--corner tt --seed 1 --vdd 0.7 --vddq 0.4 --t-word0 2.5e-9 --t-nb0 3.5e-9 --n-even 4 --n-odd 9 --m-aggr 2
       --t-quiet 2.35e-9 --t-steady 0.95e-9 --t-settle 1.1e-9 --dcc-step-ps 1.1 --dcc-offset-ps -0.4)
"$mp" build "$b/a" "$b/a/out" "${bopts[@]}" > "$b/a.out" 2> "$b/a.err"; rc_a=$?
"$mp" build "$b/b" "$b/b/out" "${bopts[@]}" > "$b/b.out" 2> "$b/b.err"; rc_b=$?
# NAME = VALUE from a build's output (printed) or params.txt
bf() { awk -v n="$1" '$1 == n {print $3}' "$2"; }
bp() { awk -v n="$1" -v k="${3:-1}" '$1 == n {print $(2 + k)}' "$2/out/params.txt" 2> /dev/null; }
within() { awk -v a="$1" -v b="$2" -v t="$3" 'BEGIN {exit !(a != "" && (a - b)^2 <= t^2)}'; }
bcase() {   # NAME RC WHY
    if [[ $2 -ne 0 ]]; then bad "$1" "build exit $2: $(head -1 "$b/${4:-a}.err")"
    elif [[ -z $3 ]]; then ok "$1"; else bad "$1" "$3"; fi
}

why=""
for kv in pulse_peak_even_mv:120 pulse_peak_odd_mv:90 aggr_peak_dq_mv:35; do
    v=$(bf "${kv%%:*}" "$b/a.out"); within "$v" "${kv#*:}" 0.005 || why="$why ${kv%%:*} = ${v:-none} (${kv#*:});"
done
v=$(bf pulse_peak_even_time "$b/a.out"); within "$v" 2.9e-9 0.5e-12 || why="$why pulse_peak_even_time = ${v:-none} (2.9e-9);"
v=$(bf pulse_before_first_mv "$b/a.out"); within "$v" 0 0.01 || why="$why pulse_before_first_mv = ${v:-none} (0);"
v=$(bp t_ck0 "$b/a"); within "$v" 1e-9 0.05e-12 || why="$why t_ck0 = ${v:-none} (1e-9);"
v=$(bp dq_base "$b/a"); within "$v" 0.2 1e-5 || why="$why dq_base = ${v:-none} (0.2);"
v=$(awk '$2 > m {m = $2; t = $1} END {print m, t}' "$b/a/out/pulse_even.dat" 2> /dev/null)
within "${v% *}" 0.12 1e-5 && within "${v#* }" 2.9e-9 0.5e-12 || why="$why pulse_even.dat peak ${v:-none} (0.12 at 2.9e-9);"
v=$(awk '$2 > m {m = $2; t = $1} END {print m, t}' "$b/a/out/pulse_even_ck.dat" 2> /dev/null)
within "${v% *}" 0.03 1e-5 && within "${v#* }" 2.95e-9 0.5e-12 || why="$why pulse_even_ck.dat peak ${v:-none} (0.03 at 2.95e-9);"
v=$(awk '$2 < m {m = $2} END {print m}' "$b/a/out/aggr_dq.dat" 2> /dev/null)
within "$v" -0.035 1e-5 || why="$why aggr_dq.dat lowest ${v:-none} (-0.035);"
bcase build_pulse_known $rc_a "$why"

why=""
v=$(bp dref_v "$b/a" 33); within "$v" 0.114 1e-9 || why="$why dref_v at 32 = ${v:-none} (0.114);"
for kv in e:2e-3:33 o:-2.8e-3:30 m0:1e-3:35 m1:-1e-3:29 m2:4e-3:32 m3:-2e-3:31; do
    IFS=: read -r s off flip <<< "$kv"
    v=$(bp "toggle_$s" "$b/a" 33); want=$(awk -v o="$off" 'BEGIN {print 0.75e-3 + o}')
    within "$v" "$want" 1e-9 || why="$why toggle_$s at 32 = ${v:-none} ($want);"
    v=$(bp "cal_shift_$s" "$b/a"); want=$(awk -v o="$off" -v f="$flip" 'BEGIN {print -(f - 32) * 1.5e-3 - o}')
    within "$v" "$want" 1e-9 || why="$why cal_shift_$s = ${v:-none} ($want);"
    v=$(bf "cal_flip_code_$s" "$b/a.out"); [[ "$v" == "$flip" ]] || why="$why cal_flip_code_$s = ${v:-none} ($flip);"
done
bcase build_dac_toggle_cal_known $rc_a "$why"

why=""
for kv in t_aperture_e:8.5e-12 t_aperture_o:12.5e-12 t_aperture_m:4.5e-12 w_aperture:25.6e-12; do
    v=$(bp "${kv%%:*}" "$b/a"); within "$v" "${kv#*:}" 0.3e-12 || why="$why ${kv%%:*} = ${v:-none} (${kv#*:});"
done
bcase build_aperture_known $rc_a "$why"

# the duty-cycle figures pass as given; without either, or with a step that is not positive,
# the build refuses
why=""
for kv in dcc_step_ps:1.1 dcc_offset_ps:-0.4; do
    v=$(bp "${kv%%:*}" "$b/a"); within "$v" "${kv#*:}" 1e-9 || why="$why ${kv%%:*} = ${v:-none} (${kv#*:});"
done
bcase build_dcc_known $rc_a "$why"

# the four insertion tables, every code, within 0.01 ps
for r in a b; do
    rc=rc_$r; why=""
    for kv in ins_dck:62:1.5 ins_dckb:124.5:1.5 ins_mck:64:1.25 ins_mckb:126.5:1.25; do
        IFS=: read -r n base sl <<< "$kv"
        v=$(awk -v n="$n" -v base="$base" -v sl="$sl" '$1 == n {
            for (c = 0; c < 64; c++) { d = $(3 + c) * 1e12 - (base + sl * c); if (d < 0) d = -d; if (d > w) { w = d; wc = c } }
            if (NF == 66) printf "%.4f %d", w, wc }' "$b/$r/out/params.txt" 2> /dev/null)
        within "${v% *}" 0 0.01 || why="$why $n off its table by ${v% *} ps at code ${v#* } (${base} + ${sl} ps x code);"
    done
    bcase "build_insertion_known_$r" ${!rc} "$why" "$r"
done

# words, first edges, the replay error (the worse of lo and hi, in both orders)
for r in a b; do
    rc=rc_$r; why=""
    if [[ $r == a ]]; then want="0 1 -8 -7 -8 -7 1"; else want="1 0 -7 -8 -7 -8 1"; fi
    got="$(bp rx_phase "$b/$r") $(bp mon_phase "$b/$r") $(bp rx_first_edge "$b/$r") $(bp mon_first_edge "$b/$r")"
    got="$got $(bf first_edge_rx_lo "$b/$r.out") $(bf first_edge_mon_lo "$b/$r.out") $(bf first_edge_code_dependent "$b/$r.out")"
    [[ "$got" == "$want" ]] || why="$why phases, first edges (params, printed lo), dependent: '$got', expected '$want';"
    got="$(bp a_even "$b/$r") $(bp a_odd "$b/$r") $(bp a_mon "$b/$r")"
    [[ "$got" == "-6 -5 -7" ]] || why="$why a_even a_odd a_mon: '$got', expected '-6 -5 -7';"
    v=$(bp t_c2_rx "$b/$r"); within "$v" 60e-12 0.01e-12 || why="$why t_c2_rx = ${v:-none} (60e-12);"
    v=$(bp t_c2_mon "$b/$r"); within "$v" 65e-12 0.01e-12 || why="$why t_c2_mon = ${v:-none} (65e-12);"
    v=$(bf replay_crossing_err_ps "$b/$r.out"); [[ "$v" == 0.700 ]] || why="$why replay_crossing_err_ps = ${v:-none} (0.700, the worse deck);"
    bcase "build_words_edges_$r" ${!rc} "$why" "$r"
done

# refusals, each for its own cause: code 63 never switched in (no clean edge there), a
# garbled chains.dat
refuses_for() {  # NAME CAUSE COMMAND...: a non-zero exit whose message names CAUSE
    local name=$1 cause=$2; shift 2
    "$@" > "$work/$name.out" 2> "$work/$name.err"
    local rc=$?
    if [[ $rc -eq 0 ]]; then bad "$name" "exit 0 on a bad input"
    elif ! grep -q -- "$cause" "$work/$name.err"; then bad "$name" "exit $rc for another cause: $(head -1 "$work/$name.err")"
    else ok "$name (exit $rc: $(head -1 "$work/$name.err"))"; fi
}
mkdir -p "$b/c/out"
for p in pulse dac toggle_eo toggle_m01 toggle_m23 cal aperture clock_lo; do ln -sfn "$b/a/$p" "$b/c/$p"; done
mkclock "$b/c/clock_hi" 32 1 1 0.7e-12 0 never62
refuses_for build_code_without_edge "no clean edge at code 63" "$mp" build "$b/c" "$b/c/out" "${bopts[@]}"
mkdir -p "$b/d/out"
for p in pulse dac toggle_eo toggle_m01 toggle_m23 cal aperture clock_hi; do ln -sfn "$b/a/$p" "$b/d/$p"; done
mkdir -p "$b/d/clock_lo"; cp "$b/a/clock_lo/"{clock.dat,steps.txt,words.dat,dq_bits.txt,trims.txt} "$b/d/clock_lo/"
sed '1500s/^\([^ ]*\) [^ ]*/\1 0.7e/' "$b/a/clock_lo/chains.dat" > "$b/d/clock_lo/chains.dat"
refuses_for build_chains_garbled "chains.dat:1500: not a number" "$mp" build "$b/d" "$b/d/out" "${bopts[@]}"
# an insertion window that would start before the first word compared
mkdir -p "$b/a/out_settle"
refuses_for build_settle_early "t-settle is before" "$mp" build "$b/a" "$b/a/out_settle" "${bopts[@]}" --t-settle 0.5e-9
mkdir -p "$b/a/out_dcc"
refuses_for build_dcc_step_missing "option --dcc-step-ps is required" "$mp" build "$b/a" "$b/a/out_dcc" \
    "${bopts[@]:0:${#bopts[@]}-4}" --dcc-offset-ps -0.4
refuses_for build_dcc_offset_missing "option --dcc-offset-ps is required" "$mp" build "$b/a" "$b/a/out_dcc" \
    "${bopts[@]:0:${#bopts[@]}-4}" --dcc-step-ps 1.1
refuses_for build_dcc_step_sign "dcc-step-ps is outside" "$mp" build "$b/a" "$b/a/out_dcc" "${bopts[@]}" \
    --dcc-step-ps -1.0

# the word fit. Pad edge 0's dckb edge comes at 1.125 ns and samples 12 ps into its bit:
# with its odd decision inverted in its word, the fit from --t-settle 1.2 ns must still
# give -6 -5 -7, and from 1.1 ns must refuse; so must words with even and odd swapped, or
# rotated
mkfit() {   # NAME CLOCK_LO_FLAGS...
    local r=$b/$1; shift
    mkdir -p "$r/out"
    for p in pulse dac toggle_eo toggle_m01 toggle_m23 cal aperture clock_hi; do ln -sfn "$b/a/$p" "$r/$p"; done
    mkclock "$r/clock_lo" 0 0 1 0.4e-12 1 "$@"
}
mkfit slip slip=0
"$mp" build "$b/slip" "$b/slip/out" "${bopts[@]}" --t-settle 1.2e-9 > "$b/slip.out" 2> "$b/slip.err"; rc=$?
got="$(bp a_even "$b/slip") $(bp a_odd "$b/slip") $(bp a_mon "$b/slip")"
[[ "$got" == "-6 -5 -7" ]] && why="" || why="a_even a_odd a_mon: '$got', expected '-6 -5 -7'"
bcase build_fit_slip_before_settle $rc "$why" slip
refuses_for build_fit_slip_after_settle "a_odd: no offset" "$mp" build "$b/slip" "$b/slip/out" "${bopts[@]}"
mkfit swap swap
refuses_for build_fit_swapped "a_even: no offset" "$mp" build "$b/swap" "$b/swap/out" "${bopts[@]}"
mkfit rotate rotate
refuses_for build_fit_rotated "a_even: no offset" "$mp" build "$b/rotate" "$b/rotate/out" "${bopts[@]}"

# the clock decks' trims: a code that is not the table's nearest to zero; and a slicer the
# trim does not reach (even offset 60 mV: code 0 toggles at 12.75 mV)
mkfit trim_off trims=31,33,32
refuses_for build_trim_not_nearest "slicer e at trim 31, its toggle table's code nearest zero is 30" \
    "$mp" build "$b/trim_off" "$b/trim_off/out" "${bopts[@]}"
mkfit trim_reach trims=0,33,32
rm -rf "$b/trim_reach/toggle_eo"; mk "$b/trim_reach/toggle_eo" 60e-3 -2.8e-3
refuses_for build_trim_out_of_reach "slicer e toggles 12.75 mV from its reference at trim 0" \
    "$mp" build "$b/trim_reach" "$b/trim_reach/out" "${bopts[@]}"

# the lines' pulses: in run a every half-period is 62.5 ps; clock_hi's dckb loses the pulse
# of pad edge 20 (due at 1 ns + 20 x 125 + 124.5 + 1.5 x 50 ps = 3.70 ns), or stops from
# it: the refusal (code 50 without a clean edge; a ck2g_rx rise without its clock edge)
# names the line at one period after the rise before, 3.699 ns, when units 0 to 50 are on
v=$(bf clock_lo_pulse_min_ps "$b/a.out"); w=$(bf clock_hi_pulse_min_ps "$b/a.out")
within "$v" 62.5 0.5 && within "$w" 62.5 0.5 && why="" || why="clock_lo_pulse_min_ps ${v:-none}, clock_hi ${w:-none} (62.5)"
bcase build_pulse_min_known $rc_a "$why"
mkline() {   # NAME FLAG
    mkdir -p "$b/$1/out"
    for p in pulse dac toggle_eo toggle_m01 toggle_m23 cal aperture clock_lo; do ln -sfn "$b/a/$p" "$b/$1/$p"; done
    mkclock "$b/$1/clock_hi" 32 1 1 0.7e-12 0 "$2"
}
mkline drop drop=20
refuses_for build_line_lost_pulse "clock_hi: dckb lost a pulse at 3.699 ns (code 51)" \
    "$mp" build "$b/drop" "$b/drop/out" "${bopts[@]}"
mkline stop stop=20
refuses_for build_line_stopped "clock_hi: dckb stopped at 3.699 ns (code 51)" \
    "$mp" build "$b/stop" "$b/stop/out" "${bopts[@]}"
finish
