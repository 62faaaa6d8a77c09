magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 20000 28
rect 0 828 20000 856
rect 0 1656 20000 1684
rect 0 2484 20000 2512
rect 0 3312 20000 3340
<< labels >>
flabel metal1 s 0 0 28 28 0 FreeSans 16 0 0 0 quiet1
port 1 nsew signal input
rlabel metal1 s 19972 0 20000 28 0 quiet1_far
flabel metal1 s 0 828 28 856 0 FreeSans 16 0 0 0 quiet2
port 2 nsew signal input
rlabel metal1 s 19972 828 20000 856 0 quiet2_far
flabel metal1 s 0 1656 28 1684 0 FreeSans 16 0 0 0 victim
port 3 nsew signal input
rlabel metal1 s 19972 1656 20000 1684 0 victim_far
flabel metal1 s 0 2484 28 2512 0 FreeSans 16 0 0 0 quiet3
port 4 nsew signal input
rlabel metal1 s 19972 2484 20000 2512 0 quiet3_far
flabel metal1 s 0 3312 28 3340 0 FreeSans 16 0 0 0 quiet4
port 5 nsew signal input
rlabel metal1 s 19972 3312 20000 3340 0 quiet4_far
<< properties >>
string generator oxbow-reduce
<< end >>
