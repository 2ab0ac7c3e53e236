.subckt int1 vinp vinn dacp dacn x1p x1n h1p h1p_b h1n h1n_b a1cm a1cm_b a2cm a2cm_b vinv b1 b1e b2 g1n g2n vdd vdda vss vbp

* input pass gates, phase 1
* pass gates only here and on the dac side, where the plate swings rail to rail; n-wells on vdd
* input nmos at l = 0.13 um: in sleep at ff_hot the sensor loses about 8 times less current than at 0.5 um
xmip csp b1 vinp vss sg13_lv_nmos w=0.5u l=0.13u
xpip csp g1n vinp vdd sg13_lv_pmos w=1u l=0.5u
xmin csn b1 vinn vss sg13_lv_nmos w=0.5u l=0.13u
xpin csn g1n vinn vdd sg13_lv_pmos w=1u l=0.5u

* dac pass gates, phase 2
* nmos at l = 0.5 um: at 0.13 um the step per clock read 2.7% lower at tt; the short input
* switch in series already sets the sensor's sleep current
xmdp csp b2 dacp vss sg13_lv_nmos w=0.5u l=0.5u
xpdp csp g2n dacp vdd sg13_lv_pmos w=1u l=0.5u
xmdn csn b2 dacn vss sg13_lv_nmos w=0.5u l=0.5u
xpdn csn g2n dacn vdd sg13_lv_pmos w=1u l=0.5u

* sampling capacitors, 0.5 pF, bottom plate on the driven side
* every capacitor is a number of one unit, 12.8 um square (0.248 pF), in one common-centroid
* array, so c_s/c_f is 2/16 with the edge capacitance included
xcsp1 sp csp cap_cmim w=12.8u l=12.8u
xcsp2 sp csp cap_cmim w=12.8u l=12.8u
xcsn1 sn csn cap_cmim w=12.8u l=12.8u
xcsn2 sn csn cap_cmim w=12.8u l=12.8u

* summing node reset, early phase 1
* l = 1u keeps the off leakage near 1 pA at ff_hot, with the gate vdd/2 below the source
xmrp sp b1e vinv vss sg13_lv_nmos w=0.3u l=1u
xmrn sn b1e vinv vss sg13_lv_nmos w=0.3u l=1u

* feedback capacitors, 4 pF
xcfp1 sp cfp cap_cmim w=12.8u l=12.8u
xcfp2 sp cfp cap_cmim w=12.8u l=12.8u
xcfp3 sp cfp cap_cmim w=12.8u l=12.8u
xcfp4 sp cfp cap_cmim w=12.8u l=12.8u
xcfp5 sp cfp cap_cmim w=12.8u l=12.8u
xcfp6 sp cfp cap_cmim w=12.8u l=12.8u
xcfp7 sp cfp cap_cmim w=12.8u l=12.8u
xcfp8 sp cfp cap_cmim w=12.8u l=12.8u
xcfp9 sp cfp cap_cmim w=12.8u l=12.8u
xcfp10 sp cfp cap_cmim w=12.8u l=12.8u
xcfp11 sp cfp cap_cmim w=12.8u l=12.8u
xcfp12 sp cfp cap_cmim w=12.8u l=12.8u
xcfp13 sp cfp cap_cmim w=12.8u l=12.8u
xcfp14 sp cfp cap_cmim w=12.8u l=12.8u
xcfp15 sp cfp cap_cmim w=12.8u l=12.8u
xcfp16 sp cfp cap_cmim w=12.8u l=12.8u
xcfn1 sn cfn cap_cmim w=12.8u l=12.8u
xcfn2 sn cfn cap_cmim w=12.8u l=12.8u
xcfn3 sn cfn cap_cmim w=12.8u l=12.8u
xcfn4 sn cfn cap_cmim w=12.8u l=12.8u
xcfn5 sn cfn cap_cmim w=12.8u l=12.8u
xcfn6 sn cfn cap_cmim w=12.8u l=12.8u
xcfn7 sn cfn cap_cmim w=12.8u l=12.8u
xcfn8 sn cfn cap_cmim w=12.8u l=12.8u
xcfn9 sn cfn cap_cmim w=12.8u l=12.8u
xcfn10 sn cfn cap_cmim w=12.8u l=12.8u
xcfn11 sn cfn cap_cmim w=12.8u l=12.8u
xcfn12 sn cfn cap_cmim w=12.8u l=12.8u
xcfn13 sn cfn cap_cmim w=12.8u l=12.8u
xcfn14 sn cfn cap_cmim w=12.8u l=12.8u
xcfn15 sn cfn cap_cmim w=12.8u l=12.8u
xcfn16 sn cfn cap_cmim w=12.8u l=12.8u

* held plate switch, phase 2
* two in series because the held plate follows x1 and leaks about 9 times more at full swing
* l = 0.15u, near the kit's 0.13u minimum, not 1u: the short channel's higher threshold leaks 33 times
* less at ff_hot for 3.6 times the on resistance, and the small gate puts 44 times less channel charge
* on the held plate when b2 falls; 2u by 1u lost 5% of the state a clock at ff_hot and gained 0.5% at
* ss 0.44 v 0 c. 0.13u would leak 1.5 times less again (161 against 242 pa for one device at 0.44 v,
* ff 70 c, op of the device alone) and waits for the next drawing of int1
xmfp1 cfp b2 cfpm vss sg13_lv_nmos w=0.3u l=0.15u
xmfp2 cfpm b2 x1p vss sg13_lv_nmos w=0.3u l=0.15u
xmfn1 cfn b2 cfnm vss sg13_lv_nmos w=0.3u l=0.15u
xmfn2 cfnm b2 x1n vss sg13_lv_nmos w=0.3u l=0.15u

* offset storage to a1, 1 pF
xchp1 h1p sp cap_cmim w=12.8u l=12.8u
xchp2 h1p sp cap_cmim w=12.8u l=12.8u
xchp3 h1p sp cap_cmim w=12.8u l=12.8u
xchp4 h1p sp cap_cmim w=12.8u l=12.8u
xchn1 h1n sn cap_cmim w=12.8u l=12.8u
xchn2 h1n sn cap_cmim w=12.8u l=12.8u
xchn3 h1n sn cap_cmim w=12.8u l=12.8u
xchn4 h1n sn cap_cmim w=12.8u l=12.8u

* a1, shorted input to output in early phase 1
* inputs on h1p_b and h1n_b, ports that the top cell joins to h1p and h1n, and the common-mode
* pairs of a1 and a2 joined there too; the stability bench opens each loop at its pair
* the core of fdamp, without its estimated wire: the drawn cell's wire comes from extraction
xa1 h1p_b h1n_b o1p o1n a1c a1cm a1cm_b vdda vss vbp fdamp_core
* two in series, their middle on vinv in phase 2: the floating input then sees vinv, not a1's output
xms1p h1p b1e m1p vss sg13_lv_nmos w=0.3u l=1u
xms1pb m1p b1e o1p vss sg13_lv_nmos w=0.3u l=1u
xms1pm m1p b2 vinv vss sg13_lv_nmos w=0.3u l=1u
xms1n h1n b1e m1n vss sg13_lv_nmos w=0.3u l=1u
xms1nb m1n b1e o1n vss sg13_lv_nmos w=0.3u l=1u
xms1nm m1n b2 vinv vss sg13_lv_nmos w=0.3u l=1u

* coupling to a2, 1 pF, crossed once so the pair inverts
* top plate on a1's output, whose capacitance sets the second pole
xctp1 o1p t2n cap_cmim w=12.8u l=12.8u
xctp2 o1p t2n cap_cmim w=12.8u l=12.8u
xctp3 o1p t2n cap_cmim w=12.8u l=12.8u
xctp4 o1p t2n cap_cmim w=12.8u l=12.8u
xctn1 o1n t2p cap_cmim w=12.8u l=12.8u
xctn2 o1n t2p cap_cmim w=12.8u l=12.8u
xctn3 o1n t2p cap_cmim w=12.8u l=12.8u
xctn4 o1n t2p cap_cmim w=12.8u l=12.8u

* a2, twice a1, shorted input to output in early phase 1
* twice a1's transconductance puts the second pole on x1 above the loop's crossover
xa2 t2p t2n x1p x1n a2c a2cm a2cm_b vdda vss vbp fdamp_core units=2
* two in series, their middle on vinv in phase 2: a single off switch from x1 leaked in proportion
* to the state into a2's floating input, and a1 ramped to make up for it (1.2% of the state a
* clock at ff_hot, 18% at ff 0.36 v 70 c)
xms2p t2p b1e m2p vss sg13_lv_nmos w=0.3u l=1u
xms2pb m2p b1e x1p vss sg13_lv_nmos w=0.3u l=1u
xms2pm m2p b2 vinv vss sg13_lv_nmos w=0.3u l=1u
xms2n t2n b1e m2n vss sg13_lv_nmos w=0.3u l=1u
xms2nb m2n b1e x1n vss sg13_lv_nmos w=0.3u l=1u
xms2nm m2n b2 vinv vss sg13_lv_nmos w=0.3u l=1u

* miller capacitors from x1 back to a1's output, around c_t and a2
* a2's input floats behind c_t, so no capacitor goes across a2 itself; a1's output is a driven node
* ten units, 2.48 pf each, up from 1.7 pf: the drawn cell's wiring on a2's nodes took 4 to 5
* degrees of margin, and ten units fill the array's last four places
xccp1 o1p x1n cap_cmim w=12.8u l=12.8u
xccp2 o1p x1n cap_cmim w=12.8u l=12.8u
xccp3 o1p x1n cap_cmim w=12.8u l=12.8u
xccp4 o1p x1n cap_cmim w=12.8u l=12.8u
xccp5 o1p x1n cap_cmim w=12.8u l=12.8u
xccp6 o1p x1n cap_cmim w=12.8u l=12.8u
xccp7 o1p x1n cap_cmim w=12.8u l=12.8u
xccp8 o1p x1n cap_cmim w=12.8u l=12.8u
xccp9 o1p x1n cap_cmim w=12.8u l=12.8u
xccp10 o1p x1n cap_cmim w=12.8u l=12.8u
xccn1 o1n x1p cap_cmim w=12.8u l=12.8u
xccn2 o1n x1p cap_cmim w=12.8u l=12.8u
xccn3 o1n x1p cap_cmim w=12.8u l=12.8u
xccn4 o1n x1p cap_cmim w=12.8u l=12.8u
xccn5 o1n x1p cap_cmim w=12.8u l=12.8u
xccn6 o1n x1p cap_cmim w=12.8u l=12.8u
xccn7 o1n x1p cap_cmim w=12.8u l=12.8u
xccn8 o1n x1p cap_cmim w=12.8u l=12.8u
xccn9 o1n x1p cap_cmim w=12.8u l=12.8u
xccn10 o1n x1p cap_cmim w=12.8u l=12.8u
.ends int1
