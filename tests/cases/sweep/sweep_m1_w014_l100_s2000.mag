magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 20000 28
rect 0 428 20000 456
rect 0 856 20000 884
rect 0 1284 20000 1312
rect 0 1712 20000 1740
<< labels >>
flabel metal1 s 0 0 28 28 0 FreeSans 16 0 0 0 quiet1
port 1 nsew signal input
rlabel metal1 s 19972 0 20000 28 0 quiet1_far
flabel metal1 s 0 428 28 456 0 FreeSans 16 0 0 0 quiet2
port 2 nsew signal input
rlabel metal1 s 19972 428 20000 456 0 quiet2_far
flabel metal1 s 0 856 28 884 0 FreeSans 16 0 0 0 victim
port 3 nsew signal input
rlabel metal1 s 19972 856 20000 884 0 victim_far
flabel metal1 s 0 1284 28 1312 0 FreeSans 16 0 0 0 quiet3
port 4 nsew signal input
rlabel metal1 s 19972 1284 20000 1312 0 quiet3_far
flabel metal1 s 0 1712 28 1740 0 FreeSans 16 0 0 0 quiet4
port 5 nsew signal input
rlabel metal1 s 19972 1712 20000 1740 0 quiet4_far
<< properties >>
string generator oxbow-reduce
<< end >>
