* hold noise margin of one bitcell in sleep, 16 x 16 array and power switch settled
.include hold_sleep_array.inc

.param vdd=1.2
.option noinit
.param t_hold=30m
.param t_header=10n
.param t_footer=20n

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 1
vcells vdd vdd_array 0
vprecharge vdd vdd_precharge 0
vbench bench_supply 0 {vdd}
rbench bench_supply bench_vdd 1

* sleep entry: header off, then footer off; the dc values are the sleep state for the operating point
vhdr_in hdr_in 0 dc {vdd} pwl(0 0 {t_header} 0 {t_header+100p} {vdd})
vftr_in ftr_in 0 dc 0 pwl(0 {vdd} {t_footer} {vdd} {t_footer+100p} 0)
xbuf_hdr hdr_b hdr_in bench_vdd 0 sg13g2_buf_2
xbuf_ftr ftr ftr_in bench_vdd 0 sg13g2_buf_2
xswitch vdd vddp vssa 0 hdr_b ftr dubhe_power_switch

* vssa wire estimate
cvssa_wire vssa 0 100f

.include hold_sleep_measure.inc
