magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 300000 28
rect 0 428 800 1228
rect 956 428 1756 1228
rect 1912 428 2712 1228
rect 2868 428 3668 1228
rect 3824 428 4624 1228
rect 4780 428 5580 1228
rect 5736 428 6536 1228
rect 6692 428 7492 1228
rect 7648 428 8448 1228
rect 8604 428 9404 1228
rect 9560 428 10360 1228
rect 10516 428 11316 1228
rect 11472 428 12272 1228
rect 12428 428 13228 1228
rect 13384 428 14184 1228
rect 14340 428 15140 1228
rect 15296 428 16096 1228
rect 16252 428 17052 1228
rect 17208 428 18008 1228
rect 18164 428 18964 1228
rect 19120 428 19920 1228
rect 20076 428 20876 1228
rect 21032 428 21832 1228
rect 21988 428 22788 1228
rect 22944 428 23744 1228
rect 23900 428 24700 1228
rect 24856 428 25656 1228
rect 25812 428 26612 1228
rect 26768 428 27568 1228
rect 27724 428 28524 1228
rect 28680 428 29480 1228
rect 29636 428 30436 1228
rect 30592 428 31392 1228
rect 31548 428 32348 1228
rect 32504 428 33304 1228
rect 33460 428 34260 1228
rect 34416 428 35216 1228
rect 35372 428 36172 1228
rect 36328 428 37128 1228
rect 37284 428 38084 1228
rect 38240 428 39040 1228
rect 39196 428 39996 1228
rect 40152 428 40952 1228
rect 41108 428 41908 1228
rect 42064 428 42864 1228
rect 43020 428 43820 1228
rect 43976 428 44776 1228
rect 44932 428 45732 1228
rect 45888 428 46688 1228
rect 46844 428 47644 1228
rect 47800 428 48600 1228
rect 48756 428 49556 1228
rect 49712 428 50512 1228
rect 50668 428 51468 1228
rect 51624 428 52424 1228
rect 52580 428 53380 1228
rect 53536 428 54336 1228
rect 54492 428 55292 1228
rect 55448 428 56248 1228
rect 56404 428 57204 1228
rect 57360 428 58160 1228
rect 58316 428 59116 1228
rect 59272 428 60072 1228
rect 60228 428 61028 1228
rect 61184 428 61984 1228
rect 62140 428 62940 1228
rect 63096 428 63896 1228
rect 64052 428 64852 1228
rect 65008 428 65808 1228
rect 65964 428 66764 1228
rect 66920 428 67720 1228
rect 67876 428 68676 1228
rect 68832 428 69632 1228
rect 69788 428 70588 1228
rect 70744 428 71544 1228
rect 71700 428 72500 1228
rect 72656 428 73456 1228
rect 73612 428 74412 1228
rect 74568 428 75368 1228
rect 75524 428 76324 1228
rect 76480 428 77280 1228
rect 77436 428 78236 1228
rect 78392 428 79192 1228
rect 79348 428 80148 1228
rect 80304 428 81104 1228
rect 81260 428 82060 1228
rect 82216 428 83016 1228
rect 83172 428 83972 1228
rect 84128 428 84928 1228
rect 85084 428 85884 1228
rect 86040 428 86840 1228
rect 86996 428 87796 1228
rect 87952 428 88752 1228
rect 88908 428 89708 1228
rect 89864 428 90664 1228
rect 90820 428 91620 1228
rect 91776 428 92576 1228
rect 92732 428 93532 1228
rect 93688 428 94488 1228
rect 94644 428 95444 1228
rect 95600 428 96400 1228
rect 96556 428 97356 1228
rect 97512 428 98312 1228
rect 98468 428 99268 1228
rect 99424 428 100224 1228
rect 100380 428 101180 1228
rect 101336 428 102136 1228
rect 102292 428 103092 1228
rect 103248 428 104048 1228
rect 104204 428 105004 1228
rect 105160 428 105960 1228
rect 106116 428 106916 1228
rect 107072 428 107872 1228
rect 108028 428 108828 1228
rect 108984 428 109784 1228
rect 109940 428 110740 1228
rect 110896 428 111696 1228
rect 111852 428 112652 1228
rect 112808 428 113608 1228
rect 113764 428 114564 1228
rect 114720 428 115520 1228
rect 115676 428 116476 1228
rect 116632 428 117432 1228
rect 117588 428 118388 1228
rect 118544 428 119344 1228
rect 119500 428 120300 1228
rect 120456 428 121256 1228
rect 121412 428 122212 1228
rect 122368 428 123168 1228
rect 123324 428 124124 1228
rect 124280 428 125080 1228
rect 125236 428 126036 1228
rect 126192 428 126992 1228
rect 127148 428 127948 1228
rect 128104 428 128904 1228
rect 129060 428 129860 1228
rect 130016 428 130816 1228
rect 130972 428 131772 1228
rect 131928 428 132728 1228
rect 132884 428 133684 1228
rect 133840 428 134640 1228
rect 134796 428 135596 1228
rect 135752 428 136552 1228
rect 136708 428 137508 1228
rect 137664 428 138464 1228
rect 138620 428 139420 1228
rect 139576 428 140376 1228
rect 140532 428 141332 1228
rect 141488 428 142288 1228
rect 142444 428 143244 1228
rect 143400 428 144200 1228
rect 144356 428 145156 1228
rect 145312 428 146112 1228
rect 146268 428 147068 1228
rect 147224 428 148024 1228
rect 148180 428 148980 1228
rect 149136 428 149936 1228
rect 150092 428 150892 1228
rect 151048 428 151848 1228
rect 152004 428 152804 1228
rect 152960 428 153760 1228
rect 153916 428 154716 1228
rect 154872 428 155672 1228
rect 155828 428 156628 1228
rect 156784 428 157584 1228
rect 157740 428 158540 1228
rect 158696 428 159496 1228
rect 159652 428 160452 1228
rect 160608 428 161408 1228
rect 161564 428 162364 1228
rect 162520 428 163320 1228
rect 163476 428 164276 1228
rect 164432 428 165232 1228
rect 165388 428 166188 1228
rect 166344 428 167144 1228
rect 167300 428 168100 1228
rect 168256 428 169056 1228
rect 169212 428 170012 1228
rect 170168 428 170968 1228
rect 171124 428 171924 1228
rect 172080 428 172880 1228
rect 173036 428 173836 1228
rect 173992 428 174792 1228
rect 174948 428 175748 1228
rect 175904 428 176704 1228
rect 176860 428 177660 1228
rect 177816 428 178616 1228
rect 178772 428 179572 1228
rect 179728 428 180528 1228
rect 180684 428 181484 1228
rect 181640 428 182440 1228
rect 182596 428 183396 1228
rect 183552 428 184352 1228
rect 184508 428 185308 1228
rect 185464 428 186264 1228
rect 186420 428 187220 1228
rect 187376 428 188176 1228
rect 188332 428 189132 1228
rect 189288 428 190088 1228
rect 190244 428 191044 1228
rect 191200 428 192000 1228
rect 192156 428 192956 1228
rect 193112 428 193912 1228
rect 194068 428 194868 1228
rect 195024 428 195824 1228
rect 195980 428 196780 1228
rect 196936 428 197736 1228
rect 197892 428 198692 1228
rect 198848 428 199648 1228
rect 199804 428 200604 1228
rect 200760 428 201560 1228
rect 201716 428 202516 1228
rect 202672 428 203472 1228
rect 203628 428 204428 1228
rect 204584 428 205384 1228
rect 205540 428 206340 1228
rect 206496 428 207296 1228
rect 207452 428 208252 1228
rect 208408 428 209208 1228
rect 209364 428 210164 1228
rect 210320 428 211120 1228
rect 211276 428 212076 1228
rect 212232 428 213032 1228
rect 213188 428 213988 1228
rect 214144 428 214944 1228
rect 215100 428 215900 1228
rect 216056 428 216856 1228
rect 217012 428 217812 1228
rect 217968 428 218768 1228
rect 218924 428 219724 1228
rect 219880 428 220680 1228
rect 220836 428 221636 1228
rect 221792 428 222592 1228
rect 222748 428 223548 1228
rect 223704 428 224504 1228
rect 224660 428 225460 1228
rect 225616 428 226416 1228
rect 226572 428 227372 1228
rect 227528 428 228328 1228
rect 228484 428 229284 1228
rect 229440 428 230240 1228
rect 230396 428 231196 1228
rect 231352 428 232152 1228
rect 232308 428 233108 1228
rect 233264 428 234064 1228
rect 234220 428 235020 1228
rect 235176 428 235976 1228
rect 236132 428 236932 1228
rect 237088 428 237888 1228
rect 238044 428 238844 1228
rect 239000 428 239800 1228
rect 239956 428 240756 1228
rect 240912 428 241712 1228
rect 241868 428 242668 1228
rect 242824 428 243624 1228
rect 243780 428 244580 1228
rect 244736 428 245536 1228
rect 245692 428 246492 1228
rect 246648 428 247448 1228
rect 247604 428 248404 1228
rect 248560 428 249360 1228
rect 249516 428 250316 1228
rect 250472 428 251272 1228
rect 251428 428 252228 1228
rect 252384 428 253184 1228
rect 253340 428 254140 1228
rect 254296 428 255096 1228
rect 255252 428 256052 1228
rect 256208 428 257008 1228
rect 257164 428 257964 1228
rect 258120 428 258920 1228
rect 259076 428 259876 1228
rect 260032 428 260832 1228
rect 260988 428 261788 1228
rect 261944 428 262744 1228
rect 262900 428 263700 1228
rect 263856 428 264656 1228
rect 264812 428 265612 1228
rect 265768 428 266568 1228
rect 266724 428 267524 1228
rect 267680 428 268480 1228
rect 268636 428 269436 1228
rect 269592 428 270392 1228
rect 270548 428 271348 1228
rect 271504 428 272304 1228
rect 272460 428 273260 1228
rect 273416 428 274216 1228
rect 274372 428 275172 1228
rect 275328 428 276128 1228
rect 276284 428 277084 1228
rect 277240 428 278040 1228
rect 278196 428 278996 1228
rect 279152 428 279952 1228
rect 280108 428 280908 1228
rect 281064 428 281864 1228
rect 282020 428 282820 1228
rect 282976 428 283776 1228
rect 283932 428 284732 1228
rect 284888 428 285688 1228
rect 285844 428 286644 1228
rect 286800 428 287600 1228
rect 287756 428 288556 1228
rect 288712 428 289512 1228
rect 289668 428 290468 1228
rect 290624 428 291424 1228
rect 291580 428 292380 1228
rect 292536 428 293336 1228
rect 293492 428 294292 1228
rect 294448 428 295248 1228
rect 295404 428 296204 1228
rect 296360 428 297160 1228
rect 297316 428 298116 1228
rect 298272 428 299072 1228
rect 0 1384 800 2184
rect 956 1384 1756 2184
rect 1912 1384 2712 2184
rect 2868 1384 3668 2184
rect 3824 1384 4624 2184
rect 4780 1384 5580 2184
rect 5736 1384 6536 2184
rect 6692 1384 7492 2184
rect 7648 1384 8448 2184
rect 8604 1384 9404 2184
rect 9560 1384 10360 2184
rect 10516 1384 11316 2184
rect 11472 1384 12272 2184
rect 12428 1384 13228 2184
rect 13384 1384 14184 2184
rect 14340 1384 15140 2184
rect 15296 1384 16096 2184
rect 16252 1384 17052 2184
rect 17208 1384 18008 2184
rect 18164 1384 18964 2184
rect 19120 1384 19920 2184
rect 20076 1384 20876 2184
rect 21032 1384 21832 2184
rect 21988 1384 22788 2184
rect 22944 1384 23744 2184
rect 23900 1384 24700 2184
rect 24856 1384 25656 2184
rect 25812 1384 26612 2184
rect 26768 1384 27568 2184
rect 27724 1384 28524 2184
rect 28680 1384 29480 2184
rect 29636 1384 30436 2184
rect 30592 1384 31392 2184
rect 31548 1384 32348 2184
rect 32504 1384 33304 2184
rect 33460 1384 34260 2184
rect 34416 1384 35216 2184
rect 35372 1384 36172 2184
rect 36328 1384 37128 2184
rect 37284 1384 38084 2184
rect 38240 1384 39040 2184
rect 39196 1384 39996 2184
rect 40152 1384 40952 2184
rect 41108 1384 41908 2184
rect 42064 1384 42864 2184
rect 43020 1384 43820 2184
rect 43976 1384 44776 2184
rect 44932 1384 45732 2184
rect 45888 1384 46688 2184
rect 46844 1384 47644 2184
rect 47800 1384 48600 2184
rect 48756 1384 49556 2184
rect 49712 1384 50512 2184
rect 50668 1384 51468 2184
rect 51624 1384 52424 2184
rect 52580 1384 53380 2184
rect 53536 1384 54336 2184
rect 54492 1384 55292 2184
rect 55448 1384 56248 2184
rect 56404 1384 57204 2184
rect 57360 1384 58160 2184
rect 58316 1384 59116 2184
rect 59272 1384 60072 2184
rect 60228 1384 61028 2184
rect 61184 1384 61984 2184
rect 62140 1384 62940 2184
rect 63096 1384 63896 2184
rect 64052 1384 64852 2184
rect 65008 1384 65808 2184
rect 65964 1384 66764 2184
rect 66920 1384 67720 2184
rect 67876 1384 68676 2184
rect 68832 1384 69632 2184
rect 69788 1384 70588 2184
rect 70744 1384 71544 2184
rect 71700 1384 72500 2184
rect 72656 1384 73456 2184
rect 73612 1384 74412 2184
rect 74568 1384 75368 2184
rect 75524 1384 76324 2184
rect 76480 1384 77280 2184
rect 77436 1384 78236 2184
rect 78392 1384 79192 2184
rect 79348 1384 80148 2184
rect 80304 1384 81104 2184
rect 81260 1384 82060 2184
rect 82216 1384 83016 2184
rect 83172 1384 83972 2184
rect 84128 1384 84928 2184
rect 85084 1384 85884 2184
rect 86040 1384 86840 2184
rect 86996 1384 87796 2184
rect 87952 1384 88752 2184
rect 88908 1384 89708 2184
rect 89864 1384 90664 2184
rect 90820 1384 91620 2184
rect 91776 1384 92576 2184
rect 92732 1384 93532 2184
rect 93688 1384 94488 2184
rect 94644 1384 95444 2184
rect 95600 1384 96400 2184
rect 96556 1384 97356 2184
rect 97512 1384 98312 2184
rect 98468 1384 99268 2184
rect 99424 1384 100224 2184
rect 100380 1384 101180 2184
rect 101336 1384 102136 2184
rect 102292 1384 103092 2184
rect 103248 1384 104048 2184
rect 104204 1384 105004 2184
rect 105160 1384 105960 2184
rect 106116 1384 106916 2184
rect 107072 1384 107872 2184
rect 108028 1384 108828 2184
rect 108984 1384 109784 2184
rect 109940 1384 110740 2184
rect 110896 1384 111696 2184
rect 111852 1384 112652 2184
rect 112808 1384 113608 2184
rect 113764 1384 114564 2184
rect 114720 1384 115520 2184
rect 115676 1384 116476 2184
rect 116632 1384 117432 2184
rect 117588 1384 118388 2184
rect 118544 1384 119344 2184
rect 119500 1384 120300 2184
rect 120456 1384 121256 2184
rect 121412 1384 122212 2184
rect 122368 1384 123168 2184
rect 123324 1384 124124 2184
rect 124280 1384 125080 2184
rect 125236 1384 126036 2184
rect 126192 1384 126992 2184
rect 127148 1384 127948 2184
rect 128104 1384 128904 2184
rect 129060 1384 129860 2184
rect 130016 1384 130816 2184
rect 130972 1384 131772 2184
rect 131928 1384 132728 2184
rect 132884 1384 133684 2184
rect 133840 1384 134640 2184
rect 134796 1384 135596 2184
rect 135752 1384 136552 2184
rect 136708 1384 137508 2184
rect 137664 1384 138464 2184
rect 138620 1384 139420 2184
rect 139576 1384 140376 2184
rect 140532 1384 141332 2184
rect 141488 1384 142288 2184
rect 142444 1384 143244 2184
rect 143400 1384 144200 2184
rect 144356 1384 145156 2184
rect 145312 1384 146112 2184
rect 146268 1384 147068 2184
rect 147224 1384 148024 2184
rect 148180 1384 148980 2184
rect 149136 1384 149936 2184
rect 150092 1384 150892 2184
rect 151048 1384 151848 2184
rect 152004 1384 152804 2184
rect 152960 1384 153760 2184
rect 153916 1384 154716 2184
rect 154872 1384 155672 2184
rect 155828 1384 156628 2184
rect 156784 1384 157584 2184
rect 157740 1384 158540 2184
rect 158696 1384 159496 2184
rect 159652 1384 160452 2184
rect 160608 1384 161408 2184
rect 161564 1384 162364 2184
rect 162520 1384 163320 2184
rect 163476 1384 164276 2184
rect 164432 1384 165232 2184
rect 165388 1384 166188 2184
rect 166344 1384 167144 2184
rect 167300 1384 168100 2184
rect 168256 1384 169056 2184
rect 169212 1384 170012 2184
rect 170168 1384 170968 2184
rect 171124 1384 171924 2184
rect 172080 1384 172880 2184
rect 173036 1384 173836 2184
rect 173992 1384 174792 2184
rect 174948 1384 175748 2184
rect 175904 1384 176704 2184
rect 176860 1384 177660 2184
rect 177816 1384 178616 2184
rect 178772 1384 179572 2184
rect 179728 1384 180528 2184
rect 180684 1384 181484 2184
rect 181640 1384 182440 2184
rect 182596 1384 183396 2184
rect 183552 1384 184352 2184
rect 184508 1384 185308 2184
rect 185464 1384 186264 2184
rect 186420 1384 187220 2184
rect 187376 1384 188176 2184
rect 188332 1384 189132 2184
rect 189288 1384 190088 2184
rect 190244 1384 191044 2184
rect 191200 1384 192000 2184
rect 192156 1384 192956 2184
rect 193112 1384 193912 2184
rect 194068 1384 194868 2184
rect 195024 1384 195824 2184
rect 195980 1384 196780 2184
rect 196936 1384 197736 2184
rect 197892 1384 198692 2184
rect 198848 1384 199648 2184
rect 199804 1384 200604 2184
rect 200760 1384 201560 2184
rect 201716 1384 202516 2184
rect 202672 1384 203472 2184
rect 203628 1384 204428 2184
rect 204584 1384 205384 2184
rect 205540 1384 206340 2184
rect 206496 1384 207296 2184
rect 207452 1384 208252 2184
rect 208408 1384 209208 2184
rect 209364 1384 210164 2184
rect 210320 1384 211120 2184
rect 211276 1384 212076 2184
rect 212232 1384 213032 2184
rect 213188 1384 213988 2184
rect 214144 1384 214944 2184
rect 215100 1384 215900 2184
rect 216056 1384 216856 2184
rect 217012 1384 217812 2184
rect 217968 1384 218768 2184
rect 218924 1384 219724 2184
rect 219880 1384 220680 2184
rect 220836 1384 221636 2184
rect 221792 1384 222592 2184
rect 222748 1384 223548 2184
rect 223704 1384 224504 2184
rect 224660 1384 225460 2184
rect 225616 1384 226416 2184
rect 226572 1384 227372 2184
rect 227528 1384 228328 2184
rect 228484 1384 229284 2184
rect 229440 1384 230240 2184
rect 230396 1384 231196 2184
rect 231352 1384 232152 2184
rect 232308 1384 233108 2184
rect 233264 1384 234064 2184
rect 234220 1384 235020 2184
rect 235176 1384 235976 2184
rect 236132 1384 236932 2184
rect 237088 1384 237888 2184
rect 238044 1384 238844 2184
rect 239000 1384 239800 2184
rect 239956 1384 240756 2184
rect 240912 1384 241712 2184
rect 241868 1384 242668 2184
rect 242824 1384 243624 2184
rect 243780 1384 244580 2184
rect 244736 1384 245536 2184
rect 245692 1384 246492 2184
rect 246648 1384 247448 2184
rect 247604 1384 248404 2184
rect 248560 1384 249360 2184
rect 249516 1384 250316 2184
rect 250472 1384 251272 2184
rect 251428 1384 252228 2184
rect 252384 1384 253184 2184
rect 253340 1384 254140 2184
rect 254296 1384 255096 2184
rect 255252 1384 256052 2184
rect 256208 1384 257008 2184
rect 257164 1384 257964 2184
rect 258120 1384 258920 2184
rect 259076 1384 259876 2184
rect 260032 1384 260832 2184
rect 260988 1384 261788 2184
rect 261944 1384 262744 2184
rect 262900 1384 263700 2184
rect 263856 1384 264656 2184
rect 264812 1384 265612 2184
rect 265768 1384 266568 2184
rect 266724 1384 267524 2184
rect 267680 1384 268480 2184
rect 268636 1384 269436 2184
rect 269592 1384 270392 2184
rect 270548 1384 271348 2184
rect 271504 1384 272304 2184
rect 272460 1384 273260 2184
rect 273416 1384 274216 2184
rect 274372 1384 275172 2184
rect 275328 1384 276128 2184
rect 276284 1384 277084 2184
rect 277240 1384 278040 2184
rect 278196 1384 278996 2184
rect 279152 1384 279952 2184
rect 280108 1384 280908 2184
rect 281064 1384 281864 2184
rect 282020 1384 282820 2184
rect 282976 1384 283776 2184
rect 283932 1384 284732 2184
rect 284888 1384 285688 2184
rect 285844 1384 286644 2184
rect 286800 1384 287600 2184
rect 287756 1384 288556 2184
rect 288712 1384 289512 2184
rect 289668 1384 290468 2184
rect 290624 1384 291424 2184
rect 291580 1384 292380 2184
rect 292536 1384 293336 2184
rect 293492 1384 294292 2184
rect 294448 1384 295248 2184
rect 295404 1384 296204 2184
rect 296360 1384 297160 2184
rect 297316 1384 298116 2184
rect 298272 1384 299072 2184
<< labels >>
flabel metal1 s 0 0 28 28 0 FreeSans 16 0 0 0 victim
port 1 nsew signal input
rlabel metal1 s 299972 0 300000 28 0 victim_far
rlabel metal1 s 0 428 0 428 0 fill_1
rlabel metal1 s 956 428 956 428 0 fill_2
rlabel metal1 s 1912 428 1912 428 0 fill_3
rlabel metal1 s 2868 428 2868 428 0 fill_4
rlabel metal1 s 3824 428 3824 428 0 fill_5
rlabel metal1 s 4780 428 4780 428 0 fill_6
rlabel metal1 s 5736 428 5736 428 0 fill_7
rlabel metal1 s 6692 428 6692 428 0 fill_8
rlabel metal1 s 7648 428 7648 428 0 fill_9
rlabel metal1 s 8604 428 8604 428 0 fill_10
rlabel metal1 s 9560 428 9560 428 0 fill_11
rlabel metal1 s 10516 428 10516 428 0 fill_12
rlabel metal1 s 11472 428 11472 428 0 fill_13
rlabel metal1 s 12428 428 12428 428 0 fill_14
rlabel metal1 s 13384 428 13384 428 0 fill_15
rlabel metal1 s 14340 428 14340 428 0 fill_16
rlabel metal1 s 15296 428 15296 428 0 fill_17
rlabel metal1 s 16252 428 16252 428 0 fill_18
rlabel metal1 s 17208 428 17208 428 0 fill_19
rlabel metal1 s 18164 428 18164 428 0 fill_20
rlabel metal1 s 19120 428 19120 428 0 fill_21
rlabel metal1 s 20076 428 20076 428 0 fill_22
rlabel metal1 s 21032 428 21032 428 0 fill_23
rlabel metal1 s 21988 428 21988 428 0 fill_24
rlabel metal1 s 22944 428 22944 428 0 fill_25
rlabel metal1 s 23900 428 23900 428 0 fill_26
rlabel metal1 s 24856 428 24856 428 0 fill_27
rlabel metal1 s 25812 428 25812 428 0 fill_28
rlabel metal1 s 26768 428 26768 428 0 fill_29
rlabel metal1 s 27724 428 27724 428 0 fill_30
rlabel metal1 s 28680 428 28680 428 0 fill_31
rlabel metal1 s 29636 428 29636 428 0 fill_32
rlabel metal1 s 30592 428 30592 428 0 fill_33
rlabel metal1 s 31548 428 31548 428 0 fill_34
rlabel metal1 s 32504 428 32504 428 0 fill_35
rlabel metal1 s 33460 428 33460 428 0 fill_36
rlabel metal1 s 34416 428 34416 428 0 fill_37
rlabel metal1 s 35372 428 35372 428 0 fill_38
rlabel metal1 s 36328 428 36328 428 0 fill_39
rlabel metal1 s 37284 428 37284 428 0 fill_40
rlabel metal1 s 38240 428 38240 428 0 fill_41
rlabel metal1 s 39196 428 39196 428 0 fill_42
rlabel metal1 s 40152 428 40152 428 0 fill_43
rlabel metal1 s 41108 428 41108 428 0 fill_44
rlabel metal1 s 42064 428 42064 428 0 fill_45
rlabel metal1 s 43020 428 43020 428 0 fill_46
rlabel metal1 s 43976 428 43976 428 0 fill_47
rlabel metal1 s 44932 428 44932 428 0 fill_48
rlabel metal1 s 45888 428 45888 428 0 fill_49
rlabel metal1 s 46844 428 46844 428 0 fill_50
rlabel metal1 s 47800 428 47800 428 0 fill_51
rlabel metal1 s 48756 428 48756 428 0 fill_52
rlabel metal1 s 49712 428 49712 428 0 fill_53
rlabel metal1 s 50668 428 50668 428 0 fill_54
rlabel metal1 s 51624 428 51624 428 0 fill_55
rlabel metal1 s 52580 428 52580 428 0 fill_56
rlabel metal1 s 53536 428 53536 428 0 fill_57
rlabel metal1 s 54492 428 54492 428 0 fill_58
rlabel metal1 s 55448 428 55448 428 0 fill_59
rlabel metal1 s 56404 428 56404 428 0 fill_60
rlabel metal1 s 57360 428 57360 428 0 fill_61
rlabel metal1 s 58316 428 58316 428 0 fill_62
rlabel metal1 s 59272 428 59272 428 0 fill_63
rlabel metal1 s 60228 428 60228 428 0 fill_64
rlabel metal1 s 61184 428 61184 428 0 fill_65
rlabel metal1 s 62140 428 62140 428 0 fill_66
rlabel metal1 s 63096 428 63096 428 0 fill_67
rlabel metal1 s 64052 428 64052 428 0 fill_68
rlabel metal1 s 65008 428 65008 428 0 fill_69
rlabel metal1 s 65964 428 65964 428 0 fill_70
rlabel metal1 s 66920 428 66920 428 0 fill_71
rlabel metal1 s 67876 428 67876 428 0 fill_72
rlabel metal1 s 68832 428 68832 428 0 fill_73
rlabel metal1 s 69788 428 69788 428 0 fill_74
rlabel metal1 s 70744 428 70744 428 0 fill_75
rlabel metal1 s 71700 428 71700 428 0 fill_76
rlabel metal1 s 72656 428 72656 428 0 fill_77
rlabel metal1 s 73612 428 73612 428 0 fill_78
rlabel metal1 s 74568 428 74568 428 0 fill_79
rlabel metal1 s 75524 428 75524 428 0 fill_80
rlabel metal1 s 76480 428 76480 428 0 fill_81
rlabel metal1 s 77436 428 77436 428 0 fill_82
rlabel metal1 s 78392 428 78392 428 0 fill_83
rlabel metal1 s 79348 428 79348 428 0 fill_84
rlabel metal1 s 80304 428 80304 428 0 fill_85
rlabel metal1 s 81260 428 81260 428 0 fill_86
rlabel metal1 s 82216 428 82216 428 0 fill_87
rlabel metal1 s 83172 428 83172 428 0 fill_88
rlabel metal1 s 84128 428 84128 428 0 fill_89
rlabel metal1 s 85084 428 85084 428 0 fill_90
rlabel metal1 s 86040 428 86040 428 0 fill_91
rlabel metal1 s 86996 428 86996 428 0 fill_92
rlabel metal1 s 87952 428 87952 428 0 fill_93
rlabel metal1 s 88908 428 88908 428 0 fill_94
rlabel metal1 s 89864 428 89864 428 0 fill_95
rlabel metal1 s 90820 428 90820 428 0 fill_96
rlabel metal1 s 91776 428 91776 428 0 fill_97
rlabel metal1 s 92732 428 92732 428 0 fill_98
rlabel metal1 s 93688 428 93688 428 0 fill_99
rlabel metal1 s 94644 428 94644 428 0 fill_100
rlabel metal1 s 95600 428 95600 428 0 fill_101
rlabel metal1 s 96556 428 96556 428 0 fill_102
rlabel metal1 s 97512 428 97512 428 0 fill_103
rlabel metal1 s 98468 428 98468 428 0 fill_104
rlabel metal1 s 99424 428 99424 428 0 fill_105
rlabel metal1 s 100380 428 100380 428 0 fill_106
rlabel metal1 s 101336 428 101336 428 0 fill_107
rlabel metal1 s 102292 428 102292 428 0 fill_108
rlabel metal1 s 103248 428 103248 428 0 fill_109
rlabel metal1 s 104204 428 104204 428 0 fill_110
rlabel metal1 s 105160 428 105160 428 0 fill_111
rlabel metal1 s 106116 428 106116 428 0 fill_112
rlabel metal1 s 107072 428 107072 428 0 fill_113
rlabel metal1 s 108028 428 108028 428 0 fill_114
rlabel metal1 s 108984 428 108984 428 0 fill_115
rlabel metal1 s 109940 428 109940 428 0 fill_116
rlabel metal1 s 110896 428 110896 428 0 fill_117
rlabel metal1 s 111852 428 111852 428 0 fill_118
rlabel metal1 s 112808 428 112808 428 0 fill_119
rlabel metal1 s 113764 428 113764 428 0 fill_120
rlabel metal1 s 114720 428 114720 428 0 fill_121
rlabel metal1 s 115676 428 115676 428 0 fill_122
rlabel metal1 s 116632 428 116632 428 0 fill_123
rlabel metal1 s 117588 428 117588 428 0 fill_124
rlabel metal1 s 118544 428 118544 428 0 fill_125
rlabel metal1 s 119500 428 119500 428 0 fill_126
rlabel metal1 s 120456 428 120456 428 0 fill_127
rlabel metal1 s 121412 428 121412 428 0 fill_128
rlabel metal1 s 122368 428 122368 428 0 fill_129
rlabel metal1 s 123324 428 123324 428 0 fill_130
rlabel metal1 s 124280 428 124280 428 0 fill_131
rlabel metal1 s 125236 428 125236 428 0 fill_132
rlabel metal1 s 126192 428 126192 428 0 fill_133
rlabel metal1 s 127148 428 127148 428 0 fill_134
rlabel metal1 s 128104 428 128104 428 0 fill_135
rlabel metal1 s 129060 428 129060 428 0 fill_136
rlabel metal1 s 130016 428 130016 428 0 fill_137
rlabel metal1 s 130972 428 130972 428 0 fill_138
rlabel metal1 s 131928 428 131928 428 0 fill_139
rlabel metal1 s 132884 428 132884 428 0 fill_140
rlabel metal1 s 133840 428 133840 428 0 fill_141
rlabel metal1 s 134796 428 134796 428 0 fill_142
rlabel metal1 s 135752 428 135752 428 0 fill_143
rlabel metal1 s 136708 428 136708 428 0 fill_144
rlabel metal1 s 137664 428 137664 428 0 fill_145
rlabel metal1 s 138620 428 138620 428 0 fill_146
rlabel metal1 s 139576 428 139576 428 0 fill_147
rlabel metal1 s 140532 428 140532 428 0 fill_148
rlabel metal1 s 141488 428 141488 428 0 fill_149
rlabel metal1 s 142444 428 142444 428 0 fill_150
rlabel metal1 s 143400 428 143400 428 0 fill_151
rlabel metal1 s 144356 428 144356 428 0 fill_152
rlabel metal1 s 145312 428 145312 428 0 fill_153
rlabel metal1 s 146268 428 146268 428 0 fill_154
rlabel metal1 s 147224 428 147224 428 0 fill_155
rlabel metal1 s 148180 428 148180 428 0 fill_156
rlabel metal1 s 149136 428 149136 428 0 fill_157
rlabel metal1 s 150092 428 150092 428 0 fill_158
rlabel metal1 s 151048 428 151048 428 0 fill_159
rlabel metal1 s 152004 428 152004 428 0 fill_160
rlabel metal1 s 152960 428 152960 428 0 fill_161
rlabel metal1 s 153916 428 153916 428 0 fill_162
rlabel metal1 s 154872 428 154872 428 0 fill_163
rlabel metal1 s 155828 428 155828 428 0 fill_164
rlabel metal1 s 156784 428 156784 428 0 fill_165
rlabel metal1 s 157740 428 157740 428 0 fill_166
rlabel metal1 s 158696 428 158696 428 0 fill_167
rlabel metal1 s 159652 428 159652 428 0 fill_168
rlabel metal1 s 160608 428 160608 428 0 fill_169
rlabel metal1 s 161564 428 161564 428 0 fill_170
rlabel metal1 s 162520 428 162520 428 0 fill_171
rlabel metal1 s 163476 428 163476 428 0 fill_172
rlabel metal1 s 164432 428 164432 428 0 fill_173
rlabel metal1 s 165388 428 165388 428 0 fill_174
rlabel metal1 s 166344 428 166344 428 0 fill_175
rlabel metal1 s 167300 428 167300 428 0 fill_176
rlabel metal1 s 168256 428 168256 428 0 fill_177
rlabel metal1 s 169212 428 169212 428 0 fill_178
rlabel metal1 s 170168 428 170168 428 0 fill_179
rlabel metal1 s 171124 428 171124 428 0 fill_180
rlabel metal1 s 172080 428 172080 428 0 fill_181
rlabel metal1 s 173036 428 173036 428 0 fill_182
rlabel metal1 s 173992 428 173992 428 0 fill_183
rlabel metal1 s 174948 428 174948 428 0 fill_184
rlabel metal1 s 175904 428 175904 428 0 fill_185
rlabel metal1 s 176860 428 176860 428 0 fill_186
rlabel metal1 s 177816 428 177816 428 0 fill_187
rlabel metal1 s 178772 428 178772 428 0 fill_188
rlabel metal1 s 179728 428 179728 428 0 fill_189
rlabel metal1 s 180684 428 180684 428 0 fill_190
rlabel metal1 s 181640 428 181640 428 0 fill_191
rlabel metal1 s 182596 428 182596 428 0 fill_192
rlabel metal1 s 183552 428 183552 428 0 fill_193
rlabel metal1 s 184508 428 184508 428 0 fill_194
rlabel metal1 s 185464 428 185464 428 0 fill_195
rlabel metal1 s 186420 428 186420 428 0 fill_196
rlabel metal1 s 187376 428 187376 428 0 fill_197
rlabel metal1 s 188332 428 188332 428 0 fill_198
rlabel metal1 s 189288 428 189288 428 0 fill_199
rlabel metal1 s 190244 428 190244 428 0 fill_200
rlabel metal1 s 191200 428 191200 428 0 fill_201
rlabel metal1 s 192156 428 192156 428 0 fill_202
rlabel metal1 s 193112 428 193112 428 0 fill_203
rlabel metal1 s 194068 428 194068 428 0 fill_204
rlabel metal1 s 195024 428 195024 428 0 fill_205
rlabel metal1 s 195980 428 195980 428 0 fill_206
rlabel metal1 s 196936 428 196936 428 0 fill_207
rlabel metal1 s 197892 428 197892 428 0 fill_208
rlabel metal1 s 198848 428 198848 428 0 fill_209
rlabel metal1 s 199804 428 199804 428 0 fill_210
rlabel metal1 s 200760 428 200760 428 0 fill_211
rlabel metal1 s 201716 428 201716 428 0 fill_212
rlabel metal1 s 202672 428 202672 428 0 fill_213
rlabel metal1 s 203628 428 203628 428 0 fill_214
rlabel metal1 s 204584 428 204584 428 0 fill_215
rlabel metal1 s 205540 428 205540 428 0 fill_216
rlabel metal1 s 206496 428 206496 428 0 fill_217
rlabel metal1 s 207452 428 207452 428 0 fill_218
rlabel metal1 s 208408 428 208408 428 0 fill_219
rlabel metal1 s 209364 428 209364 428 0 fill_220
rlabel metal1 s 210320 428 210320 428 0 fill_221
rlabel metal1 s 211276 428 211276 428 0 fill_222
rlabel metal1 s 212232 428 212232 428 0 fill_223
rlabel metal1 s 213188 428 213188 428 0 fill_224
rlabel metal1 s 214144 428 214144 428 0 fill_225
rlabel metal1 s 215100 428 215100 428 0 fill_226
rlabel metal1 s 216056 428 216056 428 0 fill_227
rlabel metal1 s 217012 428 217012 428 0 fill_228
rlabel metal1 s 217968 428 217968 428 0 fill_229
rlabel metal1 s 218924 428 218924 428 0 fill_230
rlabel metal1 s 219880 428 219880 428 0 fill_231
rlabel metal1 s 220836 428 220836 428 0 fill_232
rlabel metal1 s 221792 428 221792 428 0 fill_233
rlabel metal1 s 222748 428 222748 428 0 fill_234
rlabel metal1 s 223704 428 223704 428 0 fill_235
rlabel metal1 s 224660 428 224660 428 0 fill_236
rlabel metal1 s 225616 428 225616 428 0 fill_237
rlabel metal1 s 226572 428 226572 428 0 fill_238
rlabel metal1 s 227528 428 227528 428 0 fill_239
rlabel metal1 s 228484 428 228484 428 0 fill_240
rlabel metal1 s 229440 428 229440 428 0 fill_241
rlabel metal1 s 230396 428 230396 428 0 fill_242
rlabel metal1 s 231352 428 231352 428 0 fill_243
rlabel metal1 s 232308 428 232308 428 0 fill_244
rlabel metal1 s 233264 428 233264 428 0 fill_245
rlabel metal1 s 234220 428 234220 428 0 fill_246
rlabel metal1 s 235176 428 235176 428 0 fill_247
rlabel metal1 s 236132 428 236132 428 0 fill_248
rlabel metal1 s 237088 428 237088 428 0 fill_249
rlabel metal1 s 238044 428 238044 428 0 fill_250
rlabel metal1 s 239000 428 239000 428 0 fill_251
rlabel metal1 s 239956 428 239956 428 0 fill_252
rlabel metal1 s 240912 428 240912 428 0 fill_253
rlabel metal1 s 241868 428 241868 428 0 fill_254
rlabel metal1 s 242824 428 242824 428 0 fill_255
rlabel metal1 s 243780 428 243780 428 0 fill_256
rlabel metal1 s 244736 428 244736 428 0 fill_257
rlabel metal1 s 245692 428 245692 428 0 fill_258
rlabel metal1 s 246648 428 246648 428 0 fill_259
rlabel metal1 s 247604 428 247604 428 0 fill_260
rlabel metal1 s 248560 428 248560 428 0 fill_261
rlabel metal1 s 249516 428 249516 428 0 fill_262
rlabel metal1 s 250472 428 250472 428 0 fill_263
rlabel metal1 s 251428 428 251428 428 0 fill_264
rlabel metal1 s 252384 428 252384 428 0 fill_265
rlabel metal1 s 253340 428 253340 428 0 fill_266
rlabel metal1 s 254296 428 254296 428 0 fill_267
rlabel metal1 s 255252 428 255252 428 0 fill_268
rlabel metal1 s 256208 428 256208 428 0 fill_269
rlabel metal1 s 257164 428 257164 428 0 fill_270
rlabel metal1 s 258120 428 258120 428 0 fill_271
rlabel metal1 s 259076 428 259076 428 0 fill_272
rlabel metal1 s 260032 428 260032 428 0 fill_273
rlabel metal1 s 260988 428 260988 428 0 fill_274
rlabel metal1 s 261944 428 261944 428 0 fill_275
rlabel metal1 s 262900 428 262900 428 0 fill_276
rlabel metal1 s 263856 428 263856 428 0 fill_277
rlabel metal1 s 264812 428 264812 428 0 fill_278
rlabel metal1 s 265768 428 265768 428 0 fill_279
rlabel metal1 s 266724 428 266724 428 0 fill_280
rlabel metal1 s 267680 428 267680 428 0 fill_281
rlabel metal1 s 268636 428 268636 428 0 fill_282
rlabel metal1 s 269592 428 269592 428 0 fill_283
rlabel metal1 s 270548 428 270548 428 0 fill_284
rlabel metal1 s 271504 428 271504 428 0 fill_285
rlabel metal1 s 272460 428 272460 428 0 fill_286
rlabel metal1 s 273416 428 273416 428 0 fill_287
rlabel metal1 s 274372 428 274372 428 0 fill_288
rlabel metal1 s 275328 428 275328 428 0 fill_289
rlabel metal1 s 276284 428 276284 428 0 fill_290
rlabel metal1 s 277240 428 277240 428 0 fill_291
rlabel metal1 s 278196 428 278196 428 0 fill_292
rlabel metal1 s 279152 428 279152 428 0 fill_293
rlabel metal1 s 280108 428 280108 428 0 fill_294
rlabel metal1 s 281064 428 281064 428 0 fill_295
rlabel metal1 s 282020 428 282020 428 0 fill_296
rlabel metal1 s 282976 428 282976 428 0 fill_297
rlabel metal1 s 283932 428 283932 428 0 fill_298
rlabel metal1 s 284888 428 284888 428 0 fill_299
rlabel metal1 s 285844 428 285844 428 0 fill_300
rlabel metal1 s 286800 428 286800 428 0 fill_301
rlabel metal1 s 287756 428 287756 428 0 fill_302
rlabel metal1 s 288712 428 288712 428 0 fill_303
rlabel metal1 s 289668 428 289668 428 0 fill_304
rlabel metal1 s 290624 428 290624 428 0 fill_305
rlabel metal1 s 291580 428 291580 428 0 fill_306
rlabel metal1 s 292536 428 292536 428 0 fill_307
rlabel metal1 s 293492 428 293492 428 0 fill_308
rlabel metal1 s 294448 428 294448 428 0 fill_309
rlabel metal1 s 295404 428 295404 428 0 fill_310
rlabel metal1 s 296360 428 296360 428 0 fill_311
rlabel metal1 s 297316 428 297316 428 0 fill_312
rlabel metal1 s 298272 428 298272 428 0 fill_313
rlabel metal1 s 0 1384 0 1384 0 fill_314
rlabel metal1 s 956 1384 956 1384 0 fill_315
rlabel metal1 s 1912 1384 1912 1384 0 fill_316
rlabel metal1 s 2868 1384 2868 1384 0 fill_317
rlabel metal1 s 3824 1384 3824 1384 0 fill_318
rlabel metal1 s 4780 1384 4780 1384 0 fill_319
rlabel metal1 s 5736 1384 5736 1384 0 fill_320
rlabel metal1 s 6692 1384 6692 1384 0 fill_321
rlabel metal1 s 7648 1384 7648 1384 0 fill_322
rlabel metal1 s 8604 1384 8604 1384 0 fill_323
rlabel metal1 s 9560 1384 9560 1384 0 fill_324
rlabel metal1 s 10516 1384 10516 1384 0 fill_325
rlabel metal1 s 11472 1384 11472 1384 0 fill_326
rlabel metal1 s 12428 1384 12428 1384 0 fill_327
rlabel metal1 s 13384 1384 13384 1384 0 fill_328
rlabel metal1 s 14340 1384 14340 1384 0 fill_329
rlabel metal1 s 15296 1384 15296 1384 0 fill_330
rlabel metal1 s 16252 1384 16252 1384 0 fill_331
rlabel metal1 s 17208 1384 17208 1384 0 fill_332
rlabel metal1 s 18164 1384 18164 1384 0 fill_333
rlabel metal1 s 19120 1384 19120 1384 0 fill_334
rlabel metal1 s 20076 1384 20076 1384 0 fill_335
rlabel metal1 s 21032 1384 21032 1384 0 fill_336
rlabel metal1 s 21988 1384 21988 1384 0 fill_337
rlabel metal1 s 22944 1384 22944 1384 0 fill_338
rlabel metal1 s 23900 1384 23900 1384 0 fill_339
rlabel metal1 s 24856 1384 24856 1384 0 fill_340
rlabel metal1 s 25812 1384 25812 1384 0 fill_341
rlabel metal1 s 26768 1384 26768 1384 0 fill_342
rlabel metal1 s 27724 1384 27724 1384 0 fill_343
rlabel metal1 s 28680 1384 28680 1384 0 fill_344
rlabel metal1 s 29636 1384 29636 1384 0 fill_345
rlabel metal1 s 30592 1384 30592 1384 0 fill_346
rlabel metal1 s 31548 1384 31548 1384 0 fill_347
rlabel metal1 s 32504 1384 32504 1384 0 fill_348
rlabel metal1 s 33460 1384 33460 1384 0 fill_349
rlabel metal1 s 34416 1384 34416 1384 0 fill_350
rlabel metal1 s 35372 1384 35372 1384 0 fill_351
rlabel metal1 s 36328 1384 36328 1384 0 fill_352
rlabel metal1 s 37284 1384 37284 1384 0 fill_353
rlabel metal1 s 38240 1384 38240 1384 0 fill_354
rlabel metal1 s 39196 1384 39196 1384 0 fill_355
rlabel metal1 s 40152 1384 40152 1384 0 fill_356
rlabel metal1 s 41108 1384 41108 1384 0 fill_357
rlabel metal1 s 42064 1384 42064 1384 0 fill_358
rlabel metal1 s 43020 1384 43020 1384 0 fill_359
rlabel metal1 s 43976 1384 43976 1384 0 fill_360
rlabel metal1 s 44932 1384 44932 1384 0 fill_361
rlabel metal1 s 45888 1384 45888 1384 0 fill_362
rlabel metal1 s 46844 1384 46844 1384 0 fill_363
rlabel metal1 s 47800 1384 47800 1384 0 fill_364
rlabel metal1 s 48756 1384 48756 1384 0 fill_365
rlabel metal1 s 49712 1384 49712 1384 0 fill_366
rlabel metal1 s 50668 1384 50668 1384 0 fill_367
rlabel metal1 s 51624 1384 51624 1384 0 fill_368
rlabel metal1 s 52580 1384 52580 1384 0 fill_369
rlabel metal1 s 53536 1384 53536 1384 0 fill_370
rlabel metal1 s 54492 1384 54492 1384 0 fill_371
rlabel metal1 s 55448 1384 55448 1384 0 fill_372
rlabel metal1 s 56404 1384 56404 1384 0 fill_373
rlabel metal1 s 57360 1384 57360 1384 0 fill_374
rlabel metal1 s 58316 1384 58316 1384 0 fill_375
rlabel metal1 s 59272 1384 59272 1384 0 fill_376
rlabel metal1 s 60228 1384 60228 1384 0 fill_377
rlabel metal1 s 61184 1384 61184 1384 0 fill_378
rlabel metal1 s 62140 1384 62140 1384 0 fill_379
rlabel metal1 s 63096 1384 63096 1384 0 fill_380
rlabel metal1 s 64052 1384 64052 1384 0 fill_381
rlabel metal1 s 65008 1384 65008 1384 0 fill_382
rlabel metal1 s 65964 1384 65964 1384 0 fill_383
rlabel metal1 s 66920 1384 66920 1384 0 fill_384
rlabel metal1 s 67876 1384 67876 1384 0 fill_385
rlabel metal1 s 68832 1384 68832 1384 0 fill_386
rlabel metal1 s 69788 1384 69788 1384 0 fill_387
rlabel metal1 s 70744 1384 70744 1384 0 fill_388
rlabel metal1 s 71700 1384 71700 1384 0 fill_389
rlabel metal1 s 72656 1384 72656 1384 0 fill_390
rlabel metal1 s 73612 1384 73612 1384 0 fill_391
rlabel metal1 s 74568 1384 74568 1384 0 fill_392
rlabel metal1 s 75524 1384 75524 1384 0 fill_393
rlabel metal1 s 76480 1384 76480 1384 0 fill_394
rlabel metal1 s 77436 1384 77436 1384 0 fill_395
rlabel metal1 s 78392 1384 78392 1384 0 fill_396
rlabel metal1 s 79348 1384 79348 1384 0 fill_397
rlabel metal1 s 80304 1384 80304 1384 0 fill_398
rlabel metal1 s 81260 1384 81260 1384 0 fill_399
rlabel metal1 s 82216 1384 82216 1384 0 fill_400
rlabel metal1 s 83172 1384 83172 1384 0 fill_401
rlabel metal1 s 84128 1384 84128 1384 0 fill_402
rlabel metal1 s 85084 1384 85084 1384 0 fill_403
rlabel metal1 s 86040 1384 86040 1384 0 fill_404
rlabel metal1 s 86996 1384 86996 1384 0 fill_405
rlabel metal1 s 87952 1384 87952 1384 0 fill_406
rlabel metal1 s 88908 1384 88908 1384 0 fill_407
rlabel metal1 s 89864 1384 89864 1384 0 fill_408
rlabel metal1 s 90820 1384 90820 1384 0 fill_409
rlabel metal1 s 91776 1384 91776 1384 0 fill_410
rlabel metal1 s 92732 1384 92732 1384 0 fill_411
rlabel metal1 s 93688 1384 93688 1384 0 fill_412
rlabel metal1 s 94644 1384 94644 1384 0 fill_413
rlabel metal1 s 95600 1384 95600 1384 0 fill_414
rlabel metal1 s 96556 1384 96556 1384 0 fill_415
rlabel metal1 s 97512 1384 97512 1384 0 fill_416
rlabel metal1 s 98468 1384 98468 1384 0 fill_417
rlabel metal1 s 99424 1384 99424 1384 0 fill_418
rlabel metal1 s 100380 1384 100380 1384 0 fill_419
rlabel metal1 s 101336 1384 101336 1384 0 fill_420
rlabel metal1 s 102292 1384 102292 1384 0 fill_421
rlabel metal1 s 103248 1384 103248 1384 0 fill_422
rlabel metal1 s 104204 1384 104204 1384 0 fill_423
rlabel metal1 s 105160 1384 105160 1384 0 fill_424
rlabel metal1 s 106116 1384 106116 1384 0 fill_425
rlabel metal1 s 107072 1384 107072 1384 0 fill_426
rlabel metal1 s 108028 1384 108028 1384 0 fill_427
rlabel metal1 s 108984 1384 108984 1384 0 fill_428
rlabel metal1 s 109940 1384 109940 1384 0 fill_429
rlabel metal1 s 110896 1384 110896 1384 0 fill_430
rlabel metal1 s 111852 1384 111852 1384 0 fill_431
rlabel metal1 s 112808 1384 112808 1384 0 fill_432
rlabel metal1 s 113764 1384 113764 1384 0 fill_433
rlabel metal1 s 114720 1384 114720 1384 0 fill_434
rlabel metal1 s 115676 1384 115676 1384 0 fill_435
rlabel metal1 s 116632 1384 116632 1384 0 fill_436
rlabel metal1 s 117588 1384 117588 1384 0 fill_437
rlabel metal1 s 118544 1384 118544 1384 0 fill_438
rlabel metal1 s 119500 1384 119500 1384 0 fill_439
rlabel metal1 s 120456 1384 120456 1384 0 fill_440
rlabel metal1 s 121412 1384 121412 1384 0 fill_441
rlabel metal1 s 122368 1384 122368 1384 0 fill_442
rlabel metal1 s 123324 1384 123324 1384 0 fill_443
rlabel metal1 s 124280 1384 124280 1384 0 fill_444
rlabel metal1 s 125236 1384 125236 1384 0 fill_445
rlabel metal1 s 126192 1384 126192 1384 0 fill_446
rlabel metal1 s 127148 1384 127148 1384 0 fill_447
rlabel metal1 s 128104 1384 128104 1384 0 fill_448
rlabel metal1 s 129060 1384 129060 1384 0 fill_449
rlabel metal1 s 130016 1384 130016 1384 0 fill_450
rlabel metal1 s 130972 1384 130972 1384 0 fill_451
rlabel metal1 s 131928 1384 131928 1384 0 fill_452
rlabel metal1 s 132884 1384 132884 1384 0 fill_453
rlabel metal1 s 133840 1384 133840 1384 0 fill_454
rlabel metal1 s 134796 1384 134796 1384 0 fill_455
rlabel metal1 s 135752 1384 135752 1384 0 fill_456
rlabel metal1 s 136708 1384 136708 1384 0 fill_457
rlabel metal1 s 137664 1384 137664 1384 0 fill_458
rlabel metal1 s 138620 1384 138620 1384 0 fill_459
rlabel metal1 s 139576 1384 139576 1384 0 fill_460
rlabel metal1 s 140532 1384 140532 1384 0 fill_461
rlabel metal1 s 141488 1384 141488 1384 0 fill_462
rlabel metal1 s 142444 1384 142444 1384 0 fill_463
rlabel metal1 s 143400 1384 143400 1384 0 fill_464
rlabel metal1 s 144356 1384 144356 1384 0 fill_465
rlabel metal1 s 145312 1384 145312 1384 0 fill_466
rlabel metal1 s 146268 1384 146268 1384 0 fill_467
rlabel metal1 s 147224 1384 147224 1384 0 fill_468
rlabel metal1 s 148180 1384 148180 1384 0 fill_469
rlabel metal1 s 149136 1384 149136 1384 0 fill_470
rlabel metal1 s 150092 1384 150092 1384 0 fill_471
rlabel metal1 s 151048 1384 151048 1384 0 fill_472
rlabel metal1 s 152004 1384 152004 1384 0 fill_473
rlabel metal1 s 152960 1384 152960 1384 0 fill_474
rlabel metal1 s 153916 1384 153916 1384 0 fill_475
rlabel metal1 s 154872 1384 154872 1384 0 fill_476
rlabel metal1 s 155828 1384 155828 1384 0 fill_477
rlabel metal1 s 156784 1384 156784 1384 0 fill_478
rlabel metal1 s 157740 1384 157740 1384 0 fill_479
rlabel metal1 s 158696 1384 158696 1384 0 fill_480
rlabel metal1 s 159652 1384 159652 1384 0 fill_481
rlabel metal1 s 160608 1384 160608 1384 0 fill_482
rlabel metal1 s 161564 1384 161564 1384 0 fill_483
rlabel metal1 s 162520 1384 162520 1384 0 fill_484
rlabel metal1 s 163476 1384 163476 1384 0 fill_485
rlabel metal1 s 164432 1384 164432 1384 0 fill_486
rlabel metal1 s 165388 1384 165388 1384 0 fill_487
rlabel metal1 s 166344 1384 166344 1384 0 fill_488
rlabel metal1 s 167300 1384 167300 1384 0 fill_489
rlabel metal1 s 168256 1384 168256 1384 0 fill_490
rlabel metal1 s 169212 1384 169212 1384 0 fill_491
rlabel metal1 s 170168 1384 170168 1384 0 fill_492
rlabel metal1 s 171124 1384 171124 1384 0 fill_493
rlabel metal1 s 172080 1384 172080 1384 0 fill_494
rlabel metal1 s 173036 1384 173036 1384 0 fill_495
rlabel metal1 s 173992 1384 173992 1384 0 fill_496
rlabel metal1 s 174948 1384 174948 1384 0 fill_497
rlabel metal1 s 175904 1384 175904 1384 0 fill_498
rlabel metal1 s 176860 1384 176860 1384 0 fill_499
rlabel metal1 s 177816 1384 177816 1384 0 fill_500
rlabel metal1 s 178772 1384 178772 1384 0 fill_501
rlabel metal1 s 179728 1384 179728 1384 0 fill_502
rlabel metal1 s 180684 1384 180684 1384 0 fill_503
rlabel metal1 s 181640 1384 181640 1384 0 fill_504
rlabel metal1 s 182596 1384 182596 1384 0 fill_505
rlabel metal1 s 183552 1384 183552 1384 0 fill_506
rlabel metal1 s 184508 1384 184508 1384 0 fill_507
rlabel metal1 s 185464 1384 185464 1384 0 fill_508
rlabel metal1 s 186420 1384 186420 1384 0 fill_509
rlabel metal1 s 187376 1384 187376 1384 0 fill_510
rlabel metal1 s 188332 1384 188332 1384 0 fill_511
rlabel metal1 s 189288 1384 189288 1384 0 fill_512
rlabel metal1 s 190244 1384 190244 1384 0 fill_513
rlabel metal1 s 191200 1384 191200 1384 0 fill_514
rlabel metal1 s 192156 1384 192156 1384 0 fill_515
rlabel metal1 s 193112 1384 193112 1384 0 fill_516
rlabel metal1 s 194068 1384 194068 1384 0 fill_517
rlabel metal1 s 195024 1384 195024 1384 0 fill_518
rlabel metal1 s 195980 1384 195980 1384 0 fill_519
rlabel metal1 s 196936 1384 196936 1384 0 fill_520
rlabel metal1 s 197892 1384 197892 1384 0 fill_521
rlabel metal1 s 198848 1384 198848 1384 0 fill_522
rlabel metal1 s 199804 1384 199804 1384 0 fill_523
rlabel metal1 s 200760 1384 200760 1384 0 fill_524
rlabel metal1 s 201716 1384 201716 1384 0 fill_525
rlabel metal1 s 202672 1384 202672 1384 0 fill_526
rlabel metal1 s 203628 1384 203628 1384 0 fill_527
rlabel metal1 s 204584 1384 204584 1384 0 fill_528
rlabel metal1 s 205540 1384 205540 1384 0 fill_529
rlabel metal1 s 206496 1384 206496 1384 0 fill_530
rlabel metal1 s 207452 1384 207452 1384 0 fill_531
rlabel metal1 s 208408 1384 208408 1384 0 fill_532
rlabel metal1 s 209364 1384 209364 1384 0 fill_533
rlabel metal1 s 210320 1384 210320 1384 0 fill_534
rlabel metal1 s 211276 1384 211276 1384 0 fill_535
rlabel metal1 s 212232 1384 212232 1384 0 fill_536
rlabel metal1 s 213188 1384 213188 1384 0 fill_537
rlabel metal1 s 214144 1384 214144 1384 0 fill_538
rlabel metal1 s 215100 1384 215100 1384 0 fill_539
rlabel metal1 s 216056 1384 216056 1384 0 fill_540
rlabel metal1 s 217012 1384 217012 1384 0 fill_541
rlabel metal1 s 217968 1384 217968 1384 0 fill_542
rlabel metal1 s 218924 1384 218924 1384 0 fill_543
rlabel metal1 s 219880 1384 219880 1384 0 fill_544
rlabel metal1 s 220836 1384 220836 1384 0 fill_545
rlabel metal1 s 221792 1384 221792 1384 0 fill_546
rlabel metal1 s 222748 1384 222748 1384 0 fill_547
rlabel metal1 s 223704 1384 223704 1384 0 fill_548
rlabel metal1 s 224660 1384 224660 1384 0 fill_549
rlabel metal1 s 225616 1384 225616 1384 0 fill_550
rlabel metal1 s 226572 1384 226572 1384 0 fill_551
rlabel metal1 s 227528 1384 227528 1384 0 fill_552
rlabel metal1 s 228484 1384 228484 1384 0 fill_553
rlabel metal1 s 229440 1384 229440 1384 0 fill_554
rlabel metal1 s 230396 1384 230396 1384 0 fill_555
rlabel metal1 s 231352 1384 231352 1384 0 fill_556
rlabel metal1 s 232308 1384 232308 1384 0 fill_557
rlabel metal1 s 233264 1384 233264 1384 0 fill_558
rlabel metal1 s 234220 1384 234220 1384 0 fill_559
rlabel metal1 s 235176 1384 235176 1384 0 fill_560
rlabel metal1 s 236132 1384 236132 1384 0 fill_561
rlabel metal1 s 237088 1384 237088 1384 0 fill_562
rlabel metal1 s 238044 1384 238044 1384 0 fill_563
rlabel metal1 s 239000 1384 239000 1384 0 fill_564
rlabel metal1 s 239956 1384 239956 1384 0 fill_565
rlabel metal1 s 240912 1384 240912 1384 0 fill_566
rlabel metal1 s 241868 1384 241868 1384 0 fill_567
rlabel metal1 s 242824 1384 242824 1384 0 fill_568
rlabel metal1 s 243780 1384 243780 1384 0 fill_569
rlabel metal1 s 244736 1384 244736 1384 0 fill_570
rlabel metal1 s 245692 1384 245692 1384 0 fill_571
rlabel metal1 s 246648 1384 246648 1384 0 fill_572
rlabel metal1 s 247604 1384 247604 1384 0 fill_573
rlabel metal1 s 248560 1384 248560 1384 0 fill_574
rlabel metal1 s 249516 1384 249516 1384 0 fill_575
rlabel metal1 s 250472 1384 250472 1384 0 fill_576
rlabel metal1 s 251428 1384 251428 1384 0 fill_577
rlabel metal1 s 252384 1384 252384 1384 0 fill_578
rlabel metal1 s 253340 1384 253340 1384 0 fill_579
rlabel metal1 s 254296 1384 254296 1384 0 fill_580
rlabel metal1 s 255252 1384 255252 1384 0 fill_581
rlabel metal1 s 256208 1384 256208 1384 0 fill_582
rlabel metal1 s 257164 1384 257164 1384 0 fill_583
rlabel metal1 s 258120 1384 258120 1384 0 fill_584
rlabel metal1 s 259076 1384 259076 1384 0 fill_585
rlabel metal1 s 260032 1384 260032 1384 0 fill_586
rlabel metal1 s 260988 1384 260988 1384 0 fill_587
rlabel metal1 s 261944 1384 261944 1384 0 fill_588
rlabel metal1 s 262900 1384 262900 1384 0 fill_589
rlabel metal1 s 263856 1384 263856 1384 0 fill_590
rlabel metal1 s 264812 1384 264812 1384 0 fill_591
rlabel metal1 s 265768 1384 265768 1384 0 fill_592
rlabel metal1 s 266724 1384 266724 1384 0 fill_593
rlabel metal1 s 267680 1384 267680 1384 0 fill_594
rlabel metal1 s 268636 1384 268636 1384 0 fill_595
rlabel metal1 s 269592 1384 269592 1384 0 fill_596
rlabel metal1 s 270548 1384 270548 1384 0 fill_597
rlabel metal1 s 271504 1384 271504 1384 0 fill_598
rlabel metal1 s 272460 1384 272460 1384 0 fill_599
rlabel metal1 s 273416 1384 273416 1384 0 fill_600
rlabel metal1 s 274372 1384 274372 1384 0 fill_601
rlabel metal1 s 275328 1384 275328 1384 0 fill_602
rlabel metal1 s 276284 1384 276284 1384 0 fill_603
rlabel metal1 s 277240 1384 277240 1384 0 fill_604
rlabel metal1 s 278196 1384 278196 1384 0 fill_605
rlabel metal1 s 279152 1384 279152 1384 0 fill_606
rlabel metal1 s 280108 1384 280108 1384 0 fill_607
rlabel metal1 s 281064 1384 281064 1384 0 fill_608
rlabel metal1 s 282020 1384 282020 1384 0 fill_609
rlabel metal1 s 282976 1384 282976 1384 0 fill_610
rlabel metal1 s 283932 1384 283932 1384 0 fill_611
rlabel metal1 s 284888 1384 284888 1384 0 fill_612
rlabel metal1 s 285844 1384 285844 1384 0 fill_613
rlabel metal1 s 286800 1384 286800 1384 0 fill_614
rlabel metal1 s 287756 1384 287756 1384 0 fill_615
rlabel metal1 s 288712 1384 288712 1384 0 fill_616
rlabel metal1 s 289668 1384 289668 1384 0 fill_617
rlabel metal1 s 290624 1384 290624 1384 0 fill_618
rlabel metal1 s 291580 1384 291580 1384 0 fill_619
rlabel metal1 s 292536 1384 292536 1384 0 fill_620
rlabel metal1 s 293492 1384 293492 1384 0 fill_621
rlabel metal1 s 294448 1384 294448 1384 0 fill_622
rlabel metal1 s 295404 1384 295404 1384 0 fill_623
rlabel metal1 s 296360 1384 296360 1384 0 fill_624
rlabel metal1 s 297316 1384 297316 1384 0 fill_625
rlabel metal1 s 298272 1384 298272 1384 0 fill_626
<< properties >>
string generator oxbow-reduce
<< end >>
