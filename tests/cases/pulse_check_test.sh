#!/usr/bin/env bash
# pulse_check_test: tools/pulse_check on channels whose pulse response is known analytically.
#   tests/cases/pulse_check_test.sh [WORKDIR]      (default build/run/tools/pulse_check_test)
# Source: a raised-cosine pulse of 0.8 V and 120 ps from 100 ps, 1 ps grid to 2 ns. S21
# from 0 to 200 GHz in 20 MHz steps (wrdata: f re im, then a second vector that must be
# ignored): a delay of 200 ps times 0.8, alone or behind a first-order low-pass at 10 GHz.
# The rx2 column is 0.8 x (the source, or its RC response) delayed, over 2 (incident wave):
# peak 320 mV for the delay. Known: pulse_fft_diff_pct below 0.05 % and the FFT's peak
# within 0.1 mV of the closed form. Large (above 10 %): the response doubled, S21 with its
# sign flipped, S21 conjugated, the response 20 ps late or early. Refusals: missing files,
# a non-number (inside a line, as its first field), a short line, a time grid with a step
# left out.
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${1:-$root/build/run/tools/pulse_check_test}
mkdir -p "$work"
g++ -O2 -std=c++17 -Wall -Wextra -o "$work/pulse_check" "$root/tools/pulse_check.cpp" || exit 1
pk=$work/pulse_check
source "$root/tests/cases/cases.sh"

# S21 = gain exp(-j 2 pi f 200 ps) / (1 + j f / fc) (no low-pass when fc is 0); conj flips Im
mks() {   # FILE GAIN FC CONJ
    awk -v g="$2" -v fc="$3" -v cj="$4" 'BEGIN { pi = 3.14159265358979
        for (i = 0; i <= 10000; i++) { f = i * 2e7; ph = -2 * pi * f * 200e-12
            re = g * cos(ph); im = g * sin(ph)
            if (fc > 0) { d = 1 + (f / fc)^2; r = (re + im * f / fc) / d; im = (im - re * f / fc) / d; re = r }
            if (cj) im = -im
            printf "%.9e %.9e %.9e %.9e %.9e %.9e\n", f, re, im, f, 0.3, -0.2 } }' > "$1"
}
# source and rx2: the pulse from t0 = 100 ps, W = 120 ps; rx2 = scale x gain/2 x (the pulse,
# or its RC response for tau = 1/(2 pi fc)) at t - 200 ps - shift
mkp() {   # FILE GAIN FC SCALE SHIFT
    awk -v g="$2" -v fc="$3" -v sc="$4" -v sh="$5" '
        function src(t) { return (t <= 0 || t >= 120e-12) ? 0 : 0.4 * (1 - cos(2 * pi * t / 120e-12)) }
        function rc(t,   w, wt, k) { if (t <= 0) return 0
            w = 2 * pi / 120e-12; wt = (t < 120e-12) ? t : 120e-12
            k = 0.4 * ((1 - exp(-wt / tau)) - (cos(w * wt) + w * tau * sin(w * wt) - exp(-wt / tau)) / (1 + (w * tau)^2))
            return (t < 120e-12) ? k : k * exp(-(t - 120e-12) / tau) }
        BEGIN { pi = 3.14159265358979; if (fc > 0) tau = 1 / (2 * pi * fc)
            for (i = 0; i <= 2000; i++) { t = i * 1e-12; u = t - 100e-12 - 200e-12 - sh
                y = sc * g / 2 * (fc > 0 ? rc(u) : src(u))
                printf "%.6e %.9e %.6e %.9e\n", t, src(t - 100e-12), t, y } }' > "$1"
}

fig() { awk -v n="$1" '$1 == n {print $3}' "$2"; }
known() {   # NAME S21 PULSE WANT_PEAK_MV
    "$pk" "$2" "$3" > "$work/$1.out" 2> "$work/$1.err"
    local rc=$? d p f; d=$(fig pulse_fft_diff_pct "$work/$1.out"); p=$(fig pulse_peak_mv "$work/$1.out"); f=$(fig pulse_fft_peak_mv "$work/$1.out")
    if [[ $rc -eq 0 ]] && awk -v d="$d" -v p="$p" -v f="$f" -v w="$4" 'BEGIN {exit !(d != "" && d < 0.05 && (p - w)^2 < 0.01^2 && (f - w)^2 < 0.1^2)}'
    then ok "$1 (diff $d %, peak $p mV, FFT peak $f mV)"
    else bad "$1" "exit $rc, diff ${d:-none} % (below 0.05), peak ${p:-none} mV and FFT peak ${f:-none} mV ($4): $(head -1 "$work/$1.err")"; fi
}
large() {   # NAME S21 PULSE
    "$pk" "$2" "$3" > "$work/$1.out" 2> "$work/$1.err"
    local rc=$? d; d=$(fig pulse_fft_diff_pct "$work/$1.out")
    if [[ $rc -eq 0 ]] && awk -v d="$d" 'BEGIN {exit !(d != "" && d > 10)}'; then ok "$1 (diff $d %)"
    else bad "$1" "exit $rc, diff ${d:-none} %, expected above 10 %: $(head -1 "$work/$1.err")"; fi
}

mks "$work/delay.s" 0.8 0 0
mks "$work/lowpass.s" 0.8 10e9 0
mks "$work/flipped.s" -0.8 0 0
mks "$work/conjugate.s" 0.8 0 1
mkp "$work/delay.t" 0.8 0 1 0
mkp "$work/lowpass.t" 0.8 10e9 1 0
# the RC response's peak, on the same 1 ps grid
lp_peak=$(awk '{if ($4 > m) m = $4} END {printf "%.4f", m * 1e3}' "$work/lowpass.t")
known delay_known "$work/delay.s" "$work/delay.t" 320
known lowpass_known "$work/lowpass.s" "$work/lowpass.t" "$lp_peak"
mkp "$work/doubled.t" 0.8 10e9 2 0
large response_doubled "$work/lowpass.s" "$work/doubled.t"
large s21_sign_flipped "$work/flipped.s" "$work/delay.t"
large s21_conjugated "$work/conjugate.s" "$work/delay.t"
mkp "$work/late.t" 0.8 10e9 1 20e-12
large response_20ps_late "$work/lowpass.s" "$work/late.t"
mkp "$work/early.t" 0.8 10e9 1 -20e-12
large response_20ps_early "$work/lowpass.s" "$work/early.t"

# refusals
refuses missing_s21 "$pk" "$work/does_not_exist.s" "$work/delay.t"
refuses missing_pulse "$pk" "$work/delay.s" "$work/does_not_exist.t"
sed '500s/^\([^ ]* [^ ]* [^ ]*\) [^ ]*/\1 0.1x/' "$work/delay.t" > "$work/garbled.t"
refuses garbled_pulse "$pk" "$work/delay.s" "$work/garbled.t"
sed '300s/^\([^ ]*\) [^ ]*/\1 0.7q/' "$work/delay.s" > "$work/garbled.s"
refuses garbled_s21 "$pk" "$work/garbled.s" "$work/delay.t"
sed '300s/^[^ ]*/f9x/' "$work/delay.s" > "$work/garbled_first.s"
refuses garbled_s21_first_field "$pk" "$work/garbled_first.s" "$work/delay.t"
sed '700s/ [^ ]*$//' "$work/delay.t" > "$work/short.t"
refuses short_line_pulse "$pk" "$work/delay.s" "$work/short.t"
sed '40s/ [^ ]* [^ ]* [^ ]* [^ ]*$//' "$work/delay.s" > "$work/short.s"
refuses short_line_s21 "$pk" "$work/short.s" "$work/delay.t"
sed '800d' "$work/delay.t" > "$work/gap.t"
refuses grid_gap "$pk" "$work/delay.s" "$work/gap.t"

finish
