.subckt booster in out slp vdda vss vbp

* input inverted
xin inb in vss vss sg13_lv_nmos w=0.3u l=0.5u
xip inb in vdda vbp sg13_lv_pmos w=0.9u l=0.5u
cinb inb vss 2f

* output stage gate, low while in or the plate is high
* rise only once the plate is down: the output pmos gate reaches vdda only, so while boosted
* it would conduct from the boost node into the pull-down
* no nmos on the plate, since the plate is high only while in is high
xg1p gm in vdda vbp sg13_lv_pmos w=1.8u l=0.5u
xg2p gate plate gm vbp sg13_lv_pmos w=1.8u l=0.5u
xgn gate in vss vss sg13_lv_nmos w=0.6u l=0.5u
cgate gate vss 2f

* plate drive, high while inb and the gate are low
* rise only once the gate is low, so the pull-down is off before the boost
* no nmos on the gate, since the gate is high only while inb is high
xp1p pm inb vdda vbp sg13_lv_pmos w=1.8u l=0.5u
xp2p plate gate pm vbp sg13_lv_pmos w=1.8u l=0.5u
xpn plate inb vss vss sg13_lv_nmos w=0.6u l=0.5u

* boost capacitor, top plate on the boosted node
* 2.6 pf lifts the node to about 1.9 vdda against about 150 ff of load and well, and keeps
* the droop over a half period at ff_hot, about 0.6 na of leakage, above 1.6 vdda at the end
xcb boost plate cap_cmim w=41.5u l=42u
cplate plate vss 39f
cboost boost vss 2f

* charging device, gate on the output so it is off while boosted
* long channel and narrow, since it leaks from the boosted node at ff_hot
xch vdda out boost boost sg13_lv_pmos w=0.3u l=2u

* output stage
* the pmos sits in the boosted node's own well
xop out gate boost boost sg13_lv_pmos w=2u l=0.5u
cwell boost vss 15f
* pull-down stack; its middle is lifted to vdda while boosted so the upper device is cut off hard
xo1n out gate mid vss sg13_lv_nmos w=0.6u l=0.5u
xo2n mid gate vss vss sg13_lv_nmos w=0.6u l=0.5u
xomp mid gate vdda vbp sg13_lv_pmos w=0.3u l=0.5u
cout out vss 2f

* sleep clamp to vdda on the always-on slp line
* hold the switch gate low when vdda collapses, or the boosted node floats near 0.3 v and the
* input and dac switches conduct from the sensor into the dac
* clamp to vdda, not vss: while boosted its gate then sits a full vdd below its source, and a
* clamp to vss leaks enough at ff_hot to empty the boost
xsl out slp vdda vss sg13_lv_nmos w=0.15u l=1u
.ends
