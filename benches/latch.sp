latch, dac and vinv bench

.param tclk = 976.5625u
.param half = {tclk/2}
* set to the self-biased point of the reference inverter by the first pass
.param vtrip = {vdd/2}

* supplies
vdd vdd 0 {vdd}
vml vdd vddl 0
vmv vdd vddv 0
vmd vdd vddd 0
vms0 vdd vdds0 0
vms1 vdd vdds1 0
vmr vdd vddr 0
vbp vbps 0 0
rbp vbps vbp 10k
cbp vbp 0 1p
vena enas 0 {vdd}
rena enas ena 10k

* phases from the phases block, so that gaps and edges follow the corner
vck cks 0 pulse(0 {vdd} 1u 50n 50n {half-50n} {tclk})
rck cks ckg 10k
cck ckg 0 20f
vmp vdd vddp 0
xph ckg p1 p1e p2 p2e p1n p2n g1n g2n ena vddp vddp 0 vbp phases

* wire and gate load of the phase and enable nets
cp1 p1 0 20f
cp1n p1n 0 20f
cp1e p1e 0 20f
cp2 p2 0 20f
cp2n p2n 0 20f
cp2e p2e 0 20f
cena ena 0 20f

* x2 cases, changed 60 us after clk rises, inside phase 1; the large steps come last, because
* the 200 us source time constant leaves 1.5% of a step at the next decision
vx2p sx2p 0 pwl(0 {vtrip+0.0005}
+ {1*tclk+60u} {vtrip+0.0005} {1*tclk+61u} {vtrip-0.0005}
+ {2*tclk+60u} {vtrip-0.0005} {2*tclk+61u} {vtrip+0.0005}
+ {3*tclk+60u} {vtrip+0.0005} {3*tclk+61u} {vtrip-0.0005}
+ {4*tclk+60u} {vtrip-0.0005} {4*tclk+61u} {vdd/2+0.0005}
+ {5*tclk+60u} {vdd/2+0.0005} {5*tclk+61u} {vdd/2-0.0005}
+ {6*tclk+60u} {vdd/2-0.0005} {6*tclk+61u} {vtrip+0.0005}
+ {7*tclk+60u} {vtrip+0.0005} {7*tclk+61u} {vtrip+0.0005}
+ {8*tclk+60u} {vtrip+0.0005} {8*tclk+61u} {vtrip+0.0005}
+ {9*tclk+60u} {vtrip+0.0005} {9*tclk+61u} {vtrip+0.025}
+ {10*tclk+60u} {vtrip+0.025} {10*tclk+61u} {vtrip-0.025})
vx2n sx2n 0 pwl(0 {vtrip-0.0005}
+ {1*tclk+60u} {vtrip-0.0005} {1*tclk+61u} {vtrip+0.0005}
+ {2*tclk+60u} {vtrip+0.0005} {2*tclk+61u} {vtrip-0.0005}
+ {3*tclk+60u} {vtrip-0.0005} {3*tclk+61u} {vtrip+0.0005}
+ {4*tclk+60u} {vtrip+0.0005} {4*tclk+61u} {vdd/2-0.0005}
+ {5*tclk+60u} {vdd/2-0.0005} {5*tclk+61u} {vdd/2+0.0005}
+ {6*tclk+60u} {vdd/2+0.0005} {6*tclk+61u} {vtrip-0.0005}
+ {7*tclk+60u} {vtrip-0.0005} {7*tclk+61u} {vtrip-0.0005}
+ {8*tclk+60u} {vtrip-0.0005} {8*tclk+61u} {vtrip-0.0005}
+ {9*tclk+60u} {vtrip-0.0005} {9*tclk+61u} {vtrip-0.025}
+ {10*tclk+60u} {vtrip-0.025} {10*tclk+61u} {vtrip+0.025})

* x2 source impedance, as a stand-in for the amplifier output
rx2p sx2p x2p 200meg
cx2p x2p 0 1p
rx2n sx2n x2n 200meg
cx2n x2n 0 1p

* twin of the x2 network without the latch, for kick-back
rx2pr sx2p x2pr 200meg
cx2pr x2pr 0 1p
rx2nr sx2n x2nr 200meg
cx2nr x2nr 0 1p

* device under test
xlatch x2p x2n p1 p1n p1e p2 p2n q qb vddl 0 vbp latch
xdac q qb ena dacp dacn bs vddd 0 dac
cdacp dacp 0 0.7p
cdacn dacn 0 0.7p
cbs bs 0 10f
xvinv vinv vddv 0 vbp vinv

* dac in sleep, bits low and bit high
xdacs0 0 0 0 dacps0 dacns0 bss0 vdds0 0 dac
cdacps0 dacps0 0 0.7p
cdacns0 dacns0 0 0.7p
xdacs1 qs1 0 0 dacps1 dacns1 bss1 vdds1 0 dac
rqs1 vdd qs1 10k
cdacps1 dacps1 0 0.7p
cdacns1 dacns1 0 0.7p

* reference, one amplifier main inverter self-biased
* keep in step with the main inverters of fdamp
xnref vref vref 0 0 sg13_lv_nmos w=0.15u l=4u
xpref vref vref vddr vbp sg13_lv_pmos w=0.45u l=4u

* keep the floating gate nets solvable at the regeneration edges, where runs
* stopped with a timestep too small; 1e15 Ohm adds under 0.5 fA to any node
.options rshunt=1e15
.control
save v(vdd) v(vref) v(p1) v(p1e) v(q) v(dacp) v(dacn) v(x2p) v(x2n) v(x2pr) v(x2nr) v(vinv) i(vml) i(vmv) i(vmd) i(vms0) i(vms1)
op
let vt = v(vref)
set vtrip = $&vt
alterparam vtrip = $vtrip
reset
tran 0.5u 11.6m 0 2u
let vd = v(vdd)[0]
let vh = vd/2
let v10 = vd/10
let tol = 1e-4*vd

* decisions
let nerr = 0
let want = 1
let tdec = 0
let tset = 0
let k = 1
while k <= 11
  let kr = k + 1
  meas tran tp when v(p1e)=$&v10 rise=$&kr
  meas tran q1 find v(q) at=$&tp+200u
  meas tran q2 find v(q) at=$&tp+700u
  echo "case $&k want $&want q1 $&q1 q2 $&q2"
  if (q1 - vh)*want < 0
    let nerr = nerr + 1
  end
  if (q2 - vh)*want < 0
    let nerr = nerr + 1
  end
  if (k > 1 & k < 8) | k = 11
    * start the search 1 us early: $& prints six digits, 10 ns at 10 ms, and a fast
    * corner decides within 20 ns of p1e
    let tpd = tp - 1u
    if want > 0
      meas tran tq when v(q)=$&vh rise=1 td=$&tpd
    else
      meas tran tq when v(q)=$&vh fall=1 td=$&tpd
    end
    if k < 8
      let dt = tq - tp
      if dt > tdec
        let tdec = dt
      end
    end
    meas tran fp find v(dacp) at=$&tp+440u
    meas tran fn find v(dacn) at=$&tp+440u
    let lp = fp - want*tol
    let ln = fn + want*tol
    if want > 0
      meas tran sp when v(dacp)=$&lp rise=1 td=$&tq
      meas tran sn when v(dacn)=$&ln fall=1 td=$&tq
    else
      meas tran sp when v(dacp)=$&lp fall=1 td=$&tq
      meas tran sn when v(dacn)=$&ln rise=1 td=$&tq
    end
    let ds = sp - tq
    if sn - tq > ds
      let ds = sn - tq
    end
    if ds > tset
      let tset = ds
    end
  end
  if k = 2
    let tw0 = tp
  end
  if k = 4
    let tw1 = tp
  end
  if k = 8
    let tk0 = tp
  end
  if k = 9
    let tk1 = tp + 40u
  end
  let want = -want
  if k > 6
    let want = 1
  end
  if k = 10
    let want = -1
  end
  let k = k + 1
end

* kick-back, x2 static over decisions 8 and 9
let kp = abs(v(x2p) - v(x2pr))
let kn = abs(v(x2n) - v(x2nr))
meas tran kpm max kp from=$&tk0 to=$&tk1
meas tran knm max kn from=$&tk0 to=$&tk1
let kick = kpm
if knm > kick
  let kick = knm
end

* currents over two clocks
meas tran il avg i(vml) from=$&tw0 to=$&tw1
meas tran id avg i(vmd) from=$&tw0 to=$&tw1
meas tran iv avg i(vmv) from=$&tw0 to=$&tw1
meas tran is0 avg i(vms0) from=$&tk0 to=11.5m
meas tran is1 avg i(vms1) from=$&tk0 to=11.5m
meas tran vv avg v(vinv) from=$&tk0 to=11.5m
let sleep = is0
if is1 > sleep
  let sleep = is1
end

let decide_us = tdec*1e6
let kick_mv = kick*1e3
let dac_settle_us = tset*1e6
let vinv_err_mv = (vv - $vtrip)*1e3
let idd_latch_na = il*1e9
let idd_dac_na = id*1e9
let idd_vinv_na = iv*1e9
let sleep_pa = sleep*1e12
echo "decide_us = $&decide_us"
echo "sign_errors = $&nerr"
echo "kick_mv = $&kick_mv"
echo "dac_settle_us = $&dac_settle_us"
echo "vinv_v = $&vv"
echo "vinv_err_mv = $&vinv_err_mv"
echo "idd_latch_na = $&idd_latch_na"
echo "idd_dac_na = $&idd_dac_na"
echo "idd_vinv_na = $&idd_vinv_na"
echo "sleep_pa = $&sleep_pa"
.endc
.end
