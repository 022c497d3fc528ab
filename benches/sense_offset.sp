sense amplifier offset in the column, binary search of the bitline split
.include spice/dubhe_column.sp

* supplies
vsup sup 0 {vdd}
rvddp sup vddp 1
rvdd sup vdd 1

* bitlines: the lower side sits below vdd by the split, din = v(bl) - v(blb)
* A first firing at the split dpre leaves q known before the measured firing at din.
.param din=0 dpre=-0.06
.param tsw=2n
vbl blsrc 0 pwl(0 {vdd-max(0,-dpre)} {tsw} {vdd-max(0,-dpre)} {tsw+100p} {vdd-max(0,-din)})
vblb blbsrc 0 pwl(0 {vdd-max(0,dpre)} {tsw} {vdd-max(0,dpre)} {tsw+100p} {vdd-max(0,din)})
* source impedance, 0.1 ns with the column's own bitline, settled long before the measured firing
rbl blsrc bl 2k
rblb blbsrc blb 2k

* sense enable, fired at 0.5 ns (preset) and 3 ns (measured)
vsaein saein 0 pwl(0 0 0.5n 0 0.6n {vdd} 1.5n {vdd} 1.6n 0 3n 0 3.1n {vdd} 4.5n {vdd} 4.6n 0)
xsaebuf sae saein vdd 0 sg13g2_buf_2

* the whole column: every wordline low, precharge off, write drivers off, isolation open,
* so only the sense amplifier acts on the bitlines that the sources drive
xdut bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0 0 sae 0 vdd q vdd vddp 0 0 dubhe_column

* cells held 0 for the operating point, so none starts at its metastable point
.ic v(xdut.xcell0.q)=0 v(xdut.xcell0.qb)=1
.ic v(xdut.xcell1.q)=0 v(xdut.xcell1.qb)=1
.ic v(xdut.xcell2.q)=0 v(xdut.xcell2.qb)=1
.ic v(xdut.xcell3.q)=0 v(xdut.xcell3.qb)=1
.ic v(xdut.xcell4.q)=0 v(xdut.xcell4.qb)=1
.ic v(xdut.xcell5.q)=0 v(xdut.xcell5.qb)=1
.ic v(xdut.xcell6.q)=0 v(xdut.xcell6.qb)=1
.ic v(xdut.xcell7.q)=0 v(xdut.xcell7.qb)=1
.ic v(xdut.xcell8.q)=0 v(xdut.xcell8.qb)=1
.ic v(xdut.xcell9.q)=0 v(xdut.xcell9.qb)=1
.ic v(xdut.xcell10.q)=0 v(xdut.xcell10.qb)=1
.ic v(xdut.xcell11.q)=0 v(xdut.xcell11.qb)=1
.ic v(xdut.xcell12.q)=0 v(xdut.xcell12.qb)=1
.ic v(xdut.xcell13.q)=0 v(xdut.xcell13.qb)=1
.ic v(xdut.xcell14.q)=0 v(xdut.xcell14.qb)=1
.ic v(xdut.xcell15.q)=0 v(xdut.xcell15.qb)=1

* output load: next inverter, 5 fF of wire, isolation gate
xqinv qn q vdd 0 sg13g2_inv_1
xcq q 0 cap_cmim w=1.78u l=1.78u
xqiso qiso q vdd vdd 0 sg13g2_and2_1

.control
set num_threads=1
save v(q) v(sae)

* steps of at most 50 ps: a 10 ps limit gave the same offset within 0.25 mV at
* tt, ss and ff and took 1.8 times as long

* every run ends in destroy all, so the search state lives in the const plot,
* and a failed meas finds only the sentinel set before its run
let lo = -0.1
let hi = 0.1
let ok = 1

* ends of the search: q must be clean 0 at -100 mV and clean 1 at +100 mV
alterparam din = -0.1
alterparam dpre = 0.06
reset
tran 10p 4.4n 0 50p
let qlast = v(q)[length(v(q))-1]
let vlast = v(sae)[length(v(sae))-1]
set qs = "$&qlast"
set vs = "$&vlast"
destroy all
if $qs > 0.1*$vs
  let ok = 0
end
let half = $vs/2
set halfs = "$&half"

alterparam din = 0.1
alterparam dpre = -0.06
reset
tran 10p 4.4n 0 50p
let qlast = v(q)[length(v(q))-1]
set qs = "$&qlast"
destroy all
if $qs < 1.8*$halfs
  let ok = 0
end

* bisection, preset q = 0 before every decision
let step = 0
while step < 12
  let mid = (lo + hi)/2
  alterparam din = $&mid
  alterparam dpre = -0.06
  reset
  tran 10p 4.4n 0 50p
  let qlast = v(q)[length(v(q))-1]
  set qs = "$&qlast"
  destroy all
  if $qs > $halfs
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end

* sense enable to q at a 60 mV split, q rising and q falling
let tdly = 0
foreach split 0.06 -0.06
  let ts = -1
  let tq = -1
  alterparam din = $split
  alterparam dpre = -$split
  reset
  tran 10p 4.4n 0 50p
  meas tran ts when v(sae)=$halfs rise=2
  meas tran tq when v(q)=$halfs cross=1 from=3n
  let dq = tq - ts
  set tqs = "$&tq"
  set tss = "$&ts"
  set dqs = "$&dq"
  destroy all
  if $tqs < 0
    let ok = 0
  end
  if $tss < 0
    let ok = 0
  end
  if $dqs > tdly
    let tdly = $dqs
  end
end

if ok = 1
  let offset_mv = 1000*(lo + hi)/2
  let t_sae_q_ns = 1e9*tdly
  print offset_mv
  print t_sae_q_ns
else
  echo "a search end or a delay run did not resolve, no figures"
end
.endc
.end
