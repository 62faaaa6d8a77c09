magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 20000 28
rect 0 56 20000 84
<< labels >>
rlabel metal1 0 0 28 28 0 a_drv
port 1 nsew signal input
rlabel metal1 19972 0 20000 28 0 a_far
rlabel metal1 0 56 28 84 0 v_drv
port 2 nsew signal input
rlabel metal1 19972 56 20000 84 0 v_far
<< properties >>
string generator oxbow-reduce
<< end >>
