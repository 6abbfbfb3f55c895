#!/bin/sh
# Stage bench on the schematic and both extractions
set -e
cd "$(dirname "$0")/../.."
[ -x .venv/bin/python ] || { echo ".venv is missing: run make first" >&2; exit 1; }
LOGS=studies/extraction/logs
mkdir -p "$LOGS"

# One signoff run at a time. signoff sim exits non-zero when a row misses,
# and the rows are read from the logs below, so carry on.
for corner in tt ss_hot ff_cold ss_bcs_hot ss_cold; do
	echo "$corner: schematic"
	signoff sim signoff/vga.toml stage --corner "$corner" --schematic >"$LOGS/schematic_$corner.log" || echo "  a row missed"
	echo "$corner: extracted, c"
	signoff sim studies/extraction/c.toml stage --corner "$corner" >"$LOGS/c_$corner.log" || echo "  a row missed"
	[ "$corner" = tt ] && cp build/signoff/vga_c.sim.stage/netlists/gain_stage.spice "$LOGS/gain_stage_c.spice"
	echo "$corner: extracted, rc"
	signoff sim signoff/vga.toml stage --corner "$corner" >"$LOGS/rc_$corner.log" || echo "  a row missed"
	[ "$corner" = tt ] && cp build/signoff/vga.sim.stage/netlists/gain_stage.spice "$LOGS/gain_stage_rc.spice"
done

# collected numbers
{
	for corner in tt ss_hot ff_cold ss_bcs_hot ss_cold; do
		for run in schematic c rc; do
			grep -h -E "^row stage_" "$LOGS/${run}_$corner.log" | sed "s/^/$corner $run: /"
		done
	done
	PYTHONPATH=. .venv/bin/python studies/extraction/wiring.py "$LOGS/gain_stage_c.spice" --parts
	PYTHONPATH=. .venv/bin/python studies/extraction/routes.py "$LOGS/gain_stage_rc.spice"
} | tee "$LOGS/summary.log"
