magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 486 -200 514 228
rect 1486 -200 1514 228
rect 2486 -200 2514 228
rect 3486 -200 3514 228
rect 4486 -200 4514 228
rect 5486 -200 5514 228
rect 6486 -200 6514 228
rect 7486 -200 7514 228
rect 8486 -200 8514 228
rect 9486 -200 9514 228
rect 10486 -200 10514 228
rect 11486 -200 11514 228
rect 12486 -200 12514 228
rect 13486 -200 13514 228
rect 14486 -200 14514 228
rect 15486 -200 15514 228
rect 16486 -200 16514 228
rect 17486 -200 17514 228
rect 18486 -200 18514 228
rect 19486 -200 19514 228
rect 20486 -200 20514 228
rect 21486 -200 21514 228
rect 22486 -200 22514 228
rect 23486 -200 23514 228
rect 24486 -200 24514 228
rect 25486 -200 25514 228
rect 26486 -200 26514 228
rect 27486 -200 27514 228
rect 28486 -200 28514 228
rect 29486 -200 29514 228
rect 30486 -200 30514 228
rect 31486 -200 31514 228
rect 32486 -200 32514 228
rect 33486 -200 33514 228
rect 34486 -200 34514 228
rect 35486 -200 35514 228
rect 36486 -200 36514 228
rect 37486 -200 37514 228
rect 38486 -200 38514 228
rect 39486 -200 39514 228
rect 40486 -200 40514 228
rect 41486 -200 41514 228
rect 42486 -200 42514 228
rect 43486 -200 43514 228
rect 44486 -200 44514 228
rect 45486 -200 45514 228
rect 46486 -200 46514 228
rect 47486 -200 47514 228
rect 48486 -200 48514 228
rect 49486 -200 49514 228
rect 50486 -200 50514 228
rect 51486 -200 51514 228
rect 52486 -200 52514 228
rect 53486 -200 53514 228
rect 54486 -200 54514 228
rect 55486 -200 55514 228
rect 56486 -200 56514 228
rect 57486 -200 57514 228
rect 58486 -200 58514 228
rect 59486 -200 59514 228
<< metal2 >>
rect 0 0 60000 28
<< labels >>
flabel metal2 s 0 0 28 28 0 FreeSans 16 0 0 0 victim
port 1 nsew signal input
rlabel metal2 s 59972 0 60000 28 0 victim_far
flabel metal1 s 486 -200 514 -172 0 FreeSans 16 0 0 0 cross1
port 2 nsew signal input
rlabel metal1 s 486 200 514 228 0 cross1_far
flabel metal1 s 1486 -200 1514 -172 0 FreeSans 16 0 0 0 cross2
port 3 nsew signal input
rlabel metal1 s 1486 200 1514 228 0 cross2_far
flabel metal1 s 2486 -200 2514 -172 0 FreeSans 16 0 0 0 cross3
port 4 nsew signal input
rlabel metal1 s 2486 200 2514 228 0 cross3_far
flabel metal1 s 3486 -200 3514 -172 0 FreeSans 16 0 0 0 cross4
port 5 nsew signal input
rlabel metal1 s 3486 200 3514 228 0 cross4_far
flabel metal1 s 4486 -200 4514 -172 0 FreeSans 16 0 0 0 cross5
port 6 nsew signal input
rlabel metal1 s 4486 200 4514 228 0 cross5_far
flabel metal1 s 5486 -200 5514 -172 0 FreeSans 16 0 0 0 cross6
port 7 nsew signal input
rlabel metal1 s 5486 200 5514 228 0 cross6_far
flabel metal1 s 6486 -200 6514 -172 0 FreeSans 16 0 0 0 cross7
port 8 nsew signal input
rlabel metal1 s 6486 200 6514 228 0 cross7_far
flabel metal1 s 7486 -200 7514 -172 0 FreeSans 16 0 0 0 cross8
port 9 nsew signal input
rlabel metal1 s 7486 200 7514 228 0 cross8_far
flabel metal1 s 8486 -200 8514 -172 0 FreeSans 16 0 0 0 cross9
port 10 nsew signal input
rlabel metal1 s 8486 200 8514 228 0 cross9_far
flabel metal1 s 9486 -200 9514 -172 0 FreeSans 16 0 0 0 cross10
port 11 nsew signal input
rlabel metal1 s 9486 200 9514 228 0 cross10_far
flabel metal1 s 10486 -200 10514 -172 0 FreeSans 16 0 0 0 cross11
port 12 nsew signal input
rlabel metal1 s 10486 200 10514 228 0 cross11_far
flabel metal1 s 11486 -200 11514 -172 0 FreeSans 16 0 0 0 cross12
port 13 nsew signal input
rlabel metal1 s 11486 200 11514 228 0 cross12_far
flabel metal1 s 12486 -200 12514 -172 0 FreeSans 16 0 0 0 cross13
port 14 nsew signal input
rlabel metal1 s 12486 200 12514 228 0 cross13_far
flabel metal1 s 13486 -200 13514 -172 0 FreeSans 16 0 0 0 cross14
port 15 nsew signal input
rlabel metal1 s 13486 200 13514 228 0 cross14_far
flabel metal1 s 14486 -200 14514 -172 0 FreeSans 16 0 0 0 cross15
port 16 nsew signal input
rlabel metal1 s 14486 200 14514 228 0 cross15_far
flabel metal1 s 15486 -200 15514 -172 0 FreeSans 16 0 0 0 cross16
port 17 nsew signal input
rlabel metal1 s 15486 200 15514 228 0 cross16_far
flabel metal1 s 16486 -200 16514 -172 0 FreeSans 16 0 0 0 cross17
port 18 nsew signal input
rlabel metal1 s 16486 200 16514 228 0 cross17_far
flabel metal1 s 17486 -200 17514 -172 0 FreeSans 16 0 0 0 cross18
port 19 nsew signal input
rlabel metal1 s 17486 200 17514 228 0 cross18_far
flabel metal1 s 18486 -200 18514 -172 0 FreeSans 16 0 0 0 cross19
port 20 nsew signal input
rlabel metal1 s 18486 200 18514 228 0 cross19_far
flabel metal1 s 19486 -200 19514 -172 0 FreeSans 16 0 0 0 cross20
port 21 nsew signal input
rlabel metal1 s 19486 200 19514 228 0 cross20_far
flabel metal1 s 20486 -200 20514 -172 0 FreeSans 16 0 0 0 cross21
port 22 nsew signal input
rlabel metal1 s 20486 200 20514 228 0 cross21_far
flabel metal1 s 21486 -200 21514 -172 0 FreeSans 16 0 0 0 cross22
port 23 nsew signal input
rlabel metal1 s 21486 200 21514 228 0 cross22_far
flabel metal1 s 22486 -200 22514 -172 0 FreeSans 16 0 0 0 cross23
port 24 nsew signal input
rlabel metal1 s 22486 200 22514 228 0 cross23_far
flabel metal1 s 23486 -200 23514 -172 0 FreeSans 16 0 0 0 cross24
port 25 nsew signal input
rlabel metal1 s 23486 200 23514 228 0 cross24_far
flabel metal1 s 24486 -200 24514 -172 0 FreeSans 16 0 0 0 cross25
port 26 nsew signal input
rlabel metal1 s 24486 200 24514 228 0 cross25_far
flabel metal1 s 25486 -200 25514 -172 0 FreeSans 16 0 0 0 cross26
port 27 nsew signal input
rlabel metal1 s 25486 200 25514 228 0 cross26_far
flabel metal1 s 26486 -200 26514 -172 0 FreeSans 16 0 0 0 cross27
port 28 nsew signal input
rlabel metal1 s 26486 200 26514 228 0 cross27_far
flabel metal1 s 27486 -200 27514 -172 0 FreeSans 16 0 0 0 cross28
port 29 nsew signal input
rlabel metal1 s 27486 200 27514 228 0 cross28_far
flabel metal1 s 28486 -200 28514 -172 0 FreeSans 16 0 0 0 cross29
port 30 nsew signal input
rlabel metal1 s 28486 200 28514 228 0 cross29_far
flabel metal1 s 29486 -200 29514 -172 0 FreeSans 16 0 0 0 cross30
port 31 nsew signal input
rlabel metal1 s 29486 200 29514 228 0 cross30_far
flabel metal1 s 30486 -200 30514 -172 0 FreeSans 16 0 0 0 cross31
port 32 nsew signal input
rlabel metal1 s 30486 200 30514 228 0 cross31_far
flabel metal1 s 31486 -200 31514 -172 0 FreeSans 16 0 0 0 cross32
port 33 nsew signal input
rlabel metal1 s 31486 200 31514 228 0 cross32_far
flabel metal1 s 32486 -200 32514 -172 0 FreeSans 16 0 0 0 cross33
port 34 nsew signal input
rlabel metal1 s 32486 200 32514 228 0 cross33_far
flabel metal1 s 33486 -200 33514 -172 0 FreeSans 16 0 0 0 cross34
port 35 nsew signal input
rlabel metal1 s 33486 200 33514 228 0 cross34_far
flabel metal1 s 34486 -200 34514 -172 0 FreeSans 16 0 0 0 cross35
port 36 nsew signal input
rlabel metal1 s 34486 200 34514 228 0 cross35_far
flabel metal1 s 35486 -200 35514 -172 0 FreeSans 16 0 0 0 cross36
port 37 nsew signal input
rlabel metal1 s 35486 200 35514 228 0 cross36_far
flabel metal1 s 36486 -200 36514 -172 0 FreeSans 16 0 0 0 cross37
port 38 nsew signal input
rlabel metal1 s 36486 200 36514 228 0 cross37_far
flabel metal1 s 37486 -200 37514 -172 0 FreeSans 16 0 0 0 cross38
port 39 nsew signal input
rlabel metal1 s 37486 200 37514 228 0 cross38_far
flabel metal1 s 38486 -200 38514 -172 0 FreeSans 16 0 0 0 cross39
port 40 nsew signal input
rlabel metal1 s 38486 200 38514 228 0 cross39_far
flabel metal1 s 39486 -200 39514 -172 0 FreeSans 16 0 0 0 cross40
port 41 nsew signal input
rlabel metal1 s 39486 200 39514 228 0 cross40_far
flabel metal1 s 40486 -200 40514 -172 0 FreeSans 16 0 0 0 cross41
port 42 nsew signal input
rlabel metal1 s 40486 200 40514 228 0 cross41_far
flabel metal1 s 41486 -200 41514 -172 0 FreeSans 16 0 0 0 cross42
port 43 nsew signal input
rlabel metal1 s 41486 200 41514 228 0 cross42_far
flabel metal1 s 42486 -200 42514 -172 0 FreeSans 16 0 0 0 cross43
port 44 nsew signal input
rlabel metal1 s 42486 200 42514 228 0 cross43_far
flabel metal1 s 43486 -200 43514 -172 0 FreeSans 16 0 0 0 cross44
port 45 nsew signal input
rlabel metal1 s 43486 200 43514 228 0 cross44_far
flabel metal1 s 44486 -200 44514 -172 0 FreeSans 16 0 0 0 cross45
port 46 nsew signal input
rlabel metal1 s 44486 200 44514 228 0 cross45_far
flabel metal1 s 45486 -200 45514 -172 0 FreeSans 16 0 0 0 cross46
port 47 nsew signal input
rlabel metal1 s 45486 200 45514 228 0 cross46_far
flabel metal1 s 46486 -200 46514 -172 0 FreeSans 16 0 0 0 cross47
port 48 nsew signal input
rlabel metal1 s 46486 200 46514 228 0 cross47_far
flabel metal1 s 47486 -200 47514 -172 0 FreeSans 16 0 0 0 cross48
port 49 nsew signal input
rlabel metal1 s 47486 200 47514 228 0 cross48_far
flabel metal1 s 48486 -200 48514 -172 0 FreeSans 16 0 0 0 cross49
port 50 nsew signal input
rlabel metal1 s 48486 200 48514 228 0 cross49_far
flabel metal1 s 49486 -200 49514 -172 0 FreeSans 16 0 0 0 cross50
port 51 nsew signal input
rlabel metal1 s 49486 200 49514 228 0 cross50_far
flabel metal1 s 50486 -200 50514 -172 0 FreeSans 16 0 0 0 cross51
port 52 nsew signal input
rlabel metal1 s 50486 200 50514 228 0 cross51_far
flabel metal1 s 51486 -200 51514 -172 0 FreeSans 16 0 0 0 cross52
port 53 nsew signal input
rlabel metal1 s 51486 200 51514 228 0 cross52_far
flabel metal1 s 52486 -200 52514 -172 0 FreeSans 16 0 0 0 cross53
port 54 nsew signal input
rlabel metal1 s 52486 200 52514 228 0 cross53_far
flabel metal1 s 53486 -200 53514 -172 0 FreeSans 16 0 0 0 cross54
port 55 nsew signal input
rlabel metal1 s 53486 200 53514 228 0 cross54_far
flabel metal1 s 54486 -200 54514 -172 0 FreeSans 16 0 0 0 cross55
port 56 nsew signal input
rlabel metal1 s 54486 200 54514 228 0 cross55_far
flabel metal1 s 55486 -200 55514 -172 0 FreeSans 16 0 0 0 cross56
port 57 nsew signal input
rlabel metal1 s 55486 200 55514 228 0 cross56_far
flabel metal1 s 56486 -200 56514 -172 0 FreeSans 16 0 0 0 cross57
port 58 nsew signal input
rlabel metal1 s 56486 200 56514 228 0 cross57_far
flabel metal1 s 57486 -200 57514 -172 0 FreeSans 16 0 0 0 cross58
port 59 nsew signal input
rlabel metal1 s 57486 200 57514 228 0 cross58_far
flabel metal1 s 58486 -200 58514 -172 0 FreeSans 16 0 0 0 cross59
port 60 nsew signal input
rlabel metal1 s 58486 200 58514 228 0 cross59_far
flabel metal1 s 59486 -200 59514 -172 0 FreeSans 16 0 0 0 cross60
port 61 nsew signal input
rlabel metal1 s 59486 200 59514 228 0 cross60_far
<< properties >>
string generator oxbow-reduce
<< end >>
