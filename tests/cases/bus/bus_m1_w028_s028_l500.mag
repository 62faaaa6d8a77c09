magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 100000 56
rect 0 112 100000 168
rect 0 224 100000 280
rect 0 336 100000 392
rect 0 448 100000 504
<< labels >>
flabel metal1 s 0 0 56 56 0 FreeSans 16 0 0 0 quiet1
port 1 nsew signal input
rlabel metal1 s 99944 0 100000 56 0 quiet1_far
flabel metal1 s 0 112 56 168 0 FreeSans 16 0 0 0 quiet2
port 2 nsew signal input
rlabel metal1 s 99944 112 100000 168 0 quiet2_far
flabel metal1 s 0 224 56 280 0 FreeSans 16 0 0 0 victim
port 3 nsew signal input
rlabel metal1 s 99944 224 100000 280 0 victim_far
flabel metal1 s 0 336 56 392 0 FreeSans 16 0 0 0 quiet3
port 4 nsew signal input
rlabel metal1 s 99944 336 100000 392 0 quiet3_far
flabel metal1 s 0 448 56 504 0 FreeSans 16 0 0 0 quiet4
port 5 nsew signal input
rlabel metal1 s 99944 448 100000 504 0 quiet4_far
<< properties >>
string generator oxbow-reduce
<< end >>
