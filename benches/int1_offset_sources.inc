* int1_offset's drive, written by python3 -m subvolt.int1_block sources
vinp inp_s 0 pwl(0 {vdd/2*1})
vinn inn_s 0 pwl(0 {vdd/2*1})
vq q_s 0 pwl(0 {vdd} 0.00049828125 {vdd} 0.00049858125 0 0.00245140625 0
+ 0.00245170625 {vdd} 0.00440453125 {vdd} 0.00440483125 0 0.00635765625 0
+ 0.00635795625 {vdd} 0.00831078125 {vdd} 0.00831108125 0)
vqb qb_s 0 pwl(0 0 0.00049828125 0 0.00049858125 {vdd} 0.00245140625 {vdd}
+ 0.00245170625 0 0.00440453125 0 0.00440483125 {vdd} 0.00635765625 {vdd}
+ 0.00635795625 0 0.00831078125 0 0.00831108125 {vdd})
.param stop=0.00929734375
