* int1_gain's drive, written by python3 -m subvolt.int1_block sources
vinp inp_s 0 pwl(0 {vdd/2*1} 0.00903320312 {vdd/2*1} 0.00903420312 {vdd/2*1.1})
vinn inn_s 0 pwl(0 {vdd/2*1} 0.00903320312 {vdd/2*1} 0.00903420312 {vdd/2*0.9})
vq q_s 0 pwl(0 {vdd} 0.00049828125 {vdd} 0.00049858125 0 0.00245140625 0
+ 0.00245170625 {vdd} 0.00440453125 {vdd} 0.00440483125 0 0.00635765625 0
+ 0.00635795625 {vdd} 0.00831078125 {vdd} 0.00831108125 0 0.0102639062 0
+ 0.0102642062 {vdd} 0.0122170312 {vdd} 0.0122173312 0 0.0141701562 0
+ 0.0141704562 {vdd})
vqb qb_s 0 pwl(0 0 0.00049828125 0 0.00049858125 {vdd} 0.00245140625 {vdd}
+ 0.00245170625 0 0.00440453125 0 0.00440483125 {vdd} 0.00635765625 {vdd}
+ 0.00635795625 0 0.00831078125 0 0.00831108125 {vdd} 0.0102639062 {vdd}
+ 0.0102642062 0 0.0122170312 0 0.0122173312 {vdd} 0.0141701562 {vdd}
+ 0.0141704562 0)
.param stop=0.0161332812
