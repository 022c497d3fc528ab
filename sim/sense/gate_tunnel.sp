sense amplifier input device, gate current with the gate at VDD over a collapsed VDDP
.lib cornerMOSlv.lib mos_ff
.temp 70

* one input device of dubhe_sense_amp, channel, drain and body at 0
vg g 0 1.32
xm1 0 g 0 0 sg13_lv_nmos w=8u l=0.13u ng=4 m=1

.control
set num_threads=1
echo "corner ff 70 C, gate current of one input device (8u / 0.13u, ng 4)"
foreach vgate 1.32 1.2 1.1 1.0 0.9 0.8
  alter vg $vgate
  op
  let ig_na = -1e9*i(vg)
  echo "vg $vgate V  ig $&ig_na nA"
  destroy all
end
.endc
.end
