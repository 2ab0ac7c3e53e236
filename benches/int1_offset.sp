int1 block, drift per clock at zero input, then the step at 10% fs
.param tclk=976.5625u
.param vind_pct=0
.param tr=1u

* supplies
vsup vdd 0 {vdd}
vbias vbp_s 0 0
rbp vbp_s vbp 10k
rdda vdd vdda 10

* held ideal here: the dac at vdd/2 and ideal 2 vdd gate pulses, so that the rows read int1's own step
* and loss; the model's int1 run drives int1 with the dac cell in the loop's bit pattern and with
* gates from the boosters, where the step differs (design review, findings 22 and 25)

* input and dac at the common mode
vinp sp 0 {vdd/2*(1+vind_pct/100)}
vinn sn 0 {vdd/2*(1-vind_pct/100)}
rinp sp vinp 100k
rinn sn vinn 100k
vdac dcm 0 {vdd/2}
rdacp dcm dacp 10k
rdacn dcm dacn 10k

* phases from the bench: phase 1 while the pulse is high
.include benches/phases_ideal.inc

* vinv from its own cell
xvi vinv vdda 0 vbp vinv

xdut vinp vinn dacp dacn x1p x1n h1p h1p h1n h1n a1cm a1cm a2cm a2cm vinv b1 b1e b2 g1n g2n vdd vdda 0 vbp int1

* int2 sampling load
* hold int2's summing nodes and a3's inputs at vinv: its input then loads x1 as in the loop,
* while a3 integrates nothing; left free, a3 ran into its rails and rang (a3's common-mode ring)
xload x1p x1n dcm dcm x2p x2n vinv vinv vinv vinv a3cm a3cm vinv b1 b2 b2e g1n vdd vdda 0 vbp int2

* drift at zero input and step at 10% fs, read before b2e falls
.include benches/int1_step.inc
.end
