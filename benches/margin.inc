* phase margin of the loop gain t in the current plot, at its crossing of least margin
* above 100 hz, above the corners of the off-switch leakage and the c_f hold; settling within a
* half period depends on nothing below 100 hz
* leaves pm, ugf and tpk_db, and pm_ok = 0 where the loop never crosses or is not negative feedback
let f = real(frequency)
let n = length(f)
let idx = vector(n)
let mag = db(t)
let phd = 180/pi*cph(t)
let inband = f ge 100
let magb = mag*inband - 1000*(1 - inband)
let tpk_db = vecmax(magb)
let kpk = vecmax(idx*(magb eq tpk_db))

* phase within 180 degrees at the peak, where the loop must be negative feedback: between
* -135 degrees, a dominant pole below the band with margin to spare, and +45; a loop of positive
* feedback whose pole lies below the band reads +90 there
let phpk = phd[$&kpk]
let phd = phd - 360*floor(phpk/360 + 0.5)
let phpk = phd[$&kpk]

* downward and upward crossings of 0 db from the peak on, interpolated on log frequency
let n0 = n - 2
let n1 = n - 1
let m0 = mag[0,$&n0]
let m1 = mag[1,$&n1]
let p0 = phd[0,$&n0]
let p1 = phd[1,$&n1]
let lf0 = log10(f[0,$&n0])
let lf1 = log10(f[1,$&n1])
let cross = ((m0 gt 0) ne (m1 gt 0))*(idx[0,$&n0] ge kpk)
let ncross = mean(cross)*length(cross)
let fr = m0/((m0 - m1)*cross + 1 - cross)
let margin = 180 + p0 + fr*(p1 - p0)
let margin = margin*cross + 1e6*(1 - cross)
let pm = vecmin(margin)
let best = cross*(margin eq pm)
let ugf = 10^vecmax((lf0 + fr*(lf1 - lf0))*best)
let pm_ok = (tpk_db gt 0)*(phpk ge -135)*(phpk le 45)*(ncross gt 0)
