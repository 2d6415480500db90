#!/usr/bin/env bash
# prbs_check_test: tools/prbs_check on demux words whose answer is known by construction.
#   tests/cases/prbs_check_test.sh [WORKDIR]      (default build/run/tools/prbs_check_test)
# 300 PRBS-7 bits sent; 40 words captured by ck2g rising at 1 ns + k x 0.5 ns (high 0.25 ns),
# rxd_j holding received bit 8k + j = sent bit 8k + j - 13 from 0.4 ns before the rise to
# 0.1 ns after it, so the falling edge sees the next word. Every sent bit is compared once
# (300). Cases: latency 13 (0 errors), 12 and 14 (about half wrong), five planted flips,
# --from past word 9 (233 bits, the flips after it), a 1 held at 0.45 V (within vdd/4 of
# mid-rail: unsettled, and an error though its value is right) beside a 0 at 0.17 V
# (settled), the columns reversed and the clock inverted (about half wrong). Refusals: a
# non-number (inside a line, in its last field, as its first field), a short line, a
# missing file, a bad sent bit, no bit compared, no --latency.
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${1:-$root/build/run/tools/prbs_check_test}
mkdir -p "$work"
g++ -O2 -std=c++17 -Wall -Wextra -o "$work/prbs_check" "$root/tools/prbs_check.cpp" || exit 1
pc=$work/prbs_check
source "$root/tests/cases/cases.sh"

# sent bits: PRBS-7 (x^7 + x^6 + 1), the sequence continued for the words' other bits
awk 'BEGIN { for (i = 0; i < 7; i++) b[i] = 1
    for (i = 7; i < 400; i++) b[i] = (b[i - 7] + b[i - 6]) % 2
    for (i = 0; i < 400; i++) print b[i] }' > "$work/prbs.txt"
head -300 "$work/prbs.txt" > "$work/sent.txt"

# wrdata on a 5 ps grid, 20 ps ramps. flips: "k:j ..." inverts word k's bit j; levels:
# "k:j:v ..." holds word k's bit j at v volts; rev: rxd7 first; inv: the clock inverted
mkw() {   # FILE [flips] [levels] [rev] [inv]
    awk -v flips="${2:-}" -v levels="${3:-}" -v rev="${4:-0}" -v inv="${5:-0}" -v lat=13 '
        function ramp(t, a, b, t0) { return (t <= t0 - 10e-12) ? a : (t >= t0 + 10e-12 ? b : a + (b - a) * (t - t0 + 10e-12) / 20e-12) }
        function lvl(k, j) {   # level of word k bit j; words outside 0..39 hold 0
            if (k < 0 || k > 39) return 0
            if ((k ":" j) in held) return held[k ":" j]
            m = 8 * k + j - lat; x = (m >= 0) ? bit[m] : (k + j) % 2
            if ((k ":" j) in flip) x = 1 - x
            return 0.7 * x }
        BEGIN { while ((getline line < "'"$work/prbs.txt"'") > 0) bit[nb++] = line + 0
            n = split(flips, f, " "); for (i = 1; i <= n; i++) flip[f[i]] = 1
            n = split(levels, f, " "); for (i = 1; i <= n; i++) { split(f[i], g, ":"); held[g[1] ":" g[2]] = g[3] }
            for (s = 0; s <= 4200; s++) { t = s * 5e-12
                k = int((t - 0.6e-9) / 0.5e-9 + 10.5) - 10; tc = 0.6e-9 + k * 0.5e-9   # word k from tc
                q = int((t - 1e-9 + 0.125e-9) / 0.5e-9 + 10) - 10; r = 1e-9 + q * 0.5e-9  # capture rise r
                ck = 0
                if (q >= 0 && q < 40) ck = (t < r + 0.125e-9) ? ramp(t, 0, 0.7, r) : ramp(t, 0.7, 0, r + 0.25e-9)
                if (inv) ck = 0.7 - ck
                line = ""
                for (c = 0; c < 8; c++) { j = rev ? 7 - c : c
                    line = line sprintf("%.6e %.6e ", t, ramp(t, lvl(k - 1, j), lvl(k, j), tc)) }
                printf "%s%.6e %.6e\n", line, t, ck } }' > "$1"
}
mkw "$work/clean.dat"

# figures NAME=VALUE from prbs_check's output, in the order printed
figs() { awk '{printf "%s=%s ", $1, $3}' "$1"; }
known() {   # NAME FILE WANT ARGS...
    local name=$1 file=$2 want=$3; shift 3
    "$pc" "$file" "$work/sent.txt" "$@" > "$work/$name.out" 2> "$work/$name.err"
    local rc=$? got; got=$(figs "$work/$name.out")
    if [[ $rc -eq 0 && "$got" == "$want" ]]; then ok "$name ($got)"; else bad "$name" "exit $rc, got '$got', expected '$want'"; fi
}
many() {   # NAME FILE ARGS...: more than a quarter of the compared bits wrong
    local name=$1 file=$2; shift 2
    "$pc" "$file" "$work/sent.txt" "$@" > "$work/$name.out" 2> "$work/$name.err"
    local rc=$? n e
    n=$(awk '$1 == "bits_compared" {print $3}' "$work/$name.out"); e=$(awk '$1 == "prbs7_errors" {print $3}' "$work/$name.out")
    if [[ $rc -eq 0 ]] && awk -v n="$n" -v e="$e" 'BEGIN {exit !(n >= 200 && 4 * e > n)}'; then ok "$name ($e of $n wrong)"
    else bad "$name" "exit $rc, ${e:-none} of ${n:-none} wrong, expected more than a quarter"; fi
}

known latency_known "$work/clean.dat" "words_captured=40 bits_compared=300 unsettled_bits=0 prbs7_errors=0 " --latency 13
many latency_late "$work/clean.dat" --latency 14
many latency_early "$work/clean.dat" --latency 12
mkw "$work/flips.dat" "3:7 4:0 12:3 20:5 35:2"
known flips_counted "$work/flips.dat" "words_captured=40 bits_compared=300 unsettled_bits=0 prbs7_errors=5 " --latency 13
# word 10's rise at 6 ns; words 0..9 hold sent bits 0..66
known from_excludes "$work/flips.dat" "words_captured=40 bits_compared=233 unsettled_bits=0 prbs7_errors=3 " --latency 13 --from 5.95e-9
# word 16 bit 6 is sent bit 121 (a 1, held at 0.45 V), word 15 bit 4 sent bit 111 (a 0, at 0.17 V)
s121=$(sed -n 122p "$work/sent.txt"); s111=$(sed -n 112p "$work/sent.txt")
if [[ $s121 == 1 && $s111 == 0 ]]; then
    mkw "$work/midrail.dat" "" "16:6:0.45 15:4:0.17"
    known midrail_unsettled "$work/midrail.dat" "words_captured=40 bits_compared=300 unsettled_bits=1 prbs7_errors=1 " --latency 13
else
    bad midrail_unsettled "sent bits 121 and 111 are $s121 and $s111, the case needs 1 and 0"
fi
mkw "$work/reversed.dat" "" "" 1
many columns_reversed "$work/reversed.dat" --latency 13
mkw "$work/inverted.dat" "" "" 0 1
many clock_inverted "$work/inverted.dat" --latency 13

# refusals
sed '900s/^\([^ ]* [^ ]* [^ ]*\) [^ ]*/\1 0.3x/' "$work/clean.dat" > "$work/garbled.dat"
refuses garbled_field "$pc" "$work/garbled.dat" "$work/sent.txt" --latency 13
sed '900s/ [^ ]*$/ 0.7q/' "$work/clean.dat" > "$work/garbled_last.dat"
refuses garbled_last_field "$pc" "$work/garbled_last.dat" "$work/sent.txt" --latency 13
sed '900s/^[^ ]*/t9x/' "$work/clean.dat" > "$work/garbled_first.dat"
refuses garbled_first_field "$pc" "$work/garbled_first.dat" "$work/sent.txt" --latency 13
sed '900s/ [^ ]* [^ ]*$//' "$work/clean.dat" > "$work/short.dat"
refuses short_line "$pc" "$work/short.dat" "$work/sent.txt" --latency 13
refuses missing_wrdata "$pc" "$work/does_not_exist.dat" "$work/sent.txt" --latency 13
refuses missing_sent "$pc" "$work/clean.dat" "$work/does_not_exist.txt" --latency 13
sed '50s/.*/2/' "$work/sent.txt" > "$work/sent_bad.txt"
refuses sent_not_a_bit "$pc" "$work/clean.dat" "$work/sent_bad.txt" --latency 13
refuses none_compared "$pc" "$work/clean.dat" "$work/sent.txt" --latency 400
refuses no_latency "$pc" "$work/clean.dat" "$work/sent.txt"

finish
