int1 block, drift per clock at zero input, then the step at 10% fs
.param tclk=976.5625u
.param vind_pct=0
.param tr=1u

* supplies
vsup vdd 0 {vdd}
vbias vbp_s 0 0
rbp vbp_s vbp 10k
rdda vdd vdda 10

* input and dac at the common mode
vinp sp 0 {vdd/2*(1+vind_pct/100)}
vinn sn 0 {vdd/2*(1-vind_pct/100)}
rinp sp vinp 100k
rinn sn vinn 100k
vdac dcm 0 {vdd/2}
rdacp dcm dacp 10k
rdacn dcm dacn 10k

* phases from the bench: phase 1 while the pulse is high
.include benches/phases_ideal.inc

* vinv from its own cell
xvi vinv vdda 0 vbp vinv

xdut vinp vinn dacp dacn x1p x1n h1p h1p h1n h1n a1cm a1cm a2cm a2cm vinv b1 b1e b2 g1n g2n vdd vdda 0 vbp int1

* int2 sampling load
* hold int2's summing nodes and a3's inputs at vinv: its input then loads x1 as in the loop,
* while a3 integrates nothing; left free, a3 ran into its rails and rang (a3's common-mode ring)
xload x1p x1n dcm dcm x2p x2n vinv vinv vinv vinv a3cm a3cm vinv b1 b2 b2e g1n vdd vdda 0 vbp int2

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
.end
