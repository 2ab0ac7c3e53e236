.subckt phases ckg p1 p1e p2 p2e p1n p2n g1n g2n ena vdda vdd vss vbp

* clock inverted
* ckg drives vdda logic directly; it sits a few mv above vdda, which only turns the pmos harder off
xkn k ckg vss vss sg13_lv_nmos w=0.3u l=0.5u
xkp k ckg vdda vbp sg13_lv_pmos w=0.9u l=0.5u
ck k vss 2f

* early delay
* one cell on a sharp edge ramps nearly linearly, which the simulator crosses in few points
* narrow long devices like the booster's drivers, so the delays track the boosted edges;
* pmos 0.6 um so that rise and fall delays agree
xdan ra ckg vss vss sg13_lv_nmos w=0.15u l=1u
xdap ra ckg vdda vbp sg13_lv_pmos w=0.6u l=1u
xdac ra vss cap_cmim w=25u l=25u
cra ra vss 2f

* squaring
xc1n c1 ra vss vss sg13_lv_nmos w=0.3u l=0.5u
xc1p c1 ra vdda vbp sg13_lv_pmos w=0.9u l=0.5u
cc1 c1 vss 2f
xc1bn c1b c1 vss vss sg13_lv_nmos w=0.3u l=0.5u
xc1bp c1b c1 vdda vbp sg13_lv_pmos w=0.9u l=0.5u
cc1b c1b vss 2f

* non-overlap delay
* aimed at about seven boosted edges at ff_hot; ss_cold then sits near 6 us, a quarter of the 24.4 us limit
xdbn rb c1b vss vss sg13_lv_nmos w=0.15u l=1u
xdbp rb c1b vdda vbp sg13_lv_pmos w=0.6u l=1u
xdbc rb vss cap_cmim w=32u l=32u
crb rb vss 2f

* squaring
xc2bn c2b rb vss vss sg13_lv_nmos w=0.3u l=0.5u
xc2bp c2b rb vdda vbp sg13_lv_pmos w=0.9u l=0.5u
cc2b c2b vss 2f
xc2n c2 c2b vss vss sg13_lv_nmos w=0.3u l=0.5u
xc2p c2 c2b vdda vbp sg13_lv_pmos w=0.9u l=0.5u
cc2 c2 vss 2f

* phase 1 and its early copy, nors on the inverted taps
* both rise through the shared pmos on c2b, so p1e rises with p1 and before p1n falls
xq1s q1 c2b vdda vbp sg13_lv_pmos w=3.6u l=0.5u
xp1p p1 c1b q1 vbp sg13_lv_pmos w=1.8u l=0.5u
xp1n1 p1 c1b vss vss sg13_lv_nmos w=0.6u l=0.5u
xp1n2 p1 c2b vss vss sg13_lv_nmos w=0.6u l=0.5u
cp1 p1 vss 2f
xp1ep p1e k q1 vbp sg13_lv_pmos w=1.8u l=0.5u
xp1en1 p1e k vss vss sg13_lv_nmos w=0.6u l=0.5u
xp1en2 p1e c2b vss vss sg13_lv_nmos w=0.6u l=0.5u
cp1e p1e vss 2f

* phase 2 and its early copy, nors on the taps
xq2s q2 c2 vdda vbp sg13_lv_pmos w=3.6u l=0.5u
xp2p p2 c1 q2 vbp sg13_lv_pmos w=1.8u l=0.5u
xp2n1 p2 c1 vss vss sg13_lv_nmos w=0.6u l=0.5u
xp2n2 p2 c2 vss vss sg13_lv_nmos w=0.6u l=0.5u
cp2 p2 vss 2f
xp2ep p2e ckg q2 vbp sg13_lv_pmos w=1.8u l=0.5u
xp2en1 p2e ckg vss vss sg13_lv_nmos w=0.6u l=0.5u
xp2en2 p2e c2 vss vss sg13_lv_nmos w=0.6u l=0.5u
cp2e p2e vss 2f

* inverted phases
xi6n p1n p1 vss vss sg13_lv_nmos w=0.3u l=0.5u
xi6p p1n p1 vdda vbp sg13_lv_pmos w=0.9u l=0.5u
cp1n p1n vss 2f
xi7n p2n p2 vss vss sg13_lv_nmos w=0.3u l=0.5u
xi7p p2n p2 vdda vbp sg13_lv_pmos w=0.9u l=0.5u
cp2n p2n vss 2f

* pass-gate pmos drive on vdd, high while ena is low
* two l = 0.13 um ena devices below each, and long pmos, to keep sleep leakage low at ff_hot
xgn11n g1n p1 gn1m vss sg13_lv_nmos w=0.3u l=0.5u
xgn12n gn1m ena gn1c vss sg13_lv_nmos w=0.5u l=0.13u
xgn13n gn1c ena vss vss sg13_lv_nmos w=0.5u l=0.13u
xgn11p g1n p1 vdd vdd sg13_lv_pmos w=0.3u l=1u
xgn12p g1n ena vdd vdd sg13_lv_pmos w=0.3u l=1u
cg1n g1n vss 2f
xgn21n g2n p2 gn2m vss sg13_lv_nmos w=0.3u l=0.5u
xgn22n gn2m ena gn2c vss sg13_lv_nmos w=0.5u l=0.13u
xgn23n gn2c ena vss vss sg13_lv_nmos w=0.5u l=0.13u
xgn21p g2n p2 vdd vdd sg13_lv_pmos w=0.3u l=1u
xgn22p g2n ena vdd vdd sg13_lv_pmos w=0.3u l=1u
cg2n g2n vss 2f
.ends
