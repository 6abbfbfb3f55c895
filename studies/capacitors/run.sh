#!/bin/sh
# capacitor cell runs
set -e
cd "$(dirname "$0")"
: "${PDK_ROOT:=/opt/pdk}"
PDK=ihp-sg13g2
export PDK_ROOT PDK
[ -f .spiceinit ] || cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" .
for cell in cap_couple cap_decouple; do
	[ -f "../../build/spice/$cell.spice" ] || { echo "build/spice/$cell.spice is missing: run make first" >&2; exit 1; }
done

# one ngspice at a time
mkdir -p logs
for deck in cap_typ cap_wcs cap_bcs; do
	echo "$deck"
	ngspice -b "$deck.sp" >"logs/$deck.log" 2>"logs/$deck.err.log"
done

# hand figure from the model's CJ and CJSW at cap_typ, w and l in um
grep -h "^corner " logs/cap_*.log >logs/summary.log
awk 'BEGIN {
	unit = 12.855
	c = 1.5e-15 * unit * unit + 2 * 40e-18 * (2 * unit)
	printf "hand cap_typ couple_f %g decouple_f %g\n", 4 * c, 16 * c
}' >>logs/summary.log
cat logs/summary.log
