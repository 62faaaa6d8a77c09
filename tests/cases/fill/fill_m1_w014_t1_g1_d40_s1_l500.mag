magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 100000 28
rect 0 228 200 428
rect 316 228 516 428
rect 632 228 832 428
rect 948 228 1148 428
rect 1264 228 1464 428
rect 1580 228 1780 428
rect 1896 228 2096 428
rect 2212 228 2412 428
rect 2528 228 2728 428
rect 2844 228 3044 428
rect 3160 228 3360 428
rect 3476 228 3676 428
rect 3792 228 3992 428
rect 4108 228 4308 428
rect 4424 228 4624 428
rect 4740 228 4940 428
rect 5056 228 5256 428
rect 5372 228 5572 428
rect 5688 228 5888 428
rect 6004 228 6204 428
rect 6320 228 6520 428
rect 6636 228 6836 428
rect 6952 228 7152 428
rect 7268 228 7468 428
rect 7584 228 7784 428
rect 7900 228 8100 428
rect 8216 228 8416 428
rect 8532 228 8732 428
rect 8848 228 9048 428
rect 9164 228 9364 428
rect 9480 228 9680 428
rect 9796 228 9996 428
rect 10112 228 10312 428
rect 10428 228 10628 428
rect 10744 228 10944 428
rect 11060 228 11260 428
rect 11376 228 11576 428
rect 11692 228 11892 428
rect 12008 228 12208 428
rect 12324 228 12524 428
rect 12640 228 12840 428
rect 12956 228 13156 428
rect 13272 228 13472 428
rect 13588 228 13788 428
rect 13904 228 14104 428
rect 14220 228 14420 428
rect 14536 228 14736 428
rect 14852 228 15052 428
rect 15168 228 15368 428
rect 15484 228 15684 428
rect 15800 228 16000 428
rect 16116 228 16316 428
rect 16432 228 16632 428
rect 16748 228 16948 428
rect 17064 228 17264 428
rect 17380 228 17580 428
rect 17696 228 17896 428
rect 18012 228 18212 428
rect 18328 228 18528 428
rect 18644 228 18844 428
rect 18960 228 19160 428
rect 19276 228 19476 428
rect 19592 228 19792 428
rect 19908 228 20108 428
rect 20224 228 20424 428
rect 20540 228 20740 428
rect 20856 228 21056 428
rect 21172 228 21372 428
rect 21488 228 21688 428
rect 21804 228 22004 428
rect 22120 228 22320 428
rect 22436 228 22636 428
rect 22752 228 22952 428
rect 23068 228 23268 428
rect 23384 228 23584 428
rect 23700 228 23900 428
rect 24016 228 24216 428
rect 24332 228 24532 428
rect 24648 228 24848 428
rect 24964 228 25164 428
rect 25280 228 25480 428
rect 25596 228 25796 428
rect 25912 228 26112 428
rect 26228 228 26428 428
rect 26544 228 26744 428
rect 26860 228 27060 428
rect 27176 228 27376 428
rect 27492 228 27692 428
rect 27808 228 28008 428
rect 28124 228 28324 428
rect 28440 228 28640 428
rect 28756 228 28956 428
rect 29072 228 29272 428
rect 29388 228 29588 428
rect 29704 228 29904 428
rect 30020 228 30220 428
rect 30336 228 30536 428
rect 30652 228 30852 428
rect 30968 228 31168 428
rect 31284 228 31484 428
rect 31600 228 31800 428
rect 31916 228 32116 428
rect 32232 228 32432 428
rect 32548 228 32748 428
rect 32864 228 33064 428
rect 33180 228 33380 428
rect 33496 228 33696 428
rect 33812 228 34012 428
rect 34128 228 34328 428
rect 34444 228 34644 428
rect 34760 228 34960 428
rect 35076 228 35276 428
rect 35392 228 35592 428
rect 35708 228 35908 428
rect 36024 228 36224 428
rect 36340 228 36540 428
rect 36656 228 36856 428
rect 36972 228 37172 428
rect 37288 228 37488 428
rect 37604 228 37804 428
rect 37920 228 38120 428
rect 38236 228 38436 428
rect 38552 228 38752 428
rect 38868 228 39068 428
rect 39184 228 39384 428
rect 39500 228 39700 428
rect 39816 228 40016 428
rect 40132 228 40332 428
rect 40448 228 40648 428
rect 40764 228 40964 428
rect 41080 228 41280 428
rect 41396 228 41596 428
rect 41712 228 41912 428
rect 42028 228 42228 428
rect 42344 228 42544 428
rect 42660 228 42860 428
rect 42976 228 43176 428
rect 43292 228 43492 428
rect 43608 228 43808 428
rect 43924 228 44124 428
rect 44240 228 44440 428
rect 44556 228 44756 428
rect 44872 228 45072 428
rect 45188 228 45388 428
rect 45504 228 45704 428
rect 45820 228 46020 428
rect 46136 228 46336 428
rect 46452 228 46652 428
rect 46768 228 46968 428
rect 47084 228 47284 428
rect 47400 228 47600 428
rect 47716 228 47916 428
rect 48032 228 48232 428
rect 48348 228 48548 428
rect 48664 228 48864 428
rect 48980 228 49180 428
rect 49296 228 49496 428
rect 49612 228 49812 428
rect 49928 228 50128 428
rect 50244 228 50444 428
rect 50560 228 50760 428
rect 50876 228 51076 428
rect 51192 228 51392 428
rect 51508 228 51708 428
rect 51824 228 52024 428
rect 52140 228 52340 428
rect 52456 228 52656 428
rect 52772 228 52972 428
rect 53088 228 53288 428
rect 53404 228 53604 428
rect 53720 228 53920 428
rect 54036 228 54236 428
rect 54352 228 54552 428
rect 54668 228 54868 428
rect 54984 228 55184 428
rect 55300 228 55500 428
rect 55616 228 55816 428
rect 55932 228 56132 428
rect 56248 228 56448 428
rect 56564 228 56764 428
rect 56880 228 57080 428
rect 57196 228 57396 428
rect 57512 228 57712 428
rect 57828 228 58028 428
rect 58144 228 58344 428
rect 58460 228 58660 428
rect 58776 228 58976 428
rect 59092 228 59292 428
rect 59408 228 59608 428
rect 59724 228 59924 428
rect 60040 228 60240 428
rect 60356 228 60556 428
rect 60672 228 60872 428
rect 60988 228 61188 428
rect 61304 228 61504 428
rect 61620 228 61820 428
rect 61936 228 62136 428
rect 62252 228 62452 428
rect 62568 228 62768 428
rect 62884 228 63084 428
rect 63200 228 63400 428
rect 63516 228 63716 428
rect 63832 228 64032 428
rect 64148 228 64348 428
rect 64464 228 64664 428
rect 64780 228 64980 428
rect 65096 228 65296 428
rect 65412 228 65612 428
rect 65728 228 65928 428
rect 66044 228 66244 428
rect 66360 228 66560 428
rect 66676 228 66876 428
rect 66992 228 67192 428
rect 67308 228 67508 428
rect 67624 228 67824 428
rect 67940 228 68140 428
rect 68256 228 68456 428
rect 68572 228 68772 428
rect 68888 228 69088 428
rect 69204 228 69404 428
rect 69520 228 69720 428
rect 69836 228 70036 428
rect 70152 228 70352 428
rect 70468 228 70668 428
rect 70784 228 70984 428
rect 71100 228 71300 428
rect 71416 228 71616 428
rect 71732 228 71932 428
rect 72048 228 72248 428
rect 72364 228 72564 428
rect 72680 228 72880 428
rect 72996 228 73196 428
rect 73312 228 73512 428
rect 73628 228 73828 428
rect 73944 228 74144 428
rect 74260 228 74460 428
rect 74576 228 74776 428
rect 74892 228 75092 428
rect 75208 228 75408 428
rect 75524 228 75724 428
rect 75840 228 76040 428
rect 76156 228 76356 428
rect 76472 228 76672 428
rect 76788 228 76988 428
rect 77104 228 77304 428
rect 77420 228 77620 428
rect 77736 228 77936 428
rect 78052 228 78252 428
rect 78368 228 78568 428
rect 78684 228 78884 428
rect 79000 228 79200 428
rect 79316 228 79516 428
rect 79632 228 79832 428
rect 79948 228 80148 428
rect 80264 228 80464 428
rect 80580 228 80780 428
rect 80896 228 81096 428
rect 81212 228 81412 428
rect 81528 228 81728 428
rect 81844 228 82044 428
rect 82160 228 82360 428
rect 82476 228 82676 428
rect 82792 228 82992 428
rect 83108 228 83308 428
rect 83424 228 83624 428
rect 83740 228 83940 428
rect 84056 228 84256 428
rect 84372 228 84572 428
rect 84688 228 84888 428
rect 85004 228 85204 428
rect 85320 228 85520 428
rect 85636 228 85836 428
rect 85952 228 86152 428
rect 86268 228 86468 428
rect 86584 228 86784 428
rect 86900 228 87100 428
rect 87216 228 87416 428
rect 87532 228 87732 428
rect 87848 228 88048 428
rect 88164 228 88364 428
rect 88480 228 88680 428
rect 88796 228 88996 428
rect 89112 228 89312 428
rect 89428 228 89628 428
rect 89744 228 89944 428
rect 90060 228 90260 428
rect 90376 228 90576 428
rect 90692 228 90892 428
rect 91008 228 91208 428
rect 91324 228 91524 428
rect 91640 228 91840 428
rect 91956 228 92156 428
rect 92272 228 92472 428
rect 92588 228 92788 428
rect 92904 228 93104 428
rect 93220 228 93420 428
rect 93536 228 93736 428
rect 93852 228 94052 428
rect 94168 228 94368 428
rect 94484 228 94684 428
rect 94800 228 95000 428
rect 95116 228 95316 428
rect 95432 228 95632 428
rect 95748 228 95948 428
rect 96064 228 96264 428
rect 96380 228 96580 428
rect 96696 228 96896 428
rect 97012 228 97212 428
rect 97328 228 97528 428
rect 97644 228 97844 428
rect 97960 228 98160 428
rect 98276 228 98476 428
rect 98592 228 98792 428
rect 98908 228 99108 428
rect 99224 228 99424 428
rect 99540 228 99740 428
rect 0 544 200 744
rect 316 544 516 744
rect 632 544 832 744
rect 948 544 1148 744
rect 1264 544 1464 744
rect 1580 544 1780 744
rect 1896 544 2096 744
rect 2212 544 2412 744
rect 2528 544 2728 744
rect 2844 544 3044 744
rect 3160 544 3360 744
rect 3476 544 3676 744
rect 3792 544 3992 744
rect 4108 544 4308 744
rect 4424 544 4624 744
rect 4740 544 4940 744
rect 5056 544 5256 744
rect 5372 544 5572 744
rect 5688 544 5888 744
rect 6004 544 6204 744
rect 6320 544 6520 744
rect 6636 544 6836 744
rect 6952 544 7152 744
rect 7268 544 7468 744
rect 7584 544 7784 744
rect 7900 544 8100 744
rect 8216 544 8416 744
rect 8532 544 8732 744
rect 8848 544 9048 744
rect 9164 544 9364 744
rect 9480 544 9680 744
rect 9796 544 9996 744
rect 10112 544 10312 744
rect 10428 544 10628 744
rect 10744 544 10944 744
rect 11060 544 11260 744
rect 11376 544 11576 744
rect 11692 544 11892 744
rect 12008 544 12208 744
rect 12324 544 12524 744
rect 12640 544 12840 744
rect 12956 544 13156 744
rect 13272 544 13472 744
rect 13588 544 13788 744
rect 13904 544 14104 744
rect 14220 544 14420 744
rect 14536 544 14736 744
rect 14852 544 15052 744
rect 15168 544 15368 744
rect 15484 544 15684 744
rect 15800 544 16000 744
rect 16116 544 16316 744
rect 16432 544 16632 744
rect 16748 544 16948 744
rect 17064 544 17264 744
rect 17380 544 17580 744
rect 17696 544 17896 744
rect 18012 544 18212 744
rect 18328 544 18528 744
rect 18644 544 18844 744
rect 18960 544 19160 744
rect 19276 544 19476 744
rect 19592 544 19792 744
rect 19908 544 20108 744
rect 20224 544 20424 744
rect 20540 544 20740 744
rect 20856 544 21056 744
rect 21172 544 21372 744
rect 21488 544 21688 744
rect 21804 544 22004 744
rect 22120 544 22320 744
rect 22436 544 22636 744
rect 22752 544 22952 744
rect 23068 544 23268 744
rect 23384 544 23584 744
rect 23700 544 23900 744
rect 24016 544 24216 744
rect 24332 544 24532 744
rect 24648 544 24848 744
rect 24964 544 25164 744
rect 25280 544 25480 744
rect 25596 544 25796 744
rect 25912 544 26112 744
rect 26228 544 26428 744
rect 26544 544 26744 744
rect 26860 544 27060 744
rect 27176 544 27376 744
rect 27492 544 27692 744
rect 27808 544 28008 744
rect 28124 544 28324 744
rect 28440 544 28640 744
rect 28756 544 28956 744
rect 29072 544 29272 744
rect 29388 544 29588 744
rect 29704 544 29904 744
rect 30020 544 30220 744
rect 30336 544 30536 744
rect 30652 544 30852 744
rect 30968 544 31168 744
rect 31284 544 31484 744
rect 31600 544 31800 744
rect 31916 544 32116 744
rect 32232 544 32432 744
rect 32548 544 32748 744
rect 32864 544 33064 744
rect 33180 544 33380 744
rect 33496 544 33696 744
rect 33812 544 34012 744
rect 34128 544 34328 744
rect 34444 544 34644 744
rect 34760 544 34960 744
rect 35076 544 35276 744
rect 35392 544 35592 744
rect 35708 544 35908 744
rect 36024 544 36224 744
rect 36340 544 36540 744
rect 36656 544 36856 744
rect 36972 544 37172 744
rect 37288 544 37488 744
rect 37604 544 37804 744
rect 37920 544 38120 744
rect 38236 544 38436 744
rect 38552 544 38752 744
rect 38868 544 39068 744
rect 39184 544 39384 744
rect 39500 544 39700 744
rect 39816 544 40016 744
rect 40132 544 40332 744
rect 40448 544 40648 744
rect 40764 544 40964 744
rect 41080 544 41280 744
rect 41396 544 41596 744
rect 41712 544 41912 744
rect 42028 544 42228 744
rect 42344 544 42544 744
rect 42660 544 42860 744
rect 42976 544 43176 744
rect 43292 544 43492 744
rect 43608 544 43808 744
rect 43924 544 44124 744
rect 44240 544 44440 744
rect 44556 544 44756 744
rect 44872 544 45072 744
rect 45188 544 45388 744
rect 45504 544 45704 744
rect 45820 544 46020 744
rect 46136 544 46336 744
rect 46452 544 46652 744
rect 46768 544 46968 744
rect 47084 544 47284 744
rect 47400 544 47600 744
rect 47716 544 47916 744
rect 48032 544 48232 744
rect 48348 544 48548 744
rect 48664 544 48864 744
rect 48980 544 49180 744
rect 49296 544 49496 744
rect 49612 544 49812 744
rect 49928 544 50128 744
rect 50244 544 50444 744
rect 50560 544 50760 744
rect 50876 544 51076 744
rect 51192 544 51392 744
rect 51508 544 51708 744
rect 51824 544 52024 744
rect 52140 544 52340 744
rect 52456 544 52656 744
rect 52772 544 52972 744
rect 53088 544 53288 744
rect 53404 544 53604 744
rect 53720 544 53920 744
rect 54036 544 54236 744
rect 54352 544 54552 744
rect 54668 544 54868 744
rect 54984 544 55184 744
rect 55300 544 55500 744
rect 55616 544 55816 744
rect 55932 544 56132 744
rect 56248 544 56448 744
rect 56564 544 56764 744
rect 56880 544 57080 744
rect 57196 544 57396 744
rect 57512 544 57712 744
rect 57828 544 58028 744
rect 58144 544 58344 744
rect 58460 544 58660 744
rect 58776 544 58976 744
rect 59092 544 59292 744
rect 59408 544 59608 744
rect 59724 544 59924 744
rect 60040 544 60240 744
rect 60356 544 60556 744
rect 60672 544 60872 744
rect 60988 544 61188 744
rect 61304 544 61504 744
rect 61620 544 61820 744
rect 61936 544 62136 744
rect 62252 544 62452 744
rect 62568 544 62768 744
rect 62884 544 63084 744
rect 63200 544 63400 744
rect 63516 544 63716 744
rect 63832 544 64032 744
rect 64148 544 64348 744
rect 64464 544 64664 744
rect 64780 544 64980 744
rect 65096 544 65296 744
rect 65412 544 65612 744
rect 65728 544 65928 744
rect 66044 544 66244 744
rect 66360 544 66560 744
rect 66676 544 66876 744
rect 66992 544 67192 744
rect 67308 544 67508 744
rect 67624 544 67824 744
rect 67940 544 68140 744
rect 68256 544 68456 744
rect 68572 544 68772 744
rect 68888 544 69088 744
rect 69204 544 69404 744
rect 69520 544 69720 744
rect 69836 544 70036 744
rect 70152 544 70352 744
rect 70468 544 70668 744
rect 70784 544 70984 744
rect 71100 544 71300 744
rect 71416 544 71616 744
rect 71732 544 71932 744
rect 72048 544 72248 744
rect 72364 544 72564 744
rect 72680 544 72880 744
rect 72996 544 73196 744
rect 73312 544 73512 744
rect 73628 544 73828 744
rect 73944 544 74144 744
rect 74260 544 74460 744
rect 74576 544 74776 744
rect 74892 544 75092 744
rect 75208 544 75408 744
rect 75524 544 75724 744
rect 75840 544 76040 744
rect 76156 544 76356 744
rect 76472 544 76672 744
rect 76788 544 76988 744
rect 77104 544 77304 744
rect 77420 544 77620 744
rect 77736 544 77936 744
rect 78052 544 78252 744
rect 78368 544 78568 744
rect 78684 544 78884 744
rect 79000 544 79200 744
rect 79316 544 79516 744
rect 79632 544 79832 744
rect 79948 544 80148 744
rect 80264 544 80464 744
rect 80580 544 80780 744
rect 80896 544 81096 744
rect 81212 544 81412 744
rect 81528 544 81728 744
rect 81844 544 82044 744
rect 82160 544 82360 744
rect 82476 544 82676 744
rect 82792 544 82992 744
rect 83108 544 83308 744
rect 83424 544 83624 744
rect 83740 544 83940 744
rect 84056 544 84256 744
rect 84372 544 84572 744
rect 84688 544 84888 744
rect 85004 544 85204 744
rect 85320 544 85520 744
rect 85636 544 85836 744
rect 85952 544 86152 744
rect 86268 544 86468 744
rect 86584 544 86784 744
rect 86900 544 87100 744
rect 87216 544 87416 744
rect 87532 544 87732 744
rect 87848 544 88048 744
rect 88164 544 88364 744
rect 88480 544 88680 744
rect 88796 544 88996 744
rect 89112 544 89312 744
rect 89428 544 89628 744
rect 89744 544 89944 744
rect 90060 544 90260 744
rect 90376 544 90576 744
rect 90692 544 90892 744
rect 91008 544 91208 744
rect 91324 544 91524 744
rect 91640 544 91840 744
rect 91956 544 92156 744
rect 92272 544 92472 744
rect 92588 544 92788 744
rect 92904 544 93104 744
rect 93220 544 93420 744
rect 93536 544 93736 744
rect 93852 544 94052 744
rect 94168 544 94368 744
rect 94484 544 94684 744
rect 94800 544 95000 744
rect 95116 544 95316 744
rect 95432 544 95632 744
rect 95748 544 95948 744
rect 96064 544 96264 744
rect 96380 544 96580 744
rect 96696 544 96896 744
rect 97012 544 97212 744
rect 97328 544 97528 744
rect 97644 544 97844 744
rect 97960 544 98160 744
rect 98276 544 98476 744
rect 98592 544 98792 744
rect 98908 544 99108 744
rect 99224 544 99424 744
rect 99540 544 99740 744
<< labels >>
flabel metal1 s 0 0 28 28 0 FreeSans 16 0 0 0 victim
port 1 nsew signal input
rlabel metal1 s 99972 0 100000 28 0 victim_far
rlabel metal1 s 0 228 0 228 0 fill_1
rlabel metal1 s 316 228 316 228 0 fill_2
rlabel metal1 s 632 228 632 228 0 fill_3
rlabel metal1 s 948 228 948 228 0 fill_4
rlabel metal1 s 1264 228 1264 228 0 fill_5
rlabel metal1 s 1580 228 1580 228 0 fill_6
rlabel metal1 s 1896 228 1896 228 0 fill_7
rlabel metal1 s 2212 228 2212 228 0 fill_8
rlabel metal1 s 2528 228 2528 228 0 fill_9
rlabel metal1 s 2844 228 2844 228 0 fill_10
rlabel metal1 s 3160 228 3160 228 0 fill_11
rlabel metal1 s 3476 228 3476 228 0 fill_12
rlabel metal1 s 3792 228 3792 228 0 fill_13
rlabel metal1 s 4108 228 4108 228 0 fill_14
rlabel metal1 s 4424 228 4424 228 0 fill_15
rlabel metal1 s 4740 228 4740 228 0 fill_16
rlabel metal1 s 5056 228 5056 228 0 fill_17
rlabel metal1 s 5372 228 5372 228 0 fill_18
rlabel metal1 s 5688 228 5688 228 0 fill_19
rlabel metal1 s 6004 228 6004 228 0 fill_20
rlabel metal1 s 6320 228 6320 228 0 fill_21
rlabel metal1 s 6636 228 6636 228 0 fill_22
rlabel metal1 s 6952 228 6952 228 0 fill_23
rlabel metal1 s 7268 228 7268 228 0 fill_24
rlabel metal1 s 7584 228 7584 228 0 fill_25
rlabel metal1 s 7900 228 7900 228 0 fill_26
rlabel metal1 s 8216 228 8216 228 0 fill_27
rlabel metal1 s 8532 228 8532 228 0 fill_28
rlabel metal1 s 8848 228 8848 228 0 fill_29
rlabel metal1 s 9164 228 9164 228 0 fill_30
rlabel metal1 s 9480 228 9480 228 0 fill_31
rlabel metal1 s 9796 228 9796 228 0 fill_32
rlabel metal1 s 10112 228 10112 228 0 fill_33
rlabel metal1 s 10428 228 10428 228 0 fill_34
rlabel metal1 s 10744 228 10744 228 0 fill_35
rlabel metal1 s 11060 228 11060 228 0 fill_36
rlabel metal1 s 11376 228 11376 228 0 fill_37
rlabel metal1 s 11692 228 11692 228 0 fill_38
rlabel metal1 s 12008 228 12008 228 0 fill_39
rlabel metal1 s 12324 228 12324 228 0 fill_40
rlabel metal1 s 12640 228 12640 228 0 fill_41
rlabel metal1 s 12956 228 12956 228 0 fill_42
rlabel metal1 s 13272 228 13272 228 0 fill_43
rlabel metal1 s 13588 228 13588 228 0 fill_44
rlabel metal1 s 13904 228 13904 228 0 fill_45
rlabel metal1 s 14220 228 14220 228 0 fill_46
rlabel metal1 s 14536 228 14536 228 0 fill_47
rlabel metal1 s 14852 228 14852 228 0 fill_48
rlabel metal1 s 15168 228 15168 228 0 fill_49
rlabel metal1 s 15484 228 15484 228 0 fill_50
rlabel metal1 s 15800 228 15800 228 0 fill_51
rlabel metal1 s 16116 228 16116 228 0 fill_52
rlabel metal1 s 16432 228 16432 228 0 fill_53
rlabel metal1 s 16748 228 16748 228 0 fill_54
rlabel metal1 s 17064 228 17064 228 0 fill_55
rlabel metal1 s 17380 228 17380 228 0 fill_56
rlabel metal1 s 17696 228 17696 228 0 fill_57
rlabel metal1 s 18012 228 18012 228 0 fill_58
rlabel metal1 s 18328 228 18328 228 0 fill_59
rlabel metal1 s 18644 228 18644 228 0 fill_60
rlabel metal1 s 18960 228 18960 228 0 fill_61
rlabel metal1 s 19276 228 19276 228 0 fill_62
rlabel metal1 s 19592 228 19592 228 0 fill_63
rlabel metal1 s 19908 228 19908 228 0 fill_64
rlabel metal1 s 20224 228 20224 228 0 fill_65
rlabel metal1 s 20540 228 20540 228 0 fill_66
rlabel metal1 s 20856 228 20856 228 0 fill_67
rlabel metal1 s 21172 228 21172 228 0 fill_68
rlabel metal1 s 21488 228 21488 228 0 fill_69
rlabel metal1 s 21804 228 21804 228 0 fill_70
rlabel metal1 s 22120 228 22120 228 0 fill_71
rlabel metal1 s 22436 228 22436 228 0 fill_72
rlabel metal1 s 22752 228 22752 228 0 fill_73
rlabel metal1 s 23068 228 23068 228 0 fill_74
rlabel metal1 s 23384 228 23384 228 0 fill_75
rlabel metal1 s 23700 228 23700 228 0 fill_76
rlabel metal1 s 24016 228 24016 228 0 fill_77
rlabel metal1 s 24332 228 24332 228 0 fill_78
rlabel metal1 s 24648 228 24648 228 0 fill_79
rlabel metal1 s 24964 228 24964 228 0 fill_80
rlabel metal1 s 25280 228 25280 228 0 fill_81
rlabel metal1 s 25596 228 25596 228 0 fill_82
rlabel metal1 s 25912 228 25912 228 0 fill_83
rlabel metal1 s 26228 228 26228 228 0 fill_84
rlabel metal1 s 26544 228 26544 228 0 fill_85
rlabel metal1 s 26860 228 26860 228 0 fill_86
rlabel metal1 s 27176 228 27176 228 0 fill_87
rlabel metal1 s 27492 228 27492 228 0 fill_88
rlabel metal1 s 27808 228 27808 228 0 fill_89
rlabel metal1 s 28124 228 28124 228 0 fill_90
rlabel metal1 s 28440 228 28440 228 0 fill_91
rlabel metal1 s 28756 228 28756 228 0 fill_92
rlabel metal1 s 29072 228 29072 228 0 fill_93
rlabel metal1 s 29388 228 29388 228 0 fill_94
rlabel metal1 s 29704 228 29704 228 0 fill_95
rlabel metal1 s 30020 228 30020 228 0 fill_96
rlabel metal1 s 30336 228 30336 228 0 fill_97
rlabel metal1 s 30652 228 30652 228 0 fill_98
rlabel metal1 s 30968 228 30968 228 0 fill_99
rlabel metal1 s 31284 228 31284 228 0 fill_100
rlabel metal1 s 31600 228 31600 228 0 fill_101
rlabel metal1 s 31916 228 31916 228 0 fill_102
rlabel metal1 s 32232 228 32232 228 0 fill_103
rlabel metal1 s 32548 228 32548 228 0 fill_104
rlabel metal1 s 32864 228 32864 228 0 fill_105
rlabel metal1 s 33180 228 33180 228 0 fill_106
rlabel metal1 s 33496 228 33496 228 0 fill_107
rlabel metal1 s 33812 228 33812 228 0 fill_108
rlabel metal1 s 34128 228 34128 228 0 fill_109
rlabel metal1 s 34444 228 34444 228 0 fill_110
rlabel metal1 s 34760 228 34760 228 0 fill_111
rlabel metal1 s 35076 228 35076 228 0 fill_112
rlabel metal1 s 35392 228 35392 228 0 fill_113
rlabel metal1 s 35708 228 35708 228 0 fill_114
rlabel metal1 s 36024 228 36024 228 0 fill_115
rlabel metal1 s 36340 228 36340 228 0 fill_116
rlabel metal1 s 36656 228 36656 228 0 fill_117
rlabel metal1 s 36972 228 36972 228 0 fill_118
rlabel metal1 s 37288 228 37288 228 0 fill_119
rlabel metal1 s 37604 228 37604 228 0 fill_120
rlabel metal1 s 37920 228 37920 228 0 fill_121
rlabel metal1 s 38236 228 38236 228 0 fill_122
rlabel metal1 s 38552 228 38552 228 0 fill_123
rlabel metal1 s 38868 228 38868 228 0 fill_124
rlabel metal1 s 39184 228 39184 228 0 fill_125
rlabel metal1 s 39500 228 39500 228 0 fill_126
rlabel metal1 s 39816 228 39816 228 0 fill_127
rlabel metal1 s 40132 228 40132 228 0 fill_128
rlabel metal1 s 40448 228 40448 228 0 fill_129
rlabel metal1 s 40764 228 40764 228 0 fill_130
rlabel metal1 s 41080 228 41080 228 0 fill_131
rlabel metal1 s 41396 228 41396 228 0 fill_132
rlabel metal1 s 41712 228 41712 228 0 fill_133
rlabel metal1 s 42028 228 42028 228 0 fill_134
rlabel metal1 s 42344 228 42344 228 0 fill_135
rlabel metal1 s 42660 228 42660 228 0 fill_136
rlabel metal1 s 42976 228 42976 228 0 fill_137
rlabel metal1 s 43292 228 43292 228 0 fill_138
rlabel metal1 s 43608 228 43608 228 0 fill_139
rlabel metal1 s 43924 228 43924 228 0 fill_140
rlabel metal1 s 44240 228 44240 228 0 fill_141
rlabel metal1 s 44556 228 44556 228 0 fill_142
rlabel metal1 s 44872 228 44872 228 0 fill_143
rlabel metal1 s 45188 228 45188 228 0 fill_144
rlabel metal1 s 45504 228 45504 228 0 fill_145
rlabel metal1 s 45820 228 45820 228 0 fill_146
rlabel metal1 s 46136 228 46136 228 0 fill_147
rlabel metal1 s 46452 228 46452 228 0 fill_148
rlabel metal1 s 46768 228 46768 228 0 fill_149
rlabel metal1 s 47084 228 47084 228 0 fill_150
rlabel metal1 s 47400 228 47400 228 0 fill_151
rlabel metal1 s 47716 228 47716 228 0 fill_152
rlabel metal1 s 48032 228 48032 228 0 fill_153
rlabel metal1 s 48348 228 48348 228 0 fill_154
rlabel metal1 s 48664 228 48664 228 0 fill_155
rlabel metal1 s 48980 228 48980 228 0 fill_156
rlabel metal1 s 49296 228 49296 228 0 fill_157
rlabel metal1 s 49612 228 49612 228 0 fill_158
rlabel metal1 s 49928 228 49928 228 0 fill_159
rlabel metal1 s 50244 228 50244 228 0 fill_160
rlabel metal1 s 50560 228 50560 228 0 fill_161
rlabel metal1 s 50876 228 50876 228 0 fill_162
rlabel metal1 s 51192 228 51192 228 0 fill_163
rlabel metal1 s 51508 228 51508 228 0 fill_164
rlabel metal1 s 51824 228 51824 228 0 fill_165
rlabel metal1 s 52140 228 52140 228 0 fill_166
rlabel metal1 s 52456 228 52456 228 0 fill_167
rlabel metal1 s 52772 228 52772 228 0 fill_168
rlabel metal1 s 53088 228 53088 228 0 fill_169
rlabel metal1 s 53404 228 53404 228 0 fill_170
rlabel metal1 s 53720 228 53720 228 0 fill_171
rlabel metal1 s 54036 228 54036 228 0 fill_172
rlabel metal1 s 54352 228 54352 228 0 fill_173
rlabel metal1 s 54668 228 54668 228 0 fill_174
rlabel metal1 s 54984 228 54984 228 0 fill_175
rlabel metal1 s 55300 228 55300 228 0 fill_176
rlabel metal1 s 55616 228 55616 228 0 fill_177
rlabel metal1 s 55932 228 55932 228 0 fill_178
rlabel metal1 s 56248 228 56248 228 0 fill_179
rlabel metal1 s 56564 228 56564 228 0 fill_180
rlabel metal1 s 56880 228 56880 228 0 fill_181
rlabel metal1 s 57196 228 57196 228 0 fill_182
rlabel metal1 s 57512 228 57512 228 0 fill_183
rlabel metal1 s 57828 228 57828 228 0 fill_184
rlabel metal1 s 58144 228 58144 228 0 fill_185
rlabel metal1 s 58460 228 58460 228 0 fill_186
rlabel metal1 s 58776 228 58776 228 0 fill_187
rlabel metal1 s 59092 228 59092 228 0 fill_188
rlabel metal1 s 59408 228 59408 228 0 fill_189
rlabel metal1 s 59724 228 59724 228 0 fill_190
rlabel metal1 s 60040 228 60040 228 0 fill_191
rlabel metal1 s 60356 228 60356 228 0 fill_192
rlabel metal1 s 60672 228 60672 228 0 fill_193
rlabel metal1 s 60988 228 60988 228 0 fill_194
rlabel metal1 s 61304 228 61304 228 0 fill_195
rlabel metal1 s 61620 228 61620 228 0 fill_196
rlabel metal1 s 61936 228 61936 228 0 fill_197
rlabel metal1 s 62252 228 62252 228 0 fill_198
rlabel metal1 s 62568 228 62568 228 0 fill_199
rlabel metal1 s 62884 228 62884 228 0 fill_200
rlabel metal1 s 63200 228 63200 228 0 fill_201
rlabel metal1 s 63516 228 63516 228 0 fill_202
rlabel metal1 s 63832 228 63832 228 0 fill_203
rlabel metal1 s 64148 228 64148 228 0 fill_204
rlabel metal1 s 64464 228 64464 228 0 fill_205
rlabel metal1 s 64780 228 64780 228 0 fill_206
rlabel metal1 s 65096 228 65096 228 0 fill_207
rlabel metal1 s 65412 228 65412 228 0 fill_208
rlabel metal1 s 65728 228 65728 228 0 fill_209
rlabel metal1 s 66044 228 66044 228 0 fill_210
rlabel metal1 s 66360 228 66360 228 0 fill_211
rlabel metal1 s 66676 228 66676 228 0 fill_212
rlabel metal1 s 66992 228 66992 228 0 fill_213
rlabel metal1 s 67308 228 67308 228 0 fill_214
rlabel metal1 s 67624 228 67624 228 0 fill_215
rlabel metal1 s 67940 228 67940 228 0 fill_216
rlabel metal1 s 68256 228 68256 228 0 fill_217
rlabel metal1 s 68572 228 68572 228 0 fill_218
rlabel metal1 s 68888 228 68888 228 0 fill_219
rlabel metal1 s 69204 228 69204 228 0 fill_220
rlabel metal1 s 69520 228 69520 228 0 fill_221
rlabel metal1 s 69836 228 69836 228 0 fill_222
rlabel metal1 s 70152 228 70152 228 0 fill_223
rlabel metal1 s 70468 228 70468 228 0 fill_224
rlabel metal1 s 70784 228 70784 228 0 fill_225
rlabel metal1 s 71100 228 71100 228 0 fill_226
rlabel metal1 s 71416 228 71416 228 0 fill_227
rlabel metal1 s 71732 228 71732 228 0 fill_228
rlabel metal1 s 72048 228 72048 228 0 fill_229
rlabel metal1 s 72364 228 72364 228 0 fill_230
rlabel metal1 s 72680 228 72680 228 0 fill_231
rlabel metal1 s 72996 228 72996 228 0 fill_232
rlabel metal1 s 73312 228 73312 228 0 fill_233
rlabel metal1 s 73628 228 73628 228 0 fill_234
rlabel metal1 s 73944 228 73944 228 0 fill_235
rlabel metal1 s 74260 228 74260 228 0 fill_236
rlabel metal1 s 74576 228 74576 228 0 fill_237
rlabel metal1 s 74892 228 74892 228 0 fill_238
rlabel metal1 s 75208 228 75208 228 0 fill_239
rlabel metal1 s 75524 228 75524 228 0 fill_240
rlabel metal1 s 75840 228 75840 228 0 fill_241
rlabel metal1 s 76156 228 76156 228 0 fill_242
rlabel metal1 s 76472 228 76472 228 0 fill_243
rlabel metal1 s 76788 228 76788 228 0 fill_244
rlabel metal1 s 77104 228 77104 228 0 fill_245
rlabel metal1 s 77420 228 77420 228 0 fill_246
rlabel metal1 s 77736 228 77736 228 0 fill_247
rlabel metal1 s 78052 228 78052 228 0 fill_248
rlabel metal1 s 78368 228 78368 228 0 fill_249
rlabel metal1 s 78684 228 78684 228 0 fill_250
rlabel metal1 s 79000 228 79000 228 0 fill_251
rlabel metal1 s 79316 228 79316 228 0 fill_252
rlabel metal1 s 79632 228 79632 228 0 fill_253
rlabel metal1 s 79948 228 79948 228 0 fill_254
rlabel metal1 s 80264 228 80264 228 0 fill_255
rlabel metal1 s 80580 228 80580 228 0 fill_256
rlabel metal1 s 80896 228 80896 228 0 fill_257
rlabel metal1 s 81212 228 81212 228 0 fill_258
rlabel metal1 s 81528 228 81528 228 0 fill_259
rlabel metal1 s 81844 228 81844 228 0 fill_260
rlabel metal1 s 82160 228 82160 228 0 fill_261
rlabel metal1 s 82476 228 82476 228 0 fill_262
rlabel metal1 s 82792 228 82792 228 0 fill_263
rlabel metal1 s 83108 228 83108 228 0 fill_264
rlabel metal1 s 83424 228 83424 228 0 fill_265
rlabel metal1 s 83740 228 83740 228 0 fill_266
rlabel metal1 s 84056 228 84056 228 0 fill_267
rlabel metal1 s 84372 228 84372 228 0 fill_268
rlabel metal1 s 84688 228 84688 228 0 fill_269
rlabel metal1 s 85004 228 85004 228 0 fill_270
rlabel metal1 s 85320 228 85320 228 0 fill_271
rlabel metal1 s 85636 228 85636 228 0 fill_272
rlabel metal1 s 85952 228 85952 228 0 fill_273
rlabel metal1 s 86268 228 86268 228 0 fill_274
rlabel metal1 s 86584 228 86584 228 0 fill_275
rlabel metal1 s 86900 228 86900 228 0 fill_276
rlabel metal1 s 87216 228 87216 228 0 fill_277
rlabel metal1 s 87532 228 87532 228 0 fill_278
rlabel metal1 s 87848 228 87848 228 0 fill_279
rlabel metal1 s 88164 228 88164 228 0 fill_280
rlabel metal1 s 88480 228 88480 228 0 fill_281
rlabel metal1 s 88796 228 88796 228 0 fill_282
rlabel metal1 s 89112 228 89112 228 0 fill_283
rlabel metal1 s 89428 228 89428 228 0 fill_284
rlabel metal1 s 89744 228 89744 228 0 fill_285
rlabel metal1 s 90060 228 90060 228 0 fill_286
rlabel metal1 s 90376 228 90376 228 0 fill_287
rlabel metal1 s 90692 228 90692 228 0 fill_288
rlabel metal1 s 91008 228 91008 228 0 fill_289
rlabel metal1 s 91324 228 91324 228 0 fill_290
rlabel metal1 s 91640 228 91640 228 0 fill_291
rlabel metal1 s 91956 228 91956 228 0 fill_292
rlabel metal1 s 92272 228 92272 228 0 fill_293
rlabel metal1 s 92588 228 92588 228 0 fill_294
rlabel metal1 s 92904 228 92904 228 0 fill_295
rlabel metal1 s 93220 228 93220 228 0 fill_296
rlabel metal1 s 93536 228 93536 228 0 fill_297
rlabel metal1 s 93852 228 93852 228 0 fill_298
rlabel metal1 s 94168 228 94168 228 0 fill_299
rlabel metal1 s 94484 228 94484 228 0 fill_300
rlabel metal1 s 94800 228 94800 228 0 fill_301
rlabel metal1 s 95116 228 95116 228 0 fill_302
rlabel metal1 s 95432 228 95432 228 0 fill_303
rlabel metal1 s 95748 228 95748 228 0 fill_304
rlabel metal1 s 96064 228 96064 228 0 fill_305
rlabel metal1 s 96380 228 96380 228 0 fill_306
rlabel metal1 s 96696 228 96696 228 0 fill_307
rlabel metal1 s 97012 228 97012 228 0 fill_308
rlabel metal1 s 97328 228 97328 228 0 fill_309
rlabel metal1 s 97644 228 97644 228 0 fill_310
rlabel metal1 s 97960 228 97960 228 0 fill_311
rlabel metal1 s 98276 228 98276 228 0 fill_312
rlabel metal1 s 98592 228 98592 228 0 fill_313
rlabel metal1 s 98908 228 98908 228 0 fill_314
rlabel metal1 s 99224 228 99224 228 0 fill_315
rlabel metal1 s 99540 228 99540 228 0 fill_316
rlabel metal1 s 0 544 0 544 0 fill_317
rlabel metal1 s 316 544 316 544 0 fill_318
rlabel metal1 s 632 544 632 544 0 fill_319
rlabel metal1 s 948 544 948 544 0 fill_320
rlabel metal1 s 1264 544 1264 544 0 fill_321
rlabel metal1 s 1580 544 1580 544 0 fill_322
rlabel metal1 s 1896 544 1896 544 0 fill_323
rlabel metal1 s 2212 544 2212 544 0 fill_324
rlabel metal1 s 2528 544 2528 544 0 fill_325
rlabel metal1 s 2844 544 2844 544 0 fill_326
rlabel metal1 s 3160 544 3160 544 0 fill_327
rlabel metal1 s 3476 544 3476 544 0 fill_328
rlabel metal1 s 3792 544 3792 544 0 fill_329
rlabel metal1 s 4108 544 4108 544 0 fill_330
rlabel metal1 s 4424 544 4424 544 0 fill_331
rlabel metal1 s 4740 544 4740 544 0 fill_332
rlabel metal1 s 5056 544 5056 544 0 fill_333
rlabel metal1 s 5372 544 5372 544 0 fill_334
rlabel metal1 s 5688 544 5688 544 0 fill_335
rlabel metal1 s 6004 544 6004 544 0 fill_336
rlabel metal1 s 6320 544 6320 544 0 fill_337
rlabel metal1 s 6636 544 6636 544 0 fill_338
rlabel metal1 s 6952 544 6952 544 0 fill_339
rlabel metal1 s 7268 544 7268 544 0 fill_340
rlabel metal1 s 7584 544 7584 544 0 fill_341
rlabel metal1 s 7900 544 7900 544 0 fill_342
rlabel metal1 s 8216 544 8216 544 0 fill_343
rlabel metal1 s 8532 544 8532 544 0 fill_344
rlabel metal1 s 8848 544 8848 544 0 fill_345
rlabel metal1 s 9164 544 9164 544 0 fill_346
rlabel metal1 s 9480 544 9480 544 0 fill_347
rlabel metal1 s 9796 544 9796 544 0 fill_348
rlabel metal1 s 10112 544 10112 544 0 fill_349
rlabel metal1 s 10428 544 10428 544 0 fill_350
rlabel metal1 s 10744 544 10744 544 0 fill_351
rlabel metal1 s 11060 544 11060 544 0 fill_352
rlabel metal1 s 11376 544 11376 544 0 fill_353
rlabel metal1 s 11692 544 11692 544 0 fill_354
rlabel metal1 s 12008 544 12008 544 0 fill_355
rlabel metal1 s 12324 544 12324 544 0 fill_356
rlabel metal1 s 12640 544 12640 544 0 fill_357
rlabel metal1 s 12956 544 12956 544 0 fill_358
rlabel metal1 s 13272 544 13272 544 0 fill_359
rlabel metal1 s 13588 544 13588 544 0 fill_360
rlabel metal1 s 13904 544 13904 544 0 fill_361
rlabel metal1 s 14220 544 14220 544 0 fill_362
rlabel metal1 s 14536 544 14536 544 0 fill_363
rlabel metal1 s 14852 544 14852 544 0 fill_364
rlabel metal1 s 15168 544 15168 544 0 fill_365
rlabel metal1 s 15484 544 15484 544 0 fill_366
rlabel metal1 s 15800 544 15800 544 0 fill_367
rlabel metal1 s 16116 544 16116 544 0 fill_368
rlabel metal1 s 16432 544 16432 544 0 fill_369
rlabel metal1 s 16748 544 16748 544 0 fill_370
rlabel metal1 s 17064 544 17064 544 0 fill_371
rlabel metal1 s 17380 544 17380 544 0 fill_372
rlabel metal1 s 17696 544 17696 544 0 fill_373
rlabel metal1 s 18012 544 18012 544 0 fill_374
rlabel metal1 s 18328 544 18328 544 0 fill_375
rlabel metal1 s 18644 544 18644 544 0 fill_376
rlabel metal1 s 18960 544 18960 544 0 fill_377
rlabel metal1 s 19276 544 19276 544 0 fill_378
rlabel metal1 s 19592 544 19592 544 0 fill_379
rlabel metal1 s 19908 544 19908 544 0 fill_380
rlabel metal1 s 20224 544 20224 544 0 fill_381
rlabel metal1 s 20540 544 20540 544 0 fill_382
rlabel metal1 s 20856 544 20856 544 0 fill_383
rlabel metal1 s 21172 544 21172 544 0 fill_384
rlabel metal1 s 21488 544 21488 544 0 fill_385
rlabel metal1 s 21804 544 21804 544 0 fill_386
rlabel metal1 s 22120 544 22120 544 0 fill_387
rlabel metal1 s 22436 544 22436 544 0 fill_388
rlabel metal1 s 22752 544 22752 544 0 fill_389
rlabel metal1 s 23068 544 23068 544 0 fill_390
rlabel metal1 s 23384 544 23384 544 0 fill_391
rlabel metal1 s 23700 544 23700 544 0 fill_392
rlabel metal1 s 24016 544 24016 544 0 fill_393
rlabel metal1 s 24332 544 24332 544 0 fill_394
rlabel metal1 s 24648 544 24648 544 0 fill_395
rlabel metal1 s 24964 544 24964 544 0 fill_396
rlabel metal1 s 25280 544 25280 544 0 fill_397
rlabel metal1 s 25596 544 25596 544 0 fill_398
rlabel metal1 s 25912 544 25912 544 0 fill_399
rlabel metal1 s 26228 544 26228 544 0 fill_400
rlabel metal1 s 26544 544 26544 544 0 fill_401
rlabel metal1 s 26860 544 26860 544 0 fill_402
rlabel metal1 s 27176 544 27176 544 0 fill_403
rlabel metal1 s 27492 544 27492 544 0 fill_404
rlabel metal1 s 27808 544 27808 544 0 fill_405
rlabel metal1 s 28124 544 28124 544 0 fill_406
rlabel metal1 s 28440 544 28440 544 0 fill_407
rlabel metal1 s 28756 544 28756 544 0 fill_408
rlabel metal1 s 29072 544 29072 544 0 fill_409
rlabel metal1 s 29388 544 29388 544 0 fill_410
rlabel metal1 s 29704 544 29704 544 0 fill_411
rlabel metal1 s 30020 544 30020 544 0 fill_412
rlabel metal1 s 30336 544 30336 544 0 fill_413
rlabel metal1 s 30652 544 30652 544 0 fill_414
rlabel metal1 s 30968 544 30968 544 0 fill_415
rlabel metal1 s 31284 544 31284 544 0 fill_416
rlabel metal1 s 31600 544 31600 544 0 fill_417
rlabel metal1 s 31916 544 31916 544 0 fill_418
rlabel metal1 s 32232 544 32232 544 0 fill_419
rlabel metal1 s 32548 544 32548 544 0 fill_420
rlabel metal1 s 32864 544 32864 544 0 fill_421
rlabel metal1 s 33180 544 33180 544 0 fill_422
rlabel metal1 s 33496 544 33496 544 0 fill_423
rlabel metal1 s 33812 544 33812 544 0 fill_424
rlabel metal1 s 34128 544 34128 544 0 fill_425
rlabel metal1 s 34444 544 34444 544 0 fill_426
rlabel metal1 s 34760 544 34760 544 0 fill_427
rlabel metal1 s 35076 544 35076 544 0 fill_428
rlabel metal1 s 35392 544 35392 544 0 fill_429
rlabel metal1 s 35708 544 35708 544 0 fill_430
rlabel metal1 s 36024 544 36024 544 0 fill_431
rlabel metal1 s 36340 544 36340 544 0 fill_432
rlabel metal1 s 36656 544 36656 544 0 fill_433
rlabel metal1 s 36972 544 36972 544 0 fill_434
rlabel metal1 s 37288 544 37288 544 0 fill_435
rlabel metal1 s 37604 544 37604 544 0 fill_436
rlabel metal1 s 37920 544 37920 544 0 fill_437
rlabel metal1 s 38236 544 38236 544 0 fill_438
rlabel metal1 s 38552 544 38552 544 0 fill_439
rlabel metal1 s 38868 544 38868 544 0 fill_440
rlabel metal1 s 39184 544 39184 544 0 fill_441
rlabel metal1 s 39500 544 39500 544 0 fill_442
rlabel metal1 s 39816 544 39816 544 0 fill_443
rlabel metal1 s 40132 544 40132 544 0 fill_444
rlabel metal1 s 40448 544 40448 544 0 fill_445
rlabel metal1 s 40764 544 40764 544 0 fill_446
rlabel metal1 s 41080 544 41080 544 0 fill_447
rlabel metal1 s 41396 544 41396 544 0 fill_448
rlabel metal1 s 41712 544 41712 544 0 fill_449
rlabel metal1 s 42028 544 42028 544 0 fill_450
rlabel metal1 s 42344 544 42344 544 0 fill_451
rlabel metal1 s 42660 544 42660 544 0 fill_452
rlabel metal1 s 42976 544 42976 544 0 fill_453
rlabel metal1 s 43292 544 43292 544 0 fill_454
rlabel metal1 s 43608 544 43608 544 0 fill_455
rlabel metal1 s 43924 544 43924 544 0 fill_456
rlabel metal1 s 44240 544 44240 544 0 fill_457
rlabel metal1 s 44556 544 44556 544 0 fill_458
rlabel metal1 s 44872 544 44872 544 0 fill_459
rlabel metal1 s 45188 544 45188 544 0 fill_460
rlabel metal1 s 45504 544 45504 544 0 fill_461
rlabel metal1 s 45820 544 45820 544 0 fill_462
rlabel metal1 s 46136 544 46136 544 0 fill_463
rlabel metal1 s 46452 544 46452 544 0 fill_464
rlabel metal1 s 46768 544 46768 544 0 fill_465
rlabel metal1 s 47084 544 47084 544 0 fill_466
rlabel metal1 s 47400 544 47400 544 0 fill_467
rlabel metal1 s 47716 544 47716 544 0 fill_468
rlabel metal1 s 48032 544 48032 544 0 fill_469
rlabel metal1 s 48348 544 48348 544 0 fill_470
rlabel metal1 s 48664 544 48664 544 0 fill_471
rlabel metal1 s 48980 544 48980 544 0 fill_472
rlabel metal1 s 49296 544 49296 544 0 fill_473
rlabel metal1 s 49612 544 49612 544 0 fill_474
rlabel metal1 s 49928 544 49928 544 0 fill_475
rlabel metal1 s 50244 544 50244 544 0 fill_476
rlabel metal1 s 50560 544 50560 544 0 fill_477
rlabel metal1 s 50876 544 50876 544 0 fill_478
rlabel metal1 s 51192 544 51192 544 0 fill_479
rlabel metal1 s 51508 544 51508 544 0 fill_480
rlabel metal1 s 51824 544 51824 544 0 fill_481
rlabel metal1 s 52140 544 52140 544 0 fill_482
rlabel metal1 s 52456 544 52456 544 0 fill_483
rlabel metal1 s 52772 544 52772 544 0 fill_484
rlabel metal1 s 53088 544 53088 544 0 fill_485
rlabel metal1 s 53404 544 53404 544 0 fill_486
rlabel metal1 s 53720 544 53720 544 0 fill_487
rlabel metal1 s 54036 544 54036 544 0 fill_488
rlabel metal1 s 54352 544 54352 544 0 fill_489
rlabel metal1 s 54668 544 54668 544 0 fill_490
rlabel metal1 s 54984 544 54984 544 0 fill_491
rlabel metal1 s 55300 544 55300 544 0 fill_492
rlabel metal1 s 55616 544 55616 544 0 fill_493
rlabel metal1 s 55932 544 55932 544 0 fill_494
rlabel metal1 s 56248 544 56248 544 0 fill_495
rlabel metal1 s 56564 544 56564 544 0 fill_496
rlabel metal1 s 56880 544 56880 544 0 fill_497
rlabel metal1 s 57196 544 57196 544 0 fill_498
rlabel metal1 s 57512 544 57512 544 0 fill_499
rlabel metal1 s 57828 544 57828 544 0 fill_500
rlabel metal1 s 58144 544 58144 544 0 fill_501
rlabel metal1 s 58460 544 58460 544 0 fill_502
rlabel metal1 s 58776 544 58776 544 0 fill_503
rlabel metal1 s 59092 544 59092 544 0 fill_504
rlabel metal1 s 59408 544 59408 544 0 fill_505
rlabel metal1 s 59724 544 59724 544 0 fill_506
rlabel metal1 s 60040 544 60040 544 0 fill_507
rlabel metal1 s 60356 544 60356 544 0 fill_508
rlabel metal1 s 60672 544 60672 544 0 fill_509
rlabel metal1 s 60988 544 60988 544 0 fill_510
rlabel metal1 s 61304 544 61304 544 0 fill_511
rlabel metal1 s 61620 544 61620 544 0 fill_512
rlabel metal1 s 61936 544 61936 544 0 fill_513
rlabel metal1 s 62252 544 62252 544 0 fill_514
rlabel metal1 s 62568 544 62568 544 0 fill_515
rlabel metal1 s 62884 544 62884 544 0 fill_516
rlabel metal1 s 63200 544 63200 544 0 fill_517
rlabel metal1 s 63516 544 63516 544 0 fill_518
rlabel metal1 s 63832 544 63832 544 0 fill_519
rlabel metal1 s 64148 544 64148 544 0 fill_520
rlabel metal1 s 64464 544 64464 544 0 fill_521
rlabel metal1 s 64780 544 64780 544 0 fill_522
rlabel metal1 s 65096 544 65096 544 0 fill_523
rlabel metal1 s 65412 544 65412 544 0 fill_524
rlabel metal1 s 65728 544 65728 544 0 fill_525
rlabel metal1 s 66044 544 66044 544 0 fill_526
rlabel metal1 s 66360 544 66360 544 0 fill_527
rlabel metal1 s 66676 544 66676 544 0 fill_528
rlabel metal1 s 66992 544 66992 544 0 fill_529
rlabel metal1 s 67308 544 67308 544 0 fill_530
rlabel metal1 s 67624 544 67624 544 0 fill_531
rlabel metal1 s 67940 544 67940 544 0 fill_532
rlabel metal1 s 68256 544 68256 544 0 fill_533
rlabel metal1 s 68572 544 68572 544 0 fill_534
rlabel metal1 s 68888 544 68888 544 0 fill_535
rlabel metal1 s 69204 544 69204 544 0 fill_536
rlabel metal1 s 69520 544 69520 544 0 fill_537
rlabel metal1 s 69836 544 69836 544 0 fill_538
rlabel metal1 s 70152 544 70152 544 0 fill_539
rlabel metal1 s 70468 544 70468 544 0 fill_540
rlabel metal1 s 70784 544 70784 544 0 fill_541
rlabel metal1 s 71100 544 71100 544 0 fill_542
rlabel metal1 s 71416 544 71416 544 0 fill_543
rlabel metal1 s 71732 544 71732 544 0 fill_544
rlabel metal1 s 72048 544 72048 544 0 fill_545
rlabel metal1 s 72364 544 72364 544 0 fill_546
rlabel metal1 s 72680 544 72680 544 0 fill_547
rlabel metal1 s 72996 544 72996 544 0 fill_548
rlabel metal1 s 73312 544 73312 544 0 fill_549
rlabel metal1 s 73628 544 73628 544 0 fill_550
rlabel metal1 s 73944 544 73944 544 0 fill_551
rlabel metal1 s 74260 544 74260 544 0 fill_552
rlabel metal1 s 74576 544 74576 544 0 fill_553
rlabel metal1 s 74892 544 74892 544 0 fill_554
rlabel metal1 s 75208 544 75208 544 0 fill_555
rlabel metal1 s 75524 544 75524 544 0 fill_556
rlabel metal1 s 75840 544 75840 544 0 fill_557
rlabel metal1 s 76156 544 76156 544 0 fill_558
rlabel metal1 s 76472 544 76472 544 0 fill_559
rlabel metal1 s 76788 544 76788 544 0 fill_560
rlabel metal1 s 77104 544 77104 544 0 fill_561
rlabel metal1 s 77420 544 77420 544 0 fill_562
rlabel metal1 s 77736 544 77736 544 0 fill_563
rlabel metal1 s 78052 544 78052 544 0 fill_564
rlabel metal1 s 78368 544 78368 544 0 fill_565
rlabel metal1 s 78684 544 78684 544 0 fill_566
rlabel metal1 s 79000 544 79000 544 0 fill_567
rlabel metal1 s 79316 544 79316 544 0 fill_568
rlabel metal1 s 79632 544 79632 544 0 fill_569
rlabel metal1 s 79948 544 79948 544 0 fill_570
rlabel metal1 s 80264 544 80264 544 0 fill_571
rlabel metal1 s 80580 544 80580 544 0 fill_572
rlabel metal1 s 80896 544 80896 544 0 fill_573
rlabel metal1 s 81212 544 81212 544 0 fill_574
rlabel metal1 s 81528 544 81528 544 0 fill_575
rlabel metal1 s 81844 544 81844 544 0 fill_576
rlabel metal1 s 82160 544 82160 544 0 fill_577
rlabel metal1 s 82476 544 82476 544 0 fill_578
rlabel metal1 s 82792 544 82792 544 0 fill_579
rlabel metal1 s 83108 544 83108 544 0 fill_580
rlabel metal1 s 83424 544 83424 544 0 fill_581
rlabel metal1 s 83740 544 83740 544 0 fill_582
rlabel metal1 s 84056 544 84056 544 0 fill_583
rlabel metal1 s 84372 544 84372 544 0 fill_584
rlabel metal1 s 84688 544 84688 544 0 fill_585
rlabel metal1 s 85004 544 85004 544 0 fill_586
rlabel metal1 s 85320 544 85320 544 0 fill_587
rlabel metal1 s 85636 544 85636 544 0 fill_588
rlabel metal1 s 85952 544 85952 544 0 fill_589
rlabel metal1 s 86268 544 86268 544 0 fill_590
rlabel metal1 s 86584 544 86584 544 0 fill_591
rlabel metal1 s 86900 544 86900 544 0 fill_592
rlabel metal1 s 87216 544 87216 544 0 fill_593
rlabel metal1 s 87532 544 87532 544 0 fill_594
rlabel metal1 s 87848 544 87848 544 0 fill_595
rlabel metal1 s 88164 544 88164 544 0 fill_596
rlabel metal1 s 88480 544 88480 544 0 fill_597
rlabel metal1 s 88796 544 88796 544 0 fill_598
rlabel metal1 s 89112 544 89112 544 0 fill_599
rlabel metal1 s 89428 544 89428 544 0 fill_600
rlabel metal1 s 89744 544 89744 544 0 fill_601
rlabel metal1 s 90060 544 90060 544 0 fill_602
rlabel metal1 s 90376 544 90376 544 0 fill_603
rlabel metal1 s 90692 544 90692 544 0 fill_604
rlabel metal1 s 91008 544 91008 544 0 fill_605
rlabel metal1 s 91324 544 91324 544 0 fill_606
rlabel metal1 s 91640 544 91640 544 0 fill_607
rlabel metal1 s 91956 544 91956 544 0 fill_608
rlabel metal1 s 92272 544 92272 544 0 fill_609
rlabel metal1 s 92588 544 92588 544 0 fill_610
rlabel metal1 s 92904 544 92904 544 0 fill_611
rlabel metal1 s 93220 544 93220 544 0 fill_612
rlabel metal1 s 93536 544 93536 544 0 fill_613
rlabel metal1 s 93852 544 93852 544 0 fill_614
rlabel metal1 s 94168 544 94168 544 0 fill_615
rlabel metal1 s 94484 544 94484 544 0 fill_616
rlabel metal1 s 94800 544 94800 544 0 fill_617
rlabel metal1 s 95116 544 95116 544 0 fill_618
rlabel metal1 s 95432 544 95432 544 0 fill_619
rlabel metal1 s 95748 544 95748 544 0 fill_620
rlabel metal1 s 96064 544 96064 544 0 fill_621
rlabel metal1 s 96380 544 96380 544 0 fill_622
rlabel metal1 s 96696 544 96696 544 0 fill_623
rlabel metal1 s 97012 544 97012 544 0 fill_624
rlabel metal1 s 97328 544 97328 544 0 fill_625
rlabel metal1 s 97644 544 97644 544 0 fill_626
rlabel metal1 s 97960 544 97960 544 0 fill_627
rlabel metal1 s 98276 544 98276 544 0 fill_628
rlabel metal1 s 98592 544 98592 544 0 fill_629
rlabel metal1 s 98908 544 98908 544 0 fill_630
rlabel metal1 s 99224 544 99224 544 0 fill_631
rlabel metal1 s 99540 544 99540 544 0 fill_632
<< properties >>
string generator oxbow-reduce
<< end >>
