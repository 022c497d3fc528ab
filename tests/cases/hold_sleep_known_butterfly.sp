* hold_sleep measurement on two behavioural inverters of known transfer curves
.param vdd=1.2
.param vssa_level=0.2
.param gain=20
.param threshold_a=0.6
.param threshold_b=0.8
.param t_hold=1u

* qb follows q through inverter a, q follows qb through inverter b
.subckt behavioural_cell vdd vssa
bdrive_qb drive_qb 0 v = v(vssa) + (v(vdd) - v(vssa))*0.5*(1 - tanh(gain*(v(q) - threshold_a)))
rqb drive_qb qb 1k
bdrive_q drive_q 0 v = v(vssa) + (v(vdd) - v(vssa))*0.5*(1 - tanh(gain*(v(qb) - threshold_b)))
rq drive_q q 1k
.ends

vsupply vdd 0 {vdd}
vvssa vssa_source 0 {vssa_level}
rvssa vssa_source vssa 1k
vcells vdd vdd_array 0
rcells vdd_array 0 1meg
vprecharge vdd vdd_precharge 0
rprecharge vdd_precharge 0 1meg
xcell_r0_c0 vdd vssa behavioural_cell
.nodeset v(xcell_r0_c0.q)={vdd} v(xcell_r0_c0.qb)={vssa_level}

.include ../../benches/hold_sleep_measure.inc
.end
