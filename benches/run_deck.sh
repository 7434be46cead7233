#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_deck.sh  run one block bench deck and check its log
# ------------------------------------------------------------------------------
set -euo pipefail
deck=$(realpath "$1")
root=$(cd "$(dirname "$0")/.." && pwd)
name=$(basename "$(dirname "$deck")")_$(basename "$deck" .sp)
: "${PDK_ROOT:?PDK_ROOT is unset, so the ASAP7 models cannot be found}"

# logs in build/benches, or in the folder given after the deck
mkdir -p "${2:-$root/build/benches}/init"
logs=$(cd "${2:-$root/build/benches}" && pwd)

# one thread, the kit's OSDI model, and the deck's folder for relative includes
# Headers include the models as $PDK_ROOT/asap7/..., which ngspice expands itself.
printf 'set num_threads=1\nset ng_nomodcheck\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n' "$PDK_ROOT" > "$logs/init/.spiceinit"
cd "$(dirname "$deck")"
SPICE_USERINIT_DIR="$logs/init" ngspice -b "$deck" > "$logs/$name.log" 2>&1 || status=$?

# ngspice can exit 0 after an aborted run, so the log decides
if [ "${status:-0}" -ne 0 ] || grep -Eiq '^(error|.*simulation\(s\) aborted|.*timestep too small)' "$logs/$name.log"; then
    echo "$name: failed, see $logs/$name.log" >&2
    exit 1
fi
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= *[-+0-9.eE]+' "$logs/$name.log" | sed "s/^/$name: /"
