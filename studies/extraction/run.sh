#!/bin/sh
# Stage bench on the schematic and both extractions
set -e
cd "$(dirname "$0")/../.."
[ -x .venv/bin/python ] || { echo ".venv is missing: run make first" >&2; exit 1; }
LOGS=studies/extraction/logs
mkdir -p "$LOGS"

# One signoff run at a time. signoff sim exits non-zero when a row misses,
# and the rows are read from the logs below, so carry on.
echo "schematic"
signoff sim signoff/vga.toml stage --corner tt --schematic >"$LOGS/schematic.log" || echo "  a row missed"
echo "extracted, c"
signoff sim signoff/vga.toml stage --corner tt >"$LOGS/c.log" || echo "  a row missed"
cp build/signoff/vga.sim.stage/netlists/gain_stage.spice "$LOGS/gain_stage_c.spice"
echo "extracted, rc"
signoff sim studies/extraction/rc.toml stage --corner tt >"$LOGS/rc.log" || echo "  a row missed"

# collected numbers
{
	for run in schematic c rc; do
		grep -h -E "^row stage_(gain|bandwidth)" "$LOGS/$run.log" | sed "s/^/$run: /"
	done
	PYTHONPATH=. .venv/bin/python studies/extraction/wiring.py "$LOGS/gain_stage_c.spice" --parts
} | tee "$LOGS/summary.log"
