magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 986 -200 1014 228
rect 2986 -200 3014 228
rect 4986 -200 5014 228
rect 6986 -200 7014 228
rect 8986 -200 9014 228
rect 10986 -200 11014 228
rect 12986 -200 13014 228
rect 14986 -200 15014 228
rect 16986 -200 17014 228
rect 18986 -200 19014 228
rect 20986 -200 21014 228
rect 22986 -200 23014 228
rect 24986 -200 25014 228
rect 26986 -200 27014 228
rect 28986 -200 29014 228
rect 30986 -200 31014 228
rect 32986 -200 33014 228
rect 34986 -200 35014 228
rect 36986 -200 37014 228
rect 38986 -200 39014 228
rect 40986 -200 41014 228
rect 42986 -200 43014 228
rect 44986 -200 45014 228
rect 46986 -200 47014 228
rect 48986 -200 49014 228
rect 50986 -200 51014 228
rect 52986 -200 53014 228
rect 54986 -200 55014 228
rect 56986 -200 57014 228
rect 58986 -200 59014 228
rect 60986 -200 61014 228
rect 62986 -200 63014 228
rect 64986 -200 65014 228
rect 66986 -200 67014 228
rect 68986 -200 69014 228
rect 70986 -200 71014 228
rect 72986 -200 73014 228
rect 74986 -200 75014 228
rect 76986 -200 77014 228
rect 78986 -200 79014 228
rect 80986 -200 81014 228
rect 82986 -200 83014 228
rect 84986 -200 85014 228
rect 86986 -200 87014 228
rect 88986 -200 89014 228
rect 90986 -200 91014 228
rect 92986 -200 93014 228
rect 94986 -200 95014 228
rect 96986 -200 97014 228
rect 98986 -200 99014 228
<< metal2 >>
rect 0 0 100000 28
<< labels >>
flabel metal2 s 0 0 28 28 0 FreeSans 16 0 0 0 victim
port 1 nsew signal input
rlabel metal2 s 99972 0 100000 28 0 victim_far
flabel metal1 s 986 -200 1014 -172 0 FreeSans 16 0 0 0 cross1
port 2 nsew signal input
rlabel metal1 s 986 200 1014 228 0 cross1_far
flabel metal1 s 2986 -200 3014 -172 0 FreeSans 16 0 0 0 cross2
port 3 nsew signal input
rlabel metal1 s 2986 200 3014 228 0 cross2_far
flabel metal1 s 4986 -200 5014 -172 0 FreeSans 16 0 0 0 cross3
port 4 nsew signal input
rlabel metal1 s 4986 200 5014 228 0 cross3_far
flabel metal1 s 6986 -200 7014 -172 0 FreeSans 16 0 0 0 cross4
port 5 nsew signal input
rlabel metal1 s 6986 200 7014 228 0 cross4_far
flabel metal1 s 8986 -200 9014 -172 0 FreeSans 16 0 0 0 cross5
port 6 nsew signal input
rlabel metal1 s 8986 200 9014 228 0 cross5_far
flabel metal1 s 10986 -200 11014 -172 0 FreeSans 16 0 0 0 cross6
port 7 nsew signal input
rlabel metal1 s 10986 200 11014 228 0 cross6_far
flabel metal1 s 12986 -200 13014 -172 0 FreeSans 16 0 0 0 cross7
port 8 nsew signal input
rlabel metal1 s 12986 200 13014 228 0 cross7_far
flabel metal1 s 14986 -200 15014 -172 0 FreeSans 16 0 0 0 cross8
port 9 nsew signal input
rlabel metal1 s 14986 200 15014 228 0 cross8_far
flabel metal1 s 16986 -200 17014 -172 0 FreeSans 16 0 0 0 cross9
port 10 nsew signal input
rlabel metal1 s 16986 200 17014 228 0 cross9_far
flabel metal1 s 18986 -200 19014 -172 0 FreeSans 16 0 0 0 cross10
port 11 nsew signal input
rlabel metal1 s 18986 200 19014 228 0 cross10_far
flabel metal1 s 20986 -200 21014 -172 0 FreeSans 16 0 0 0 cross11
port 12 nsew signal input
rlabel metal1 s 20986 200 21014 228 0 cross11_far
flabel metal1 s 22986 -200 23014 -172 0 FreeSans 16 0 0 0 cross12
port 13 nsew signal input
rlabel metal1 s 22986 200 23014 228 0 cross12_far
flabel metal1 s 24986 -200 25014 -172 0 FreeSans 16 0 0 0 cross13
port 14 nsew signal input
rlabel metal1 s 24986 200 25014 228 0 cross13_far
flabel metal1 s 26986 -200 27014 -172 0 FreeSans 16 0 0 0 cross14
port 15 nsew signal input
rlabel metal1 s 26986 200 27014 228 0 cross14_far
flabel metal1 s 28986 -200 29014 -172 0 FreeSans 16 0 0 0 cross15
port 16 nsew signal input
rlabel metal1 s 28986 200 29014 228 0 cross15_far
flabel metal1 s 30986 -200 31014 -172 0 FreeSans 16 0 0 0 cross16
port 17 nsew signal input
rlabel metal1 s 30986 200 31014 228 0 cross16_far
flabel metal1 s 32986 -200 33014 -172 0 FreeSans 16 0 0 0 cross17
port 18 nsew signal input
rlabel metal1 s 32986 200 33014 228 0 cross17_far
flabel metal1 s 34986 -200 35014 -172 0 FreeSans 16 0 0 0 cross18
port 19 nsew signal input
rlabel metal1 s 34986 200 35014 228 0 cross18_far
flabel metal1 s 36986 -200 37014 -172 0 FreeSans 16 0 0 0 cross19
port 20 nsew signal input
rlabel metal1 s 36986 200 37014 228 0 cross19_far
flabel metal1 s 38986 -200 39014 -172 0 FreeSans 16 0 0 0 cross20
port 21 nsew signal input
rlabel metal1 s 38986 200 39014 228 0 cross20_far
flabel metal1 s 40986 -200 41014 -172 0 FreeSans 16 0 0 0 cross21
port 22 nsew signal input
rlabel metal1 s 40986 200 41014 228 0 cross21_far
flabel metal1 s 42986 -200 43014 -172 0 FreeSans 16 0 0 0 cross22
port 23 nsew signal input
rlabel metal1 s 42986 200 43014 228 0 cross22_far
flabel metal1 s 44986 -200 45014 -172 0 FreeSans 16 0 0 0 cross23
port 24 nsew signal input
rlabel metal1 s 44986 200 45014 228 0 cross23_far
flabel metal1 s 46986 -200 47014 -172 0 FreeSans 16 0 0 0 cross24
port 25 nsew signal input
rlabel metal1 s 46986 200 47014 228 0 cross24_far
flabel metal1 s 48986 -200 49014 -172 0 FreeSans 16 0 0 0 cross25
port 26 nsew signal input
rlabel metal1 s 48986 200 49014 228 0 cross25_far
flabel metal1 s 50986 -200 51014 -172 0 FreeSans 16 0 0 0 cross26
port 27 nsew signal input
rlabel metal1 s 50986 200 51014 228 0 cross26_far
flabel metal1 s 52986 -200 53014 -172 0 FreeSans 16 0 0 0 cross27
port 28 nsew signal input
rlabel metal1 s 52986 200 53014 228 0 cross27_far
flabel metal1 s 54986 -200 55014 -172 0 FreeSans 16 0 0 0 cross28
port 29 nsew signal input
rlabel metal1 s 54986 200 55014 228 0 cross28_far
flabel metal1 s 56986 -200 57014 -172 0 FreeSans 16 0 0 0 cross29
port 30 nsew signal input
rlabel metal1 s 56986 200 57014 228 0 cross29_far
flabel metal1 s 58986 -200 59014 -172 0 FreeSans 16 0 0 0 cross30
port 31 nsew signal input
rlabel metal1 s 58986 200 59014 228 0 cross30_far
flabel metal1 s 60986 -200 61014 -172 0 FreeSans 16 0 0 0 cross31
port 32 nsew signal input
rlabel metal1 s 60986 200 61014 228 0 cross31_far
flabel metal1 s 62986 -200 63014 -172 0 FreeSans 16 0 0 0 cross32
port 33 nsew signal input
rlabel metal1 s 62986 200 63014 228 0 cross32_far
flabel metal1 s 64986 -200 65014 -172 0 FreeSans 16 0 0 0 cross33
port 34 nsew signal input
rlabel metal1 s 64986 200 65014 228 0 cross33_far
flabel metal1 s 66986 -200 67014 -172 0 FreeSans 16 0 0 0 cross34
port 35 nsew signal input
rlabel metal1 s 66986 200 67014 228 0 cross34_far
flabel metal1 s 68986 -200 69014 -172 0 FreeSans 16 0 0 0 cross35
port 36 nsew signal input
rlabel metal1 s 68986 200 69014 228 0 cross35_far
flabel metal1 s 70986 -200 71014 -172 0 FreeSans 16 0 0 0 cross36
port 37 nsew signal input
rlabel metal1 s 70986 200 71014 228 0 cross36_far
flabel metal1 s 72986 -200 73014 -172 0 FreeSans 16 0 0 0 cross37
port 38 nsew signal input
rlabel metal1 s 72986 200 73014 228 0 cross37_far
flabel metal1 s 74986 -200 75014 -172 0 FreeSans 16 0 0 0 cross38
port 39 nsew signal input
rlabel metal1 s 74986 200 75014 228 0 cross38_far
flabel metal1 s 76986 -200 77014 -172 0 FreeSans 16 0 0 0 cross39
port 40 nsew signal input
rlabel metal1 s 76986 200 77014 228 0 cross39_far
flabel metal1 s 78986 -200 79014 -172 0 FreeSans 16 0 0 0 cross40
port 41 nsew signal input
rlabel metal1 s 78986 200 79014 228 0 cross40_far
flabel metal1 s 80986 -200 81014 -172 0 FreeSans 16 0 0 0 cross41
port 42 nsew signal input
rlabel metal1 s 80986 200 81014 228 0 cross41_far
flabel metal1 s 82986 -200 83014 -172 0 FreeSans 16 0 0 0 cross42
port 43 nsew signal input
rlabel metal1 s 82986 200 83014 228 0 cross42_far
flabel metal1 s 84986 -200 85014 -172 0 FreeSans 16 0 0 0 cross43
port 44 nsew signal input
rlabel metal1 s 84986 200 85014 228 0 cross43_far
flabel metal1 s 86986 -200 87014 -172 0 FreeSans 16 0 0 0 cross44
port 45 nsew signal input
rlabel metal1 s 86986 200 87014 228 0 cross44_far
flabel metal1 s 88986 -200 89014 -172 0 FreeSans 16 0 0 0 cross45
port 46 nsew signal input
rlabel metal1 s 88986 200 89014 228 0 cross45_far
flabel metal1 s 90986 -200 91014 -172 0 FreeSans 16 0 0 0 cross46
port 47 nsew signal input
rlabel metal1 s 90986 200 91014 228 0 cross46_far
flabel metal1 s 92986 -200 93014 -172 0 FreeSans 16 0 0 0 cross47
port 48 nsew signal input
rlabel metal1 s 92986 200 93014 228 0 cross47_far
flabel metal1 s 94986 -200 95014 -172 0 FreeSans 16 0 0 0 cross48
port 49 nsew signal input
rlabel metal1 s 94986 200 95014 228 0 cross48_far
flabel metal1 s 96986 -200 97014 -172 0 FreeSans 16 0 0 0 cross49
port 50 nsew signal input
rlabel metal1 s 96986 200 97014 228 0 cross49_far
flabel metal1 s 98986 -200 99014 -172 0 FreeSans 16 0 0 0 cross50
port 51 nsew signal input
rlabel metal1 s 98986 200 99014 228 0 cross50_far
<< properties >>
string generator oxbow-reduce
<< end >>
