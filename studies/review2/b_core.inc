* beta multiplier core, K = 4, no start-up
XM1 n1 n1 0 0 sg13_lv_nmos w=20u l=1u ng=4
XM2a n2x n1 ns 0 sg13_lv_nmos w=20u l=1u ng=4
XM2b n2x n1 ns 0 sg13_lv_nmos w=20u l=1u ng=4
XM2c n2x n1 ns 0 sg13_lv_nmos w=20u l=1u ng=4
XM2d n2x n1 ns 0 sg13_lv_nmos w=20u l=1u ng=4
XR ns 0 0 rppd w=1u l=24u
XM3 n2 n2 vdd vdd sg13_lv_pmos w=10u l=1u ng=2
XM4 n1x n2 vdd vdd sg13_lv_pmos w=10u l=1u ng=2
* branch ammeters
VM1 n1x n1 dc 0
VM2 n2 n2x dc 0
