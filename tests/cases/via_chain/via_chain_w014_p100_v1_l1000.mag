magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 19968 28
rect 40032 0 59968 28
rect 80032 0 99968 28
rect 120032 0 139968 28
rect 160032 0 179968 28
rect 19968 -12 19974 40
rect 20026 -12 20032 40
rect 39968 -12 39974 40
rect 40026 -12 40032 40
rect 59968 -12 59974 40
rect 60026 -12 60032 40
rect 79968 -12 79974 40
rect 80026 -12 80032 40
rect 99968 -12 99974 40
rect 100026 -12 100032 40
rect 119968 -12 119974 40
rect 120026 -12 120032 40
rect 139968 -12 139974 40
rect 140026 -12 140032 40
rect 159968 -12 159974 40
rect 160026 -12 160032 40
rect 179968 -12 179974 40
rect 180026 -12 180032 40
<< via1 >>
rect 19974 -12 20026 40
rect 39974 -12 40026 40
rect 59974 -12 60026 40
rect 79974 -12 80026 40
rect 99974 -12 100026 40
rect 119974 -12 120026 40
rect 139974 -12 140026 40
rect 159974 -12 160026 40
rect 179974 -12 180026 40
<< metal2 >>
rect 20032 0 39968 28
rect 60032 0 79968 28
rect 100032 0 119968 28
rect 140032 0 159968 28
rect 180032 0 200000 28
rect 19968 -12 19974 40
rect 20026 -12 20032 40
rect 39968 -12 39974 40
rect 40026 -12 40032 40
rect 59968 -12 59974 40
rect 60026 -12 60032 40
rect 79968 -12 79974 40
rect 80026 -12 80032 40
rect 99968 -12 99974 40
rect 100026 -12 100032 40
rect 119968 -12 119974 40
rect 120026 -12 120032 40
rect 139968 -12 139974 40
rect 140026 -12 140032 40
rect 159968 -12 159974 40
rect 160026 -12 160032 40
rect 179968 -12 179974 40
rect 180026 -12 180032 40
<< labels >>
flabel metal1 s 0 0 28 28 0 FreeSans 16 0 0 0 victim
port 1 nsew signal input
rlabel metal2 s 199972 0 200000 28 0 victim_far
<< properties >>
string generator oxbow-reduce
<< end >>
