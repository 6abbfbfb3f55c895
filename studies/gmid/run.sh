#!/bin/sh
# gm/ID table checks
set -e
cd "$(dirname "$0")"
: "${PDK_ROOT:=/opt/pdk}"
PDK=ihp-sg13g2
export PDK_ROOT PDK
[ -f .spiceinit ] || cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" .
[ -x ../../.venv/bin/python ] || { echo ".venv is missing: run make first" >&2; exit 1; }

# one ngspice at a time
mkdir -p logs
for deck in caps dense; do
	echo "$deck"
	ngspice -b "$deck.sp" >"logs/$deck.log" 2>"logs/$deck.err.log"
done

# collected numbers
echo "compare"
{
	grep -h -E "^(model|ac|drain_rest) " logs/caps.log
	PYTHONPATH=../.. ../../.venv/bin/python compare.py
} | tee logs/summary.log
