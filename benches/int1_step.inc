.save v(x1p) v(x1n) v(vinv) v(vdd)
.control
let tclk = 976.5625u

* drift at zero input, clocks 4 to 10
* read x1 at (k+1) tclk - 15 us, while b2e is still high: int2 takes its sample when b2e falls,
* and once b2 falls the loop is open and x1 runs freely
tran 10u 11.71875m
let x1d = v(x1p)-v(x1n)
meas tran x4 find x1d at=4.8678m
meas tran x10 find x1d at=10.7272m
let drift = (x10-x4)/6
let vos_pct = drift/0.125/v(vdd)[0]*100
let drift_uv = drift*1e6
echo "drift_uv = $&drift_uv"
echo "vos_pct = $&vos_pct"

* step per clock at 10% fs
alterparam vind_pct = 10
reset
tran 10u 11.71875m
let x1d = v(x1p)-v(x1n)
meas tran s4 find x1d at=4.8678m
meas tran s10 find x1d at=10.7272m
let step = (s10-s4)/6
let ideal = 0.125*0.1*v(vdd)[0]
let step_err_pct = (step/ideal-1)*100
let step_mv = step*1e3
echo "step_mv = $&step_mv"
echo "step_err_pct = $&step_err_pct"
.endc
