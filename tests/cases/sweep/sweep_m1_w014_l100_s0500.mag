magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 20000 28
rect 0 128 20000 156
rect 0 256 20000 284
rect 0 384 20000 412
rect 0 512 20000 540
<< labels >>
flabel metal1 s 0 0 28 28 0 FreeSans 16 0 0 0 quiet1
port 1 nsew signal input
rlabel metal1 s 19972 0 20000 28 0 quiet1_far
flabel metal1 s 0 128 28 156 0 FreeSans 16 0 0 0 quiet2
port 2 nsew signal input
rlabel metal1 s 19972 128 20000 156 0 quiet2_far
flabel metal1 s 0 256 28 284 0 FreeSans 16 0 0 0 victim
port 3 nsew signal input
rlabel metal1 s 19972 256 20000 284 0 victim_far
flabel metal1 s 0 384 28 412 0 FreeSans 16 0 0 0 quiet3
port 4 nsew signal input
rlabel metal1 s 19972 384 20000 412 0 quiet3_far
flabel metal1 s 0 512 28 540 0 FreeSans 16 0 0 0 quiet4
port 5 nsew signal input
rlabel metal1 s 19972 512 20000 540 0 quiet4_far
<< properties >>
string generator oxbow-reduce
<< end >>
