magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 20000 28
rect 0 1428 20000 1456
rect 0 2856 20000 2884
rect 0 4284 20000 4312
rect 0 5712 20000 5740
<< labels >>
flabel metal1 s 0 0 28 28 0 FreeSans 16 0 0 0 quiet1
port 1 nsew signal input
rlabel metal1 s 19972 0 20000 28 0 quiet1_far
flabel metal1 s 0 1428 28 1456 0 FreeSans 16 0 0 0 quiet2
port 2 nsew signal input
rlabel metal1 s 19972 1428 20000 1456 0 quiet2_far
flabel metal1 s 0 2856 28 2884 0 FreeSans 16 0 0 0 victim
port 3 nsew signal input
rlabel metal1 s 19972 2856 20000 2884 0 victim_far
flabel metal1 s 0 4284 28 4312 0 FreeSans 16 0 0 0 quiet3
port 4 nsew signal input
rlabel metal1 s 19972 4284 20000 4312 0 quiet3_far
flabel metal1 s 0 5712 28 5740 0 FreeSans 16 0 0 0 quiet4
port 5 nsew signal input
rlabel metal1 s 19972 5712 20000 5740 0 quiet4_far
<< properties >>
string generator oxbow-reduce
<< end >>
