#!/usr/bin/env bash
# Runs a bench deck by hand at one corner while a block is designed: the kit's model section for
# that process, the corner's temperature and vdd, every cell in cells/, then the deck. The decks
# themselves hold no models, so that `signoff sim` can run the same file with the exact corner
# (its passive res/cap corners too, which this quick runner leaves at nominal).
# Usage: benches/run.sh DECK [tt|ss|ff] [OUTDIR]
set -euo pipefail
deck=$1; corner=${2:-tt}; out=${3:-build/run/$(basename "${deck%.*}")_$corner}
case $corner in
  tt) process=tt; vdd=1.8;  temp=27 ;;
  ss) process=ss; vdd=1.71; temp=125 ;;
  ff) process=ff; vdd=1.89; temp=-40 ;;
  *) echo "run.sh: unknown corner $corner (tt, ss or ff)" >&2; exit 2 ;;
esac
: "${PDK_ROOT:?PDK_ROOT is not set}"
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$out"
{
  head -n 1 "$deck"
  echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $process"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  # only the cells that the deck instantiates, so a block being edited elsewhere can't break it
  for cell in "$root"/cells/*.spice; do
    grep -qiE "^x.*[[:space:]]$(basename "${cell%.spice}")([[:space:]]|\$)" "$deck" && echo ".include $cell"
  done
  [ -d "$root/build/gen" ] && for gen in "$root"/build/gen/*.spice; do [ -e "$gen" ] && echo ".include $gen"; done
  tail -n +2 "$deck"
} > "$out/deck.sp"
printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > "$out/.spiceinit"
cd "$out" && SPICE_USERINIT_DIR="$PWD" ngspice -b deck.sp > run.log 2>&1 || { tail -n 20 run.log >&2; exit 1; }
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= ' run.log || true
