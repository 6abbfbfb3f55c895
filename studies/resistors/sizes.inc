* the three resistors as the cells draw them, each driven by its own 0.1 V source

* load: rppd w=2u, two segments of 1.005u in series
VLOAD load 0 dc 0.1
XLOAD1 load loadj 0 rppd w=2u l=1.005u
XLOAD2 loadj 0 0 rppd w=2u l=1.005u

* termination half: rppd w=6u, one segment of 0.885u
VTERM term 0 dc 0.1
XTERM term 0 0 rppd w=6u l=0.885u

* gate bias half: rhigh w=0.5u, ten segments of 9.165u in series
VBIAS bias 0 dc 0.1
XBIAS1 bias biasj1 0 rhigh w=0.5u l=9.165u
XBIAS2 biasj1 biasj2 0 rhigh w=0.5u l=9.165u
XBIAS3 biasj2 biasj3 0 rhigh w=0.5u l=9.165u
XBIAS4 biasj3 biasj4 0 rhigh w=0.5u l=9.165u
XBIAS5 biasj4 biasj5 0 rhigh w=0.5u l=9.165u
XBIAS6 biasj5 biasj6 0 rhigh w=0.5u l=9.165u
XBIAS7 biasj6 biasj7 0 rhigh w=0.5u l=9.165u
XBIAS8 biasj7 biasj8 0 rhigh w=0.5u l=9.165u
XBIAS9 biasj8 biasj9 0 rhigh w=0.5u l=9.165u
XBIAS10 biasj9 0 0 rhigh w=0.5u l=9.165u

* single segments at l and 2 l, which split a segment into body and heads
VPPD1 ppd1 0 dc 0.1
XPPD1 ppd1 0 0 rppd w=2u l=1.005u
VPPD2 ppd2 0 dc 0.1
XPPD2 ppd2 0 0 rppd w=2u l=2.01u
VHIGH1 high1 0 dc 0.1
XHIGH1 high1 0 0 rhigh w=0.5u l=9.165u
VHIGH2 high2 0 dc 0.1
XHIGH2 high2 0 0 rhigh w=0.5u l=18.33u
