* dense gm/ID sweep at tt and 27 C, for the table lookups
.lib cornerMOSlv.lib mos_tt
.temp 27

VG g 0 dc 0.2
VD d 0 dc 0.6
VSUP sup 0 dc 1.2
EGP gp sup g 0 -1
EDP dp sup d 0 -1
XN0 d g 0 0 sg13_lv_nmos w=10u l=0.13u ng=4
XN1 d g 0 0 sg13_lv_nmos w=10u l=0.5u ng=4
XP0 dp gp sup sup sg13_lv_pmos w=10u l=0.13u ng=4
XP1 dp gp sup sup sg13_lv_pmos w=10u l=0.5u ng=4

.save v(g)
.save @n.xn0.nsg13_lv_nmos[ids] @n.xn0.nsg13_lv_nmos[gm]
.save @n.xn1.nsg13_lv_nmos[ids] @n.xn1.nsg13_lv_nmos[gm]
.save @n.xp0.nsg13_lv_pmos[ids] @n.xp0.nsg13_lv_pmos[gm]
.save @n.xp1.nsg13_lv_pmos[ids] @n.xp1.nsg13_lv_pmos[gm]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VG 0.2 1.2 0.005
wrdata logs/dense.txt all
.endc
.end
