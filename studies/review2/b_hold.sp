beta multiplier, off state at 1.2 V released
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
VDD vdd 0 dc 1.2
.include b_core.inc
* Held only for the initial bias point, without uic, so the model's
* internal nodes start consistent with the off state.
.ic v(n1)=0 v(n1x)=0 v(n2)=1.2 v(n2x)=1.2 v(ns)=0

* 1 ns maximum step, at least 11000 steps
.tran 1n 11u 0 1n
.meas tran i_start find i(vm2) at=1n
.meas tran i_1u find i(vm2) at=1u
.meas tran i_11u find i(vm2) at=11u
.meas tran t_half when i(vm2)=5u rise=1

.control
set num_threads=1
run
.endc
.end
