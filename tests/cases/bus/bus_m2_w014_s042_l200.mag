magic
tech sky130A
magscale 1 2
timestamp 0
<< metal2 >>
rect 0 0 40000 28
rect 0 112 40000 140
rect 0 224 40000 252
rect 0 336 40000 364
rect 0 448 40000 476
<< labels >>
flabel metal2 s 0 0 28 28 0 FreeSans 16 0 0 0 quiet1
port 1 nsew signal input
rlabel metal2 s 39972 0 40000 28 0 quiet1_far
flabel metal2 s 0 112 28 140 0 FreeSans 16 0 0 0 quiet2
port 2 nsew signal input
rlabel metal2 s 39972 112 40000 140 0 quiet2_far
flabel metal2 s 0 224 28 252 0 FreeSans 16 0 0 0 victim
port 3 nsew signal input
rlabel metal2 s 39972 224 40000 252 0 victim_far
flabel metal2 s 0 336 28 364 0 FreeSans 16 0 0 0 quiet3
port 4 nsew signal input
rlabel metal2 s 39972 336 40000 364 0 quiet3_far
flabel metal2 s 0 448 28 476 0 FreeSans 16 0 0 0 quiet4
port 5 nsew signal input
rlabel metal2 s 39972 448 40000 476 0 quiet4_far
<< properties >>
string generator oxbow-reduce
<< end >>
