#!/usr/bin/env bash
# Run one bench deck by hand at one corner, outside signoff
# usage: bench/run.sh BENCH [tt|ss_cold|ff_hot] [NAME=VALUE ...], where option.NAME=VALUE sets a simulator option
set -euo pipefail

# The whole script is one function, so bash has read all of it before it starts a run that may outlast an edit.
main() {
bench=$1
corner=${2:-tt}
shift $(( $# < 2 ? $# : 2 ))
overrides=("$@")
root=$(cd "$(dirname "$0")/.." && pwd)
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
case $corner in
  tt) process=tt; passive=typ; vdd=1.2; temp=27 ;;
  ss_cold) process=ss; passive=wcs; vdd=1.08; temp=-40 ;;
  ff_hot) process=ff; passive=bcs; vdd=1.32; temp=85 ;;
  *) echo "unknown corner $corner" >&2; exit 2 ;;
esac
# refuse a path with capitals
# ngspice reads the deck in lower case, so the d_cosim path would miss, and the run would go on without logic.
case $root in
  *[A-Z]*) echo "the project path $root has capitals, which ngspice folds; use a path in lower case" >&2; exit 2 ;;
esac
# The first .option xtrtol of a deck wins over later ones, so an xtrtol override is set in the control block.
truncation=
for override in "${overrides[@]}"; do
  case $override in option.xtrtol=*) truncation=${override#option.xtrtol=} ;; esac
done
suffix=$(printf '_%s' "${overrides[@]}" | tr -c 'a-z0-9_\n' '_')
[ ${#overrides[@]} -gt 0 ] || suffix=
folder=$root/build/run/${bench}_$corner$suffix
mkdir -p "$folder"

# start-up file with the kit's compiled models
{
  echo "set num_threads=1"
  echo "set ng_nomodcheck"
  for osdi in "$PDK_ROOT"/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $osdi"; done
} > "$folder/.spiceinit"

# deck: title, corner models, leaf cells, then the bench with its includes read in and its paths made absolute
{
  head -n 1 "$root/bench/$bench.sp"
  echo ".lib $models/cornerMOSlv.lib mos_$process"
  echo ".lib $models/cornerCAP.lib cap_$passive"
  echo ".lib $models/cornerRES.lib res_$passive"
  for leaf in ota_fc bias bootsw ratio_array gates; do echo ".include $root/ip/$leaf.sp"; done
  tail -n +2 "$root/bench/$bench.sp" |
    awk -v dir="$root/bench" '/^\.include [a-z_]+\.inc$/ { while ((getline line < (dir "/" $2)) > 0) print line; next } { print }' |
    sed -e "s#\.\./ip/#$root/ip/#" -e "s#^\.include ip/#.include $root/ip/#" -e "s#\$ROOT#$root#g" -e '/^\.end$/d' |
    awk -v tolerance="$truncation" '{ print } /^\.control$/ && tolerance != "" { print "set xtrtol=" tolerance }'
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  for override in "${overrides[@]}"; do
    case $override in
      option.*) echo ".option ${override#option.}" ;;
      *) echo ".param $override" ;;
    esac
  done
  echo ".end"
} > "$folder/deck.sp"

# report progress in clock cycles while the simulation runs
period=1.46484375e-6
echo "running $bench at $corner in $folder"
cd "$folder"
/usr/bin/time -f "cpu_s = %U" -o cpu.txt ngspice -b deck.sp > run.log 2>&1 &
job=$!
ticks=0
while kill -0 "$job" 2>/dev/null; do
  sleep 1
  ticks=$((ticks + 1))
  [ $((ticks % 30)) -eq 0 ] || continue
  now=$(tr '\r' '\n' < run.log | grep -o 'Reference value : *[0-9.e+-]*' | tail -n 1 | awk '{print $NF}')
  [ -n "$now" ] && awk -v t="$now" -v p="$period" 'BEGIN { printf "  cycle %d\n", t / p }'
done
status=0
wait "$job" || status=$?
if [ "$status" -ne 0 ] || grep -q "Timestep too small" run.log; then
  tr '\r' '\n' < run.log | tail -n 20
  exit 1
fi
grep -E "^[a-z_0-9]+ += " run.log || true

# CPU of the run and per simulated clock cycle
cpu=$(awk '{print $3}' cpu.txt)
end=$(tr '\r' '\n' < run.log | grep -o 'Reference value : *[0-9.e+-]*' | tail -n 1 | awk '{print $NF}')
awk -v c="$cpu" -v t="${end:-0}" -v p="$period" 'BEGIN {
  printf "cpu_s = %.1f\ncycles = %.1f\n", c, t / p
  if (t > 0) printf "cpu_per_cycle_s = %.2f\n", c * p / t }'
}

main "$@"
