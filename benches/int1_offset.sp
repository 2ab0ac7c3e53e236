int1 block in loop conditions, drift at zero input
.param tclk=976.5625u

* supply, and the host's ground on the body bias pin
vsup vdd 0 {vdd}
vbias vbp 0 0

* host clk and en, header, phases and boosters as the top cell wires them
.include benches/loop_gates.inc

* staircase, the ideal loop's bits and stop time
* four clocks from enable, six at zero input
.include benches/int1_offset_sources.inc
.csparam stop = {stop}

* inputs through 100 kohm and 0.5 pf of wiring
.include benches/inputs.inc

* bits in place of the latch
* q and qb follow the ideal loop's bits, not a latch, so that x1 runs through the loop's own states
* whatever int1's offset and errors; each edge comes 10 us into phase 1 and takes 300 ns
rq q_s q 10k
rqb qb_s qb 10k

* switch reference
xvi vinv vdda 0 vbp vinv

xdut vinp vinn dacp dacn x1p x1n h1p h1p h1n h1n a1cm a1cm a2cm a2cm vinv b1 b1e b2 g1n g2n vdd vdda 0 vbp int1

* int2 as the load of x1 and of the dac
* hold int2's summing nodes and a3's inputs at vinv: its input then loads x1 as in the loop,
* while a3 integrates nothing; left free, a3 ran into its rails and rang (a3's common-mode ring)
xload x1p x1n dacp dacn x2p x2n vinv vinv vinv vinv a3cm a3cm vinv b1 b2 b2e g1n vdd vdda 0 vbp int2

* dac, and the host's load on bs
xd q qb ena dacp dacn bs vdd 0 dac
cbs bs 0 5f

* truncation bound of the modulator decks, behind the same 50 ns clk and en edges
.options trtol=1

.save v(x1p) v(x1n) v(vinp) v(vinn) v(dacp) v(dacn) v(b2e) v(vdd)
.control
* steps up to 10 us; at 50 us the worst sample at ss_cold read 0.25% fs kinder, and 5 us moves it
* by 0.005% fs
tran 10u $&stop 0 10u
set wr_singlescale
set wr_vecnames
wrdata int1_offset.txt v(x1p) v(x1n) v(vinp) v(vinn) v(dacp) v(dacn) v(b2e) v(vdd)
rusage all
.endc
.end
