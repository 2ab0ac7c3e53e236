fdamp open-loop gain, common-mode gain and supply current

* supplies
vdd vdda 0 {vdd}
vdut vddut 0 {vdd}
vbody vbody 0 0
rbody vbody vbp 10k
vbdut vbdut 0 0
rbdut vbdut vbpdut 10k

* input level
* a copy of the amplifier with each input shorted to its output sits where an
* integrator's reset phase leaves the amplifier
xref refp refn refp refn cmr cmr vdda 0 vbp fdamp

* trip point of a copy of one main inverter
xtripna trip trip 0 0 sg13_lv_nmos w=0.15u l=4u
xtrippa trip trip vdda vbp sg13_lv_pmos w=0.45u l=4u
xtripnb trip trip 0 0 sg13_lv_nmos w=0.15u l=4u
xtrippb trip trip vdda vbp sg13_lv_pmos w=0.45u l=4u

* stimulus
vsp sp refp dc 0 ac 0.5
vsn sn refn dc 0 ac 0.5 180
rsp sp inp 10k
rsn sn inn 10k

* amplifier under test
xdut inp inn outp outn cmb cmb vddut 0 vbpdut fdamp
cloadp outp 0 1p
cloadn outn 0 1p


.control
save i(vsp) v(vddut) v(inp) v(inn) v(outp) v(outn) v(trip) v(cmb) i(vdut) i(vbdut)

* operating point
op
let vcm_out_mv = 1000*(v(outp)+v(outn))/2
let trip_mv = 1000*v(trip)
let vin_mv = 1000*(v(inp)+v(inn))/2
let idd_op_na = -1e9*i(vdut)
echo vcm_out_mv = $&vcm_out_mv
set vcm_op = $&vcm_out_mv
let vdd_op = v(vddut)
set vsupply = $&vdd_op
echo trip_mv = $&trip_mv
echo vin_cm_mv = $&vin_mv
echo idd_op_na = $&idd_op_na

* differential gain
ac dec 20 10m 100meg
let ad = (v(outp)-v(outn))/(v(inp)-v(inn))
let ad_db = db(ad)
let gain_db = ad_db[0]
echo gain_db = $&gain_db
meas ac gbw_hz when ad_db=0 fall=1
let cin = 1e15*imag(-i(vsp)/v(inp))/(2*pi*real(frequency))
meas ac cin_ff find cin at=1

* common-mode gain
alter @vsn[acphase] = 0
ac dec 20 10m 100meg
let ac_db = db((v(outp)+v(outn))/(v(inp)+v(inn)))
let cm_gain_db = ac_db[0]
echo cm_gain_db = $&cm_gain_db
meas ac cm_peak_db max ac_db
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0

* gain off the common mode
* bisect the differential input for +70 mV and +140 mV of differential
* output, then take the small-signal gain at that point
alter @vsp[acmag] = 0.5
alter @vsn[acmag] = 0.5
alter @vsn[acphase] = 180
foreach target 0.07 0.14
  set lo = -0.05
  set hi = 0
  repeat 30
    let mid = ($lo+$hi)/2
    let half = mid/2
    let nhalf = -mid/2
    set mid = $&mid
    alter vsp dc = $&half
    alter vsn dc = $&nhalf
    op
    let vod = v(outp)-v(outn)
    if vod > $target
      set lo = $mid
    else
      set hi = $mid
    end
  end
  let miss = abs(vod-$target)
  set miss = $&miss
  ac dec 10 10m 1
  let gs = db((v(outp)-v(outn))/(v(inp)-v(inn)))
  let gs0 = gs[0]
  if $miss > 0.5m
    echo swing search missed $target by $miss, no gain printed
  else
    if $target < 0.1
      echo gain70_db = $&gs0
    else
      echo gain140_db = $&gs0
    end
  end
end
alter vsp dc = 0
alter vsn dc = 0

* start-up and supply current
* ramp every supply from zero in 10 us and start from zero, so that the amplifier
* must find its own operating point; the current is averaged once it has settled
alter @vdd[pwl] = [ 0 0 10u $vsupply ]
alter @vdut[pwl] = [ 0 0 10u $vsupply ]
tran 5u 3m uic
meas tran vcm_end find v(outp) at=3m
meas tran vcmn_end find v(outn) at=3m
let startup_err_mv = 1000*((vcm_end+vcmn_end)/2)-$vcm_op
echo startup_err_mv = $&startup_err_mv
meas tran idd_avg avg i(vdut) from=2m to=3m
meas tran ibp_avg avg i(vbdut) from=2m to=3m
let idd_na = -1e9*idd_avg
let ibp_na = 1e9*ibp_avg
echo idd_na = $&idd_na
echo ibp_na = $&ibp_na
.endc
.end
