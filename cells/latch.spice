.subckt latch x2p x2n p1 p1n p1e p2 p2n q qb vdda vss vbp

* inv10, pre-amplifier for x2p in phase 2
* input devices are a two-high stack of the amplifier's unit inverter device,
* so that the trip point follows the common mode of x2 (about 3 nA at tt);
* the switches sit on the output side, so that the swing of a during
* regeneration never reaches the drains under the x2 gates
xp10a p10a x2p vdda vbp sg13_lv_pmos w=0.45u l=4u
xp10b p10b x2p p10a vbp sg13_lv_pmos w=0.45u l=4u
xp10s a p2n p10b vbp sg13_lv_pmos w=1u l=0.5u
xn10s a p2 n10b vss sg13_lv_nmos w=1u l=0.5u
xn10b n10b x2p n10a vss sg13_lv_nmos w=0.15u l=4u
xn10a n10a x2p vss vss sg13_lv_nmos w=0.15u l=4u

* inv11, pre-amplifier for x2n in phase 2
xp11a p11a x2n vdda vbp sg13_lv_pmos w=0.45u l=4u
xp11b p11b x2n p11a vbp sg13_lv_pmos w=0.45u l=4u
xp11s b p2n p11b vbp sg13_lv_pmos w=1u l=0.5u
xn11s b p2 n11b vss sg13_lv_nmos w=1u l=0.5u
xn11b n11b x2n n11a vss sg13_lv_nmos w=0.15u l=4u
xn11a n11a x2n vss vss sg13_lv_nmos w=0.15u l=4u

* early phase 1, inverted
xie1n p1en p1e vss vss sg13_lv_nmos w=0.3u l=0.5u
xie1p p1en p1e vdda vbp sg13_lv_pmos w=0.9u l=0.5u
cp1en p1en vss 2f

* inv12 and inv13, regeneration in early phase 1
* l = 1u gives the most current at ss_cold for the area; no static current
* once a and b have reached the rails
* keep a switch for each side: a shared source node would bridge a and b in phase 2
xp12s p12 p1en vdda vbp sg13_lv_pmos w=2u l=0.5u
xp12 a b p12 vbp sg13_lv_pmos w=2u l=1u
xn12 a b n12 vss sg13_lv_nmos w=1u l=1u
xn12s n12 p1e vss vss sg13_lv_nmos w=1u l=0.5u
xp13s p13 p1en vdda vbp sg13_lv_pmos w=2u l=0.5u
xp13 b a p13 vbp sg13_lv_pmos w=2u l=1u
xn13 b a n13 vss sg13_lv_nmos w=1u l=1u
xn13s n13 p1e vss vss sg13_lv_nmos w=1u l=0.5u

* a and b shorted from the end of early phase 1 to the end of phase 1
* start each phase 2 from the middle: at ss_cold the pre-amplifiers' output time constant is
* milliseconds, and from the rails the last decision would win
* gate the short on p1e and p1n, never p1: p1e rises with p1 and before p1n falls, so it stays open as phase 1 starts
* p1n at both ends, so that a and b carry equal loads in both phases
xeq1 a p1n eq1 vbp sg13_lv_pmos w=2u l=0.5u
xeq2 eq1 p1e eq2 vbp sg13_lv_pmos w=2u l=0.5u
xeq3 eq2 p1n b vbp sg13_lv_pmos w=2u l=0.5u

* inv14 and inv15, hold stage transparent in early phase 1, so q is held before a and b are shorted
xp14 p14 a vdda vbp sg13_lv_pmos w=2u l=1u
xp14s q p1en p14 vbp sg13_lv_pmos w=2u l=0.5u
xn14s q p1e n14 vss sg13_lv_nmos w=1u l=0.5u
xn14 n14 a vss vss sg13_lv_nmos w=1u l=1u
xp15 p15 b vdda vbp sg13_lv_pmos w=2u l=1u
xp15s qb p1en p15 vbp sg13_lv_pmos w=2u l=0.5u
xn15s qb p1e n15 vss sg13_lv_nmos w=1u l=0.5u
xn15 n15 b vss vss sg13_lv_nmos w=1u l=1u

* inv16 and inv17, keeper
* keep q driven between phases: left floating for 27 us at ff, 0.36 V and 70 C, it reversed in phase 2
* narrow and long, so that the hold stage overrides it
xp16 q qb vdda vbp sg13_lv_pmos w=0.15u l=2u
xn16 q qb vss vss sg13_lv_nmos w=0.15u l=2u
xp17 qb q vdda vbp sg13_lv_pmos w=0.15u l=2u
xn17 qb q vss vss sg13_lv_nmos w=0.15u l=2u

* power-up preset
* qb rides up with vdda, so the keeper settles to q low during the header's soft ramp; left
* balanced it flipped late at full vdda at ss_cold and swung the dac in an edge no clock marks,
* which the start-up run could not step through
xpre qb vdda cap_cmim w=4u l=4u

* wire
cwa a vss 2f
cwb b vss 2f
cwq q vss 2f
cwqb qb vss 2f
.ends
