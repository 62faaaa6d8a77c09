magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 3968 28
rect 8032 0 11968 28
rect 16032 0 19968 28
rect 24032 0 27968 28
rect 32032 0 35968 28
rect 40032 0 43968 28
rect 48032 0 51968 28
rect 56032 0 60000 28
rect 3968 -44 3974 72
rect 3974 8 4026 20
rect 4026 -44 4032 72
rect 7968 -44 7974 72
rect 7974 8 8026 20
rect 8026 -44 8032 72
rect 11968 -44 11974 72
rect 11974 8 12026 20
rect 12026 -44 12032 72
rect 15968 -44 15974 72
rect 15974 8 16026 20
rect 16026 -44 16032 72
rect 19968 -44 19974 72
rect 19974 8 20026 20
rect 20026 -44 20032 72
rect 23968 -44 23974 72
rect 23974 8 24026 20
rect 24026 -44 24032 72
rect 27968 -44 27974 72
rect 27974 8 28026 20
rect 28026 -44 28032 72
rect 31968 -44 31974 72
rect 31974 8 32026 20
rect 32026 -44 32032 72
rect 35968 -44 35974 72
rect 35974 8 36026 20
rect 36026 -44 36032 72
rect 39968 -44 39974 72
rect 39974 8 40026 20
rect 40026 -44 40032 72
rect 43968 -44 43974 72
rect 43974 8 44026 20
rect 44026 -44 44032 72
rect 47968 -44 47974 72
rect 47974 8 48026 20
rect 48026 -44 48032 72
rect 51968 -44 51974 72
rect 51974 8 52026 20
rect 52026 -44 52032 72
rect 55968 -44 55974 72
rect 55974 8 56026 20
rect 56026 -44 56032 72
<< via1 >>
rect 3974 -44 4026 8
rect 3974 20 4026 72
rect 7974 -44 8026 8
rect 7974 20 8026 72
rect 11974 -44 12026 8
rect 11974 20 12026 72
rect 15974 -44 16026 8
rect 15974 20 16026 72
rect 19974 -44 20026 8
rect 19974 20 20026 72
rect 23974 -44 24026 8
rect 23974 20 24026 72
rect 27974 -44 28026 8
rect 27974 20 28026 72
rect 31974 -44 32026 8
rect 31974 20 32026 72
rect 35974 -44 36026 8
rect 35974 20 36026 72
rect 39974 -44 40026 8
rect 39974 20 40026 72
rect 43974 -44 44026 8
rect 43974 20 44026 72
rect 47974 -44 48026 8
rect 47974 20 48026 72
rect 51974 -44 52026 8
rect 51974 20 52026 72
rect 55974 -44 56026 8
rect 55974 20 56026 72
<< metal2 >>
rect 4032 0 7968 28
rect 12032 0 15968 28
rect 20032 0 23968 28
rect 28032 0 31968 28
rect 36032 0 39968 28
rect 44032 0 47968 28
rect 52032 0 55968 28
rect 3968 -44 3974 72
rect 3974 8 4026 20
rect 4026 -44 4032 72
rect 7968 -44 7974 72
rect 7974 8 8026 20
rect 8026 -44 8032 72
rect 11968 -44 11974 72
rect 11974 8 12026 20
rect 12026 -44 12032 72
rect 15968 -44 15974 72
rect 15974 8 16026 20
rect 16026 -44 16032 72
rect 19968 -44 19974 72
rect 19974 8 20026 20
rect 20026 -44 20032 72
rect 23968 -44 23974 72
rect 23974 8 24026 20
rect 24026 -44 24032 72
rect 27968 -44 27974 72
rect 27974 8 28026 20
rect 28026 -44 28032 72
rect 31968 -44 31974 72
rect 31974 8 32026 20
rect 32026 -44 32032 72
rect 35968 -44 35974 72
rect 35974 8 36026 20
rect 36026 -44 36032 72
rect 39968 -44 39974 72
rect 39974 8 40026 20
rect 40026 -44 40032 72
rect 43968 -44 43974 72
rect 43974 8 44026 20
rect 44026 -44 44032 72
rect 47968 -44 47974 72
rect 47974 8 48026 20
rect 48026 -44 48032 72
rect 51968 -44 51974 72
rect 51974 8 52026 20
rect 52026 -44 52032 72
rect 55968 -44 55974 72
rect 55974 8 56026 20
rect 56026 -44 56032 72
<< labels >>
flabel metal1 s 0 0 28 28 0 FreeSans 16 0 0 0 victim
port 1 nsew signal input
rlabel metal1 s 59972 0 60000 28 0 victim_far
<< properties >>
string generator oxbow-reduce
<< end >>
