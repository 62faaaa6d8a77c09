magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 1986 -200 2014 228
rect 5986 -200 6014 228
rect 9986 -200 10014 228
rect 13986 -200 14014 228
rect 17986 -200 18014 228
rect 21986 -200 22014 228
rect 25986 -200 26014 228
rect 29986 -200 30014 228
rect 33986 -200 34014 228
rect 37986 -200 38014 228
rect 41986 -200 42014 228
rect 45986 -200 46014 228
rect 49986 -200 50014 228
rect 53986 -200 54014 228
rect 57986 -200 58014 228
rect 61986 -200 62014 228
rect 65986 -200 66014 228
rect 69986 -200 70014 228
rect 73986 -200 74014 228
rect 77986 -200 78014 228
rect 81986 -200 82014 228
rect 85986 -200 86014 228
rect 89986 -200 90014 228
rect 93986 -200 94014 228
rect 97986 -200 98014 228
rect 101986 -200 102014 228
rect 105986 -200 106014 228
rect 109986 -200 110014 228
rect 113986 -200 114014 228
rect 117986 -200 118014 228
rect 121986 -200 122014 228
rect 125986 -200 126014 228
rect 129986 -200 130014 228
rect 133986 -200 134014 228
rect 137986 -200 138014 228
rect 141986 -200 142014 228
rect 145986 -200 146014 228
rect 149986 -200 150014 228
rect 153986 -200 154014 228
rect 157986 -200 158014 228
rect 161986 -200 162014 228
rect 165986 -200 166014 228
rect 169986 -200 170014 228
rect 173986 -200 174014 228
rect 177986 -200 178014 228
rect 181986 -200 182014 228
rect 185986 -200 186014 228
rect 189986 -200 190014 228
rect 193986 -200 194014 228
rect 197986 -200 198014 228
rect 201986 -200 202014 228
rect 205986 -200 206014 228
rect 209986 -200 210014 228
rect 213986 -200 214014 228
rect 217986 -200 218014 228
rect 221986 -200 222014 228
rect 225986 -200 226014 228
rect 229986 -200 230014 228
rect 233986 -200 234014 228
rect 237986 -200 238014 228
rect 241986 -200 242014 228
rect 245986 -200 246014 228
rect 249986 -200 250014 228
rect 253986 -200 254014 228
rect 257986 -200 258014 228
rect 261986 -200 262014 228
rect 265986 -200 266014 228
rect 269986 -200 270014 228
rect 273986 -200 274014 228
rect 277986 -200 278014 228
rect 281986 -200 282014 228
rect 285986 -200 286014 228
rect 289986 -200 290014 228
rect 293986 -200 294014 228
rect 297986 -200 298014 228
rect 301986 -200 302014 228
rect 305986 -200 306014 228
rect 309986 -200 310014 228
rect 313986 -200 314014 228
rect 317986 -200 318014 228
rect 321986 -200 322014 228
rect 325986 -200 326014 228
rect 329986 -200 330014 228
rect 333986 -200 334014 228
rect 337986 -200 338014 228
rect 341986 -200 342014 228
rect 345986 -200 346014 228
rect 349986 -200 350014 228
rect 353986 -200 354014 228
rect 357986 -200 358014 228
rect 361986 -200 362014 228
rect 365986 -200 366014 228
rect 369986 -200 370014 228
rect 373986 -200 374014 228
rect 377986 -200 378014 228
rect 381986 -200 382014 228
rect 385986 -200 386014 228
rect 389986 -200 390014 228
rect 393986 -200 394014 228
rect 397986 -200 398014 228
<< metal2 >>
rect 0 0 400000 28
<< labels >>
flabel metal2 s 0 0 28 28 0 FreeSans 16 0 0 0 victim
port 1 nsew signal input
rlabel metal2 s 399972 0 400000 28 0 victim_far
flabel metal1 s 1986 -200 2014 -172 0 FreeSans 16 0 0 0 cross1
port 2 nsew signal input
rlabel metal1 s 1986 200 2014 228 0 cross1_far
flabel metal1 s 5986 -200 6014 -172 0 FreeSans 16 0 0 0 cross2
port 3 nsew signal input
rlabel metal1 s 5986 200 6014 228 0 cross2_far
flabel metal1 s 9986 -200 10014 -172 0 FreeSans 16 0 0 0 cross3
port 4 nsew signal input
rlabel metal1 s 9986 200 10014 228 0 cross3_far
flabel metal1 s 13986 -200 14014 -172 0 FreeSans 16 0 0 0 cross4
port 5 nsew signal input
rlabel metal1 s 13986 200 14014 228 0 cross4_far
flabel metal1 s 17986 -200 18014 -172 0 FreeSans 16 0 0 0 cross5
port 6 nsew signal input
rlabel metal1 s 17986 200 18014 228 0 cross5_far
flabel metal1 s 21986 -200 22014 -172 0 FreeSans 16 0 0 0 cross6
port 7 nsew signal input
rlabel metal1 s 21986 200 22014 228 0 cross6_far
flabel metal1 s 25986 -200 26014 -172 0 FreeSans 16 0 0 0 cross7
port 8 nsew signal input
rlabel metal1 s 25986 200 26014 228 0 cross7_far
flabel metal1 s 29986 -200 30014 -172 0 FreeSans 16 0 0 0 cross8
port 9 nsew signal input
rlabel metal1 s 29986 200 30014 228 0 cross8_far
flabel metal1 s 33986 -200 34014 -172 0 FreeSans 16 0 0 0 cross9
port 10 nsew signal input
rlabel metal1 s 33986 200 34014 228 0 cross9_far
flabel metal1 s 37986 -200 38014 -172 0 FreeSans 16 0 0 0 cross10
port 11 nsew signal input
rlabel metal1 s 37986 200 38014 228 0 cross10_far
flabel metal1 s 41986 -200 42014 -172 0 FreeSans 16 0 0 0 cross11
port 12 nsew signal input
rlabel metal1 s 41986 200 42014 228 0 cross11_far
flabel metal1 s 45986 -200 46014 -172 0 FreeSans 16 0 0 0 cross12
port 13 nsew signal input
rlabel metal1 s 45986 200 46014 228 0 cross12_far
flabel metal1 s 49986 -200 50014 -172 0 FreeSans 16 0 0 0 cross13
port 14 nsew signal input
rlabel metal1 s 49986 200 50014 228 0 cross13_far
flabel metal1 s 53986 -200 54014 -172 0 FreeSans 16 0 0 0 cross14
port 15 nsew signal input
rlabel metal1 s 53986 200 54014 228 0 cross14_far
flabel metal1 s 57986 -200 58014 -172 0 FreeSans 16 0 0 0 cross15
port 16 nsew signal input
rlabel metal1 s 57986 200 58014 228 0 cross15_far
flabel metal1 s 61986 -200 62014 -172 0 FreeSans 16 0 0 0 cross16
port 17 nsew signal input
rlabel metal1 s 61986 200 62014 228 0 cross16_far
flabel metal1 s 65986 -200 66014 -172 0 FreeSans 16 0 0 0 cross17
port 18 nsew signal input
rlabel metal1 s 65986 200 66014 228 0 cross17_far
flabel metal1 s 69986 -200 70014 -172 0 FreeSans 16 0 0 0 cross18
port 19 nsew signal input
rlabel metal1 s 69986 200 70014 228 0 cross18_far
flabel metal1 s 73986 -200 74014 -172 0 FreeSans 16 0 0 0 cross19
port 20 nsew signal input
rlabel metal1 s 73986 200 74014 228 0 cross19_far
flabel metal1 s 77986 -200 78014 -172 0 FreeSans 16 0 0 0 cross20
port 21 nsew signal input
rlabel metal1 s 77986 200 78014 228 0 cross20_far
flabel metal1 s 81986 -200 82014 -172 0 FreeSans 16 0 0 0 cross21
port 22 nsew signal input
rlabel metal1 s 81986 200 82014 228 0 cross21_far
flabel metal1 s 85986 -200 86014 -172 0 FreeSans 16 0 0 0 cross22
port 23 nsew signal input
rlabel metal1 s 85986 200 86014 228 0 cross22_far
flabel metal1 s 89986 -200 90014 -172 0 FreeSans 16 0 0 0 cross23
port 24 nsew signal input
rlabel metal1 s 89986 200 90014 228 0 cross23_far
flabel metal1 s 93986 -200 94014 -172 0 FreeSans 16 0 0 0 cross24
port 25 nsew signal input
rlabel metal1 s 93986 200 94014 228 0 cross24_far
flabel metal1 s 97986 -200 98014 -172 0 FreeSans 16 0 0 0 cross25
port 26 nsew signal input
rlabel metal1 s 97986 200 98014 228 0 cross25_far
flabel metal1 s 101986 -200 102014 -172 0 FreeSans 16 0 0 0 cross26
port 27 nsew signal input
rlabel metal1 s 101986 200 102014 228 0 cross26_far
flabel metal1 s 105986 -200 106014 -172 0 FreeSans 16 0 0 0 cross27
port 28 nsew signal input
rlabel metal1 s 105986 200 106014 228 0 cross27_far
flabel metal1 s 109986 -200 110014 -172 0 FreeSans 16 0 0 0 cross28
port 29 nsew signal input
rlabel metal1 s 109986 200 110014 228 0 cross28_far
flabel metal1 s 113986 -200 114014 -172 0 FreeSans 16 0 0 0 cross29
port 30 nsew signal input
rlabel metal1 s 113986 200 114014 228 0 cross29_far
flabel metal1 s 117986 -200 118014 -172 0 FreeSans 16 0 0 0 cross30
port 31 nsew signal input
rlabel metal1 s 117986 200 118014 228 0 cross30_far
flabel metal1 s 121986 -200 122014 -172 0 FreeSans 16 0 0 0 cross31
port 32 nsew signal input
rlabel metal1 s 121986 200 122014 228 0 cross31_far
flabel metal1 s 125986 -200 126014 -172 0 FreeSans 16 0 0 0 cross32
port 33 nsew signal input
rlabel metal1 s 125986 200 126014 228 0 cross32_far
flabel metal1 s 129986 -200 130014 -172 0 FreeSans 16 0 0 0 cross33
port 34 nsew signal input
rlabel metal1 s 129986 200 130014 228 0 cross33_far
flabel metal1 s 133986 -200 134014 -172 0 FreeSans 16 0 0 0 cross34
port 35 nsew signal input
rlabel metal1 s 133986 200 134014 228 0 cross34_far
flabel metal1 s 137986 -200 138014 -172 0 FreeSans 16 0 0 0 cross35
port 36 nsew signal input
rlabel metal1 s 137986 200 138014 228 0 cross35_far
flabel metal1 s 141986 -200 142014 -172 0 FreeSans 16 0 0 0 cross36
port 37 nsew signal input
rlabel metal1 s 141986 200 142014 228 0 cross36_far
flabel metal1 s 145986 -200 146014 -172 0 FreeSans 16 0 0 0 cross37
port 38 nsew signal input
rlabel metal1 s 145986 200 146014 228 0 cross37_far
flabel metal1 s 149986 -200 150014 -172 0 FreeSans 16 0 0 0 cross38
port 39 nsew signal input
rlabel metal1 s 149986 200 150014 228 0 cross38_far
flabel metal1 s 153986 -200 154014 -172 0 FreeSans 16 0 0 0 cross39
port 40 nsew signal input
rlabel metal1 s 153986 200 154014 228 0 cross39_far
flabel metal1 s 157986 -200 158014 -172 0 FreeSans 16 0 0 0 cross40
port 41 nsew signal input
rlabel metal1 s 157986 200 158014 228 0 cross40_far
flabel metal1 s 161986 -200 162014 -172 0 FreeSans 16 0 0 0 cross41
port 42 nsew signal input
rlabel metal1 s 161986 200 162014 228 0 cross41_far
flabel metal1 s 165986 -200 166014 -172 0 FreeSans 16 0 0 0 cross42
port 43 nsew signal input
rlabel metal1 s 165986 200 166014 228 0 cross42_far
flabel metal1 s 169986 -200 170014 -172 0 FreeSans 16 0 0 0 cross43
port 44 nsew signal input
rlabel metal1 s 169986 200 170014 228 0 cross43_far
flabel metal1 s 173986 -200 174014 -172 0 FreeSans 16 0 0 0 cross44
port 45 nsew signal input
rlabel metal1 s 173986 200 174014 228 0 cross44_far
flabel metal1 s 177986 -200 178014 -172 0 FreeSans 16 0 0 0 cross45
port 46 nsew signal input
rlabel metal1 s 177986 200 178014 228 0 cross45_far
flabel metal1 s 181986 -200 182014 -172 0 FreeSans 16 0 0 0 cross46
port 47 nsew signal input
rlabel metal1 s 181986 200 182014 228 0 cross46_far
flabel metal1 s 185986 -200 186014 -172 0 FreeSans 16 0 0 0 cross47
port 48 nsew signal input
rlabel metal1 s 185986 200 186014 228 0 cross47_far
flabel metal1 s 189986 -200 190014 -172 0 FreeSans 16 0 0 0 cross48
port 49 nsew signal input
rlabel metal1 s 189986 200 190014 228 0 cross48_far
flabel metal1 s 193986 -200 194014 -172 0 FreeSans 16 0 0 0 cross49
port 50 nsew signal input
rlabel metal1 s 193986 200 194014 228 0 cross49_far
flabel metal1 s 197986 -200 198014 -172 0 FreeSans 16 0 0 0 cross50
port 51 nsew signal input
rlabel metal1 s 197986 200 198014 228 0 cross50_far
flabel metal1 s 201986 -200 202014 -172 0 FreeSans 16 0 0 0 cross51
port 52 nsew signal input
rlabel metal1 s 201986 200 202014 228 0 cross51_far
flabel metal1 s 205986 -200 206014 -172 0 FreeSans 16 0 0 0 cross52
port 53 nsew signal input
rlabel metal1 s 205986 200 206014 228 0 cross52_far
flabel metal1 s 209986 -200 210014 -172 0 FreeSans 16 0 0 0 cross53
port 54 nsew signal input
rlabel metal1 s 209986 200 210014 228 0 cross53_far
flabel metal1 s 213986 -200 214014 -172 0 FreeSans 16 0 0 0 cross54
port 55 nsew signal input
rlabel metal1 s 213986 200 214014 228 0 cross54_far
flabel metal1 s 217986 -200 218014 -172 0 FreeSans 16 0 0 0 cross55
port 56 nsew signal input
rlabel metal1 s 217986 200 218014 228 0 cross55_far
flabel metal1 s 221986 -200 222014 -172 0 FreeSans 16 0 0 0 cross56
port 57 nsew signal input
rlabel metal1 s 221986 200 222014 228 0 cross56_far
flabel metal1 s 225986 -200 226014 -172 0 FreeSans 16 0 0 0 cross57
port 58 nsew signal input
rlabel metal1 s 225986 200 226014 228 0 cross57_far
flabel metal1 s 229986 -200 230014 -172 0 FreeSans 16 0 0 0 cross58
port 59 nsew signal input
rlabel metal1 s 229986 200 230014 228 0 cross58_far
flabel metal1 s 233986 -200 234014 -172 0 FreeSans 16 0 0 0 cross59
port 60 nsew signal input
rlabel metal1 s 233986 200 234014 228 0 cross59_far
flabel metal1 s 237986 -200 238014 -172 0 FreeSans 16 0 0 0 cross60
port 61 nsew signal input
rlabel metal1 s 237986 200 238014 228 0 cross60_far
flabel metal1 s 241986 -200 242014 -172 0 FreeSans 16 0 0 0 cross61
port 62 nsew signal input
rlabel metal1 s 241986 200 242014 228 0 cross61_far
flabel metal1 s 245986 -200 246014 -172 0 FreeSans 16 0 0 0 cross62
port 63 nsew signal input
rlabel metal1 s 245986 200 246014 228 0 cross62_far
flabel metal1 s 249986 -200 250014 -172 0 FreeSans 16 0 0 0 cross63
port 64 nsew signal input
rlabel metal1 s 249986 200 250014 228 0 cross63_far
flabel metal1 s 253986 -200 254014 -172 0 FreeSans 16 0 0 0 cross64
port 65 nsew signal input
rlabel metal1 s 253986 200 254014 228 0 cross64_far
flabel metal1 s 257986 -200 258014 -172 0 FreeSans 16 0 0 0 cross65
port 66 nsew signal input
rlabel metal1 s 257986 200 258014 228 0 cross65_far
flabel metal1 s 261986 -200 262014 -172 0 FreeSans 16 0 0 0 cross66
port 67 nsew signal input
rlabel metal1 s 261986 200 262014 228 0 cross66_far
flabel metal1 s 265986 -200 266014 -172 0 FreeSans 16 0 0 0 cross67
port 68 nsew signal input
rlabel metal1 s 265986 200 266014 228 0 cross67_far
flabel metal1 s 269986 -200 270014 -172 0 FreeSans 16 0 0 0 cross68
port 69 nsew signal input
rlabel metal1 s 269986 200 270014 228 0 cross68_far
flabel metal1 s 273986 -200 274014 -172 0 FreeSans 16 0 0 0 cross69
port 70 nsew signal input
rlabel metal1 s 273986 200 274014 228 0 cross69_far
flabel metal1 s 277986 -200 278014 -172 0 FreeSans 16 0 0 0 cross70
port 71 nsew signal input
rlabel metal1 s 277986 200 278014 228 0 cross70_far
flabel metal1 s 281986 -200 282014 -172 0 FreeSans 16 0 0 0 cross71
port 72 nsew signal input
rlabel metal1 s 281986 200 282014 228 0 cross71_far
flabel metal1 s 285986 -200 286014 -172 0 FreeSans 16 0 0 0 cross72
port 73 nsew signal input
rlabel metal1 s 285986 200 286014 228 0 cross72_far
flabel metal1 s 289986 -200 290014 -172 0 FreeSans 16 0 0 0 cross73
port 74 nsew signal input
rlabel metal1 s 289986 200 290014 228 0 cross73_far
flabel metal1 s 293986 -200 294014 -172 0 FreeSans 16 0 0 0 cross74
port 75 nsew signal input
rlabel metal1 s 293986 200 294014 228 0 cross74_far
flabel metal1 s 297986 -200 298014 -172 0 FreeSans 16 0 0 0 cross75
port 76 nsew signal input
rlabel metal1 s 297986 200 298014 228 0 cross75_far
flabel metal1 s 301986 -200 302014 -172 0 FreeSans 16 0 0 0 cross76
port 77 nsew signal input
rlabel metal1 s 301986 200 302014 228 0 cross76_far
flabel metal1 s 305986 -200 306014 -172 0 FreeSans 16 0 0 0 cross77
port 78 nsew signal input
rlabel metal1 s 305986 200 306014 228 0 cross77_far
flabel metal1 s 309986 -200 310014 -172 0 FreeSans 16 0 0 0 cross78
port 79 nsew signal input
rlabel metal1 s 309986 200 310014 228 0 cross78_far
flabel metal1 s 313986 -200 314014 -172 0 FreeSans 16 0 0 0 cross79
port 80 nsew signal input
rlabel metal1 s 313986 200 314014 228 0 cross79_far
flabel metal1 s 317986 -200 318014 -172 0 FreeSans 16 0 0 0 cross80
port 81 nsew signal input
rlabel metal1 s 317986 200 318014 228 0 cross80_far
flabel metal1 s 321986 -200 322014 -172 0 FreeSans 16 0 0 0 cross81
port 82 nsew signal input
rlabel metal1 s 321986 200 322014 228 0 cross81_far
flabel metal1 s 325986 -200 326014 -172 0 FreeSans 16 0 0 0 cross82
port 83 nsew signal input
rlabel metal1 s 325986 200 326014 228 0 cross82_far
flabel metal1 s 329986 -200 330014 -172 0 FreeSans 16 0 0 0 cross83
port 84 nsew signal input
rlabel metal1 s 329986 200 330014 228 0 cross83_far
flabel metal1 s 333986 -200 334014 -172 0 FreeSans 16 0 0 0 cross84
port 85 nsew signal input
rlabel metal1 s 333986 200 334014 228 0 cross84_far
flabel metal1 s 337986 -200 338014 -172 0 FreeSans 16 0 0 0 cross85
port 86 nsew signal input
rlabel metal1 s 337986 200 338014 228 0 cross85_far
flabel metal1 s 341986 -200 342014 -172 0 FreeSans 16 0 0 0 cross86
port 87 nsew signal input
rlabel metal1 s 341986 200 342014 228 0 cross86_far
flabel metal1 s 345986 -200 346014 -172 0 FreeSans 16 0 0 0 cross87
port 88 nsew signal input
rlabel metal1 s 345986 200 346014 228 0 cross87_far
flabel metal1 s 349986 -200 350014 -172 0 FreeSans 16 0 0 0 cross88
port 89 nsew signal input
rlabel metal1 s 349986 200 350014 228 0 cross88_far
flabel metal1 s 353986 -200 354014 -172 0 FreeSans 16 0 0 0 cross89
port 90 nsew signal input
rlabel metal1 s 353986 200 354014 228 0 cross89_far
flabel metal1 s 357986 -200 358014 -172 0 FreeSans 16 0 0 0 cross90
port 91 nsew signal input
rlabel metal1 s 357986 200 358014 228 0 cross90_far
flabel metal1 s 361986 -200 362014 -172 0 FreeSans 16 0 0 0 cross91
port 92 nsew signal input
rlabel metal1 s 361986 200 362014 228 0 cross91_far
flabel metal1 s 365986 -200 366014 -172 0 FreeSans 16 0 0 0 cross92
port 93 nsew signal input
rlabel metal1 s 365986 200 366014 228 0 cross92_far
flabel metal1 s 369986 -200 370014 -172 0 FreeSans 16 0 0 0 cross93
port 94 nsew signal input
rlabel metal1 s 369986 200 370014 228 0 cross93_far
flabel metal1 s 373986 -200 374014 -172 0 FreeSans 16 0 0 0 cross94
port 95 nsew signal input
rlabel metal1 s 373986 200 374014 228 0 cross94_far
flabel metal1 s 377986 -200 378014 -172 0 FreeSans 16 0 0 0 cross95
port 96 nsew signal input
rlabel metal1 s 377986 200 378014 228 0 cross95_far
flabel metal1 s 381986 -200 382014 -172 0 FreeSans 16 0 0 0 cross96
port 97 nsew signal input
rlabel metal1 s 381986 200 382014 228 0 cross96_far
flabel metal1 s 385986 -200 386014 -172 0 FreeSans 16 0 0 0 cross97
port 98 nsew signal input
rlabel metal1 s 385986 200 386014 228 0 cross97_far
flabel metal1 s 389986 -200 390014 -172 0 FreeSans 16 0 0 0 cross98
port 99 nsew signal input
rlabel metal1 s 389986 200 390014 228 0 cross98_far
flabel metal1 s 393986 -200 394014 -172 0 FreeSans 16 0 0 0 cross99
port 100 nsew signal input
rlabel metal1 s 393986 200 394014 228 0 cross99_far
flabel metal1 s 397986 -200 398014 -172 0 FreeSans 16 0 0 0 cross100
port 101 nsew signal input
rlabel metal1 s 397986 200 398014 228 0 cross100_far
<< properties >>
string generator oxbow-reduce
<< end >>
