header: drop under the corner's active current, and off current with the clock running or stopped high

* supplies and pins
vdd vdd 0 {vdd}

* load copying the modulator's active current from vdda
* 53 of the amplifiers' unit inverter at its own trip point follow the corner and vdda as the four
* amplifiers do; the resistor stands for the rest, which follows vdda but hardly the corner,
* about 1.3 nA at ss_cold; sized to mod_current at tt, ss_cold and ff_hot
xlun ld ld 0 0 sg13_lv_nmos w=0.15u l=4u m=53
xlup ld ld vdda 0 sg13_lv_pmos w=0.45u l=4u m=53
rload vdda 0 270meg

* clock runs until 4.4 ms, then stops high
vclk clks 0 pwl(0 0 0.5m 0 0.501m {vdd} 0.988m {vdd} 0.989m 0 1.477m 0 1.478m {vdd} 1.965m {vdd} 1.966m 0 2.453m 0 2.454m {vdd} 2.941m {vdd} 2.942m 0 3.430m 0 3.431m {vdd} 3.918m {vdd} 3.919m 0 4.406m 0 4.407m {vdd})
rclk clks clk 10k
* host wiring on the pins; without it the 10 kOhm nodes stall the transient
cclk clk 0 0.5p

* en high from 0.2 ms, low at 3.0 ms, high again at 4.0 ms while clk is low, low at 5.0 ms while clk is stopped high
ven ens 0 pwl(0 0 0.2m 0 0.201m {vdd} 3.0m {vdd} 3.001m 0 4.0m 0 4.001m {vdd} 5.0m {vdd} 5.001m 0)
ren ens en 10k
cen en 0 0.5p

xhdr en clk vdda ena ckg slp vdd 0 header
* phases input and two nand inputs on ena, ckg load
xlc1 0 ckg 0 0 sg13_lv_nmos w=0.3u l=0.5u
xlc2 vdda ckg vdda 0 sg13_lv_pmos w=0.9u l=0.5u
xle1 0 ena 0 0 sg13_lv_nmos w=0.6u l=0.13u
xle2 vdd ena vdd vdd sg13_lv_pmos w=0.6u l=1u

.control
save v(vdd) v(vdda) v(ena) v(ckg) i(vdd)
* the step is capped at 100 ns; longer steps stop with timestep too small when the header turns on
tran 50n 6.5m 0 100n
meas tran vs find v(vdd) at=1u

* drop with en high and clk running, over the second clock
meas tran va avg v(vdda) from=1.465m to=2.441m
let drop_mv = 1e3*(vs - va)
echo drop_mv = $&drop_mv
meas tran ion avg i(vdd) from=1.465m to=2.441m
let load_na = -1e9*ion
echo load_na = $&load_na

* off with clk running, over one clock after en fell
meas tran ioff avg i(vdd) from=3.418m to=3.9m
let off_na = -1e9*ioff
echo off_na = $&off_na

* off after clk stopped high, one clock after en fell
meas tran ioffs avg i(vdd) from=5.5m to=6.5m
let off_stopped_na = -1e9*ioffs
echo off_stopped_na = $&off_stopped_na
.endc
.end
