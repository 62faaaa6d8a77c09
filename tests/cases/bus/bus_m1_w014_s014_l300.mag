magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 60000 28
rect 0 56 60000 84
rect 0 112 60000 140
rect 0 168 60000 196
rect 0 224 60000 252
<< labels >>
flabel metal1 s 0 0 28 28 0 FreeSans 16 0 0 0 quiet1
port 1 nsew signal input
rlabel metal1 s 59972 0 60000 28 0 quiet1_far
flabel metal1 s 0 56 28 84 0 FreeSans 16 0 0 0 quiet2
port 2 nsew signal input
rlabel metal1 s 59972 56 60000 84 0 quiet2_far
flabel metal1 s 0 112 28 140 0 FreeSans 16 0 0 0 victim
port 3 nsew signal input
rlabel metal1 s 59972 112 60000 140 0 victim_far
flabel metal1 s 0 168 28 196 0 FreeSans 16 0 0 0 quiet3
port 4 nsew signal input
rlabel metal1 s 59972 168 60000 196 0 quiet3_far
flabel metal1 s 0 224 28 252 0 FreeSans 16 0 0 0 quiet4
port 5 nsew signal input
rlabel metal1 s 59972 224 60000 252 0 quiet4_far
<< properties >>
string generator oxbow-reduce
<< end >>
