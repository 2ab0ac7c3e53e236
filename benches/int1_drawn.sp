int1 alone, drawn and extracted, drift per clock at zero input, then the step at 10% fs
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

* vinv as its cell draws it, in kit devices, since the vinv cell has no layout
xn0 vinv vinv 0 0 sg13_lv_nmos w=0.15u l=4u
xp0 vinv vinv vdda vbp sg13_lv_pmos w=0.45u l=4u
xc0 vinv 0 cap_cmim w=31.5u l=31.5u

xdut vinp vinn dacp dacn x1p x1n h1p h1p h1n h1n a1cm a1cm a2cm a2cm vinv b1 b1e b2 g1n g2n vdd vdda 0 vbp int1

* int2's sampling capacitors held on x1 to vinv in both phases, without their switches: int2 is
* not drawn, and this configuration simulates drawn cells and kit devices only
xlp x1p vinv cap_cmim w=17.98u l=17.98u
xln x1n vinv cap_cmim w=17.98u l=17.98u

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
