.subckt dac q qb ena dacp dacn bs vdd vss

* gate drive, nand of the bit and ena
* the ena foot is two l = 0.13 um devices, because sg13_lv nmos leak least at that
* length and this stack is the only vdd path of the first stage in sleep
* one ena foot for both sides, since q and qb are never high together for long
xpgp gp q vdd vdd sg13_lv_pmos w=1u l=1u
xpgpe gp ena vdd vdd sg13_lv_pmos w=1u l=1u
xngp gp q ng vss sg13_lv_nmos w=1u l=0.5u
xpgn gn qb vdd vdd sg13_lv_pmos w=1u l=1u
xpgne gn ena vdd vdd sg13_lv_pmos w=1u l=1u
xngn gn qb ng vss sg13_lv_nmos w=1u l=0.5u
xnge ng ena nge vss sg13_lv_nmos w=2u l=0.13u
xnge2 nge ena vss vss sg13_lv_nmos w=2u l=0.13u

* output drivers
* the pMOS is sized for 0.01% settling of 0.7 pF in 20 us at ss_cold (about
* 33 nA on there); its off current sets the sleep leakage of each side
xpop dacp gp vdd vdd sg13_lv_pmos w=3u l=2u
xnop dacp gp vss vss sg13_lv_nmos w=1u l=0.5u
xpon dacn gn vdd vdd sg13_lv_pmos w=3u l=2u
xnon dacn gn vss vss sg13_lv_nmos w=1u l=0.5u

* bitstream
xpbs bs gp vdd vdd sg13_lv_pmos w=1u l=4u
xnbs bs gp vss vss sg13_lv_nmos w=1u l=0.5u

* wire
cwgp gp vss 2f
cwgn gn vss 2f
cwdp dacp vss 2f
cwdn dacn vss 2f
cwbs bs vss 2f
.ends
