* butterfly fixtures, inert while their gates are at 0
* force_a sets q = sqrt(2) u + qb and force_b sets qb = q - sqrt(2) u, so each sweep of u traces one
* transfer curve in coordinates rotated by 45 degrees; hold pins vssa at its settled value meanwhile
vu u 0 0
vforce_a gate_a 0 0
vforce_b gate_b 0 0
vhold_gate gate_hold 0 0
vhold_ref hold_ref 0 0
bforce_a xcell_r0_c0.q 0 i = v(gate_a)*10*(v(xcell_r0_c0.q) - 1.414213562*v(u) - v(xcell_r0_c0.qb))
bforce_b xcell_r0_c0.qb 0 i = v(gate_b)*10*(v(xcell_r0_c0.qb) - v(xcell_r0_c0.q) + 1.414213562*v(u))
bhold vssa 0 i = v(gate_hold)*10*(v(vssa) - v(hold_ref))
vhold_time hold_time 0 {t_hold}

.control
save v(vssa) v(vdd) v(xcell_r0_c0.q) v(xcell_r0_c0.qb) v(hold_time) vcells#branch vprecharge#branch

* settled sleep state
op
let vssa_mv = v(vssa)*1e3
let cells_na = i(vcells)*1e9
let bitlines_na = i(vprecharge)*1e9
let vssa_dc = v(vssa)
let rail_dc = v(vdd)
set vssa_settled = "$&vssa_dc"
set rail = "$&rail_dc"
let hold = v(hold_time)
set hold_s = "$&hold"
print vssa_mv
print cells_na
print bitlines_na

* sleep entry and hold; steps are capped so that the end of the hold is sampled
let step = hold/400
tran 1n $&hold 0 $&step
let vssa_end_mv = v(vssa)[length(v(vssa)) - 1]*1e3
let settle_error_mv = abs(vssa_end_mv - $vssa_settled*1e3)
print vssa_end_mv
print settle_error_mv

if settle_error_mv < 5
  let settled = 1
  print settled

  * butterfly at the settled vssa
  alter vhold_ref dc = $vssa_settled
  alter vhold_gate dc = 1
  let span = ($rail - $vssa_settled)/sqrt(2)
  let ustep = span/200
  let umin = -span
  set sweep = "$&umin $&span $&ustep"
  alter vforce_a dc = 1
  dc vu $sweep
  let sum_a = (v(xcell_r0_c0.q) + v(xcell_r0_c0.qb))/sqrt(2)
  let inside_a = (v(xcell_r0_c0.q) le v(vdd) + 2m) and (v(xcell_r0_c0.q) ge v(vssa) - 2m) and (v(xcell_r0_c0.qb) le v(vdd) + 2m) and (v(xcell_r0_c0.qb) ge v(vssa) - 2m)
  alter vforce_a dc = 0
  alter vforce_b dc = 1
  dc vu $sweep
  let sum_b = (v(xcell_r0_c0.q) + v(xcell_r0_c0.qb))/sqrt(2)
  let inside_b = (v(xcell_r0_c0.q) le v(vdd) + 2m) and (v(xcell_r0_c0.q) ge v(vssa) - 2m) and (v(xcell_r0_c0.qb) le v(vdd) + 2m) and (v(xcell_r0_c0.qb) ge v(vssa) - 2m)
  let gap = (dc1.sum_a - sum_b)*dc1.inside_a*inside_b
  let lobe_high_mv = vecmax(gap)/sqrt(2)*1e3
  let lobe_low_mv = vecmax(-gap)/sqrt(2)*1e3
  if lobe_high_mv < lobe_low_mv
    let hnm_mv = lobe_high_mv
  else
    let hnm_mv = lobe_low_mv
  end
  print lobe_high_mv
  print lobe_low_mv
  print hnm_mv
  wrdata hold_sleep_butterfly.txt dc1.sum_a sum_b
else
  let settled = 0
  print settled
  echo "Error: VSSA is $&settle_error_mv mV from its settled value after a hold of $hold_s s"
end
.endc
