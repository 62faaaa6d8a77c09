magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 1986 -200 2014 256
rect 5986 -200 6014 256
rect 9986 -200 10014 256
rect 13986 -200 14014 256
rect 17986 -200 18014 256
rect 21986 -200 22014 256
rect 25986 -200 26014 256
rect 29986 -200 30014 256
rect 33986 -200 34014 256
rect 37986 -200 38014 256
<< metal2 >>
rect 0 0 40000 56
<< labels >>
flabel metal2 s 0 0 56 56 0 FreeSans 16 0 0 0 victim
port 1 nsew signal input
rlabel metal2 s 39944 0 40000 56 0 victim_far
flabel metal1 s 1986 -200 2014 -172 0 FreeSans 16 0 0 0 cross1
port 2 nsew signal input
rlabel metal1 s 1986 228 2014 256 0 cross1_far
flabel metal1 s 5986 -200 6014 -172 0 FreeSans 16 0 0 0 cross2
port 3 nsew signal input
rlabel metal1 s 5986 228 6014 256 0 cross2_far
flabel metal1 s 9986 -200 10014 -172 0 FreeSans 16 0 0 0 cross3
port 4 nsew signal input
rlabel metal1 s 9986 228 10014 256 0 cross3_far
flabel metal1 s 13986 -200 14014 -172 0 FreeSans 16 0 0 0 cross4
port 5 nsew signal input
rlabel metal1 s 13986 228 14014 256 0 cross4_far
flabel metal1 s 17986 -200 18014 -172 0 FreeSans 16 0 0 0 cross5
port 6 nsew signal input
rlabel metal1 s 17986 228 18014 256 0 cross5_far
flabel metal1 s 21986 -200 22014 -172 0 FreeSans 16 0 0 0 cross6
port 7 nsew signal input
rlabel metal1 s 21986 228 22014 256 0 cross6_far
flabel metal1 s 25986 -200 26014 -172 0 FreeSans 16 0 0 0 cross7
port 8 nsew signal input
rlabel metal1 s 25986 228 26014 256 0 cross7_far
flabel metal1 s 29986 -200 30014 -172 0 FreeSans 16 0 0 0 cross8
port 9 nsew signal input
rlabel metal1 s 29986 228 30014 256 0 cross8_far
flabel metal1 s 33986 -200 34014 -172 0 FreeSans 16 0 0 0 cross9
port 10 nsew signal input
rlabel metal1 s 33986 228 34014 256 0 cross9_far
flabel metal1 s 37986 -200 38014 -172 0 FreeSans 16 0 0 0 cross10
port 11 nsew signal input
rlabel metal1 s 37986 228 38014 256 0 cross10_far
<< properties >>
string generator oxbow-reduce
<< end >>
