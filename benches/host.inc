* supply, and the host's ground on the body bias pin through a 0 v probe
vsup vdd 0 {vdd}
vbias vbp 0 0

* host clock through 10 kohm and 0.5 pf of wiring
rclk clk_s clk 10k
cclk clk 0 0.5p

* enable through 10 kohm, and the host's load on bs
ren en_s en 10k
cen en 0 0.5p
cbs bs 0 5f

* keep the steps within 2 us for 100 us after en rises, where the header, boosters and latch
* first settle with no clk edge to restart the steps short; before the latch had its preset,
* a long step there into the dac's first edge stopped newton at ss_cold. each corner of this
* unloaded source is a breakpoint
vbrk brk 0 pwl(0 0 21u 0 23u 0.1 25u 0 27u 0.1 29u 0 31u 0.1 33u 0 35u 0.1 37u 0 39u 0.1 41u 0
+ 43u 0.1 45u 0 47u 0.1 49u 0 51u 0.1 53u 0 55u 0.1 57u 0 59u 0.1 61u 0 63u 0.1 65u 0 67u 0.1 69u 0
+ 71u 0.1 73u 0 75u 0.1 77u 0 79u 0.1 81u 0 83u 0.1 85u 0 87u 0.1 89u 0 91u 0.1 93u 0 95u 0.1 97u 0
+ 99u 0.1 101u 0 103u 0.1 105u 0 107u 0.1 109u 0 111u 0.1 113u 0 115u 0.1 117u 0 119u 0.1)
rbrk brk 0 1k

xdut vdd 0 vbp vinp vinn clk en bs subvolt
