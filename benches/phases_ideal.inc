.param gap=10u early=5u
vb1e b1e_s 0 pulse(0 {2*vdd} {gap} {tr} {tr} {tclk/2-2*gap-early} {tclk})
vb1 b1_s 0 pulse(0 {2*vdd} {gap} {tr} {tr} {tclk/2-2*gap} {tclk})
vb2e b2e_s 0 pulse(0 {2*vdd} {tclk/2+gap} {tr} {tr} {tclk/2-2*gap-early} {tclk})
vb2 b2_s 0 pulse(0 {2*vdd} {tclk/2+gap} {tr} {tr} {tclk/2-2*gap} {tclk})
vg1 g1n_s 0 pulse({vdd} 0 {gap} {tr} {tr} {tclk/2-2*gap} {tclk})
vg2 g2n_s 0 pulse({vdd} 0 {tclk/2+gap} {tr} {tr} {tclk/2-2*gap} {tclk})
rb1e b1e_s b1e 10k
rb1 b1_s b1 10k
rb2 b2_s b2 10k
rb2e b2e_s b2e 10k
rg1 g1n_s g1n 10k
rg2 g2n_s g2n 10k
