magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 39968 28
rect 80032 0 119968 28
rect 160032 0 199968 28
rect 240032 0 279968 28
rect 39968 -12 39974 40
rect 40026 -12 40032 40
rect 79968 -12 79974 40
rect 80026 -12 80032 40
rect 119968 -12 119974 40
rect 120026 -12 120032 40
rect 159968 -12 159974 40
rect 160026 -12 160032 40
rect 199968 -12 199974 40
rect 200026 -12 200032 40
rect 239968 -12 239974 40
rect 240026 -12 240032 40
rect 279968 -12 279974 40
rect 280026 -12 280032 40
<< via1 >>
rect 39974 -12 40026 40
rect 79974 -12 80026 40
rect 119974 -12 120026 40
rect 159974 -12 160026 40
rect 199974 -12 200026 40
rect 239974 -12 240026 40
rect 279974 -12 280026 40
<< metal2 >>
rect 40032 0 79968 28
rect 120032 0 159968 28
rect 200032 0 239968 28
rect 280032 0 300000 28
rect 39968 -12 39974 40
rect 40026 -12 40032 40
rect 79968 -12 79974 40
rect 80026 -12 80032 40
rect 119968 -12 119974 40
rect 120026 -12 120032 40
rect 159968 -12 159974 40
rect 160026 -12 160032 40
rect 199968 -12 199974 40
rect 200026 -12 200032 40
rect 239968 -12 239974 40
rect 240026 -12 240032 40
rect 279968 -12 279974 40
rect 280026 -12 280032 40
<< labels >>
flabel metal1 s 0 0 28 28 0 FreeSans 16 0 0 0 victim
port 1 nsew signal input
rlabel metal2 s 299972 0 300000 28 0 victim_far
<< properties >>
string generator oxbow-reduce
<< end >>
