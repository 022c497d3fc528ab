* hold_sleep with the hold cut to 20 us, far short of the settled VSSA at any corner
.include ../../benches/hold_sleep.sp
.param t_hold=20u
