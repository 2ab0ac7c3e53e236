subvolt modulator, start-up after enable
.param tclk=976.5625u
.include cells/subvolt.spice
.include benches/host.inc
.include benches/inputs.inc

vinp inp_s 0 {vdd/2}
vinn inn_s 0 {vdd/2}
vclk clk_s 0 pulse(0 {vdd} {tclk/2} 50n 50n {tclk/2-50n} {tclk})
ven en_s 0 pwl(0 0 20u 0 20.05u {vdd})

* truncation bound ten times the block benches': the 50 ns clk and en edges restart the
* steps short at each edge, where a slow ramp carried a long step into the header's first
* gate and newton failed (x1 within 0.1 mV and the same bits as at trtol 0.1)
.options trtol=1

.save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vinv) v(xdut.b1) v(xdut.b2)
.control
tran 10u 16.2m

* phase 1 ends at k tclk and phase 2 at (k+1/2) tclk; the eighth clock after enable is read
* 10 us before the phase ends, final values eight clocks later
* x1 and x2 are read at the end of phase 2, where int2 and the latch take them
let cm1 = (v(xdut.x1p)+v(xdut.x1n))/2
let cm2 = (v(xdut.x2p)+v(xdut.x2n))/2
meas tran cm1_8 find cm1 at=8.2908m
meas tran cm1_16 find cm1 at=16.1033m
meas tran cm2_8 find cm2 at=8.2908m
meas tran cm2_16 find cm2 at=16.1033m
meas tran vinv_8 find v(xdut.vinv) at=7.8025m
meas tran vinv_16 find v(xdut.vinv) at=15.6150m
meas tran b1_8 find v(xdut.b1) at=7.8025m
meas tran b1_16 find v(xdut.b1) at=15.6150m
meas tran b2_8 find v(xdut.b2) at=7.3144m
meas tran b2_16 find v(xdut.b2) at=15.1269m

let cm1_err_mv = 1e3*abs(cm1_8-cm1_16)
let cm2_err_mv = 1e3*abs(cm2_8-cm2_16)
let vinv_err_mv = 1e3*abs(vinv_8-vinv_16)
let boost1_err_pct = 100*abs(b1_8-b1_16)/b1_16
let boost2_err_pct = 100*abs(b2_8-b2_16)/b2_16
define mx(a, b) (a + b + abs(a - b))/2
let boost_err_pct = mx(boost1_err_pct, boost2_err_pct)
echo "cm1_err_mv = $&cm1_err_mv"
echo "cm2_err_mv = $&cm2_err_mv"
echo "vinv_err_mv = $&vinv_err_mv"
echo "boost_err_pct = $&boost_err_pct"
.endc
.end
