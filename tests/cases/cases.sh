# cases: the case counters and the refusal check of the known-answer test scripts (sourced;
# the script sets $work first)
pass=0; fail=0
ok()  { echo "ok   $1"; pass=$((pass + 1)); }
bad() { echo "FAIL $1: $2"; fail=$((fail + 1)); }
refuses() {  # NAME COMMAND...: the command must exit non-zero
    local name=$1; shift
    "$@" > "$work/$name.out" 2> "$work/$name.err"
    local rc=$?
    if [[ $rc -eq 0 ]]; then bad "$name" "exit 0 on a bad input"; else ok "$name (exit $rc: $(head -1 "$work/$name.err"))"; fi
}
# the closing line, and the exit status
finish() {
    echo "$pass passed, $fail failed"
    [[ $fail -eq 0 ]]
}
