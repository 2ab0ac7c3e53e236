* loop gain by tian's method at one break, from a voltage run on its 0 v sources vsrc and a current
* run on its current sources isrc, each set sharing 1 v or 1 a; vload and vdrive name the load and
* driving sides of the break, and the current in the first 0 v source less that in the second flows
* from the load side to the driving side, where 1 a goes in; adds the plot of t to runs
let share = 1/$#vsrc
set share = "$&share"

* voltage injected
foreach src $vsrc
  alter @{$src}[acmag] = $share
end
ac dec 20 10m 1g
let vl = $vload
let vd = $vdrive
set vrun = $curplot
foreach src $vsrc
  alter @{$src}[acmag] = 0
end

* current injected
foreach src $isrc
  alter @{$src}[acmag] = $share
end
ac dec 20 10m 1g
if $#vsrc eq 2
  let ib = i($vsrc[1]) - i($vsrc[2])
else
  let ib = i($vsrc[1])
end
foreach src $isrc
  alter @{$src}[acmag] = 0
end

* loop gain from the two runs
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
set runs = ( $runs $curplot )
