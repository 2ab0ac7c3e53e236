.param tclk=976.5625u
.param half={tclk/2}

* supplies
vdd vdd 0 {vdd}
vbp vbps 0 0
rbp vbps vbp 10k
cbp vbp 0 1p
vena enas 0 {vdd}
rena enas ena 10k

* phases from the phases block on a host clock, so that gaps and edges follow the corner
vck cks 0 pulse(0 {vdd} 1u 50n 50n {half-50n} {tclk})
rck cks ckg 10k
cck ckg 0 20f
xph ckg p1 p1e p2 p2e p1n p2n g1n g2n ena vdd vdd 0 vbp phases

* wire and gate load of the phase and enable nets
cp1 p1 0 20f
cp1n p1n 0 20f
cp1e p1e 0 20f
cp2 p2 0 20f
cp2n p2n 0 20f
cp2e p2e 0 20f
cena ena 0 20f

* x2 levels around the amplifiers' trip point, from the inverter unit of vinv
* the differential level on x2d, and the run's length tstop, are written beside this deck
xvinv vinv vdd 0 vbp vinv
.include levels.inc
.csparam tstop={tstop}
bx2p sx2p 0 v = v(vinv) + 0.5*v(x2d)
bx2n sx2n 0 v = v(vinv) - 0.5*v(x2d)

* 200 megohm and 1 pf stand in for a3's output
* x2d leads each level by the 200 us time constant over a 50 us ramp, so that x2 reaches it
* within phase 1 as a3 settles it; a plain step leaves 1% of itself at the next decision,
* which reads as hysteresis
rx2p sx2p x2p 200meg
cx2p x2p 0 1p
rx2n sx2n x2n 200meg
cx2n x2n 0 1p

* twin of the x2 network without the latch, for the kick-back left at each decision
rx2pr sx2p x2pr 200meg
cx2pr x2pr 0 1p
rx2nr sx2n x2nr 200meg
cx2nr x2nr 0 1p

* latch into the dac, which carries c_s of both integrators and wiring
xlatch x2p x2n p1 p1n p1e p2 p2n q qb vdd 0 vbp latch
xdac q qb ena dacp dacn bs vdd 0 dac
cdacp dacp 0 0.7p
cdacn dacn 0 0.7p
cbs bs 0 10f

* keep the floating gate nets solvable at the regeneration edges, as the latch bench does
.options rshunt=1e15

.save v(vdd) v(p1e) v(x2p) v(x2n) v(x2pr) v(x2nr) v(dacp) v(dacn) v(q)
.control
tran 10u $&tstop 0 20u
wrdata latch.txt v(p1e) v(x2p,x2n) v(x2pr,x2nr) v(dacp,dacn) v(q) v(vdd)
rusage all
.endc
