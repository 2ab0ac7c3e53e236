stability: loop gains of int1, int2 and every amplifier's common-mode loop in their integrating phases

* supplies
vsup vdd 0 {vdd}
vbody vbody 0 0
rbody vbody vbp 10k
rdda vdd vdda 10

* inputs and dac levels at mid-rail
vmid mid 0 {vdd/2}
rinp mid vinp 100k
rinn mid vinn 100k
rdacp mid dacp 10k
rdacn mid dacn 10k

* switch gates and latch clocks, set for each phase in the control block
vb1 b1s 0 0
rb1 b1s b1 10k
vb1e b1es 0 0
rb1e b1es b1e 10k
vb2 b2s 0 0
rb2 b2s b2 10k
vb2e b2es 0 0
rb2e b2es b2e 10k
vg1n g1ns 0 0
rg1n g1ns g1n 10k
vg2n g2ns 0 0
rg2n g2ns g2n 10k
vp1 p1s 0 0
rp1 p1s p1 10k
vp1n p1ns 0 0
rp1n p1ns p1n 10k
vp1e p1es 0 0
rp1e p1es p1e 10k
vp2 p2s 0 0
rp2 p2s p2 10k
vp2n p2ns 0 0
rp2n p2ns p2n 10k

* bias and integrators as in the top cell, with each break-port pair open
xvinv vinv vdda 0 vbp vinv
xint1 vinp vinn dacp dacn x1p x1n h1p h1pb h1n h1nb a1cm a1cmb a2cm a2cmb vinv b1 b1e b2 g1n g2n vdd vdda 0 vbp int1
xint2 x1p x1n dacp dacn x2p x2n s2p s2pb s2n s2nb a3cm a3cmb vinv b1 b2 b2e g1n vdd vdda 0 vbp int2
xlatch x2p x2n p1 p1n p1e p2 p2n q qb vdda 0 vbp latch

* int1 loop, a1's inputs from c_h
* the resistor shorts the inductor while int1's loop is measured and is raised to 1e15 ohm while
* the common-mode loops of a1 and a2 are, which opens int1's loop for ac: with one of them cut, the
* path through c_f, c_h, a1 and a2 inverts twice and closes a positive common-mode loop of its own
vi1p h1pb h1pm dc 0 ac 0
vi1n h1nb h1nm dc 0 ac 0 180
ii1p 0 h1pm dc 0 ac 0
ii1n 0 h1nm dc 0 ac 0 180
li1p h1pm h1p 1e12
li1n h1nm h1n 1e12
ri1p h1pm h1p 1m
ri1n h1nm h1n 1m

* common-mode loops, the drive gates from the second common-mode inversion
vc1 a1cmb a1cm dc 0 ac 0
ic1 0 a1cm dc 0 ac 0
vc2 a2cmb a2cm dc 0 ac 0
ic2 0 a2cm dc 0 ac 0
vc3 a3cmb a3cm dc 0 ac 0
ic3 0 a3cm dc 0 ac 0

* int2 loop, a3's inputs from the summing nodes
vi2p s2pb s2p dc 0 ac 0
vi2n s2nb s2n dc 0 ac 0 180
ii2p 0 s2p dc 0 ac 0
ii2n 0 s2n dc 0 ac 0 180

* a3 has no reset switch, so in phase 1 its summing node has a dc path only through one off
* switch, against the gate leakage of the on switches, and the operating point drifts toward a
* rail; an inductor across each c_f sets the zero-state point and is an open circuit above 1 hz
lh2p x2p s2p 1e12
lh2n x2n s2n 1e12

* int1's inputs float in phase 2, so its operating point is one of many and followed the
* previous analysis (a transient run from zero left a1 and a2 off their trip points and read
* 29 degrees at ss_cold); a large resistor beside each reset switch sets the point where the
* resets leave it, with corners below 20 hz, under the 100 hz where the margin is read
rdcsp xint1.sp vinv 1e10
rdcsn xint1.sn vinv 1e10
rdch1p h1p xint1.o1p 1e10
rdch1n h1n xint1.o1n 1e10
rdct2p xint1.t2p x1p 1e10
rdct2n xint1.t2n x1n 1e10

* start the amplifier nodes near the inverter trip point; newton fails from zero on the floating nodes
.nodeset v(vinv)={0.42*vdd} v(x1p)={0.42*vdd} v(x1n)={0.42*vdd} v(s2p)={0.42*vdd} v(s2n)={0.42*vdd}
+ v(x2p)={0.42*vdd} v(x2n)={0.42*vdd} v(a3cm)={0.42*vdd} v(xint1.sp)={0.42*vdd} v(xint1.sn)={0.42*vdd}
+ v(h1p)={0.42*vdd} v(h1n)={0.42*vdd} v(xint1.o1p)={0.42*vdd} v(xint1.o1n)={0.42*vdd}
+ v(xint1.t2p)={0.42*vdd} v(xint1.t2n)={0.42*vdd} v(a1cm)={0.42*vdd} v(a2cm)={0.42*vdd}
+ v(h1pb)={0.42*vdd} v(h1nb)={0.42*vdd} v(a1cmb)={0.42*vdd} v(a2cmb)={0.42*vdd}
+ v(s2pb)={0.42*vdd} v(s2nb)={0.42*vdd} v(a3cmb)={0.42*vdd}

* boosted levels from the clocks bench's circuit, on its own supply
.include benches/boosted.inc

vck vck 0 {vdd}
vckbp vckbps 0 0
rckbp vckbps vckbp 10k
xck kb1 kb1e kb2 kb2e kp1 kp1e kp2 kp2e vck vckbp boosted

.control
set num_threads=1
save v(vdd) v(vck) v(kb1) v(kb1e) v(kb2) v(kb2e) v(kp1) v(kp1e) v(kp2) v(kp2e)
+ v(vdda) v(vinv) v(x1p) v(x1n) v(xint1.sp) v(xint1.sn) v(h1p) v(h1n) v(xint1.o1p) v(xint1.o1n)
+ v(xint1.t2p) v(xint1.t2n) v(a1cm) v(a2cm) v(x2p) v(x2n) v(s2p) v(s2n) v(a3cm)
+ v(h1pb) v(h1nb) v(h1pm) v(h1nm) v(a1cmb) v(a2cmb) v(a3cmb) v(s2pb) v(s2nb)
+ i(vi1p) i(vi1n) i(vc1) i(vc2) i(vc3) i(vi2p) i(vi2n)
define mn(a, b) (a + b - abs(a - b))/2
set failed = 0

* boosted levels, each at the end of its phase in the third clock, as the clocks bench reads them
* the integrators sit unpowered meanwhile, and the boosters' supply is cut once they are read
* start from zero with uic: the operating point of the unpowered integrators, all floating, let
* the run stop at 0.2 ms at ss_cold with newton lost on vbp
alter vsup dc = 0
tran 20n 3.5m 0 100n uic
meas tran vs find v(vck) at=1u
let th = vs/2
let t1 = 2.9414e-3
let t2 = 3.4297e-3
meas tran b1end find v(kb1) when v(kp1)=$&th fall=1 from=$&t1
meas tran b1eend find v(kb1e) when v(kp1e)=$&th fall=1 from=$&t1
meas tran b2end find v(kb2) when v(kp2)=$&th fall=1 from=$&t2
meas tran b2eend find v(kb2e) when v(kp2e)=$&th fall=1 from=$&t2
let boost_b1_vdd = b1end/vs
let boost_b1e_vdd = b1eend/vs
let boost_b2_vdd = b2end/vs
let boost_b2e_vdd = b2eend/vs
echo "boost_b1_vdd = $&boost_b1_vdd"
echo "boost_b1e_vdd = $&boost_b1e_vdd"
echo "boost_b2_vdd = $&boost_b2_vdd"
echo "boost_b2e_vdd = $&boost_b2e_vdd"
let boost_vdd = mn(mn(boost_b1_vdd, boost_b1e_vdd), mn(boost_b2_vdd, boost_b2e_vdd))
echo "boost_vdd = $&boost_vdd"

* levels as variables, since each analysis opens a plot of its own
set vsupply = "$&vs"
set b1end = "$&b1end"
set b1eend = "$&b1eend"
set b2end = "$&b2end"
set b2eend = "$&b2eend"
alter vck dc = 0
alter vsup dc = $vsupply
set runs = ( )

* phase 2, int1 integrating: b2 and b2e at their boosted levels, the phase-2 pass gates on
alter vb1 dc = 0
alter vb1e dc = 0
alter vb2 dc = $b2end
alter vb2e dc = $b2eend
alter vg1n dc = $vsupply
alter vg2n dc = 0
alter vp1 dc = 0
alter vp1n dc = $vsupply
alter vp1e dc = 0
alter vp2 dc = $vsupply
alter vp2n dc = 0
op
echo "operating point in phase 2"
set nodes = ( x1p x1n xint1.sp xint1.sn h1p h1n xint1.o1p xint1.o1n xint1.t2p xint1.t2n a1cm a2cm x2p x2n )
.include benches/levels.inc

* int1 loop
set vsrc = ( vi1p vi1n )
set isrc = ( ii1p ii1n )
set vload = "v(h1pb) - v(h1nb)"
set vdrive = "v(h1pm) - v(h1nm)"
.include benches/tian.inc

* phase 2 with int1's loop open for ac
alter ri1p = 1e15
alter ri1n = 1e15
op
echo "operating point in phase 2 with int1's loop open"
.include benches/levels.inc

* a1's common-mode loop
set vsrc = ( vc1 )
set isrc = ( ic1 )
set vload = "v(a1cmb)"
set vdrive = "v(a1cm)"
.include benches/tian.inc

* a2's common-mode loop
set vsrc = ( vc2 )
set isrc = ( ic2 )
set vload = "v(a2cmb)"
set vdrive = "v(a2cm)"
.include benches/tian.inc
alter ri1p = 1m
alter ri1n = 1m

* phase 1, int2 integrating: b1 and b1e at their boosted levels, the phase-1 pass gates on
alter vb1 dc = $b1end
alter vb1e dc = $b1eend
alter vb2 dc = 0
alter vb2e dc = 0
alter vg1n dc = 0
alter vg2n dc = $vsupply
alter vp1 dc = $vsupply
alter vp1n dc = 0
alter vp1e dc = $vsupply
alter vp2 dc = 0
alter vp2n dc = $vsupply
op
echo "operating point in phase 1"
set nodes = ( x1p x1n s2p s2n x2p x2n a3cm )
.include benches/levels.inc

* int2 loop
set vsrc = ( vi2p vi2n )
set isrc = ( ii2p ii2n )
set vload = "v(s2pb) - v(s2nb)"
set vdrive = "v(s2p) - v(s2n)"
.include benches/tian.inc

* a3's common-mode loop
set vsrc = ( vc3 )
set isrc = ( ic3 )
set vload = "v(a3cmb)"
set vdrive = "v(a3cm)"
.include benches/tian.inc

* no figure from an operating point off its region or an injection that did not take
if $failed ne 0
  quit 1
end

* margins, the common-mode figure the least of the three amplifiers'
set names = ( int1 cm_a1 cm_a2 int2 cm_a3 )
set margins = ( )
set k = 0
foreach run $runs
  setplot $run
  let next = $k + 1
  set k = "$&next"
  set name = $names[$k]
  .include benches/margin.inc
  wrdata {$name}_loop.txt mag phd
  echo "loop {$name}: $&ncross crossings above 100 hz, $&phpk degrees at the peak"
  if pm_ok
    echo "pm_{$name}_deg = $&pm"
    echo "ugf_{$name}_hz = $&ugf"
    echo "loop_{$name}_db = $&tpk_db"
  else
    echo "error: loop {$name} never falls through 0 db, or is not negative feedback at its peak"
    set failed = 1
  end
  set margins = ( $margins "$&pm" )
end
if $failed eq 0
  let pm_cm_deg = mn(mn($margins[2], $margins[3]), $margins[5])
  echo "pm_cm_deg = $&pm_cm_deg"
else
  quit 1
end
.endc
.end
