#!/usr/bin/env bash
# model_params_test: tools/model_params on inputs whose answer is known by construction.
#   tests/cases/model_params_test.sh [WORKDIR]      (default build/run/tools/model_params_test)
# toggle: in each code's window three decisions sample in - ref at toggle + 0.3, - 0.1 and
# + 0.1 mV (q = 1, 0, 1), toggle = (code - 31.5) x 1.5 mV + offset, for two slicers written
# in both orders; the table and the zero code must come back. quiet: a pulse run whose
# quiet part repeats every word, with a bump after t_quiet; t_ck0 and ck_start.dat must be
# the quiet clock's. dac: 64 operating points, the ladder rows (a fall, the worst of two
# differences). aperture: three slicers in two orders, the
# widest taken. first edges: two ideal clock paths whose dividers start on different pad
# edges (the build's merge keeps lo's and prints first_edge_code_dependent = 1), and a
# start window. Refusals: a garbled number (also in a start window), a short line, a
# missing windows file, a quiet part that does not repeat, an op that reused a plot.
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${1:-$root/build/run/tools/model_params_test}
mkdir -p "$work"
g++ -O2 -std=c++17 -Wall -Wextra -o "$work/model_params" "$root/tools/model_params.cpp" || exit 1
mp=$work/model_params
pass=0; fail=0
ok()  { echo "ok   $1"; pass=$((pass + 1)); }
bad() { echo "FAIL $1: $2"; fail=$((fail + 1)); }
refuses() {  # NAME COMMAND...
    local name=$1; shift
    "$@" > "$work/$name.out" 2> "$work/$name.err"
    local rc=$?
    if [[ $rc -eq 0 ]]; then bad "$name" "exit 0 on a bad input"; else ok "$name (exit $rc: $(head -1 "$work/$name.err"))"; fi
}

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
# every node a 125 ps square wave (the chains' 22 nodes 5 ps apart, odd ones inverted), c4
# 20 ps after every second dckb rise, ck2g 40 ps after every second c4 rise, starting on
# the dckb edge of pad edge -4 + phase, and one stray ck2g rise at 0.1 ns: the first edge
# is phase - 8. lo: rx phase 0, mon 1; hi: both 1; the build's merge keeps lo's.
mkc() {   # DIR RX_PHASE MON_PHASE
    mkdir -p "$1"
    awk -v pr="$2" -v pm="$3" -v dir="$1" 'function sq(n, r, per, w) { return (n >= r && n - r - per * int((n - r) / per) < w) }
        BEGIN { for (n = 0; n <= 2500; n++) { t = sprintf("%.6e", n * 1e-12)
            c4d = sq(n, 722 + (pr % 2) * 125, 250, 125); c4m = sq(n, 722 + (pm % 2) * 125, 250, 125)
            c2r = sq(n, 762 + pr * 125, 500, 250) || (n >= 100 && n < 150)
            c2m = sq(n, 762 + pm * 125, 500, 250) || (n >= 100 && n < 150)
            v[1] = 0.4 * sq(n, 500, 125, 62); v[2] = 0.7 * sq(n, 520, 125, 62); v[3] = 0.7 * sq(n, 582, 125, 62)
            v[4] = v[6] = 0.7 * sq(n, 640, 125, 62); v[5] = v[7] = 0.7 * sq(n, 702, 125, 62)
            v[8] = 0.7 * c4d; v[9] = 0.7 * c4m; v[10] = 0.7 * c2r; v[11] = 0.7 * c2m
            line = ""; for (i = 1; i <= 11; i++) line = line t " " v[i] " "
            print line > dir "/clock.dat"
            line = ""
            for (c = 0; c < 4; c++) for (k = 1; k <= 22; k++) {
                s = sq(n, (c % 2 ? 582 : 520) + 5 * k, 125, 62); if (k % 2) s = 1 - s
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
echo "$pass passed, $fail failed"
[[ $fail -eq 0 ]]
