subvolt modulator, average supply current after start-up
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

.save i(vsup) i(vbias) v(xdut.vdda)
.control
tran 10u 16.6015625m
meas tran isup avg i(vsup) from=12.6953125m to=16.6015625m
meas tran ibp avg i(vbias) from=12.6953125m to=16.6015625m
let idd_na = -isup*1e9
let ibp_na = ibp*1e9
echo "idd_na = $&idd_na"
echo "ibp_na = $&ibp_na"

* switched rail behind the header, its mean and its lowest over the same clocks
meas tran vdda_avg avg v(xdut.vdda) from=12.6953125m to=16.6015625m
meas tran vdda_min min v(xdut.vdda) from=12.6953125m to=16.6015625m
let vdda_mv = 1e3*vdda_avg
let vdda_min_mv = 1e3*vdda_min
echo "vdda_mv = $&vdda_mv"
echo "vdda_min_mv = $&vdda_min_mv"
.endc
.end
