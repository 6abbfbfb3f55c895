#!/bin/sh
# resistor value runs
set -e
cd "$(dirname "$0")"
: "${PDK_ROOT:=/opt/pdk}"
PDK=ihp-sg13g2
export PDK_ROOT PDK
[ -f .spiceinit ] || cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" .

# one ngspice at a time
mkdir -p logs
for deck in typ bcs wcs candidates; do
	echo "$deck"
	ngspice -b "$deck.sp" >"logs/$deck.log" 2>"logs/$deck.err.log"
done

# collected numbers
for deck in typ bcs wcs candidates; do
	echo "== $deck"
	grep "_ohm " "logs/$deck.log"
done | tee logs/summary.log
