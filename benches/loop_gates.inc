* host clock and enable, 50 ns edges through 10 kohm and 0.5 pf of wiring
vclk clk_s 0 pulse(0 {vdd} {tclk/2} 50n 50n {tclk/2-50n} {tclk})
rclk clk_s clk 10k
cclk clk 0 0.5p
ven en_s 0 pwl(0 0 20u 0 20.05u {vdd})
ren en_s en 10k
cen en 0 0.5p

* power-down, phases and boosters as the top cell wires them
xhdr en clk vdda ena ckg slp vdd 0 header
xph ckg p1 p1e p2 p2e p1n p2n g1n g2n ena vdda vdd 0 vbp phases
xb1 p1 b1 slp vdda 0 vbp booster
xb1e p1e b1e slp vdda 0 vbp booster
xb2 p2 b2 slp vdda 0 vbp booster
xb2e p2e b2e slp vdda 0 vbp booster

* latch's gate load on its phase lines
.include benches/boosted.inc
xg1 p1 vdda 0 vbp gateload
xg1e p1e vdda 0 vbp gateload
xg2 p2 vdda 0 vbp gateload
xg1n p1n vdda 0 vbp gateload
xg2n p2n vdda 0 vbp gateload
