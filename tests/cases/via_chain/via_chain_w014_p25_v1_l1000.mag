magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 4968 28
rect 10032 0 14968 28
rect 20032 0 24968 28
rect 30032 0 34968 28
rect 40032 0 44968 28
rect 50032 0 54968 28
rect 60032 0 64968 28
rect 70032 0 74968 28
rect 80032 0 84968 28
rect 90032 0 94968 28
rect 100032 0 104968 28
rect 110032 0 114968 28
rect 120032 0 124968 28
rect 130032 0 134968 28
rect 140032 0 144968 28
rect 150032 0 154968 28
rect 160032 0 164968 28
rect 170032 0 174968 28
rect 180032 0 184968 28
rect 190032 0 194968 28
rect 4968 -12 4974 40
rect 5026 -12 5032 40
rect 9968 -12 9974 40
rect 10026 -12 10032 40
rect 14968 -12 14974 40
rect 15026 -12 15032 40
rect 19968 -12 19974 40
rect 20026 -12 20032 40
rect 24968 -12 24974 40
rect 25026 -12 25032 40
rect 29968 -12 29974 40
rect 30026 -12 30032 40
rect 34968 -12 34974 40
rect 35026 -12 35032 40
rect 39968 -12 39974 40
rect 40026 -12 40032 40
rect 44968 -12 44974 40
rect 45026 -12 45032 40
rect 49968 -12 49974 40
rect 50026 -12 50032 40
rect 54968 -12 54974 40
rect 55026 -12 55032 40
rect 59968 -12 59974 40
rect 60026 -12 60032 40
rect 64968 -12 64974 40
rect 65026 -12 65032 40
rect 69968 -12 69974 40
rect 70026 -12 70032 40
rect 74968 -12 74974 40
rect 75026 -12 75032 40
rect 79968 -12 79974 40
rect 80026 -12 80032 40
rect 84968 -12 84974 40
rect 85026 -12 85032 40
rect 89968 -12 89974 40
rect 90026 -12 90032 40
rect 94968 -12 94974 40
rect 95026 -12 95032 40
rect 99968 -12 99974 40
rect 100026 -12 100032 40
rect 104968 -12 104974 40
rect 105026 -12 105032 40
rect 109968 -12 109974 40
rect 110026 -12 110032 40
rect 114968 -12 114974 40
rect 115026 -12 115032 40
rect 119968 -12 119974 40
rect 120026 -12 120032 40
rect 124968 -12 124974 40
rect 125026 -12 125032 40
rect 129968 -12 129974 40
rect 130026 -12 130032 40
rect 134968 -12 134974 40
rect 135026 -12 135032 40
rect 139968 -12 139974 40
rect 140026 -12 140032 40
rect 144968 -12 144974 40
rect 145026 -12 145032 40
rect 149968 -12 149974 40
rect 150026 -12 150032 40
rect 154968 -12 154974 40
rect 155026 -12 155032 40
rect 159968 -12 159974 40
rect 160026 -12 160032 40
rect 164968 -12 164974 40
rect 165026 -12 165032 40
rect 169968 -12 169974 40
rect 170026 -12 170032 40
rect 174968 -12 174974 40
rect 175026 -12 175032 40
rect 179968 -12 179974 40
rect 180026 -12 180032 40
rect 184968 -12 184974 40
rect 185026 -12 185032 40
rect 189968 -12 189974 40
rect 190026 -12 190032 40
rect 194968 -12 194974 40
rect 195026 -12 195032 40
<< via1 >>
rect 4974 -12 5026 40
rect 9974 -12 10026 40
rect 14974 -12 15026 40
rect 19974 -12 20026 40
rect 24974 -12 25026 40
rect 29974 -12 30026 40
rect 34974 -12 35026 40
rect 39974 -12 40026 40
rect 44974 -12 45026 40
rect 49974 -12 50026 40
rect 54974 -12 55026 40
rect 59974 -12 60026 40
rect 64974 -12 65026 40
rect 69974 -12 70026 40
rect 74974 -12 75026 40
rect 79974 -12 80026 40
rect 84974 -12 85026 40
rect 89974 -12 90026 40
rect 94974 -12 95026 40
rect 99974 -12 100026 40
rect 104974 -12 105026 40
rect 109974 -12 110026 40
rect 114974 -12 115026 40
rect 119974 -12 120026 40
rect 124974 -12 125026 40
rect 129974 -12 130026 40
rect 134974 -12 135026 40
rect 139974 -12 140026 40
rect 144974 -12 145026 40
rect 149974 -12 150026 40
rect 154974 -12 155026 40
rect 159974 -12 160026 40
rect 164974 -12 165026 40
rect 169974 -12 170026 40
rect 174974 -12 175026 40
rect 179974 -12 180026 40
rect 184974 -12 185026 40
rect 189974 -12 190026 40
rect 194974 -12 195026 40
<< metal2 >>
rect 5032 0 9968 28
rect 15032 0 19968 28
rect 25032 0 29968 28
rect 35032 0 39968 28
rect 45032 0 49968 28
rect 55032 0 59968 28
rect 65032 0 69968 28
rect 75032 0 79968 28
rect 85032 0 89968 28
rect 95032 0 99968 28
rect 105032 0 109968 28
rect 115032 0 119968 28
rect 125032 0 129968 28
rect 135032 0 139968 28
rect 145032 0 149968 28
rect 155032 0 159968 28
rect 165032 0 169968 28
rect 175032 0 179968 28
rect 185032 0 189968 28
rect 195032 0 200000 28
rect 4968 -12 4974 40
rect 5026 -12 5032 40
rect 9968 -12 9974 40
rect 10026 -12 10032 40
rect 14968 -12 14974 40
rect 15026 -12 15032 40
rect 19968 -12 19974 40
rect 20026 -12 20032 40
rect 24968 -12 24974 40
rect 25026 -12 25032 40
rect 29968 -12 29974 40
rect 30026 -12 30032 40
rect 34968 -12 34974 40
rect 35026 -12 35032 40
rect 39968 -12 39974 40
rect 40026 -12 40032 40
rect 44968 -12 44974 40
rect 45026 -12 45032 40
rect 49968 -12 49974 40
rect 50026 -12 50032 40
rect 54968 -12 54974 40
rect 55026 -12 55032 40
rect 59968 -12 59974 40
rect 60026 -12 60032 40
rect 64968 -12 64974 40
rect 65026 -12 65032 40
rect 69968 -12 69974 40
rect 70026 -12 70032 40
rect 74968 -12 74974 40
rect 75026 -12 75032 40
rect 79968 -12 79974 40
rect 80026 -12 80032 40
rect 84968 -12 84974 40
rect 85026 -12 85032 40
rect 89968 -12 89974 40
rect 90026 -12 90032 40
rect 94968 -12 94974 40
rect 95026 -12 95032 40
rect 99968 -12 99974 40
rect 100026 -12 100032 40
rect 104968 -12 104974 40
rect 105026 -12 105032 40
rect 109968 -12 109974 40
rect 110026 -12 110032 40
rect 114968 -12 114974 40
rect 115026 -12 115032 40
rect 119968 -12 119974 40
rect 120026 -12 120032 40
rect 124968 -12 124974 40
rect 125026 -12 125032 40
rect 129968 -12 129974 40
rect 130026 -12 130032 40
rect 134968 -12 134974 40
rect 135026 -12 135032 40
rect 139968 -12 139974 40
rect 140026 -12 140032 40
rect 144968 -12 144974 40
rect 145026 -12 145032 40
rect 149968 -12 149974 40
rect 150026 -12 150032 40
rect 154968 -12 154974 40
rect 155026 -12 155032 40
rect 159968 -12 159974 40
rect 160026 -12 160032 40
rect 164968 -12 164974 40
rect 165026 -12 165032 40
rect 169968 -12 169974 40
rect 170026 -12 170032 40
rect 174968 -12 174974 40
rect 175026 -12 175032 40
rect 179968 -12 179974 40
rect 180026 -12 180032 40
rect 184968 -12 184974 40
rect 185026 -12 185032 40
rect 189968 -12 189974 40
rect 190026 -12 190032 40
rect 194968 -12 194974 40
rect 195026 -12 195032 40
<< labels >>
flabel metal1 s 0 0 28 28 0 FreeSans 16 0 0 0 victim
port 1 nsew signal input
rlabel metal2 s 199972 0 200000 28 0 victim_far
<< properties >>
string generator oxbow-reduce
<< end >>
