#!/usr/bin/env bash
# Run one plain ngspice deck at one corner, outside signoff.
#   benches/run_deck.sh DECK CORNER [OUTDIR] [param=value ...]
# Writes OUTDIR (default build/run/<deck>/<corner>): .spiceinit (ASAP7 OSDI, one thread),
# header.spice (benches/header.py), cells.spice (every cells/*.sp), and run.sp = the deck's
# title line, the header, the cells, levels/*.sp, channel/*.sp, then the deck's body
# (a deck that includes $ROOT/FILE, as signoff's deck benches do, gets FILE there alone).
# Prints the deck's measures as "name = value" and exits non-zero when ngspice reports an
# error, stops early, or a .meas fails (ngspice can abort with exit code 0).
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
deck=$1; corner=$2; shift 2
name=$(basename "$deck" .sp)
out=${1:-}
if [[ -n "$out" && "$out" != *=* ]]; then shift; else out=$root/build/run/$name/$corner; fi
mkdir -p "$out"; out=$(cd "$out" && pwd)
pdk=${PDK_ROOT:-/opt/pdk}
printf 'osdi %s/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n' "$pdk" > "$out/.spiceinit"
python3 "$root/benches/header.py" "$corner" "$@" > "$out/header.spice"
: > "$out/cells.spice"; for f in "$root"/cells/*.sp; do [[ -e "$f" ]] && cat "$f" >> "$out/cells.spice"; done
{
  head -n 1 "$deck"
  echo ".include $out/header.spice"
  echo ".include $out/cells.spice"
  for f in "$root"/levels/*.sp "$root"/channel/*.sp; do
    [[ -e "$f" ]] && ! grep -qF ".include \$ROOT/${f#$root/}" "$deck" && echo ".include $f"
  done
  tail -n +2 "$deck" | sed "s#\\\$ROOT/#$root/#g"
} > "$out/run.sp"
cd "$out"
set +e
ngspice -b run.sp > run.log 2>&1
rc=$?
set -e
bad=$(grep -iE '^(error|fatal)|simulation interrupted|timestep too small|aborted|^\s*[a-z_][a-z0-9_]*\s*=\s*failed' run.log | grep -v 'ignored' | head -5 || true)
if [[ $rc -ne 0 || -n "$bad" ]] || ! grep -q 'Total analysis time\|Total elapsed time' run.log; then
  echo "run_deck: $deck at $corner failed (exit $rc); see $out/run.log" >&2
  [[ -n "$bad" ]] && echo "$bad" >&2
  exit 1
fi
# measures: ngspice prints "name = value ..." for each .meas; print name = value only
sed -nE 's/^([a-z_][a-z0-9_]*)[ \t]*=[ \t]*([-+0-9.eE]+).*/\1 = \2/p' run.log
