magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 20000 28
rect 0 84 20000 112
rect 0 168 20000 196
rect 0 252 20000 280
rect 0 336 20000 364
<< labels >>
flabel metal1 s 0 0 28 28 0 FreeSans 16 0 0 0 quiet1
port 1 nsew signal input
rlabel metal1 s 19972 0 20000 28 0 quiet1_far
flabel metal1 s 0 84 28 112 0 FreeSans 16 0 0 0 quiet2
port 2 nsew signal input
rlabel metal1 s 19972 84 20000 112 0 quiet2_far
flabel metal1 s 0 168 28 196 0 FreeSans 16 0 0 0 victim
port 3 nsew signal input
rlabel metal1 s 19972 168 20000 196 0 victim_far
flabel metal1 s 0 252 28 280 0 FreeSans 16 0 0 0 quiet3
port 4 nsew signal input
rlabel metal1 s 19972 252 20000 280 0 quiet3_far
flabel metal1 s 0 336 28 364 0 FreeSans 16 0 0 0 quiet4
port 5 nsew signal input
rlabel metal1 s 19972 336 20000 364 0 quiet4_far
<< properties >>
string generator oxbow-reduce
<< end >>
