* gm/ID sweep of sg13_lv_nmos and sg13_lv_pmos, mos_{corner} at {temp_c} C
.lib cornerMOSlv.lib mos_{corner}
.temp {temp_c}

* NMOS source at ground, PMOS source and n-well at the supply
VG g 0 dc {vgs_start}
VD d 0 dc {vds}
VSUP sup 0 dc {supply}
EGP gp sup g 0 -1
EDP dp sup d 0 -1

{devices}

.save v(g)
{saves}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VG {vgs_start} {vgs_stop} {vgs_step}
wrdata {result} all
.endc
.end
