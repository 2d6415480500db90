#!/usr/bin/env bash
# Crossed corners: every block's own deck at the crossings the specification's ranges allow.
# `make crossed`, outside CI: about 3 CPU hours (tb_dline now holds one code; doc/crossed_corners.md).
#   benches/crossed_corners.sh [NAME ...]    NAME: a crossing below or a locked corner; default every crossing
#   DECKS="tb_mux2 tb_txdrv" JOBS=2 benches/crossed_corners.sh ...    only those decks, two at once
# Each run goes to build/run/crossed/<name>/<deck>, JOBS (3) ngspice at once. Prints each run's
# figures or its failure, then the CPU time; exits non-zero if any run failed or did not end.
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

# crossing = base corner and overrides (a locked corner stands for itself)
declare -A crossing=(
  [ss_cold_vhigh]="ss_cold vdd=0.735 vddq=0.42"
  [ff_hot_vlow]="ff_hot vdd=0.665 vddq=0.38"
  [ss_hot_pfast]="ss_hot rscale=0.85 cscale=0.85"
  [ss_cold_pfast]="ss_cold rscale=0.85 cscale=0.85"
  [ff_hot_pslow]="ff_hot rscale=1.15 cscale=1.15"
  [ff_cold_pslow]="ff_cold rscale=1.15 cscale=1.15"
  [tt_vdd_high_vddq_low]="tt vdd=0.735 vddq=0.38"
  [tt_vdd_low_vddq_high]="tt vdd=0.665 vddq=0.42"
  [tt]="tt" [ss_hot]="ss_hot" [ss_cold]="ss_cold" [ff_hot]="ff_hot" [ff_cold]="ff_cold"
)
order=(ss_cold_vhigh ff_hot_vlow ss_hot_pfast ss_cold_pfast ff_hot_pslow ff_cold_pslow
       tt_vdd_high_vddq_low tt_vdd_low_vddq_high)
# each block's own deck, longest first so that the three workers end together
decks=(tb_dline tb_refdac margin_tx tb_slicer margin_rx tb_demux4 tb_ser4 tb_txclkdiv
       tb_rxclkdiv tb_ckamp tb_mux2 tb_txdrv tb_txclkbuf)
[[ -n "${DECKS:-}" ]] && read -r -a decks <<< "$DECKS"
jobs_max=${JOBS:-3}

names=("$@")
[[ ${#names[@]} -eq 0 ]] && names=("${order[@]}")
for n in "${names[@]}"; do
  [[ -n "${crossing[$n]:-}" ]] || { echo "crossed_corners: no crossing or corner '$n'" >&2; exit 2; }
done

# one run: figures in figures.txt, run_deck's complaint in error.txt, exit code and CPU seconds
one() {
  local name=$1 deck=$2 out=$root/build/run/crossed/$1/$2
  read -r -a spec <<< "${crossing[$name]}"
  rm -rf "$out"; mkdir -p "$out"
  /usr/bin/time -f '%U %S' -o "$out/time.txt" \
    benches/run_deck.sh "benches/$deck.sp" "${spec[0]}" "$out" "${spec[@]:1}" \
    > "$out/figures.txt" 2> "$out/error.txt"
  echo $? > "$out/status.txt"
  echo "done $name $deck: $( [[ $(cat "$out/status.txt") == 0 ]] && echo ok || echo FAILED )"
}

for n in "${names[@]}"; do
  for d in "${decks[@]}"; do
    while (( $(jobs -rp | wc -l) >= jobs_max )); do wait -n; done
    one "$n" "$d" &
  done
done
wait

failed=0 cpu=0
for n in "${names[@]}"; do
  echo "== $n (${crossing[$n]})"
  for d in "${decks[@]}"; do
    out=$root/build/run/crossed/$n/$d
    s=$(tail -n 1 "$out/time.txt" 2>/dev/null | awk '{printf "%.0f", $1 + $2}')
    cpu=$((cpu + ${s:-0}))
    if [[ $(cat "$out/status.txt" 2>/dev/null) == 0 ]]; then
      echo "-- $d ok (${s} s)"
      sed 's/^/   /' "$out/figures.txt"
    else
      failed=$((failed + 1))
      echo "-- $d FAILED (${s} s)"
      sed 's/^/   /' "$out/error.txt"
    fi
  done
done
echo "runs = $(( ${#names[@]} * ${#decks[@]} ))"
echo "runs_failed = $failed"
echo "cpu_s = $cpu"
[[ $failed -eq 0 ]]
