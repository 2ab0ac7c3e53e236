* int1_hold's drive, written by python3 -m subvolt.int1_block sources
vinp inp_s 0 pwl(0 {vdd/2*1})
vinn inn_s 0 pwl(0 {vdd/2*1})
vq q_s 0 pwl(0 {vdd} 0.00049828125 {vdd} 0.00049858125 0 0.00245140625 0
+ 0.00245170625 {vdd} 0.00342796875 {vdd} 0.00342826875 0 0.00635765625 0
+ 0.00635795625 {vdd} 0.00733421875 {vdd} 0.00733451875 0 0.00831078125 0
+ 0.00831108125 {vdd} 0.00928734375 {vdd} 0.00928764375 0 0.0102639062 0
+ 0.0102642062 {vdd} 0.0112404687 {vdd} 0.0112407687 0 0.0122170312 0
+ 0.0122173312 {vdd} 0.0180764062 {vdd} 0.0180767063 0 0.0190529687 0
+ 0.0190532688 {vdd} 0.0200295312 {vdd} 0.0200298313 0 0.0210060937 0
+ 0.0210063938 {vdd} 0.0219826562 {vdd} 0.0219829563 0 0.0229592187 0
+ 0.0229595188 {vdd})
vqb qb_s 0 pwl(0 0 0.00049828125 0 0.00049858125 {vdd} 0.00245140625 {vdd}
+ 0.00245170625 0 0.00342796875 0 0.00342826875 {vdd} 0.00635765625 {vdd}
+ 0.00635795625 0 0.00733421875 0 0.00733451875 {vdd} 0.00831078125 {vdd}
+ 0.00831108125 0 0.00928734375 0 0.00928764375 {vdd} 0.0102639062 {vdd}
+ 0.0102642062 0 0.0112404687 0 0.0112407687 {vdd} 0.0122170312 {vdd}
+ 0.0122173312 0 0.0180764062 0 0.0180767063 {vdd} 0.0190529687 {vdd}
+ 0.0190532688 0 0.0200295312 0 0.0200298313 {vdd} 0.0210060937 {vdd}
+ 0.0210063938 0 0.0219826562 0 0.0219829563 {vdd} 0.0229592187 {vdd}
+ 0.0229595188 0)
.param stop=0.0239457812
