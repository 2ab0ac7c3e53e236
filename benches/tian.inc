* loop gain by tian's method, from vl and vd of the voltage run named vrun and ib of this
* current run: the load and driving sides of the break and the current in its 0 v source,
* which flows from the load side to the driving side, where 1 a goes in
let vl = {$vrun}.vl
let vd = {$vrun}.vd
let vbreak_err = vecmax(abs(vl - vd - 1))
if vbreak_err gt 1e-6
  echo "error: the voltage across the break is not 1 v; the alter did not take"
  set failed = 1
end
let tv = -vd/vl
let ti = (1 + ib)/(-ib)
let t = (tv*ti - 1)/(tv + ti + 2)
