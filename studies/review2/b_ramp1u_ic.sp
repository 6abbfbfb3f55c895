beta multiplier, supply ramp 1 us, nodes at 0 V with uic
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
VDD vdd 0 pwl(0 0 1u 1.2)
.include b_core.inc
.ic v(n1)=0 v(n1x)=0 v(n2)=0 v(n2x)=0 v(ns)=0

* 1 ns maximum step, at least 11000 steps
.tran 1n 11u 0 1n uic
.meas tran i_end find i(vm2) at=1u
.meas tran i_end_1u find i(vm2) at=2u
.meas tran i_end_10u find i(vm2) at=11u
.meas tran i_m1_end_10u find i(vm1) at=11u
.meas tran t_half when i(vm2)=5u rise=1

.control
set num_threads=1
run
.endc
.end
