.subckt header en clk vdda ena ckg slp vdd vss

* always-on logic on vdd
* every nmos path that is off in sleep has two l = 0.13 um devices in series, and pmos are long with bodies on vdd,
* to keep sleep leakage low at ff_hot: the kit's lv nmos leaks about 14 times less at 0.13 um than at 0.5 um

* enable latch, slp low while on
* y is the nand of clk and slp, so slp falls only while clk is low; en low raises slp at once
* two clk devices, since clk low leaves them the only off ones in sleep
xy1n y clk yc vss sg13_lv_nmos w=0.15u l=0.13u
xy3n yc clk ym vss sg13_lv_nmos w=0.15u l=0.13u
xy2n ym slp vss vss sg13_lv_nmos w=0.15u l=0.5u
xy1p y clk vdd vdd sg13_lv_pmos w=0.15u l=1u
xy2p y slp vdd vdd sg13_lv_pmos w=0.15u l=1u
cy y vss 2f
xs1n slp en sc vss sg13_lv_nmos w=0.15u l=0.13u
xs3n sc en sm vss sg13_lv_nmos w=0.15u l=0.13u
xs2n sm y vss vss sg13_lv_nmos w=0.15u l=0.5u
xs1p slp en vdd vdd sg13_lv_pmos w=0.15u l=1u
xs2p slp y vdd vdd sg13_lv_pmos w=0.15u l=1u
cslp slp vss 2f

* enable
* single nmos, since it is on in sleep
xan ena slp vss vss sg13_lv_nmos w=0.15u l=0.5u
xap ena slp vdd vdd sg13_lv_pmos w=0.15u l=1u
cena ena vss 2f

* gated clock
* ena sits at the foot of the stack, so its middle node stays at vss while the clock runs
xk1n ckn clk km vss sg13_lv_nmos w=0.15u l=0.5u
xk2n km ena kc vss sg13_lv_nmos w=0.5u l=0.13u
xk3n kc ena vss vss sg13_lv_nmos w=0.5u l=0.13u
xk1p ckn clk vdd vdd sg13_lv_pmos w=0.15u l=1u
xk2p ckn ena vdd vdd sg13_lv_pmos w=0.15u l=1u
cckn ckn vss 2f
xkn ckg ckn vss vss sg13_lv_nmos w=0.15u l=0.5u
xkp ckg ckn vdd vdd sg13_lv_pmos w=0.3u l=1u
cckg ckg vss 2f

* header gate driver
* slow the gate with 0.48 pF so that vdda ramps softly, to limit the in-rush into the decoupling and boost capacitors
* the short pull-down gives about 1.2 na at ss_cold, so hg falls in about 140 us there
* the pull-up is wide so that turn-off stays within tens of us at ss_cold
xh1n hg ena ha vss sg13_lv_nmos w=0.5u l=0.13u
xh2n ha ena vss vss sg13_lv_nmos w=0.5u l=0.13u
xhp hg ena vdd vdd sg13_lv_pmos w=1.2u l=1u
chg hg vss 2f
xsoft hg vss cap_cmim w=18u l=18u

* header switch
* sized for sleep leakage, about 1 na at ff_hot; it then drops about 18 mv at ff_hot's active current
* no length or stack of the kit's lv pmos beats about 1800 between its current at 10 mv and its off current
* l near 0.5 um and wide fingers have the best ratio
xsw vdda hg vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
cvdda vdda vss 2f

* vdda decoupling
* holds vdda through the boosters' plate steps, which draw about 60 fC each within tens of ns
xdec vdda vss cap_cmim w=50u l=50u
.ends
