int1 block, held state and step against the state
.param tclk=976.5625u
.param tr=1u
.param uh=52

* supplies
vsup vdd 0 {vdd}
vbias vbp_s 0 0
rbp vbp_s vbp 10k
rdda vdd vdda 10

* input steps, each changed in the middle of the phase 2 before the clock that takes it:
* six clocks at +uh build about +0.39 fs, seven hold, twelve at -uh reach -0.39 fs, seven
* hold, then three steps at 10% fs from the negative state
vinp sp 0 pwl(0 {vdd/2} 2.685547m {vdd/2} 2.686547m {vdd/2*(1+uh/100)} 8.544922m {vdd/2*(1+uh/100)}
+ 8.545922m {vdd/2} 15.380859m {vdd/2} 15.381859m {vdd/2*(1-uh/100)} 27.099609m {vdd/2*(1-uh/100)}
+ 27.100609m {vdd/2} 33.935547m {vdd/2} 33.936547m {vdd/2*1.1})
vinn sn 0 pwl(0 {vdd/2} 2.685547m {vdd/2} 2.686547m {vdd/2*(1-uh/100)} 8.544922m {vdd/2*(1-uh/100)}
+ 8.545922m {vdd/2} 15.380859m {vdd/2} 15.381859m {vdd/2*(1+uh/100)} 27.099609m {vdd/2*(1+uh/100)}
+ 27.100609m {vdd/2} 33.935547m {vdd/2} 33.936547m {vdd/2*0.9})
rinp sp vinp 100k
rinn sn vinn 100k
* held ideal here: the dac at vdd/2 and ideal 2 vdd gate pulses, so that the rows read int1's own step
* and loss; the model's int1 run drives int1 with the dac cell in the loop's bit pattern and with
* gates from the boosters, where the step differs (design review, findings 22 and 25)
vdac dcm 0 {vdd/2}
rdacp dcm dacp 10k
rdacn dcm dacn 10k

* phases from the bench: phase 1 while the pulse is high
.include benches/phases_ideal.inc

* vinv from its own cell
xvi vinv vdda 0 vbp vinv

xdut vinp vinn dacp dacn x1p x1n h1p h1p h1n h1n a1cm a1cm a2cm a2cm vinv b1 b1e b2 g1n g2n vdd vdda 0 vbp int1

* int2 sampling load
* hold int2's summing nodes and a3's inputs at vinv: its input then loads x1 as in the loop,
* while a3 integrates nothing; left free, a3 ran into its rails and rang (a3's common-mode ring)
xload x1p x1n dcm dcm x2p x2n vinv vinv vinv vinv a3cm a3cm vinv b1 b2 b2e g1n vdd vdda 0 vbp int2

.save v(x1p) v(x1n) v(vdd)
.control
tran 10u 37.11m

* x1 after the transfer of clock k, read at (k+1) tclk - 15 us, while b2e is still high: int2
* takes its sample when b2e falls, and once b2 falls the loop is open and x1 runs freely
let x1d = v(x1p)-v(x1n)
meas tran xa find x1d at=9.7506m
meas tran xb find x1d at=15.6100m
meas tran xc find x1d at=28.3053m
meas tran xd find x1d at=34.1647m
meas tran xe find x1d at=37.0944m
let vd = v(vdd)[0]

.include benches/hold.inc
if hold_ok
  echo "state_pct = $&state_pct"
  echo "state_neg_pct = $&state_neg_pct"
  echo "leak_pct = $&leak_pct"
  echo "step_hi_err_pct = $&step_hi_err_pct"
else
  echo "error: the two held states are not of opposite sign, or x1 lies outside the supply"
  quit 1
end
.endc
.end
