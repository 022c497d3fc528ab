sense amplifier in sleep: bitlines at VDD, SAE held low, VDDP collapsed
.lib cornerMOSlv.lib mos_ff
.include sg13g2_stdcell.spice
.include ../../build/dubhe_sense_amp.spice
.temp 70
.param vddp_sleep=0

vbl bl 0 1.32
vblb blb 0 1.32
vsae sae 0 0
vddp vddp 0 {vddp_sleep}
xdut bl blb sae q vddp 0 dubhe_sense_amp

.control
set num_threads=1
echo "corner ff 70 C, VDD 1.32 V, current drawn from BL and BLB by one sense amplifier"
foreach level 0 0.1 0.2 0.3 0.4
  alterparam vddp_sleep = $level
  reset
  op
  let i_bl_na = -1e9*(i(vbl) + i(vblb))
  let vx = v(xdut.x1)
  let vt = v(xdut.tail)
  echo "vddp $level V  bitline current $&i_bl_na nA  x1 $&vx V  tail $&vt V"
  destroy all
end
.endc
.end
