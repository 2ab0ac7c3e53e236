clocks: header, non-overlap phases and four boosters on their switch-gate loads

* supply and body bias
vdd vdd 0 {vdd}
vbp vbps 0 0
rbp vbps vbp 10k

xck b1 b1e b2 b2e p1 p1e p2 p2e vdd vbp boosted
.include benches/boosted.inc

.control
save v(vdd) v(p1) v(p2) v(p1e) v(p2e) v(b1) v(b2) v(b1e) v(b2e) i(vdd)
* the step is capped at 100 ns; longer steps stop with timestep too small when the header turns on
tran 20n 4.42m 0 100n
define mx(a, b) (a + b + abs(a - b))/2
define mn(a, b) (a + b - abs(a - b))/2

* third full clock, 2.453 ms to 3.430 ms
let t0 = 2.4531e-3
let t1 = 2.9414e-3
let t2 = 3.4297e-3
meas tran vs find v(vdd) at=1u
let th = vs/2

* non-overlap of p1 and p2 at 50 %
meas tran p2fall when v(p2)=$&th fall=1 from=$&t0
meas tran p1rise when v(p1)=$&th rise=1 from=$&t0
meas tran p1fall when v(p1)=$&th fall=1 from=$&t1
meas tran p2rise when v(p2)=$&th rise=1 from=$&t1
meas tran p1efall when v(p1e)=$&th fall=1 from=$&t1
meas tran p2efall when v(p2e)=$&th fall=1 from=$&t0
let gap21 = p1rise - p2fall
let gap12 = p2rise - p1fall
let half = 488.28e-6
let dead_pct = 100*mx(gap21, gap12)/half
echo dead_pct = $&dead_pct
let early_us = 1e6*mn(p1fall - p1efall, p2fall - p2efall)
echo early_us = $&early_us

* boosted levels, start as the peak, end as the level when the phase starts to fall
meas tran b1pk max v(b1) from=$&t0 to=$&p1fall
meas tran b1epk max v(b1e) from=$&t0 to=$&p1efall
meas tran b2pk max v(b2) from=$&t1 to=$&t2
meas tran b2epk max v(b2e) from=$&t1 to=$&t2
* find each level at its crossing in one meas: a time passed on through $& loses digits,
* about 10 ns at 3 ms, which can land on the falling edge itself
meas tran b1end find v(b1) when v(p1)=$&th fall=1 from=$&t1
meas tran b1eend find v(b1e) when v(p1e)=$&th fall=1 from=$&t1
meas tran b2end find v(b2) when v(p2)=$&th fall=1 from=$&t2
meas tran b2eend find v(b2e) when v(p2e)=$&th fall=1 from=$&t2
let boost_start_vdd = mn(mn(b1pk, b1epk), mn(b2pk, b2epk))/vs
let boost_end_vdd = mn(mn(b1end, b1eend), mn(b2end, b2eend))/vs
echo boost_start_vdd = $&boost_start_vdd
echo boost_end_vdd = $&boost_end_vdd

* boosted edges, rises 10 to 90 % of each output's own peak, falls 90 to 10 % of its level
* as the phase falls, since at ff_hot the droop takes the end level below 90 % of the peak
let lo = 0.1*b1pk
let hi = 0.9*b1pk
meas tran b1r1 when v(b1)=$&lo rise=1 from=$&t0
meas tran b1r2 when v(b1)=$&hi rise=1 from=$&t0
let lo = 0.1*b1end
let hi = 0.9*b1end
meas tran b1f1 when v(b1)=$&hi fall=1 from=$&t1
meas tran b1f2 when v(b1)=$&lo fall=1 from=$&t1
let lo = 0.1*b1epk
let hi = 0.9*b1epk
meas tran b1er1 when v(b1e)=$&lo rise=1 from=$&t0
meas tran b1er2 when v(b1e)=$&hi rise=1 from=$&t0
let lo = 0.1*b1eend
let hi = 0.9*b1eend
meas tran b1ef1 when v(b1e)=$&hi fall=1 from=$&t1
meas tran b1ef2 when v(b1e)=$&lo fall=1 from=$&t1
let lo = 0.1*b2pk
let hi = 0.9*b2pk
meas tran b2r1 when v(b2)=$&lo rise=1 from=$&t1
meas tran b2r2 when v(b2)=$&hi rise=1 from=$&t1
let lo = 0.1*b2end
let hi = 0.9*b2end
meas tran b2f1 when v(b2)=$&hi fall=1 from=$&t2
meas tran b2f2 when v(b2)=$&lo fall=1 from=$&t2
let lo = 0.1*b2epk
let hi = 0.9*b2epk
meas tran b2er1 when v(b2e)=$&lo rise=1 from=$&t1
meas tran b2er2 when v(b2e)=$&hi rise=1 from=$&t1
let lo = 0.1*b2eend
let hi = 0.9*b2eend
meas tran b2ef1 when v(b2e)=$&hi fall=1 from=$&t2
meas tran b2ef2 when v(b2e)=$&lo fall=1 from=$&t2
let edge1 = mx(mx(b1r2 - b1r1, b1f2 - b1f1), mx(b1er2 - b1er1, b1ef2 - b1ef1))
let edge2 = mx(mx(b2r2 - b2r1, b2f2 - b2f1), mx(b2er2 - b2er1, b2ef2 - b2ef1))
let edge_us = 1e6*mx(edge1, edge2)
echo edge_us = $&edge_us

* boosted non-overlap, last of one group under 10 % to first of the other over 10 %
* the phase-2 group falls just after t0, a clock before the falls timed above for its edges
let lo = 0.1*b2pk
meas tran b2g when v(b2)=$&lo fall=1 from=$&t0
let lo = 0.1*b2epk
meas tran b2eg when v(b2e)=$&lo fall=1 from=$&t0
let bgap21 = mn(b1r1, b1er1) - mx(b2g, b2eg)
let bgap12 = mn(b2r1, b2er1) - mx(b1f2, b1ef2)
let gap_us = 1e6*mn(mn(gap21, gap12), mn(bgap21, bgap12))
echo gap_us = $&gap_us
let gap_edge_ratio = gap_us/edge_us
echo gap_edge_ratio = $&gap_edge_ratio

* supply current over the third clock
meas tran iavg avg i(vdd) from=$&t0 to=$&t2
let idd_na = -1e9*iavg
echo idd_na = $&idd_na
.endc
.end
