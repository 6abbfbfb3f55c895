stage gain, mos_ss res_bcs, 1.08 V, 125 C
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_wcs
.temp 125
.param vsup=1.08
.include a_bench.inc
.end
