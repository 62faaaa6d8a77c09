magic
tech sky130A
magscale 1 2
timestamp 0
<< metal2 >>
rect 0 0 300000 28
rect 0 70 300000 98
rect 0 140 300000 168
rect 0 210 300000 238
rect 0 280 300000 308
<< labels >>
flabel metal2 s 0 0 28 28 0 FreeSans 16 0 0 0 quiet1
port 1 nsew signal input
rlabel metal2 s 299972 0 300000 28 0 quiet1_far
flabel metal2 s 0 70 28 98 0 FreeSans 16 0 0 0 quiet2
port 2 nsew signal input
rlabel metal2 s 299972 70 300000 98 0 quiet2_far
flabel metal2 s 0 140 28 168 0 FreeSans 16 0 0 0 victim
port 3 nsew signal input
rlabel metal2 s 299972 140 300000 168 0 victim_far
flabel metal2 s 0 210 28 238 0 FreeSans 16 0 0 0 quiet3
port 4 nsew signal input
rlabel metal2 s 299972 210 300000 238 0 quiet3_far
flabel metal2 s 0 280 28 308 0 FreeSans 16 0 0 0 quiet4
port 5 nsew signal input
rlabel metal2 s 299972 280 300000 308 0 quiet4_far
<< properties >>
string generator oxbow-reduce
<< end >>
