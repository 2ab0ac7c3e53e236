subvolt modulator, 4 hz sine at -6 dbfs through 100 kohm
.param tclk=976.5625u
.param amp_pct=50

.include cells/subvolt.spice
.include benches/host.inc
.include benches/inputs.inc

* differential sine around vdd/2, rising through zero at 95.5 clocks
* the first sinc3 word is centred there, so the 43 words of the run track from the
* zero crossing, where the slope is steepest, through 59 degrees of the sine
vinp inp_s 0 sin({vdd/2} {vdd/4*amp_pct/50} 4 0 0 -134.3)
vinn inn_s 0 sin({vdd/2} {-vdd/4*amp_pct/50} 4 0 0 -134.3)
vclk clk_s 0 pulse(0 {vdd} {tclk/2} 50n 50n {tclk/2-50n} {tclk})
ven en_s 0 pwl(0 0 20u 0 20.05u {vdd})

* truncation bound ten times the block benches': the 50 ns clk and en edges restart the
* steps short at each edge, where a slow ramp carried a long step into the header's first
* gate and newton failed (x1 within 0.1 mV and the same bits as at trtol 0.1)
.options trtol=1

.save v(clk) v(bs) v(vdd) v(inp_s) v(inn_s)
.control
* steps up to 50 us between clock edges; the edges set their own steps
tran 10u 226.6m 0 50u
wrdata bitstream.txt v(clk) v(bs) v(vdd) v(inp_s,inn_s)
rusage all
.endc
.end
