* share of int1's state lost in a clock, and its step from a held state, from x1 read six clocks
* apart in two holds of opposite sign, either first (xa, xb, then xc, xd), and three clocks into a
* 10% fs step after xd (xe), on the supply vd
* leaves leak_pct, state_pct, state_neg_pct and step_hi_err_pct; hold_ok = 0 and no figure where a
* reading lies outside plus or minus vd, or the states are not of opposite sign and 2% fs or more
let sfirst = (xa+xb)/2
let ssecond = (xc+xd)/2
let hold_ok = (vd gt 0)*(sfirst*ssecond lt 0)*(abs(sfirst) ge 0.02*vd)*(abs(ssecond) ge 0.02*vd)
+ *(abs(xa) lt vd)*(abs(xb) lt vd)*(abs(xc) lt vd)*(abs(xd) lt vd)*(abs(xe) lt vd)
if hold_ok
  * leak, the share of the state lost in a clock; the two signs cancel the offset's drift
  let dfirst = (xb-xa)/6
  let dsecond = (xd-xc)/6
  let span = sfirst - ssecond
  let leak_pct = -(dfirst-dsecond)/span*100
  let first_hi = sfirst gt ssecond
  let state_pct = (first_hi*sfirst + (1-first_hi)*ssecond)/vd*100
  let state_neg_pct = ((1-first_hi)*sfirst + first_hi*ssecond)/vd*100

  * step at the second state against c_s/c_f, less the drift that the offset and
  * the leak give at that state
  let eps = leak_pct/100
  let step = (xe-xd)/3 - dsecond + eps*((xd+xe)/2 - ssecond)
  let step_hi_err_pct = (step/(0.125*0.1*vd)-1)*100
end
