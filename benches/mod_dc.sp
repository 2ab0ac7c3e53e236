subvolt modulator, dc input through 100 kohm
.param tclk=976.5625u
.include cells/subvolt.spice
.include benches/host.inc
.include benches/inputs.inc

* differential input of vin_pct % fs around vdd/2
* vin_pct has no default here: ngspice keeps the last .param of a name, so a default
* in the deck would override the value that each run is given
vinp inp_s 0 {vdd/2*(1+vin_pct/100)}
vinn inn_s 0 {vdd/2*(1-vin_pct/100)}
vclk clk_s 0 pulse(0 {vdd} {tclk/2} 50n 50n {tclk/2-50n} {tclk})
ven en_s 0 pwl(0 0 20u 0 20.05u {vdd})

* truncation bound ten times the block benches': the 50 ns clk and en edges restart the
* steps short at each edge, where a slow ramp carried a long step into the header's first
* gate and newton failed (over 10 clocks x1 within 0.1 mV and the same bits as at trtol 0.1; over
* 200 clocks at ss_cold, +50% fs and 5 us steps, the word 6 lsb from trtol 0.1's)
.options trtol=1

.save v(clk) v(bs) v(vdd) v(inp_s) v(inn_s)
.control
* steps up to 5 us between clock edges; the edges set their own steps
* at 50 us the word at ss_cold read 0.4% fs high at +50% fs; 2.5 us gives the same word as 5 us
tran 10u 195.35m 0 5u
wrdata bitstream.txt v(clk) v(bs) v(vdd) v(inp_s,inn_s)
rusage all
.endc
.end
