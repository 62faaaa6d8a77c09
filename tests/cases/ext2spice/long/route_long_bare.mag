magic
tech sky130A
magscale 1 2
timestamp 1798015953
<< checkpaint >>
rect -4332 4240 5074 4524
rect -4332 4202 162932 4240
rect -4332 -3708 165072 4202
rect -4332 -3980 5074 -3708
rect 157010 -3726 165072 -3708
<< nwell >>
rect -130 261 38 582
<< pwell >>
rect -89 38 -3 195
<< psubdiff >>
rect -63 145 -29 169
rect -63 64 -29 111
<< nsubdiff >>
rect -63 456 -29 480
rect -63 363 -29 422
rect -63 305 -29 329
<< psubdiffcont >>
rect -63 111 -29 145
<< nsubdiffcont >>
rect -63 422 -29 456
rect -63 329 -29 363
<< locali >>
rect -92 527 -63 561
rect -29 527 0 561
rect -75 456 -17 527
rect -75 422 -63 456
rect -29 422 -17 456
rect -75 363 -17 422
rect -75 329 -63 363
rect -29 329 -17 363
rect -75 294 -17 329
rect -200 215 60 255
rect -75 145 -17 162
rect -75 111 -63 145
rect -29 111 -17 145
rect -75 17 -17 111
rect -92 -17 -63 17
rect -29 -17 0 17
<< viali >>
rect -63 527 -29 561
rect 858 221 892 255
rect -63 -17 -29 17
<< metal1 >>
rect -400 561 100 592
rect -400 527 -63 561
rect -29 527 100 561
rect -400 496 100 527
rect 846 264 1004 270
rect 846 255 946 264
rect 846 221 858 255
rect 892 221 946 255
rect 846 212 946 221
rect 998 212 1004 264
rect 846 206 1004 212
rect 160942 264 161140 270
rect 160942 212 160948 264
rect 161000 212 161140 264
rect 160942 206 161140 212
rect -400 17 100 48
rect -400 -17 -63 17
rect -29 -17 100 17
rect -400 -48 100 -17
<< via1 >>
rect 946 212 998 264
rect 160948 212 161000 264
<< metal2 >>
rect 2000 280 159000 308
rect 940 212 946 264
rect 998 252 1004 264
rect 160942 252 160948 264
rect 998 224 160948 252
rect 998 212 1004 224
rect 160942 212 160948 224
rect 161000 212 161006 264
use sky130_fd_sc_hd__buf_8  xdrv0 $PDKPATH/libs.ref/sky130_fd_sc_hd/mag
timestamp 1756970231
transform 1 0 0 0 1 0
box -38 -48 1142 592
<< labels >>
rlabel metal1 161100 221 161140 255 0 OUT
port 1 nsew
rlabel metal2 2000 280 2040 308 0 NB
port 2 nsew
rlabel locali -200 215 -166 255 0 IN
port 3 nsew
<< end >>
