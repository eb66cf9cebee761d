#!/usr/bin/env bash
# The stability bench as two ngspice runs, one after the other: the loops' .ac runs (benches/stability.sp)
# and the common-mode transient (benches/stability_cm.sp), which then carries only the two OTAs that it
# steps. Each deck gets signoff's header and netlist; the post reads both records.
set -euo pipefail
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
root=$PWD

for deck in stability stability_cm; do
  run="$SIGNOFF_DIR/$deck.sp"
  {
    head -n 1 "benches/$deck.sp"
    cat "$SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    # the project's includes from the root, as signoff reads them
    tail -n +2 "benches/$deck.sp" | sed "s#^\.include \([^/]\)#.include $root/\1#"
  } > "$run"
  (cd "$SIGNOFF_DIR" && ngspice -b "$run" > "$deck.log" 2>&1) || { echo "ngspice failed on $deck (see $SIGNOFF_DIR/$deck.log)" >&2; exit 1; }
done

python3 benches/post/stability.py
