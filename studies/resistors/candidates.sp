* neighbouring lengths at res_typ and 27 C, one grid step apart
.lib cornerRES.lib res_typ
.temp 27

VL0 l0 0 dc 0.1
XL0a l0 l0m 0 rppd w=2u l=1u
XL0b l0m 0 0 rppd w=2u l=1u
VL2 l2 0 dc 0.1
XL2a l2 l2m 0 rppd w=2u l=1.01u
XL2b l2m 0 0 rppd w=2u l=1.01u
VT0 t0 0 dc 0.1
XT0 t0 0 0 rppd w=6u l=0.88u
VT2 t2 0 dc 0.1
XT2 t2 0 0 rppd w=6u l=0.89u
VB0 b0 0 dc 0.1
XB0 b0 0 0 rhigh w=0.5u l=9.16u
VB2 b2 0 dc 0.1
XB2 b2 0 0 rhigh w=0.5u l=9.17u

.control
set num_threads=1
op
let load_l1 = -v(l0)/i(vl0)
let load_l1p01 = -v(l2)/i(vl2)
let term_l0p88 = -v(t0)/i(vt0)
let term_l0p89 = -v(t2)/i(vt2)
let bias_segment_l9p16 = -v(b0)/i(vb0)
let bias_segment_l9p17 = -v(b2)/i(vb2)
echo "load_l1_ohm $&load_l1"
echo "load_l1p01_ohm $&load_l1p01"
echo "term_l0p88_ohm $&term_l0p88"
echo "term_l0p89_ohm $&term_l0p89"
echo "bias_segment_l9p16_ohm $&bias_segment_l9p16"
echo "bias_segment_l9p17_ohm $&bias_segment_l9p17"
.endc
.end
