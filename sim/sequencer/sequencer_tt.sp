dubhe_sequencer transistor netlist at tt, power-down, wake and a reversed request
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../rtl/dubhe_sequencer.spice
.param vdd=1.2
.temp 27

* supplies
vsup sup 0 {vdd}
rvddc sup vddc 1
rbench sup vbench 1

* 50 MHz clock, rising edges at 10 ns + k 20 ns
vclk clk_src 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
xclk clk clk_src vbench 0 sg13g2_buf_2

* reset released mid-cycle, asserted again from ISOLATED at 365 ns
vrst rst_src 0 pwl(0 0 20.25n 0 20.35n {vdd} 364.95n {vdd} 365.05n 0 380.25n 0 380.35n {vdd})
xrst rst_n rst_src vbench 0 sg13g2_buf_2

* PD changes 0.3 ns after an edge: down 4 edges, up 4 edges, reversal mid-way
vpd pd_src 0 pwl(0 0 90.25n 0 90.35n {vdd} 170.25n {vdd} 170.35n 0
+ 250.25n 0 250.35n {vdd} 290.25n {vdd} 290.35n 0 330.25n 0 330.35n {vdd})
xpd pd pd_src vbench 0 sg13g2_buf_2

xseq clk rst_n pd hdr_b ftr iso ready vddc 0 dubhe_sequencer

* next-stage loads
xlh hdr_b_l hdr_b vbench 0 sg13g2_inv_1
xlf ftr_l ftr vbench 0 sg13g2_inv_1
xli iso_l iso vbench 0 sg13g2_inv_1
xlr ready_l ready vbench 0 sg13g2_inv_1

.control
set num_threads=1
option method=gear reltol=1e-4
save clk rst_n pd hdr_b ftr iso ready xseq.state_1 xseq.state_0

* a switch control that crosses mid-rail once more than the steps ask has glitched,
* so the *_extra measures are expected to fail
let hdr_b_extra = -1
let ftr_extra = -1
let iso_extra = -1
let hdr_b_last = -1
let ftr_last = -1
let iso_last = -1
tran 50p 390n
meas tran hdr_b_last when v(hdr_b)=0.6 cross=6
meas tran ftr_last when v(ftr)=0.6 cross=4
meas tran iso_last when v(iso)=0.6 cross=6
meas tran hdr_b_extra when v(hdr_b)=0.6 cross=7
meas tran ftr_extra when v(ftr)=0.6 cross=5
meas tran iso_extra when v(iso)=0.6 cross=7
let glitches = (hdr_b_extra gt 0) + (ftr_extra gt 0) + (iso_extra gt 0)
let glitches = glitches + (hdr_b_last lt 0) + (ftr_last lt 0) + (iso_last lt 0)
set glitchs = "$&glitches"

* ISO must stay high through the reset from ISOLATED
meas tran iso_min_reset min v(iso) from=364n to=375n

* READY timing
meas tran t_clk_e4 when v(clk)=0.6 rise=4
meas tran t_ready_rise when v(ready)=0.6 rise=1
meas tran t_pd_rise when v(pd)=0.6 rise=1
meas tran t_ready_fall when v(ready)=0.6 fall=1
meas tran t_clk_e12 when v(clk)=0.6 rise=12
meas tran t_ready_rise2 when v(ready)=0.6 rise=2
let clk_to_ready_ns = 1e9*(t_ready_rise - t_clk_e4)
let pd_to_ready_fall_ns = 1e9*(t_ready_fall - t_pd_rise)
let clk_to_ready_wake_ns = 1e9*(t_ready_rise2 - t_clk_e12)
let iso_dip = iso_min_reset lt 0.9*1.2
set isodips = "$&iso_dip"
print clk_to_ready_ns
print pd_to_ready_fall_ns
print clk_to_ready_wake_ns

* expected state 10 ns after each edge E1..E18, and 5 ns into the reset at 365 ns
linearize clk rst_n pd hdr_b ftr iso ready xseq.state_1 xseq.state_0
let expect = vector(19)
compose expect values 0 1 2 3 3 2 1 0 0 1 2 3 3 2 1 2 3 2 0
let failures = 0
let k = 0
echo "edge  t_ns  s1 s0  HDR_B FTR ISO READY  state  expected"
while k lt 19
  let t = 20e-9 + 20e-9*k
  if k eq 18
    let t = 370e-9
  end
  let i = floor(t/50e-12 + 0.5)
  let s1 = v(xseq.state_1)[i] gt 0.6
  let s0 = v(xseq.state_0)[i] gt 0.6
  let h = v(hdr_b)[i] gt 0.6
  let f = v(ftr)[i] gt 0.6
  let o = v(iso)[i] gt 0.6
  let r = v(ready)[i] gt 0.6
  let p = v(pd)[i] gt 0.6
  let st = s1*(3 - s0) + (1 - s1)*s0
  let e = expect[k]
  let bad = (st ne e) or (h ne (st lt 2)) or (f ne (st gt 0)) or (o ne (st lt 3)) or (r ne ((st eq 3) and (p eq 0)))
  let failures = failures + bad
  let kk = k + 1
  let tn = t*1e9
  echo "E$&kk  $&tn  $&s1 $&s0  $&h $&f $&o $&r  $&st  $&e"
  let k = k + 1
end
let failures = failures + $isodips + $glitchs
print failures
.endc
.end
