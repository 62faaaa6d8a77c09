magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 3986 -200 4014 228
rect 11986 -200 12014 228
rect 19986 -200 20014 228
rect 27986 -200 28014 228
rect 35986 -200 36014 228
rect 43986 -200 44014 228
rect 51986 -200 52014 228
rect 59986 -200 60014 228
rect 67986 -200 68014 228
rect 75986 -200 76014 228
rect 83986 -200 84014 228
rect 91986 -200 92014 228
rect 99986 -200 100014 228
rect 107986 -200 108014 228
rect 115986 -200 116014 228
rect 123986 -200 124014 228
rect 131986 -200 132014 228
rect 139986 -200 140014 228
rect 147986 -200 148014 228
rect 155986 -200 156014 228
rect 163986 -200 164014 228
rect 171986 -200 172014 228
rect 179986 -200 180014 228
rect 187986 -200 188014 228
rect 195986 -200 196014 228
<< metal2 >>
rect 0 0 200000 28
<< labels >>
flabel metal2 s 0 0 28 28 0 FreeSans 16 0 0 0 victim
port 1 nsew signal input
rlabel metal2 s 199972 0 200000 28 0 victim_far
flabel metal1 s 3986 -200 4014 -172 0 FreeSans 16 0 0 0 cross1
port 2 nsew signal input
rlabel metal1 s 3986 200 4014 228 0 cross1_far
flabel metal1 s 11986 -200 12014 -172 0 FreeSans 16 0 0 0 cross2
port 3 nsew signal input
rlabel metal1 s 11986 200 12014 228 0 cross2_far
flabel metal1 s 19986 -200 20014 -172 0 FreeSans 16 0 0 0 cross3
port 4 nsew signal input
rlabel metal1 s 19986 200 20014 228 0 cross3_far
flabel metal1 s 27986 -200 28014 -172 0 FreeSans 16 0 0 0 cross4
port 5 nsew signal input
rlabel metal1 s 27986 200 28014 228 0 cross4_far
flabel metal1 s 35986 -200 36014 -172 0 FreeSans 16 0 0 0 cross5
port 6 nsew signal input
rlabel metal1 s 35986 200 36014 228 0 cross5_far
flabel metal1 s 43986 -200 44014 -172 0 FreeSans 16 0 0 0 cross6
port 7 nsew signal input
rlabel metal1 s 43986 200 44014 228 0 cross6_far
flabel metal1 s 51986 -200 52014 -172 0 FreeSans 16 0 0 0 cross7
port 8 nsew signal input
rlabel metal1 s 51986 200 52014 228 0 cross7_far
flabel metal1 s 59986 -200 60014 -172 0 FreeSans 16 0 0 0 cross8
port 9 nsew signal input
rlabel metal1 s 59986 200 60014 228 0 cross8_far
flabel metal1 s 67986 -200 68014 -172 0 FreeSans 16 0 0 0 cross9
port 10 nsew signal input
rlabel metal1 s 67986 200 68014 228 0 cross9_far
flabel metal1 s 75986 -200 76014 -172 0 FreeSans 16 0 0 0 cross10
port 11 nsew signal input
rlabel metal1 s 75986 200 76014 228 0 cross10_far
flabel metal1 s 83986 -200 84014 -172 0 FreeSans 16 0 0 0 cross11
port 12 nsew signal input
rlabel metal1 s 83986 200 84014 228 0 cross11_far
flabel metal1 s 91986 -200 92014 -172 0 FreeSans 16 0 0 0 cross12
port 13 nsew signal input
rlabel metal1 s 91986 200 92014 228 0 cross12_far
flabel metal1 s 99986 -200 100014 -172 0 FreeSans 16 0 0 0 cross13
port 14 nsew signal input
rlabel metal1 s 99986 200 100014 228 0 cross13_far
flabel metal1 s 107986 -200 108014 -172 0 FreeSans 16 0 0 0 cross14
port 15 nsew signal input
rlabel metal1 s 107986 200 108014 228 0 cross14_far
flabel metal1 s 115986 -200 116014 -172 0 FreeSans 16 0 0 0 cross15
port 16 nsew signal input
rlabel metal1 s 115986 200 116014 228 0 cross15_far
flabel metal1 s 123986 -200 124014 -172 0 FreeSans 16 0 0 0 cross16
port 17 nsew signal input
rlabel metal1 s 123986 200 124014 228 0 cross16_far
flabel metal1 s 131986 -200 132014 -172 0 FreeSans 16 0 0 0 cross17
port 18 nsew signal input
rlabel metal1 s 131986 200 132014 228 0 cross17_far
flabel metal1 s 139986 -200 140014 -172 0 FreeSans 16 0 0 0 cross18
port 19 nsew signal input
rlabel metal1 s 139986 200 140014 228 0 cross18_far
flabel metal1 s 147986 -200 148014 -172 0 FreeSans 16 0 0 0 cross19
port 20 nsew signal input
rlabel metal1 s 147986 200 148014 228 0 cross19_far
flabel metal1 s 155986 -200 156014 -172 0 FreeSans 16 0 0 0 cross20
port 21 nsew signal input
rlabel metal1 s 155986 200 156014 228 0 cross20_far
flabel metal1 s 163986 -200 164014 -172 0 FreeSans 16 0 0 0 cross21
port 22 nsew signal input
rlabel metal1 s 163986 200 164014 228 0 cross21_far
flabel metal1 s 171986 -200 172014 -172 0 FreeSans 16 0 0 0 cross22
port 23 nsew signal input
rlabel metal1 s 171986 200 172014 228 0 cross22_far
flabel metal1 s 179986 -200 180014 -172 0 FreeSans 16 0 0 0 cross23
port 24 nsew signal input
rlabel metal1 s 179986 200 180014 228 0 cross23_far
flabel metal1 s 187986 -200 188014 -172 0 FreeSans 16 0 0 0 cross24
port 25 nsew signal input
rlabel metal1 s 187986 200 188014 228 0 cross24_far
flabel metal1 s 195986 -200 196014 -172 0 FreeSans 16 0 0 0 cross25
port 26 nsew signal input
rlabel metal1 s 195986 200 196014 228 0 cross25_far
<< properties >>
string generator oxbow-reduce
<< end >>
