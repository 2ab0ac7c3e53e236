int1 alone, drawn and extracted, drift per clock at zero input, then the step at 10% fs
.param tclk=976.5625u
.param vind_pct=0
.param tr=1u

* supplies
vsup vdd 0 {vdd}
vbias vbp_s 0 0
rbp vbp_s vbp 10k
rdda vdd vdda 10

* held ideal here: the dac at vdd/2 and ideal 2 vdd gate pulses, since the drawn cell's configuration
* builds int1 and its amplifier core only; int1_offset, int1_gain and int1_hold drive it as the loop does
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

* vinv as its cell draws it, in kit devices, since the vinv cell has no layout
xn0 vinv vinv 0 0 sg13_lv_nmos w=0.15u l=4u
xp0 vinv vinv vdda vbp sg13_lv_pmos w=0.45u l=4u
xc0 vinv 0 cap_cmim w=31.5u l=31.5u

xdut vinp vinn dacp dacn x1p x1n h1p h1p h1n h1n a1cm a1cm a2cm a2cm vinv b1 b1e b2 g1n g2n vdd vdda 0 vbp int1

* int2's sampling capacitors held on x1 to vinv in both phases, without their switches: int2 is
* not drawn, and this configuration simulates drawn cells and kit devices only
xlp x1p vinv cap_cmim w=17.98u l=17.98u
xln x1n vinv cap_cmim w=17.98u l=17.98u

* drift at zero input and step at 10% fs, read before b2e falls
.include benches/int1_step.inc
.end
