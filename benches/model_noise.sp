.param boost=1.8

* supplies
vsup vdd 0 {vdd}
vbody vbody 0 0
rbody vbody vbp 10k
rdda vdd vdda 10

* inputs at mid-rail through the source's 100 kohm and wiring
vmid mid 0 {vdd/2}
rinp mid vinp 100k
rinn mid vinn 100k
cinp vinp 0 0.5p
cinn vinn 0 0.5p

* dac at a bit of +1 (q high), each output in series with an ac source into int1's c_s bottom plates
vq qs 0 {vdd}
rq qs q 10k
vqb qbs 0 0
rqb qbs qb 10k
vena enas 0 {vdd}
rena enas ena 10k
xdac q qb ena dacp dacn bs vdd 0 dac
cbs bs 0 5f
vdacp dacp dacp1 dc 0 ac 0.5
vdacn dacn dacn1 dc 0 ac 0.5 180

* switch gates and latch clocks at their phase-2 levels, changed for phase 1 in the control block
* boosted gates high at boost times vdd, near the boosters' level through a phase
vb1 b1s 0 0
rb1 b1s b1 10k
vb1e b1es 0 0
rb1e b1es b1e 10k
vb2 b2s 0 {boost*vdd}
rb2 b2s b2 10k
vb2e b2es 0 {boost*vdd}
rb2e b2es b2e 10k
vg1n g1ns 0 {vdd}
rg1n g1ns g1n 10k
vg2n g2ns 0 0
rg2n g2ns g2n 10k
vp1 p1s 0 0
rp1 p1s p1 10k
vp1n p1ns 0 {vdd}
rp1n p1ns p1n 10k
vp1e p1es 0 0
rp1e p1es p1e 10k
vp2 p2s 0 {vdd}
rp2 p2s p2 10k
vp2n p2ns 0 0
rp2n p2ns p2n 10k

* bias, integrators and latch as in the top cell
xvinv vinv vdda 0 vbp vinv
xint1 vinp vinn dacp1 dacn1 x1p x1n h1p h1p h1n h1n a1cm a1cm a2cm a2cm vinv b1 b1e b2 g1n g2n vdd vdda 0 vbp int1
xint2 x1p x1n dacp dacn x2p x2n s2p s2p s2n s2n a3cm a3cm vinv b1 b2 b2e g1n vdd vdda 0 vbp int2
xlatch x2p x2n p1 p1n p1e p2 p2n q2 q2b vdda 0 vbp latch

* the charge that c_f keeps when b2 falls, as a voltage across it: x1's own wideband noise beyond
* the held-plate switches' corner never reaches c_f, and int2 samples x1 on its own capacitors
bcf cfd 0 v = v(xint1.cfp) - v(xint1.sp) - v(xint1.cfn) + v(xint1.sn)

* operating point of the floating nodes, as the stability bench sets it
* int1's inputs float in phase 2 and its held plate in phase 1: a noiseless 1e10 ohm resistor beside
* each reset and held-plate switch sets the point where the switches leave it, with corners below 20 hz
rdcsp xint1.sp vinv 1e10 noisy=0
rdcsn xint1.sn vinv 1e10 noisy=0
rdch1p h1p xint1.o1p 1e10 noisy=0
rdch1n h1n xint1.o1n 1e10 noisy=0
rdct2p xint1.t2p x1p 1e10 noisy=0
rdct2n xint1.t2n x1n 1e10 noisy=0
rdcfp xint1.cfp x1p 1e10 noisy=0
rdcfn xint1.cfn x1n 1e10 noisy=0
* a3 has no reset switch; an inductor across each c_f sets the zero-state point and is open above 1 hz
lh2p x2p s2p 1e12
lh2n x2n s2n 1e12

* start the amplifier nodes near the inverter trip point; newton fails from zero on the floating nodes
.nodeset v(vinv)={0.42*vdd} v(x1p)={0.42*vdd} v(x1n)={0.42*vdd} v(s2p)={0.42*vdd} v(s2n)={0.42*vdd}
+ v(x2p)={0.42*vdd} v(x2n)={0.42*vdd} v(a3cm)={0.42*vdd} v(xint1.sp)={0.42*vdd} v(xint1.sn)={0.42*vdd}
+ v(h1p)={0.42*vdd} v(h1n)={0.42*vdd} v(xint1.o1p)={0.42*vdd} v(xint1.o1n)={0.42*vdd}
+ v(xint1.t2p)={0.42*vdd} v(xint1.t2n)={0.42*vdd} v(a1cm)={0.42*vdd} v(a2cm)={0.42*vdd}

* one capacitor unit alone, for its value at the corner
vunit unit 0 dc 0 ac 1
xunit unit 0 cap_cmim w=12.8u l=12.8u

* force the sparse solver: ngspice's klu breaks .noise
.options sparse

.csparam boost={boost}

.control
* noise bounds: from 1 khz, the clock rate, below which the phases' switching and int1's cds hold
* the noise, and fifty times the 1e10 ohm corners; to 100 ghz, two decades above the fastest
* pole, a boosted switch's on-resistance into the femtofarad middle node of a stacked switch, beyond
* which the integral grows by about 1% a decade

* phase 2, int1 integrating: b2 and b2e boosted, the phase-2 pass gates on, the latch pre-amplifying
op
let vs = v(vdd)
let vb = boost*vs
set vsupply = "$&vs"
set vboost = "$&vb"
echo "supply_v = $&vs"
let x1cm = (v(x1p) + v(x1n))/2
echo "phase2_x1_cm = $&x1cm"

* capacitor unit, and int1's gain from the dac's bottom plates, which is flat between the
* 1e10 ohm corners and int1's crossover, near 2 khz at ss_cold
ac dec 10 10 1e5
let gain = abs(v(cfd))
let unit = abs(imag(i(vunit)))/(2*pi*real(frequency))
wrdata int1_ac.txt gain unit

* onoise_total is an rms value
noise v(cfd) vdacp dec 20 1e3 1e11
let int1_var_v2 = onoise_total^2
echo "int1_var_v2 = $&int1_var_v2"

* phase 1: a1 and a2 shorted, int2 integrating, b1 and b1e boosted, the phase-1 pass gates on
alter vb2 dc = 0
alter vb2e dc = 0
alter vb1 dc = $vboost
alter vb1e dc = $vboost
alter vg1n dc = 0
alter vg2n dc = $vsupply
alter vp2 dc = 0
alter vp2n dc = $vsupply
alter vp1 dc = $vsupply
alter vp1e dc = $vsupply
alter vp1n dc = 0
op
let h1cm = (v(h1p) + v(h1n))/2
let x2cm = (v(x2p) + v(x2n))/2
echo "phase1_h1_cm = $&h1cm"
echo "phase1_x2_cm = $&x2cm"

* a1 as a follower, at the node that c_h stores
noise v(h1p,h1n) vdacp dec 20 1e3 1e11
let a1_var_v2 = onoise_total^2
echo "a1_var_v2 = $&a1_var_v2"

* a3 integrating
noise v(x2p,x2n) vdacp dec 20 1e3 1e11
let a3_var_v2 = onoise_total^2
echo "a3_var_v2 = $&a3_var_v2"
rusage all
.endc
