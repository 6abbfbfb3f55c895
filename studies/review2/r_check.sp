rppd load check, res_typ
.lib cornerRES.lib res_typ
VA a 0 dc 0.33
VB b 0 dc 0.33
XRA a 0 0 rppd w=2u l=2.28u
XRB b 0 0 rppd w=2u l=4.56u

.control
set num_threads=1
foreach t 27 125
  set temp = $t
  op
  let ra = -v(a)/i(va)
  let rb = -v(b)/i(vb)
  let rends = 2*ra - rb
  let rbody = ra - rends
  echo "temp $t r_ohm $&ra ends_ohm $&rends body_ohm $&rbody"
  destroy all
end
.endc
.end
