magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 2486 -200 2514 242
rect 7486 -200 7514 242
rect 12486 -200 12514 242
rect 17486 -200 17514 242
rect 22486 -200 22514 242
rect 27486 -200 27514 242
rect 32486 -200 32514 242
rect 37486 -200 37514 242
rect 42486 -200 42514 242
rect 47486 -200 47514 242
rect 52486 -200 52514 242
rect 57486 -200 57514 242
rect 62486 -200 62514 242
rect 67486 -200 67514 242
rect 72486 -200 72514 242
rect 77486 -200 77514 242
rect 82486 -200 82514 242
rect 87486 -200 87514 242
rect 92486 -200 92514 242
rect 97486 -200 97514 242
rect 102486 -200 102514 242
rect 107486 -200 107514 242
rect 112486 -200 112514 242
rect 117486 -200 117514 242
rect 122486 -200 122514 242
rect 127486 -200 127514 242
rect 132486 -200 132514 242
rect 137486 -200 137514 242
rect 142486 -200 142514 242
rect 147486 -200 147514 242
rect 152486 -200 152514 242
rect 157486 -200 157514 242
rect 162486 -200 162514 242
rect 167486 -200 167514 242
rect 172486 -200 172514 242
rect 177486 -200 177514 242
rect 182486 -200 182514 242
rect 187486 -200 187514 242
rect 192486 -200 192514 242
rect 197486 -200 197514 242
rect 202486 -200 202514 242
rect 207486 -200 207514 242
rect 212486 -200 212514 242
rect 217486 -200 217514 242
rect 222486 -200 222514 242
rect 227486 -200 227514 242
rect 232486 -200 232514 242
rect 237486 -200 237514 242
rect 242486 -200 242514 242
rect 247486 -200 247514 242
rect 252486 -200 252514 242
rect 257486 -200 257514 242
rect 262486 -200 262514 242
rect 267486 -200 267514 242
rect 272486 -200 272514 242
rect 277486 -200 277514 242
rect 282486 -200 282514 242
rect 287486 -200 287514 242
rect 292486 -200 292514 242
rect 297486 -200 297514 242
<< metal2 >>
rect 0 0 300000 42
<< labels >>
flabel metal2 s 0 0 42 42 0 FreeSans 16 0 0 0 victim
port 1 nsew signal input
rlabel metal2 s 299958 0 300000 42 0 victim_far
flabel metal1 s 2486 -200 2514 -172 0 FreeSans 16 0 0 0 cross1
port 2 nsew signal input
rlabel metal1 s 2486 214 2514 242 0 cross1_far
flabel metal1 s 7486 -200 7514 -172 0 FreeSans 16 0 0 0 cross2
port 3 nsew signal input
rlabel metal1 s 7486 214 7514 242 0 cross2_far
flabel metal1 s 12486 -200 12514 -172 0 FreeSans 16 0 0 0 cross3
port 4 nsew signal input
rlabel metal1 s 12486 214 12514 242 0 cross3_far
flabel metal1 s 17486 -200 17514 -172 0 FreeSans 16 0 0 0 cross4
port 5 nsew signal input
rlabel metal1 s 17486 214 17514 242 0 cross4_far
flabel metal1 s 22486 -200 22514 -172 0 FreeSans 16 0 0 0 cross5
port 6 nsew signal input
rlabel metal1 s 22486 214 22514 242 0 cross5_far
flabel metal1 s 27486 -200 27514 -172 0 FreeSans 16 0 0 0 cross6
port 7 nsew signal input
rlabel metal1 s 27486 214 27514 242 0 cross6_far
flabel metal1 s 32486 -200 32514 -172 0 FreeSans 16 0 0 0 cross7
port 8 nsew signal input
rlabel metal1 s 32486 214 32514 242 0 cross7_far
flabel metal1 s 37486 -200 37514 -172 0 FreeSans 16 0 0 0 cross8
port 9 nsew signal input
rlabel metal1 s 37486 214 37514 242 0 cross8_far
flabel metal1 s 42486 -200 42514 -172 0 FreeSans 16 0 0 0 cross9
port 10 nsew signal input
rlabel metal1 s 42486 214 42514 242 0 cross9_far
flabel metal1 s 47486 -200 47514 -172 0 FreeSans 16 0 0 0 cross10
port 11 nsew signal input
rlabel metal1 s 47486 214 47514 242 0 cross10_far
flabel metal1 s 52486 -200 52514 -172 0 FreeSans 16 0 0 0 cross11
port 12 nsew signal input
rlabel metal1 s 52486 214 52514 242 0 cross11_far
flabel metal1 s 57486 -200 57514 -172 0 FreeSans 16 0 0 0 cross12
port 13 nsew signal input
rlabel metal1 s 57486 214 57514 242 0 cross12_far
flabel metal1 s 62486 -200 62514 -172 0 FreeSans 16 0 0 0 cross13
port 14 nsew signal input
rlabel metal1 s 62486 214 62514 242 0 cross13_far
flabel metal1 s 67486 -200 67514 -172 0 FreeSans 16 0 0 0 cross14
port 15 nsew signal input
rlabel metal1 s 67486 214 67514 242 0 cross14_far
flabel metal1 s 72486 -200 72514 -172 0 FreeSans 16 0 0 0 cross15
port 16 nsew signal input
rlabel metal1 s 72486 214 72514 242 0 cross15_far
flabel metal1 s 77486 -200 77514 -172 0 FreeSans 16 0 0 0 cross16
port 17 nsew signal input
rlabel metal1 s 77486 214 77514 242 0 cross16_far
flabel metal1 s 82486 -200 82514 -172 0 FreeSans 16 0 0 0 cross17
port 18 nsew signal input
rlabel metal1 s 82486 214 82514 242 0 cross17_far
flabel metal1 s 87486 -200 87514 -172 0 FreeSans 16 0 0 0 cross18
port 19 nsew signal input
rlabel metal1 s 87486 214 87514 242 0 cross18_far
flabel metal1 s 92486 -200 92514 -172 0 FreeSans 16 0 0 0 cross19
port 20 nsew signal input
rlabel metal1 s 92486 214 92514 242 0 cross19_far
flabel metal1 s 97486 -200 97514 -172 0 FreeSans 16 0 0 0 cross20
port 21 nsew signal input
rlabel metal1 s 97486 214 97514 242 0 cross20_far
flabel metal1 s 102486 -200 102514 -172 0 FreeSans 16 0 0 0 cross21
port 22 nsew signal input
rlabel metal1 s 102486 214 102514 242 0 cross21_far
flabel metal1 s 107486 -200 107514 -172 0 FreeSans 16 0 0 0 cross22
port 23 nsew signal input
rlabel metal1 s 107486 214 107514 242 0 cross22_far
flabel metal1 s 112486 -200 112514 -172 0 FreeSans 16 0 0 0 cross23
port 24 nsew signal input
rlabel metal1 s 112486 214 112514 242 0 cross23_far
flabel metal1 s 117486 -200 117514 -172 0 FreeSans 16 0 0 0 cross24
port 25 nsew signal input
rlabel metal1 s 117486 214 117514 242 0 cross24_far
flabel metal1 s 122486 -200 122514 -172 0 FreeSans 16 0 0 0 cross25
port 26 nsew signal input
rlabel metal1 s 122486 214 122514 242 0 cross25_far
flabel metal1 s 127486 -200 127514 -172 0 FreeSans 16 0 0 0 cross26
port 27 nsew signal input
rlabel metal1 s 127486 214 127514 242 0 cross26_far
flabel metal1 s 132486 -200 132514 -172 0 FreeSans 16 0 0 0 cross27
port 28 nsew signal input
rlabel metal1 s 132486 214 132514 242 0 cross27_far
flabel metal1 s 137486 -200 137514 -172 0 FreeSans 16 0 0 0 cross28
port 29 nsew signal input
rlabel metal1 s 137486 214 137514 242 0 cross28_far
flabel metal1 s 142486 -200 142514 -172 0 FreeSans 16 0 0 0 cross29
port 30 nsew signal input
rlabel metal1 s 142486 214 142514 242 0 cross29_far
flabel metal1 s 147486 -200 147514 -172 0 FreeSans 16 0 0 0 cross30
port 31 nsew signal input
rlabel metal1 s 147486 214 147514 242 0 cross30_far
flabel metal1 s 152486 -200 152514 -172 0 FreeSans 16 0 0 0 cross31
port 32 nsew signal input
rlabel metal1 s 152486 214 152514 242 0 cross31_far
flabel metal1 s 157486 -200 157514 -172 0 FreeSans 16 0 0 0 cross32
port 33 nsew signal input
rlabel metal1 s 157486 214 157514 242 0 cross32_far
flabel metal1 s 162486 -200 162514 -172 0 FreeSans 16 0 0 0 cross33
port 34 nsew signal input
rlabel metal1 s 162486 214 162514 242 0 cross33_far
flabel metal1 s 167486 -200 167514 -172 0 FreeSans 16 0 0 0 cross34
port 35 nsew signal input
rlabel metal1 s 167486 214 167514 242 0 cross34_far
flabel metal1 s 172486 -200 172514 -172 0 FreeSans 16 0 0 0 cross35
port 36 nsew signal input
rlabel metal1 s 172486 214 172514 242 0 cross35_far
flabel metal1 s 177486 -200 177514 -172 0 FreeSans 16 0 0 0 cross36
port 37 nsew signal input
rlabel metal1 s 177486 214 177514 242 0 cross36_far
flabel metal1 s 182486 -200 182514 -172 0 FreeSans 16 0 0 0 cross37
port 38 nsew signal input
rlabel metal1 s 182486 214 182514 242 0 cross37_far
flabel metal1 s 187486 -200 187514 -172 0 FreeSans 16 0 0 0 cross38
port 39 nsew signal input
rlabel metal1 s 187486 214 187514 242 0 cross38_far
flabel metal1 s 192486 -200 192514 -172 0 FreeSans 16 0 0 0 cross39
port 40 nsew signal input
rlabel metal1 s 192486 214 192514 242 0 cross39_far
flabel metal1 s 197486 -200 197514 -172 0 FreeSans 16 0 0 0 cross40
port 41 nsew signal input
rlabel metal1 s 197486 214 197514 242 0 cross40_far
flabel metal1 s 202486 -200 202514 -172 0 FreeSans 16 0 0 0 cross41
port 42 nsew signal input
rlabel metal1 s 202486 214 202514 242 0 cross41_far
flabel metal1 s 207486 -200 207514 -172 0 FreeSans 16 0 0 0 cross42
port 43 nsew signal input
rlabel metal1 s 207486 214 207514 242 0 cross42_far
flabel metal1 s 212486 -200 212514 -172 0 FreeSans 16 0 0 0 cross43
port 44 nsew signal input
rlabel metal1 s 212486 214 212514 242 0 cross43_far
flabel metal1 s 217486 -200 217514 -172 0 FreeSans 16 0 0 0 cross44
port 45 nsew signal input
rlabel metal1 s 217486 214 217514 242 0 cross44_far
flabel metal1 s 222486 -200 222514 -172 0 FreeSans 16 0 0 0 cross45
port 46 nsew signal input
rlabel metal1 s 222486 214 222514 242 0 cross45_far
flabel metal1 s 227486 -200 227514 -172 0 FreeSans 16 0 0 0 cross46
port 47 nsew signal input
rlabel metal1 s 227486 214 227514 242 0 cross46_far
flabel metal1 s 232486 -200 232514 -172 0 FreeSans 16 0 0 0 cross47
port 48 nsew signal input
rlabel metal1 s 232486 214 232514 242 0 cross47_far
flabel metal1 s 237486 -200 237514 -172 0 FreeSans 16 0 0 0 cross48
port 49 nsew signal input
rlabel metal1 s 237486 214 237514 242 0 cross48_far
flabel metal1 s 242486 -200 242514 -172 0 FreeSans 16 0 0 0 cross49
port 50 nsew signal input
rlabel metal1 s 242486 214 242514 242 0 cross49_far
flabel metal1 s 247486 -200 247514 -172 0 FreeSans 16 0 0 0 cross50
port 51 nsew signal input
rlabel metal1 s 247486 214 247514 242 0 cross50_far
flabel metal1 s 252486 -200 252514 -172 0 FreeSans 16 0 0 0 cross51
port 52 nsew signal input
rlabel metal1 s 252486 214 252514 242 0 cross51_far
flabel metal1 s 257486 -200 257514 -172 0 FreeSans 16 0 0 0 cross52
port 53 nsew signal input
rlabel metal1 s 257486 214 257514 242 0 cross52_far
flabel metal1 s 262486 -200 262514 -172 0 FreeSans 16 0 0 0 cross53
port 54 nsew signal input
rlabel metal1 s 262486 214 262514 242 0 cross53_far
flabel metal1 s 267486 -200 267514 -172 0 FreeSans 16 0 0 0 cross54
port 55 nsew signal input
rlabel metal1 s 267486 214 267514 242 0 cross54_far
flabel metal1 s 272486 -200 272514 -172 0 FreeSans 16 0 0 0 cross55
port 56 nsew signal input
rlabel metal1 s 272486 214 272514 242 0 cross55_far
flabel metal1 s 277486 -200 277514 -172 0 FreeSans 16 0 0 0 cross56
port 57 nsew signal input
rlabel metal1 s 277486 214 277514 242 0 cross56_far
flabel metal1 s 282486 -200 282514 -172 0 FreeSans 16 0 0 0 cross57
port 58 nsew signal input
rlabel metal1 s 282486 214 282514 242 0 cross57_far
flabel metal1 s 287486 -200 287514 -172 0 FreeSans 16 0 0 0 cross58
port 59 nsew signal input
rlabel metal1 s 287486 214 287514 242 0 cross58_far
flabel metal1 s 292486 -200 292514 -172 0 FreeSans 16 0 0 0 cross59
port 60 nsew signal input
rlabel metal1 s 292486 214 292514 242 0 cross59_far
flabel metal1 s 297486 -200 297514 -172 0 FreeSans 16 0 0 0 cross60
port 61 nsew signal input
rlabel metal1 s 297486 214 297514 242 0 cross60_far
<< properties >>
string generator oxbow-reduce
<< end >>
