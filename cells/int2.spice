.subckt int2 x1p x1n dacp dacn x2p x2n s2p s2p_b s2n s2n_b a3cm a3cm_b vinv b1 b2 b2e g1n vdd vdda vss vbp

* x1 sampled in phase 2
xmap ap b2 x1p vss sg13_lv_nmos w=0.3u l=1u
xman an b2 x1n vss sg13_lv_nmos w=0.3u l=1u

* plates to vinv in phase 1
* tie each plate to vinv, not to its partner: a floating pair follows the right plates' reset
* step and returns it into a3's input, a common-mode loop with positive feedback
xmarp ap b1 vinv vss sg13_lv_nmos w=0.3u l=1u
xmarn an b1 vinv vss sg13_lv_nmos w=0.3u l=1u

* c1 = 0.49
xcap rp ap cap_cmim w=17.98u l=17.98u
xcan rn an cap_cmim w=17.98u l=17.98u

* dac taken in phase 1, the period it is decided in
xmdp dp b1 dacp vss sg13_lv_nmos w=0.5u l=0.5u
xpdp dp g1n dacp vdd sg13_lv_pmos w=1u l=0.5u
xmdn dn b1 dacn vss sg13_lv_nmos w=0.5u l=0.5u
xpdn dn g1n dacn vdd sg13_lv_pmos w=1u l=0.5u

* dac plates to vinv in phase 2
xmdrp dp b2 vinv vss sg13_lv_nmos w=0.3u l=1u
xmdrn dn b2 vinv vss sg13_lv_nmos w=0.3u l=1u

* a2 = 0.125
xcdp rp dp cap_cmim w=9.08u l=9.08u
xcdn rn dn cap_cmim w=9.08u l=9.08u

* right plates to vinv in early phase 2, to the summing node in phase 1
xmrp rp b2e vinv vss sg13_lv_nmos w=0.3u l=1u
xmrn rn b2e vinv vss sg13_lv_nmos w=0.3u l=1u
xmtp rp b1 s2p vss sg13_lv_nmos w=0.3u l=1u
xmtn rn b1 s2n vss sg13_lv_nmos w=0.3u l=1u

* a3 with its 1 pF feedback capacitors
* inputs on s2p_b and s2n_b, ports that the top cell joins to s2p and s2n, as it joins a3's
* common-mode pair; the stability bench opens each loop at its pair
xa3 s2p_b s2n_b x2p x2n a3cm a3cm_b vdda vss vbp fdamp
xcfp s2p x2p cap_cmim w=25.68u l=25.68u
xcfn s2n x2n cap_cmim w=25.68u l=25.68u

* estimated bottom plates and wiring
cbap ap vss 7.4f
cban an vss 7.4f
cbdp dp vss 1.9f
cbdn dn vss 1.9f
cbfp x2p vss 15f
cbfn x2n vss 15f
cwrp rp vss 3f
cwrn rn vss 3f
cwsp s2p vss 2f
cwsn s2n vss 2f
cwxp x2p vss 4f
cwxn x2n vss 4f
.ends int2
