subvolt modulator, power-down and enable cycles at a dc input through 100 kohm
.param tclk=976.5625u
.include cells/subvolt.spice
.include benches/host.inc
.include benches/inputs.inc

* differential input of 30% fs around vdd/2
vinp inp_s 0 {vdd/2*1.3}
vinn inn_s 0 {vdd/2*0.7}

* clk runs throughout: rises at (k+1/2) tclk, falls at k tclk
vclk clk_s 0 pulse(0 {vdd} {tclk/2} 50n 50n {tclk/2-50n} {tclk})

* three bursts of 64 clocks, en low for about four clocks between them
* en falls while clk is high at 64.75 tclk and while clk is low at 133.25 tclk, and rises while clk is low
* at 69.25 and 137.25 tclk, where the header's enable latch sets at once
.param toff1={64.75*tclk} ton2={69.25*tclk} toff2={133.25*tclk} ton3={137.25*tclk}
ven en_s 0 pwl(0 0 20u 0 20.05u {vdd} {toff1} {vdd} {toff1+50n} 0 {ton2} 0 {ton2+50n} {vdd}
+ {toff2} {vdd} {toff2+50n} 0 {ton3} 0 {ton3+50n} {vdd})

* keep the steps within 2 us from each en fall to 100 us after the next enable: with vdda collapsing,
* the logic on it switches over tens of us with no clk edge to restart the steps short, and at tt a
* 9 us step into the phases' non-overlap delay, 90 us after en fell with clk high, stopped newton.
* each corner of these unloaded pulses is a breakpoint; their counts cover about 4.5 and 4.0 ms
vbrk1 brk1 0 pulse(0 0.1 {toff1+1u} 2u 2u 2u 6u 750)
rbrk1 brk1 0 1k
vbrk2 brk2 0 pulse(0 0.1 {toff2+1u} 2u 2u 2u 6u 668)
rbrk2 brk2 0 1k

* truncation bound ten times the block benches': the 50 ns clk and en edges restart the
* steps short at each edge, where a slow ramp carried a long step into the header's first
* gate and newton failed
.options trtol=1

.save v(clk) v(en) v(bs) v(vdd) v(inp_s) v(inn_s) v(xdut.vdda)
.control
* steps up to 50 us between clock edges; the edges set their own steps
tran 10u 196.31m 0 50u
wrdata cycle.txt v(clk) v(en) v(bs) v(vdd) v(inp_s,inn_s) v(xdut.vdda)
rusage all
.endc
.end
