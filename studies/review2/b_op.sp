beta multiplier, operating point at 1.2 V
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
VDD vdd 0 dc 1.2
.include b_core.inc

.control
set num_threads=1
op
let gmid1 = @n.xm1.nsg13_lv_nmos[gm]/i(vm1)
let gmid2 = 4*@n.xm2a.nsg13_lv_nmos[gm]/i(vm2)
let rres = v(ns)/i(vm2)
print i(vm1) i(vm2) v(n1) v(n2) v(ns) rres gmid1 gmid2
destroy all

* supply sweep from 0 V, continuation from the all-off point
dc VDD 0 1.2 0.05
print v(vdd) i(vm2)
.endc
.end
