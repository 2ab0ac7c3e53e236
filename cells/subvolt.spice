.subckt subvolt vdd vss vbp vinp vinn clk en bs

* power-down and clock gate
xhdr en clk vdda ena ckg slp vdd vss header

* phases and boosted switch gates
xph ckg p1 p1e p2 p2e p1n p2n g1n g2n ena vdda vdd vss vbp phases
xb1 p1 b1 slp vdda vss vbp booster
xb1e p1e b1e slp vdda vss vbp booster
xb2 p2 b2 slp vdda vss vbp booster
xb2e p2e b2e slp vdda vss vbp booster

* switch reference
xvi vinv vdda vss vbp vinv

* loop filter, each break-port pair joined into one net
xi1 vinp vinn dacp dacn x1p x1n h1p h1p h1n h1n a1cm a1cm a2cm a2cm vinv b1 b1e b2 g1n g2n vdd vdda vss vbp int1
xi2 x1p x1n dacp dacn x2p x2n s2p s2p s2n s2n a3cm a3cm vinv b1 b2 b2e g1n vdd vdda vss vbp int2

* quantizer and feedback
xq x2p x2n p1 p1n p1e p2 p2n q qb vdda vss vbp latch
xd q qb ena dacp dacn bs vdd vss dac
.ends subvolt
