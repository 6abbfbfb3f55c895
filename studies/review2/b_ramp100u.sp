beta multiplier, supply ramp 100 us
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
VDD vdd 0 pwl(0 0 100u 1.2)
.include b_core.inc

* 10 ns maximum step, at least 11000 steps
.tran 10n 110u 0 10n
.meas tran i_end find i(vm2) at=100u
.meas tran i_end_1u find i(vm2) at=101u
.meas tran i_end_10u find i(vm2) at=110u
.meas tran i_m1_end_10u find i(vm1) at=110u
.meas tran t_half when i(vm2)=5u rise=1

.control
set num_threads=1
run
.endc
.end
