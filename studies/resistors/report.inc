.control
set num_threads=1
op
let load = -v(load)/i(vload)
let term = -v(term)/i(vterm)
let bias = -v(bias)/i(vbias)
let ppd1 = -v(ppd1)/i(vppd1)
let ppd_heads = 2*ppd1 + v(ppd2)/i(vppd2)
let high1 = -v(high1)/i(vhigh1)
let high_heads = 2*high1 + v(high2)/i(vhigh2)
echo "load_ohm $&load"
echo "term_ohm $&term"
echo "bias_ohm $&bias"
echo "rppd_segment_ohm $&ppd1 heads_ohm $&ppd_heads"
echo "rhigh_segment_ohm $&high1 heads_ohm $&high_heads"
.endc
