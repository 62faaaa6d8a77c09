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
rect 200032 0 219968 28
rect 240032 0 259968 28
rect 280032 0 299968 28
rect 320032 0 339968 28
rect 360032 0 379968 28
rect 19968 -44 19974 72
rect 19974 8 20026 20
rect 20026 -44 20032 72
rect 39968 -44 39974 72
rect 39974 8 40026 20
rect 40026 -44 40032 72
rect 59968 -44 59974 72
rect 59974 8 60026 20
rect 60026 -44 60032 72
rect 79968 -44 79974 72
rect 79974 8 80026 20
rect 80026 -44 80032 72
rect 99968 -44 99974 72
rect 99974 8 100026 20
rect 100026 -44 100032 72
rect 119968 -44 119974 72
rect 119974 8 120026 20
rect 120026 -44 120032 72
rect 139968 -44 139974 72
rect 139974 8 140026 20
rect 140026 -44 140032 72
rect 159968 -44 159974 72
rect 159974 8 160026 20
rect 160026 -44 160032 72
rect 179968 -44 179974 72
rect 179974 8 180026 20
rect 180026 -44 180032 72
rect 199968 -44 199974 72
rect 199974 8 200026 20
rect 200026 -44 200032 72
rect 219968 -44 219974 72
rect 219974 8 220026 20
rect 220026 -44 220032 72
rect 239968 -44 239974 72
rect 239974 8 240026 20
rect 240026 -44 240032 72
rect 259968 -44 259974 72
rect 259974 8 260026 20
rect 260026 -44 260032 72
rect 279968 -44 279974 72
rect 279974 8 280026 20
rect 280026 -44 280032 72
rect 299968 -44 299974 72
rect 299974 8 300026 20
rect 300026 -44 300032 72
rect 319968 -44 319974 72
rect 319974 8 320026 20
rect 320026 -44 320032 72
rect 339968 -44 339974 72
rect 339974 8 340026 20
rect 340026 -44 340032 72
rect 359968 -44 359974 72
rect 359974 8 360026 20
rect 360026 -44 360032 72
rect 379968 -44 379974 72
rect 379974 8 380026 20
rect 380026 -44 380032 72
<< via1 >>
rect 19974 -44 20026 8
rect 19974 20 20026 72
rect 39974 -44 40026 8
rect 39974 20 40026 72
rect 59974 -44 60026 8
rect 59974 20 60026 72
rect 79974 -44 80026 8
rect 79974 20 80026 72
rect 99974 -44 100026 8
rect 99974 20 100026 72
rect 119974 -44 120026 8
rect 119974 20 120026 72
rect 139974 -44 140026 8
rect 139974 20 140026 72
rect 159974 -44 160026 8
rect 159974 20 160026 72
rect 179974 -44 180026 8
rect 179974 20 180026 72
rect 199974 -44 200026 8
rect 199974 20 200026 72
rect 219974 -44 220026 8
rect 219974 20 220026 72
rect 239974 -44 240026 8
rect 239974 20 240026 72
rect 259974 -44 260026 8
rect 259974 20 260026 72
rect 279974 -44 280026 8
rect 279974 20 280026 72
rect 299974 -44 300026 8
rect 299974 20 300026 72
rect 319974 -44 320026 8
rect 319974 20 320026 72
rect 339974 -44 340026 8
rect 339974 20 340026 72
rect 359974 -44 360026 8
rect 359974 20 360026 72
rect 379974 -44 380026 8
rect 379974 20 380026 72
<< metal2 >>
rect 20032 0 39968 28
rect 60032 0 79968 28
rect 100032 0 119968 28
rect 140032 0 159968 28
rect 180032 0 199968 28
rect 220032 0 239968 28
rect 260032 0 279968 28
rect 300032 0 319968 28
rect 340032 0 359968 28
rect 380032 0 400000 28
rect 19968 -44 19974 72
rect 19974 8 20026 20
rect 20026 -44 20032 72
rect 39968 -44 39974 72
rect 39974 8 40026 20
rect 40026 -44 40032 72
rect 59968 -44 59974 72
rect 59974 8 60026 20
rect 60026 -44 60032 72
rect 79968 -44 79974 72
rect 79974 8 80026 20
rect 80026 -44 80032 72
rect 99968 -44 99974 72
rect 99974 8 100026 20
rect 100026 -44 100032 72
rect 119968 -44 119974 72
rect 119974 8 120026 20
rect 120026 -44 120032 72
rect 139968 -44 139974 72
rect 139974 8 140026 20
rect 140026 -44 140032 72
rect 159968 -44 159974 72
rect 159974 8 160026 20
rect 160026 -44 160032 72
rect 179968 -44 179974 72
rect 179974 8 180026 20
rect 180026 -44 180032 72
rect 199968 -44 199974 72
rect 199974 8 200026 20
rect 200026 -44 200032 72
rect 219968 -44 219974 72
rect 219974 8 220026 20
rect 220026 -44 220032 72
rect 239968 -44 239974 72
rect 239974 8 240026 20
rect 240026 -44 240032 72
rect 259968 -44 259974 72
rect 259974 8 260026 20
rect 260026 -44 260032 72
rect 279968 -44 279974 72
rect 279974 8 280026 20
rect 280026 -44 280032 72
rect 299968 -44 299974 72
rect 299974 8 300026 20
rect 300026 -44 300032 72
rect 319968 -44 319974 72
rect 319974 8 320026 20
rect 320026 -44 320032 72
rect 339968 -44 339974 72
rect 339974 8 340026 20
rect 340026 -44 340032 72
rect 359968 -44 359974 72
rect 359974 8 360026 20
rect 360026 -44 360032 72
rect 379968 -44 379974 72
rect 379974 8 380026 20
rect 380026 -44 380032 72
<< labels >>
flabel metal1 s 0 0 28 28 0 FreeSans 16 0 0 0 victim
port 1 nsew signal input
rlabel metal2 s 399972 0 400000 28 0 victim_far
<< properties >>
string generator oxbow-reduce
<< end >>
