#!/bin/sh
# second review study runs
set -e
cd "$(dirname "$0")"
: "${PDK_ROOT:=/opt/pdk}"
PDK=ihp-sg13g2
export PDK_ROOT PDK
[ -f .spiceinit ] || cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" .

# one ngspice at a time
mkdir -p logs
for deck in r_check a_ss_wcs a_ss_bcs a_tt b_op b_ramp1u b_ramp100u b_ramp1u_ic b_ramp100u_ic b_hold; do
	echo "$deck"
	ngspice -b "$deck.sp" >"logs/$deck.log" 2>"logs/$deck.err.log"
done

# collected numbers
for deck in r_check a_ss_wcs a_ss_bcs a_tt b_op b_ramp1u b_ramp100u b_ramp1u_ic b_ramp100u_ic b_hold; do
	echo "== $deck"
	grep "^temp \|^vb_fixed\|^row \|^hold \|^rload\|^i_\|^t_half\|^i(vm\|^v(n\|^rres\|^gmid" "logs/$deck.log" | awk '!seen[$0]++'
done >logs/summary.log
rm -f ./*.raw
