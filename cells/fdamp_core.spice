.subckt fdamp_core inp inn outp outn cma cmb cmb_b vdda vss vbp units=1

* main inverters
* every inverter repeats one unit (nmos 0.15u, pmos 0.45u, l 4u), so all nine share
* one trip point at every corner and the current ratios are exact; a unit draws
* about 6.5 nA at tt, so two units give 13 nA and 40 dB of differential gain
* repeated units are one kit device with m, which keeps each unit's mismatch
* draw scaled as two devices in parallel and costs one model evaluation
* units scales the whole amplifier, so a wider amplifier is one instance
xn1 outp inp vss vss sg13_lv_nmos w=0.15u l=4u m={2*units}
xp1 outp inp vdda vbp sg13_lv_pmos w=0.45u l=4u m={2*units}
xn2 outn inn vss vss sg13_lv_nmos w=0.15u l=4u m={2*units}
xp2 outn inn vdda vbp sg13_lv_pmos w=0.45u l=4u m={2*units}

* common-mode sense
* outputs joined, so a differential swing cancels at cma; two units into one, gain 2
xn3 cma outp vss vss sg13_lv_nmos w=0.15u l=4u m={units}
xp3 cma outp vdda vbp sg13_lv_pmos w=0.45u l=4u m={units}
xn4 cma outn vss vss sg13_lv_nmos w=0.15u l=4u m={units}
xp4 cma outn vdda vbp sg13_lv_pmos w=0.45u l=4u m={units}

* sense load
xn8 cma cma vss vss sg13_lv_nmos w=0.15u l=4u m={units}
xp8 cma cma vdda vbp sg13_lv_pmos w=0.45u l=4u m={units}

* second inversion
* two units into one, gain 2, so cma and cmb each carry three unit gates and stay fast
xn7 cmb cma vss vss sg13_lv_nmos w=0.15u l=4u m={2*units}
xp7 cmb cma vdda vbp sg13_lv_pmos w=0.45u l=4u m={2*units}
xn9 cmb cmb vss vss sg13_lv_nmos w=0.15u l=4u m={units}
xp9 cmb cmb vdda vbp sg13_lv_pmos w=0.45u l=4u m={units}

* common-mode drive
* one unit each, half a main inverter, which costs 3.5 dB of differential gain
* gates on cmb_b, a port that every placement joins to cmb; the stability bench opens the loop there
xn5 outp cmb_b vss vss sg13_lv_nmos w=0.15u l=4u m={units}
xp5 outp cmb_b vdda vbp sg13_lv_pmos w=0.45u l=4u m={units}
xn6 outn cmb_b vss vss sg13_lv_nmos w=0.15u l=4u m={units}
xp6 outn cmb_b vdda vbp sg13_lv_pmos w=0.45u l=4u m={units}
.ends fdamp_core
