#!/bin/bash
# Runs the logic bench, then the Icarus reset test; prints cpu_min_logic, the CPU time of
# both runs (this shell's children). Exits 1 when either could not run or printed no
# summary line; a failed case is only counted.
bin=$1
params=$2
if [ ! -x "$bin" ] || [ -z "$params" ]; then
    echo "run.sh: usage: run.sh BENCH PARAMS_DIR (bench: '$bin')" >&2
    exit 1
fi
log=$(dirname "$bin")/../bench.log
status=0
"$bin" --params "$params" 2>&1 | tee "$log"
rc=${PIPESTATUS[0]}
[ "$rc" = 0 ] || { echo "run.sh: the bench exited $rc"; status=1; }
${MAKE:-make} -s --no-print-directory logic-reset 2>&1 | tee -a "$log"
rc=${PIPESTATUS[0]}
[ "$rc" = 0 ] || { echo "run.sh: the reset test exited $rc"; status=1; }
for line in "failures = [0-9]+" "cases = [0-9]+" "reset_unknown_bits = [0-9]+"; do
    grep -Eq "^$line\$" "$log" || { echo "run.sh: no '$line' line"; status=1; }
done
# children's user and system time, as "1m2.345s 0m0.120s" ('times' in this shell, not a pipe)
times > "$log.times"
tail -1 "$log.times" | awk '{ s = 0; for (i = 1; i <= 2; i++) { split($i, a, /[ms]/); s += a[1] * 60 + a[2] }
                              printf "cpu_min_logic = %.2f\n", s / 60 }'
exit $status
