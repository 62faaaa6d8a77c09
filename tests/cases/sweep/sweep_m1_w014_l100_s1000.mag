magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 20000 28
rect 0 228 20000 256
rect 0 456 20000 484
rect 0 684 20000 712
rect 0 912 20000 940
<< labels >>
flabel metal1 s 0 0 28 28 0 FreeSans 16 0 0 0 quiet1
port 1 nsew signal input
rlabel metal1 s 19972 0 20000 28 0 quiet1_far
flabel metal1 s 0 228 28 256 0 FreeSans 16 0 0 0 quiet2
port 2 nsew signal input
rlabel metal1 s 19972 228 20000 256 0 quiet2_far
flabel metal1 s 0 456 28 484 0 FreeSans 16 0 0 0 victim
port 3 nsew signal input
rlabel metal1 s 19972 456 20000 484 0 victim_far
flabel metal1 s 0 684 28 712 0 FreeSans 16 0 0 0 quiet3
port 4 nsew signal input
rlabel metal1 s 19972 684 20000 712 0 quiet3_far
flabel metal1 s 0 912 28 940 0 FreeSans 16 0 0 0 quiet4
port 5 nsew signal input
rlabel metal1 s 19972 912 20000 940 0 quiet4_far
<< properties >>
string generator oxbow-reduce
<< end >>
