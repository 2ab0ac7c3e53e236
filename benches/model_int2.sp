.param tclk=976.5625u

* supply, and the host's ground on the body bias pin
vsup vdd 0 {vdd}
vbias vbp 0 0

* host clock and enable through 10 kohm and 0.5 pf of wiring, 50 ns edges
vclk clk_s 0 pulse(0 {vdd} {tclk/2} 50n 50n {tclk/2-50n} {tclk})
rclk clk_s clk 10k
cclk clk 0 0.5p
ven en_s 0 pwl(0 0 20u 0 20.05u {vdd})
ren en_s en 10k
cen en 0 0.5p

* short steps for 100 us after en rises, as the modulator decks take them, while the header,
* boosters and latch first settle with no clk edge to restart the steps
vbrk brk 0 pwl(0 0 21u 0 23u 0.1 25u 0 27u 0.1 29u 0 31u 0.1 33u 0 35u 0.1 37u 0 39u 0.1 41u 0
+ 43u 0.1 45u 0 47u 0.1 49u 0 51u 0.1 53u 0 55u 0.1 57u 0 59u 0.1 61u 0 63u 0.1 65u 0 67u 0.1 69u 0
+ 71u 0.1 73u 0 75u 0.1 77u 0 79u 0.1 81u 0 83u 0.1 85u 0 87u 0.1 89u 0 91u 0.1 93u 0 95u 0.1 97u 0
+ 99u 0.1 101u 0 103u 0.1 105u 0 107u 0.1 109u 0 111u 0.1 113u 0 115u 0.1 117u 0 119u 0.1)
rbrk brk 0 1k

* power-down, phases, boosted switch gates and switch reference as the top cell wires them
xhdr en clk vdda ena ckg slp vdd 0 header
xph ckg p1 p1e p2 p2e p1n p2n g1n g2n ena vdda vdd 0 vbp phases
xb1 p1 b1 slp vdda 0 vbp booster
xb1e p1e b1e slp vdda 0 vbp booster
xb2 p2 b2 slp vdda 0 vbp booster
xb2e p2e b2e slp vdda 0 vbp booster
xvi vinv vdda 0 vbp vinv

* int1's switch gates on the boosted and pass-gate lines, as its gate area at about 15 ff/um2
* and its extracted wiring, so that the boosters carry the loop's load
cl1 b1 0 35f
cl1e b1e 0 100f
cl2 b2 0 85f
cg1 g1n 0 45f
cg2 g2n 0 45f

* loop sources from the ideal loop, written beside this deck: x1 in volts on node x1d, each clock's
* bit on bitp and bitn from the middle of the phase 2 before it, and the run's length tstop
.include loop.inc
.csparam tstop={tstop}

* int1 held ideal: it is characterised on its own, and int2 sees it only through the value it samples
* x1 leaves a2's trip point, near vinv, in phase 2 and returns to it in phase 1, as int1's output does;
* 10 megohm into 2 pf settles it with 20 us, well inside phase 2
bx1p x1ps 0 v = v(vinv) + 0.5*v(x1d)
bx1n x1ns 0 v = v(vinv) - 0.5*v(x1d)
rx1p x1ps x1p 10meg
rx1n x1ns x1n 10meg
cx1p x1p 0 2p
cx1n x1n 0 2p

* dac on the ideal loop's bits, which q and qb take as p1e rises; switches sampling the bits stand in
* for the latch, so that x1 and the bits agree and the dac moves at the instant the latch decides
sq bitp q p1e 0 decide
sqb bitn qb p1e 0 decide
cq q 0 0.1p
cqb qb 0 0.1p
.model decide sw vt={vdd/2} ron=1meg roff=1e15
xdac q qb ena dacp dacn bs vdd 0 dac
cbs bs 0 5f

xint2 x1p x1n dacp dacn x2p x2n s2p s2p s2n s2n a3cm a3cm vinv b1 b2 b2e g1n vdd vdda 0 vbp int2

* latch as x2's load, its outputs free
xlatch x2p x2n p1 p1n p1e p2 p2n lq lqb vdda 0 vbp latch

* truncation bound ten times the header's, as the modulator decks take it behind 50 ns clk and en edges;
* x2 and x1 read as at 0.1 within 1e-5 fs at tt and ss_cold
.options trtol=1

.save v(vdd) v(clk) v(b2e) v(x2p) v(x2n) v(x1p) v(x1n) v(dacp) v(dacn)
.control
tran 10u $&tstop 0 20u
wrdata int2.txt v(clk) v(b2e) v(x2p,x2n) v(x1p,x1n) v(dacp,dacn) v(vdd)
rusage all
.endc
