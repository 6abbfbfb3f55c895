stage gain, mos_tt res_typ, 1.2 V, 27 C
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vsup=1.2
.include a_bench.inc
.end
