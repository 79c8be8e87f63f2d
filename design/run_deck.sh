#!/bin/sh
# run_deck.sh [--cells] [--param NAME=VALUE]... DECK CORNER FOLDER
# Runs a plain ngspice deck at one corner of design/corners, outside signoff. With --cells, the leaf cells of the
# receiver and of the limiting chain are included after the title line (for the benches, whose cells signoff
# otherwise supplies), all on their schematics; each
# --param becomes a .param line, as signoff gives the benches' sweep parameters.
set -eu
cells=no
params=""
while [ $# -gt 3 ]; do
    case $1 in
        --cells) cells=yes; shift ;;
        --param) params="$params .param $2
"; shift 2 ;;
        *) echo "unknown option $1" >&2; exit 2 ;;
    esac
done
deck=$1
corner=$2
folder=$3
root=$(cd "$(dirname "$0")/.." && pwd)

[ -f "$root/design/corners/$corner.inc" ] || { echo "no corner $corner" >&2; exit 2; }
[ -f "$root/$deck" ] || { echo "no deck $deck" >&2; exit 2; }
rm -rf "$folder"
mkdir -p "$folder"
cp "$root/design/corners/$corner.inc" "$folder/corner.inc"
{ cat "$root/design/spiceinit"; echo "setcs sourcepath = ( \$sourcepath $root )"; } > "$folder/.spiceinit"
{
    head -n 1 "$root/$deck"
    if [ $cells = yes ]; then
        echo ".include corner.inc"
        for cell in bias tia_core postamp obuf dcoc lrx_bias la la_offset; do echo ".include cells/$cell.sp"; done
    fi
    printf "%s" "$params"
    tail -n +2 "$root/$deck"
} > "$folder/run.sp"

cd "$folder"
if ! ngspice -b run.sp > run.log 2>&1; then
    echo "ngspice failed on $deck at $corner, see $folder/run.log" >&2
    exit 1
fi
if grep -q -i -E "^error|fatal|no such vector|not found|failed" run.log; then
    echo "ngspice reported an error on $deck at $corner, see $folder/run.log" >&2
    exit 1
fi
