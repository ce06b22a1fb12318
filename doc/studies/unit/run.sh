#!/bin/bash
# MCML unit sizing runs
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
export PDK=ihp-sg13g2
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Copy the kit's ngspice start-up file beside the decks
cp "${PDK_ROOT:?PDK_ROOT must point at the kit}/$PDK/libs.tech/ngspice/.spiceinit" "$work"
cp "$here/cells.sp" "$work"

# Map each corner to its models, supply and temperature
corner_edit() {
  case $1 in
    tt) echo '' ;;
    ss) echo 's/mos_tt$/mos_ss/; s/vdd=1\.20$/vdd=1.08/; s/^\.temp 25$/.temp 125/' ;;
  esac
}

# Map each size set to its edits of sizes.sp
size_edit() {
  case $1 in
    provisional) echo '' ;;
    wide_pair) echo 's/wpair=1\.0u/wpair=2.0u/' ;;
    recommended) echo 's/wpair=1\.0u/wpair=2.0u/; s/wload=1\.0u/wload=0.8u/' ;;
  esac
}

# Run every deck for every size set and corner
for set in provisional wide_pair recommended; do
  sed "$(size_edit $set)" "$here/sizes.sp" > "$work/sizes.sp"
  for corner in tt ss; do
    for deck in buffer sleep and2; do
      echo "running $deck.sp, $set sizes, $corner" >&2
      sed "$(corner_edit $corner)" "$here/$deck.sp" > "$work/$deck.sp"
      (cd "$work" && ngspice -b "$deck.sp" > "$deck.log" 2>&1)

      # Stop on a failed operating point, because its figures would be stale
      if grep -qE 'Error|could not be simulated|= -?nan' "$work/$deck.log"; then
        echo "$deck.sp did not solve, see the log below" >&2
        cat "$work/$deck.log" >&2
        exit 1
      fi

      grep -E '^[a-z0-9_]+ = ' "$work/$deck.log" |
        awk -v tag="$set.$corner" '{ printf "%s.%s = %.4g\n", tag, $1, $3 }'
    done
  done
done
