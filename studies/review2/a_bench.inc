* study a bench, one stage
.include stage.inc
.param it=1.4m

VDD vdd 0 dc {vsup}
VB vb 0 dc 0.9
VIP inp vb dc 0 ac 0.5
VIN inn vb dc 0 ac 0.5 180
X1 inp inn outp outn sp sn vdd stage
ITP sp 0 dc {it}
ITN sn 0 dc {it}
* next gate plus wiring
CLP outp 0 125f
CLN outn 0 125f
* ideal tails leave sp and sn floating on the first Newton step
.nodeset v(sp)=0.2 v(sn)=0.2

.control
set num_threads=1

* gate bias for 0.2 V on the tail at 1.4 mA
alter ITP dc = 1.4m
alter ITN dc = 1.4m
dc VB 0.6 1.3 0.002
meas dc vb_tail find v(vb) when v(sp)=0.2
let vbset = ceil(vb_tail*100)/100
set s_vbset = "$&vbset"
echo "vb_tail_0p2_at_1p4ma $&vb_tail"
echo "vb_fixed $s_vbset"
destroy all
alter VB dc = $s_vbset

* tail sweep
echo "row itail_ma gain_db vout vtail vds_pair idd_ma"
let k = 0
while k le 22
  let itv = 0.3m + k*0.05m
  alter ITP dc = itv
  alter ITN dc = itv
  op
  let ima = itv*1000
  let vo = v(outp)
  let vt = v(sp)
  let vds = vo - vt
  let idd = -i(vdd)*1000
  set s_ima = "$&ima"
  set s_vo = "$&vo"
  set s_vt = "$&vt"
  set s_vds = "$&vds"
  set s_idd = "$&idd"
  ac lin 1 200meg 200meg
  let g = vdb(outp, outn)
  echo "row $s_ima $&g $s_vo $s_vt $s_vds $s_idd"
  destroy all
  let k = k + 1
end

* same currents, gate bias reset at each step for 0.2 V on the tail
echo "hold itail_ma gain_db vb vout vtail vds_pair gm_ms gds_ms"
let k = 0
while k le 22
  let itv = 0.3m + k*0.05m
  let ima = itv*1000
  set s_ima = "$&ima"
  set s_itv = "$&itv"
  alter ITP dc = $s_itv
  alter ITN dc = $s_itv
  dc VB 0.6 1.3 0.002
  meas dc vb_h find v(vb) when v(sp)=0.2
  set s_vbh = "$&vb_h"
  destroy all
  alter VB dc = $s_vbh
  op
  let vo = v(outp)
  let vt = v(sp)
  let vds = vo - vt
  let gm = @n.x1.xmp.nsg13_lv_nmos[gm]*1000
  let gds = @n.x1.xmp.nsg13_lv_nmos[gds]*1000
  set s_vo = "$&vo"
  set s_vt = "$&vt"
  set s_vds = "$&vds"
  set s_gm = "$&gm"
  set s_gds = "$&gds"
  ac lin 1 200meg 200meg
  let g = vdb(outp, outn)
  echo "hold $s_ima $&g $s_vbh $s_vo $s_vt $s_vds $s_gm $s_gds"
  destroy all
  let k = k + 1
end

* load resistor check, one load at 1 mA
alter ITP dc = 1m
alter ITN dc = 1m
op
let rl = (v(vdd) - v(outp))/1m
echo "rload_ohm $&rl"
.endc
