magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 9968 28
rect 20032 0 29968 28
rect 40032 0 49968 28
rect 60032 0 69968 28
rect 80032 0 89968 28
rect 9968 -44 9974 72
rect 9974 8 10026 20
rect 10026 -44 10032 72
rect 19968 -44 19974 72
rect 19974 8 20026 20
rect 20026 -44 20032 72
rect 29968 -44 29974 72
rect 29974 8 30026 20
rect 30026 -44 30032 72
rect 39968 -44 39974 72
rect 39974 8 40026 20
rect 40026 -44 40032 72
rect 49968 -44 49974 72
rect 49974 8 50026 20
rect 50026 -44 50032 72
rect 59968 -44 59974 72
rect 59974 8 60026 20
rect 60026 -44 60032 72
rect 69968 -44 69974 72
rect 69974 8 70026 20
rect 70026 -44 70032 72
rect 79968 -44 79974 72
rect 79974 8 80026 20
rect 80026 -44 80032 72
rect 89968 -44 89974 72
rect 89974 8 90026 20
rect 90026 -44 90032 72
<< via1 >>
rect 9974 -44 10026 8
rect 9974 20 10026 72
rect 19974 -44 20026 8
rect 19974 20 20026 72
rect 29974 -44 30026 8
rect 29974 20 30026 72
rect 39974 -44 40026 8
rect 39974 20 40026 72
rect 49974 -44 50026 8
rect 49974 20 50026 72
rect 59974 -44 60026 8
rect 59974 20 60026 72
rect 69974 -44 70026 8
rect 69974 20 70026 72
rect 79974 -44 80026 8
rect 79974 20 80026 72
rect 89974 -44 90026 8
rect 89974 20 90026 72
<< metal2 >>
rect 10032 0 19968 28
rect 30032 0 39968 28
rect 50032 0 59968 28
rect 70032 0 79968 28
rect 90032 0 100000 28
rect 9968 -44 9974 72
rect 9974 8 10026 20
rect 10026 -44 10032 72
rect 19968 -44 19974 72
rect 19974 8 20026 20
rect 20026 -44 20032 72
rect 29968 -44 29974 72
rect 29974 8 30026 20
rect 30026 -44 30032 72
rect 39968 -44 39974 72
rect 39974 8 40026 20
rect 40026 -44 40032 72
rect 49968 -44 49974 72
rect 49974 8 50026 20
rect 50026 -44 50032 72
rect 59968 -44 59974 72
rect 59974 8 60026 20
rect 60026 -44 60032 72
rect 69968 -44 69974 72
rect 69974 8 70026 20
rect 70026 -44 70032 72
rect 79968 -44 79974 72
rect 79974 8 80026 20
rect 80026 -44 80032 72
rect 89968 -44 89974 72
rect 89974 8 90026 20
rect 90026 -44 90032 72
<< labels >>
flabel metal1 s 0 0 28 28 0 FreeSans 16 0 0 0 victim
port 1 nsew signal input
rlabel metal2 s 99972 0 100000 28 0 victim_far
<< properties >>
string generator oxbow-reduce
<< end >>
