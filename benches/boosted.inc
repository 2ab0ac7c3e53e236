* header, non-overlap phases and four boosters on their switch-gate loads, with clock and enable
.subckt boosted b1 b1e b2 b2e p1 p1e p2 p2e vdd vbp

* clock starts low, en rises in phase 2, first phase 1 at 500 us
vclk clks 0 pulse(0 {vdd} 500u 1u 1u 487.28u 976.5625u)
rclk clks clk 10k
* host wiring on the pins; without it the 10 kOhm nodes stall the transient
cclk clk 0 0.5p
ven ens 0 pwl(0 0 200u 0 201u {vdd})
ren ens en 10k
cen en 0 0.5p
cbp vbp 0 1p
vhalf half 0 {vdd/2}

xhdr en clk vdda ena ckg slp vdd 0 header
xph ckg p1 p1e p2 p2e p1n p2n g1n g2n ena vdda vdd 0 vbp phases
xb1 p1 b1 slp vdda 0 vbp booster
xb1e p1e b1e slp vdda 0 vbp booster
xb2 p2 b2 slp vdda 0 vbp booster
xb2e p2e b2e slp vdda 0 vbp booster

* switch gates on each boosted output
xl1 b1 half 0 swload
xl1e b1e half 0 swload
xl2 b2 half 0 swload
xl2e b2e half 0 swload

* four logic inputs on each phase line
xg1 p1 vdda 0 vbp gateload
xg1e p1e vdda 0 vbp gateload
xg2 p2 vdda 0 vbp gateload
xg2e p2e vdda 0 vbp gateload
xg1n p1n vdda 0 vbp gateload
xg2n p2n vdda 0 vbp gateload

* pass-gate pmos on g1n and g2n, an estimate of four 1 um devices
xpg1 g1n half vdd pgload
xpg2 g2n half vdd pgload
.ends

.subckt swload g half vss
xs1 half g half vss sg13_lv_nmos w=1u l=1u
xs2 half g half vss sg13_lv_nmos w=1u l=1u
xs3 half g half vss sg13_lv_nmos w=1u l=1u
xs4 half g half vss sg13_lv_nmos w=1u l=1u
xs5 half g half vss sg13_lv_nmos w=1u l=1u
xs6 half g half vss sg13_lv_nmos w=1u l=1u
xs7 half g half vss sg13_lv_nmos w=1u l=1u
xs8 half g half vss sg13_lv_nmos w=1u l=1u
xs9 half g half vss sg13_lv_nmos w=1u l=1u
xs10 half g half vss sg13_lv_nmos w=1u l=1u
cw g vss 20f
.ends

.subckt gateload g vdda vss vbp
xn1 vss g vss vss sg13_lv_nmos w=0.3u l=0.5u
xp1 vdda g vdda vbp sg13_lv_pmos w=0.9u l=0.5u
xn2 vss g vss vss sg13_lv_nmos w=0.3u l=0.5u
xp2 vdda g vdda vbp sg13_lv_pmos w=0.9u l=0.5u
xn3 vss g vss vss sg13_lv_nmos w=0.3u l=0.5u
xp3 vdda g vdda vbp sg13_lv_pmos w=0.9u l=0.5u
xn4 vss g vss vss sg13_lv_nmos w=0.3u l=0.5u
xp4 vdda g vdda vbp sg13_lv_pmos w=0.9u l=0.5u
.ends

.subckt pgload g half vdd
xp1 half g half vdd sg13_lv_pmos w=1u l=0.5u
xp2 half g half vdd sg13_lv_pmos w=1u l=0.5u
xp3 half g half vdd sg13_lv_pmos w=1u l=0.5u
xp4 half g half vdd sg13_lv_pmos w=1u l=0.5u
.ends
