magic
tech sky130A
magscale 1 2
timestamp 0
use pair pair_0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 20000 84
use pair pair_1
timestamp 0
transform 1 0 19972 0 1 0
box 0 0 20000 84
<< properties >>
string generator oxbow-reduce
<< end >>
