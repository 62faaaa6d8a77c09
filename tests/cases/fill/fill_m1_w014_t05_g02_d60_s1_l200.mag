magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 40000 28
rect 0 68 100 168
rect 129 68 229 168
rect 258 68 358 168
rect 387 68 487 168
rect 516 68 616 168
rect 645 68 745 168
rect 774 68 874 168
rect 903 68 1003 168
rect 1032 68 1132 168
rect 1161 68 1261 168
rect 1290 68 1390 168
rect 1419 68 1519 168
rect 1548 68 1648 168
rect 1677 68 1777 168
rect 1806 68 1906 168
rect 1935 68 2035 168
rect 2064 68 2164 168
rect 2193 68 2293 168
rect 2322 68 2422 168
rect 2451 68 2551 168
rect 2580 68 2680 168
rect 2709 68 2809 168
rect 2838 68 2938 168
rect 2967 68 3067 168
rect 3096 68 3196 168
rect 3225 68 3325 168
rect 3354 68 3454 168
rect 3483 68 3583 168
rect 3612 68 3712 168
rect 3741 68 3841 168
rect 3870 68 3970 168
rect 3999 68 4099 168
rect 4128 68 4228 168
rect 4257 68 4357 168
rect 4386 68 4486 168
rect 4515 68 4615 168
rect 4644 68 4744 168
rect 4773 68 4873 168
rect 4902 68 5002 168
rect 5031 68 5131 168
rect 5160 68 5260 168
rect 5289 68 5389 168
rect 5418 68 5518 168
rect 5547 68 5647 168
rect 5676 68 5776 168
rect 5805 68 5905 168
rect 5934 68 6034 168
rect 6063 68 6163 168
rect 6192 68 6292 168
rect 6321 68 6421 168
rect 6450 68 6550 168
rect 6579 68 6679 168
rect 6708 68 6808 168
rect 6837 68 6937 168
rect 6966 68 7066 168
rect 7095 68 7195 168
rect 7224 68 7324 168
rect 7353 68 7453 168
rect 7482 68 7582 168
rect 7611 68 7711 168
rect 7740 68 7840 168
rect 7869 68 7969 168
rect 7998 68 8098 168
rect 8127 68 8227 168
rect 8256 68 8356 168
rect 8385 68 8485 168
rect 8514 68 8614 168
rect 8643 68 8743 168
rect 8772 68 8872 168
rect 8901 68 9001 168
rect 9030 68 9130 168
rect 9159 68 9259 168
rect 9288 68 9388 168
rect 9417 68 9517 168
rect 9546 68 9646 168
rect 9675 68 9775 168
rect 9804 68 9904 168
rect 9933 68 10033 168
rect 10062 68 10162 168
rect 10191 68 10291 168
rect 10320 68 10420 168
rect 10449 68 10549 168
rect 10578 68 10678 168
rect 10707 68 10807 168
rect 10836 68 10936 168
rect 10965 68 11065 168
rect 11094 68 11194 168
rect 11223 68 11323 168
rect 11352 68 11452 168
rect 11481 68 11581 168
rect 11610 68 11710 168
rect 11739 68 11839 168
rect 11868 68 11968 168
rect 11997 68 12097 168
rect 12126 68 12226 168
rect 12255 68 12355 168
rect 12384 68 12484 168
rect 12513 68 12613 168
rect 12642 68 12742 168
rect 12771 68 12871 168
rect 12900 68 13000 168
rect 13029 68 13129 168
rect 13158 68 13258 168
rect 13287 68 13387 168
rect 13416 68 13516 168
rect 13545 68 13645 168
rect 13674 68 13774 168
rect 13803 68 13903 168
rect 13932 68 14032 168
rect 14061 68 14161 168
rect 14190 68 14290 168
rect 14319 68 14419 168
rect 14448 68 14548 168
rect 14577 68 14677 168
rect 14706 68 14806 168
rect 14835 68 14935 168
rect 14964 68 15064 168
rect 15093 68 15193 168
rect 15222 68 15322 168
rect 15351 68 15451 168
rect 15480 68 15580 168
rect 15609 68 15709 168
rect 15738 68 15838 168
rect 15867 68 15967 168
rect 15996 68 16096 168
rect 16125 68 16225 168
rect 16254 68 16354 168
rect 16383 68 16483 168
rect 16512 68 16612 168
rect 16641 68 16741 168
rect 16770 68 16870 168
rect 16899 68 16999 168
rect 17028 68 17128 168
rect 17157 68 17257 168
rect 17286 68 17386 168
rect 17415 68 17515 168
rect 17544 68 17644 168
rect 17673 68 17773 168
rect 17802 68 17902 168
rect 17931 68 18031 168
rect 18060 68 18160 168
rect 18189 68 18289 168
rect 18318 68 18418 168
rect 18447 68 18547 168
rect 18576 68 18676 168
rect 18705 68 18805 168
rect 18834 68 18934 168
rect 18963 68 19063 168
rect 19092 68 19192 168
rect 19221 68 19321 168
rect 19350 68 19450 168
rect 19479 68 19579 168
rect 19608 68 19708 168
rect 19737 68 19837 168
rect 19866 68 19966 168
rect 19995 68 20095 168
rect 20124 68 20224 168
rect 20253 68 20353 168
rect 20382 68 20482 168
rect 20511 68 20611 168
rect 20640 68 20740 168
rect 20769 68 20869 168
rect 20898 68 20998 168
rect 21027 68 21127 168
rect 21156 68 21256 168
rect 21285 68 21385 168
rect 21414 68 21514 168
rect 21543 68 21643 168
rect 21672 68 21772 168
rect 21801 68 21901 168
rect 21930 68 22030 168
rect 22059 68 22159 168
rect 22188 68 22288 168
rect 22317 68 22417 168
rect 22446 68 22546 168
rect 22575 68 22675 168
rect 22704 68 22804 168
rect 22833 68 22933 168
rect 22962 68 23062 168
rect 23091 68 23191 168
rect 23220 68 23320 168
rect 23349 68 23449 168
rect 23478 68 23578 168
rect 23607 68 23707 168
rect 23736 68 23836 168
rect 23865 68 23965 168
rect 23994 68 24094 168
rect 24123 68 24223 168
rect 24252 68 24352 168
rect 24381 68 24481 168
rect 24510 68 24610 168
rect 24639 68 24739 168
rect 24768 68 24868 168
rect 24897 68 24997 168
rect 25026 68 25126 168
rect 25155 68 25255 168
rect 25284 68 25384 168
rect 25413 68 25513 168
rect 25542 68 25642 168
rect 25671 68 25771 168
rect 25800 68 25900 168
rect 25929 68 26029 168
rect 26058 68 26158 168
rect 26187 68 26287 168
rect 26316 68 26416 168
rect 26445 68 26545 168
rect 26574 68 26674 168
rect 26703 68 26803 168
rect 26832 68 26932 168
rect 26961 68 27061 168
rect 27090 68 27190 168
rect 27219 68 27319 168
rect 27348 68 27448 168
rect 27477 68 27577 168
rect 27606 68 27706 168
rect 27735 68 27835 168
rect 27864 68 27964 168
rect 27993 68 28093 168
rect 28122 68 28222 168
rect 28251 68 28351 168
rect 28380 68 28480 168
rect 28509 68 28609 168
rect 28638 68 28738 168
rect 28767 68 28867 168
rect 28896 68 28996 168
rect 29025 68 29125 168
rect 29154 68 29254 168
rect 29283 68 29383 168
rect 29412 68 29512 168
rect 29541 68 29641 168
rect 29670 68 29770 168
rect 29799 68 29899 168
rect 29928 68 30028 168
rect 30057 68 30157 168
rect 30186 68 30286 168
rect 30315 68 30415 168
rect 30444 68 30544 168
rect 30573 68 30673 168
rect 30702 68 30802 168
rect 30831 68 30931 168
rect 30960 68 31060 168
rect 31089 68 31189 168
rect 31218 68 31318 168
rect 31347 68 31447 168
rect 31476 68 31576 168
rect 31605 68 31705 168
rect 31734 68 31834 168
rect 31863 68 31963 168
rect 31992 68 32092 168
rect 32121 68 32221 168
rect 32250 68 32350 168
rect 32379 68 32479 168
rect 32508 68 32608 168
rect 32637 68 32737 168
rect 32766 68 32866 168
rect 32895 68 32995 168
rect 33024 68 33124 168
rect 33153 68 33253 168
rect 33282 68 33382 168
rect 33411 68 33511 168
rect 33540 68 33640 168
rect 33669 68 33769 168
rect 33798 68 33898 168
rect 33927 68 34027 168
rect 34056 68 34156 168
rect 34185 68 34285 168
rect 34314 68 34414 168
rect 34443 68 34543 168
rect 34572 68 34672 168
rect 34701 68 34801 168
rect 34830 68 34930 168
rect 34959 68 35059 168
rect 35088 68 35188 168
rect 35217 68 35317 168
rect 35346 68 35446 168
rect 35475 68 35575 168
rect 35604 68 35704 168
rect 35733 68 35833 168
rect 35862 68 35962 168
rect 35991 68 36091 168
rect 36120 68 36220 168
rect 36249 68 36349 168
rect 36378 68 36478 168
rect 36507 68 36607 168
rect 36636 68 36736 168
rect 36765 68 36865 168
rect 36894 68 36994 168
rect 37023 68 37123 168
rect 37152 68 37252 168
rect 37281 68 37381 168
rect 37410 68 37510 168
rect 37539 68 37639 168
rect 37668 68 37768 168
rect 37797 68 37897 168
rect 37926 68 38026 168
rect 38055 68 38155 168
rect 38184 68 38284 168
rect 38313 68 38413 168
rect 38442 68 38542 168
rect 38571 68 38671 168
rect 38700 68 38800 168
rect 38829 68 38929 168
rect 38958 68 39058 168
rect 39087 68 39187 168
rect 39216 68 39316 168
rect 39345 68 39445 168
rect 39474 68 39574 168
rect 39603 68 39703 168
rect 39732 68 39832 168
rect 39861 68 39961 168
rect 0 197 100 297
rect 129 197 229 297
rect 258 197 358 297
rect 387 197 487 297
rect 516 197 616 297
rect 645 197 745 297
rect 774 197 874 297
rect 903 197 1003 297
rect 1032 197 1132 297
rect 1161 197 1261 297
rect 1290 197 1390 297
rect 1419 197 1519 297
rect 1548 197 1648 297
rect 1677 197 1777 297
rect 1806 197 1906 297
rect 1935 197 2035 297
rect 2064 197 2164 297
rect 2193 197 2293 297
rect 2322 197 2422 297
rect 2451 197 2551 297
rect 2580 197 2680 297
rect 2709 197 2809 297
rect 2838 197 2938 297
rect 2967 197 3067 297
rect 3096 197 3196 297
rect 3225 197 3325 297
rect 3354 197 3454 297
rect 3483 197 3583 297
rect 3612 197 3712 297
rect 3741 197 3841 297
rect 3870 197 3970 297
rect 3999 197 4099 297
rect 4128 197 4228 297
rect 4257 197 4357 297
rect 4386 197 4486 297
rect 4515 197 4615 297
rect 4644 197 4744 297
rect 4773 197 4873 297
rect 4902 197 5002 297
rect 5031 197 5131 297
rect 5160 197 5260 297
rect 5289 197 5389 297
rect 5418 197 5518 297
rect 5547 197 5647 297
rect 5676 197 5776 297
rect 5805 197 5905 297
rect 5934 197 6034 297
rect 6063 197 6163 297
rect 6192 197 6292 297
rect 6321 197 6421 297
rect 6450 197 6550 297
rect 6579 197 6679 297
rect 6708 197 6808 297
rect 6837 197 6937 297
rect 6966 197 7066 297
rect 7095 197 7195 297
rect 7224 197 7324 297
rect 7353 197 7453 297
rect 7482 197 7582 297
rect 7611 197 7711 297
rect 7740 197 7840 297
rect 7869 197 7969 297
rect 7998 197 8098 297
rect 8127 197 8227 297
rect 8256 197 8356 297
rect 8385 197 8485 297
rect 8514 197 8614 297
rect 8643 197 8743 297
rect 8772 197 8872 297
rect 8901 197 9001 297
rect 9030 197 9130 297
rect 9159 197 9259 297
rect 9288 197 9388 297
rect 9417 197 9517 297
rect 9546 197 9646 297
rect 9675 197 9775 297
rect 9804 197 9904 297
rect 9933 197 10033 297
rect 10062 197 10162 297
rect 10191 197 10291 297
rect 10320 197 10420 297
rect 10449 197 10549 297
rect 10578 197 10678 297
rect 10707 197 10807 297
rect 10836 197 10936 297
rect 10965 197 11065 297
rect 11094 197 11194 297
rect 11223 197 11323 297
rect 11352 197 11452 297
rect 11481 197 11581 297
rect 11610 197 11710 297
rect 11739 197 11839 297
rect 11868 197 11968 297
rect 11997 197 12097 297
rect 12126 197 12226 297
rect 12255 197 12355 297
rect 12384 197 12484 297
rect 12513 197 12613 297
rect 12642 197 12742 297
rect 12771 197 12871 297
rect 12900 197 13000 297
rect 13029 197 13129 297
rect 13158 197 13258 297
rect 13287 197 13387 297
rect 13416 197 13516 297
rect 13545 197 13645 297
rect 13674 197 13774 297
rect 13803 197 13903 297
rect 13932 197 14032 297
rect 14061 197 14161 297
rect 14190 197 14290 297
rect 14319 197 14419 297
rect 14448 197 14548 297
rect 14577 197 14677 297
rect 14706 197 14806 297
rect 14835 197 14935 297
rect 14964 197 15064 297
rect 15093 197 15193 297
rect 15222 197 15322 297
rect 15351 197 15451 297
rect 15480 197 15580 297
rect 15609 197 15709 297
rect 15738 197 15838 297
rect 15867 197 15967 297
rect 15996 197 16096 297
rect 16125 197 16225 297
rect 16254 197 16354 297
rect 16383 197 16483 297
rect 16512 197 16612 297
rect 16641 197 16741 297
rect 16770 197 16870 297
rect 16899 197 16999 297
rect 17028 197 17128 297
rect 17157 197 17257 297
rect 17286 197 17386 297
rect 17415 197 17515 297
rect 17544 197 17644 297
rect 17673 197 17773 297
rect 17802 197 17902 297
rect 17931 197 18031 297
rect 18060 197 18160 297
rect 18189 197 18289 297
rect 18318 197 18418 297
rect 18447 197 18547 297
rect 18576 197 18676 297
rect 18705 197 18805 297
rect 18834 197 18934 297
rect 18963 197 19063 297
rect 19092 197 19192 297
rect 19221 197 19321 297
rect 19350 197 19450 297
rect 19479 197 19579 297
rect 19608 197 19708 297
rect 19737 197 19837 297
rect 19866 197 19966 297
rect 19995 197 20095 297
rect 20124 197 20224 297
rect 20253 197 20353 297
rect 20382 197 20482 297
rect 20511 197 20611 297
rect 20640 197 20740 297
rect 20769 197 20869 297
rect 20898 197 20998 297
rect 21027 197 21127 297
rect 21156 197 21256 297
rect 21285 197 21385 297
rect 21414 197 21514 297
rect 21543 197 21643 297
rect 21672 197 21772 297
rect 21801 197 21901 297
rect 21930 197 22030 297
rect 22059 197 22159 297
rect 22188 197 22288 297
rect 22317 197 22417 297
rect 22446 197 22546 297
rect 22575 197 22675 297
rect 22704 197 22804 297
rect 22833 197 22933 297
rect 22962 197 23062 297
rect 23091 197 23191 297
rect 23220 197 23320 297
rect 23349 197 23449 297
rect 23478 197 23578 297
rect 23607 197 23707 297
rect 23736 197 23836 297
rect 23865 197 23965 297
rect 23994 197 24094 297
rect 24123 197 24223 297
rect 24252 197 24352 297
rect 24381 197 24481 297
rect 24510 197 24610 297
rect 24639 197 24739 297
rect 24768 197 24868 297
rect 24897 197 24997 297
rect 25026 197 25126 297
rect 25155 197 25255 297
rect 25284 197 25384 297
rect 25413 197 25513 297
rect 25542 197 25642 297
rect 25671 197 25771 297
rect 25800 197 25900 297
rect 25929 197 26029 297
rect 26058 197 26158 297
rect 26187 197 26287 297
rect 26316 197 26416 297
rect 26445 197 26545 297
rect 26574 197 26674 297
rect 26703 197 26803 297
rect 26832 197 26932 297
rect 26961 197 27061 297
rect 27090 197 27190 297
rect 27219 197 27319 297
rect 27348 197 27448 297
rect 27477 197 27577 297
rect 27606 197 27706 297
rect 27735 197 27835 297
rect 27864 197 27964 297
rect 27993 197 28093 297
rect 28122 197 28222 297
rect 28251 197 28351 297
rect 28380 197 28480 297
rect 28509 197 28609 297
rect 28638 197 28738 297
rect 28767 197 28867 297
rect 28896 197 28996 297
rect 29025 197 29125 297
rect 29154 197 29254 297
rect 29283 197 29383 297
rect 29412 197 29512 297
rect 29541 197 29641 297
rect 29670 197 29770 297
rect 29799 197 29899 297
rect 29928 197 30028 297
rect 30057 197 30157 297
rect 30186 197 30286 297
rect 30315 197 30415 297
rect 30444 197 30544 297
rect 30573 197 30673 297
rect 30702 197 30802 297
rect 30831 197 30931 297
rect 30960 197 31060 297
rect 31089 197 31189 297
rect 31218 197 31318 297
rect 31347 197 31447 297
rect 31476 197 31576 297
rect 31605 197 31705 297
rect 31734 197 31834 297
rect 31863 197 31963 297
rect 31992 197 32092 297
rect 32121 197 32221 297
rect 32250 197 32350 297
rect 32379 197 32479 297
rect 32508 197 32608 297
rect 32637 197 32737 297
rect 32766 197 32866 297
rect 32895 197 32995 297
rect 33024 197 33124 297
rect 33153 197 33253 297
rect 33282 197 33382 297
rect 33411 197 33511 297
rect 33540 197 33640 297
rect 33669 197 33769 297
rect 33798 197 33898 297
rect 33927 197 34027 297
rect 34056 197 34156 297
rect 34185 197 34285 297
rect 34314 197 34414 297
rect 34443 197 34543 297
rect 34572 197 34672 297
rect 34701 197 34801 297
rect 34830 197 34930 297
rect 34959 197 35059 297
rect 35088 197 35188 297
rect 35217 197 35317 297
rect 35346 197 35446 297
rect 35475 197 35575 297
rect 35604 197 35704 297
rect 35733 197 35833 297
rect 35862 197 35962 297
rect 35991 197 36091 297
rect 36120 197 36220 297
rect 36249 197 36349 297
rect 36378 197 36478 297
rect 36507 197 36607 297
rect 36636 197 36736 297
rect 36765 197 36865 297
rect 36894 197 36994 297
rect 37023 197 37123 297
rect 37152 197 37252 297
rect 37281 197 37381 297
rect 37410 197 37510 297
rect 37539 197 37639 297
rect 37668 197 37768 297
rect 37797 197 37897 297
rect 37926 197 38026 297
rect 38055 197 38155 297
rect 38184 197 38284 297
rect 38313 197 38413 297
rect 38442 197 38542 297
rect 38571 197 38671 297
rect 38700 197 38800 297
rect 38829 197 38929 297
rect 38958 197 39058 297
rect 39087 197 39187 297
rect 39216 197 39316 297
rect 39345 197 39445 297
rect 39474 197 39574 297
rect 39603 197 39703 297
rect 39732 197 39832 297
rect 39861 197 39961 297
<< labels >>
flabel metal1 s 0 0 28 28 0 FreeSans 16 0 0 0 victim
port 1 nsew signal input
rlabel metal1 s 39972 0 40000 28 0 victim_far
rlabel metal1 s 0 68 0 68 0 fill_1
rlabel metal1 s 129 68 129 68 0 fill_2
rlabel metal1 s 258 68 258 68 0 fill_3
rlabel metal1 s 387 68 387 68 0 fill_4
rlabel metal1 s 516 68 516 68 0 fill_5
rlabel metal1 s 645 68 645 68 0 fill_6
rlabel metal1 s 774 68 774 68 0 fill_7
rlabel metal1 s 903 68 903 68 0 fill_8
rlabel metal1 s 1032 68 1032 68 0 fill_9
rlabel metal1 s 1161 68 1161 68 0 fill_10
rlabel metal1 s 1290 68 1290 68 0 fill_11
rlabel metal1 s 1419 68 1419 68 0 fill_12
rlabel metal1 s 1548 68 1548 68 0 fill_13
rlabel metal1 s 1677 68 1677 68 0 fill_14
rlabel metal1 s 1806 68 1806 68 0 fill_15
rlabel metal1 s 1935 68 1935 68 0 fill_16
rlabel metal1 s 2064 68 2064 68 0 fill_17
rlabel metal1 s 2193 68 2193 68 0 fill_18
rlabel metal1 s 2322 68 2322 68 0 fill_19
rlabel metal1 s 2451 68 2451 68 0 fill_20
rlabel metal1 s 2580 68 2580 68 0 fill_21
rlabel metal1 s 2709 68 2709 68 0 fill_22
rlabel metal1 s 2838 68 2838 68 0 fill_23
rlabel metal1 s 2967 68 2967 68 0 fill_24
rlabel metal1 s 3096 68 3096 68 0 fill_25
rlabel metal1 s 3225 68 3225 68 0 fill_26
rlabel metal1 s 3354 68 3354 68 0 fill_27
rlabel metal1 s 3483 68 3483 68 0 fill_28
rlabel metal1 s 3612 68 3612 68 0 fill_29
rlabel metal1 s 3741 68 3741 68 0 fill_30
rlabel metal1 s 3870 68 3870 68 0 fill_31
rlabel metal1 s 3999 68 3999 68 0 fill_32
rlabel metal1 s 4128 68 4128 68 0 fill_33
rlabel metal1 s 4257 68 4257 68 0 fill_34
rlabel metal1 s 4386 68 4386 68 0 fill_35
rlabel metal1 s 4515 68 4515 68 0 fill_36
rlabel metal1 s 4644 68 4644 68 0 fill_37
rlabel metal1 s 4773 68 4773 68 0 fill_38
rlabel metal1 s 4902 68 4902 68 0 fill_39
rlabel metal1 s 5031 68 5031 68 0 fill_40
rlabel metal1 s 5160 68 5160 68 0 fill_41
rlabel metal1 s 5289 68 5289 68 0 fill_42
rlabel metal1 s 5418 68 5418 68 0 fill_43
rlabel metal1 s 5547 68 5547 68 0 fill_44
rlabel metal1 s 5676 68 5676 68 0 fill_45
rlabel metal1 s 5805 68 5805 68 0 fill_46
rlabel metal1 s 5934 68 5934 68 0 fill_47
rlabel metal1 s 6063 68 6063 68 0 fill_48
rlabel metal1 s 6192 68 6192 68 0 fill_49
rlabel metal1 s 6321 68 6321 68 0 fill_50
rlabel metal1 s 6450 68 6450 68 0 fill_51
rlabel metal1 s 6579 68 6579 68 0 fill_52
rlabel metal1 s 6708 68 6708 68 0 fill_53
rlabel metal1 s 6837 68 6837 68 0 fill_54
rlabel metal1 s 6966 68 6966 68 0 fill_55
rlabel metal1 s 7095 68 7095 68 0 fill_56
rlabel metal1 s 7224 68 7224 68 0 fill_57
rlabel metal1 s 7353 68 7353 68 0 fill_58
rlabel metal1 s 7482 68 7482 68 0 fill_59
rlabel metal1 s 7611 68 7611 68 0 fill_60
rlabel metal1 s 7740 68 7740 68 0 fill_61
rlabel metal1 s 7869 68 7869 68 0 fill_62
rlabel metal1 s 7998 68 7998 68 0 fill_63
rlabel metal1 s 8127 68 8127 68 0 fill_64
rlabel metal1 s 8256 68 8256 68 0 fill_65
rlabel metal1 s 8385 68 8385 68 0 fill_66
rlabel metal1 s 8514 68 8514 68 0 fill_67
rlabel metal1 s 8643 68 8643 68 0 fill_68
rlabel metal1 s 8772 68 8772 68 0 fill_69
rlabel metal1 s 8901 68 8901 68 0 fill_70
rlabel metal1 s 9030 68 9030 68 0 fill_71
rlabel metal1 s 9159 68 9159 68 0 fill_72
rlabel metal1 s 9288 68 9288 68 0 fill_73
rlabel metal1 s 9417 68 9417 68 0 fill_74
rlabel metal1 s 9546 68 9546 68 0 fill_75
rlabel metal1 s 9675 68 9675 68 0 fill_76
rlabel metal1 s 9804 68 9804 68 0 fill_77
rlabel metal1 s 9933 68 9933 68 0 fill_78
rlabel metal1 s 10062 68 10062 68 0 fill_79
rlabel metal1 s 10191 68 10191 68 0 fill_80
rlabel metal1 s 10320 68 10320 68 0 fill_81
rlabel metal1 s 10449 68 10449 68 0 fill_82
rlabel metal1 s 10578 68 10578 68 0 fill_83
rlabel metal1 s 10707 68 10707 68 0 fill_84
rlabel metal1 s 10836 68 10836 68 0 fill_85
rlabel metal1 s 10965 68 10965 68 0 fill_86
rlabel metal1 s 11094 68 11094 68 0 fill_87
rlabel metal1 s 11223 68 11223 68 0 fill_88
rlabel metal1 s 11352 68 11352 68 0 fill_89
rlabel metal1 s 11481 68 11481 68 0 fill_90
rlabel metal1 s 11610 68 11610 68 0 fill_91
rlabel metal1 s 11739 68 11739 68 0 fill_92
rlabel metal1 s 11868 68 11868 68 0 fill_93
rlabel metal1 s 11997 68 11997 68 0 fill_94
rlabel metal1 s 12126 68 12126 68 0 fill_95
rlabel metal1 s 12255 68 12255 68 0 fill_96
rlabel metal1 s 12384 68 12384 68 0 fill_97
rlabel metal1 s 12513 68 12513 68 0 fill_98
rlabel metal1 s 12642 68 12642 68 0 fill_99
rlabel metal1 s 12771 68 12771 68 0 fill_100
rlabel metal1 s 12900 68 12900 68 0 fill_101
rlabel metal1 s 13029 68 13029 68 0 fill_102
rlabel metal1 s 13158 68 13158 68 0 fill_103
rlabel metal1 s 13287 68 13287 68 0 fill_104
rlabel metal1 s 13416 68 13416 68 0 fill_105
rlabel metal1 s 13545 68 13545 68 0 fill_106
rlabel metal1 s 13674 68 13674 68 0 fill_107
rlabel metal1 s 13803 68 13803 68 0 fill_108
rlabel metal1 s 13932 68 13932 68 0 fill_109
rlabel metal1 s 14061 68 14061 68 0 fill_110
rlabel metal1 s 14190 68 14190 68 0 fill_111
rlabel metal1 s 14319 68 14319 68 0 fill_112
rlabel metal1 s 14448 68 14448 68 0 fill_113
rlabel metal1 s 14577 68 14577 68 0 fill_114
rlabel metal1 s 14706 68 14706 68 0 fill_115
rlabel metal1 s 14835 68 14835 68 0 fill_116
rlabel metal1 s 14964 68 14964 68 0 fill_117
rlabel metal1 s 15093 68 15093 68 0 fill_118
rlabel metal1 s 15222 68 15222 68 0 fill_119
rlabel metal1 s 15351 68 15351 68 0 fill_120
rlabel metal1 s 15480 68 15480 68 0 fill_121
rlabel metal1 s 15609 68 15609 68 0 fill_122
rlabel metal1 s 15738 68 15738 68 0 fill_123
rlabel metal1 s 15867 68 15867 68 0 fill_124
rlabel metal1 s 15996 68 15996 68 0 fill_125
rlabel metal1 s 16125 68 16125 68 0 fill_126
rlabel metal1 s 16254 68 16254 68 0 fill_127
rlabel metal1 s 16383 68 16383 68 0 fill_128
rlabel metal1 s 16512 68 16512 68 0 fill_129
rlabel metal1 s 16641 68 16641 68 0 fill_130
rlabel metal1 s 16770 68 16770 68 0 fill_131
rlabel metal1 s 16899 68 16899 68 0 fill_132
rlabel metal1 s 17028 68 17028 68 0 fill_133
rlabel metal1 s 17157 68 17157 68 0 fill_134
rlabel metal1 s 17286 68 17286 68 0 fill_135
rlabel metal1 s 17415 68 17415 68 0 fill_136
rlabel metal1 s 17544 68 17544 68 0 fill_137
rlabel metal1 s 17673 68 17673 68 0 fill_138
rlabel metal1 s 17802 68 17802 68 0 fill_139
rlabel metal1 s 17931 68 17931 68 0 fill_140
rlabel metal1 s 18060 68 18060 68 0 fill_141
rlabel metal1 s 18189 68 18189 68 0 fill_142
rlabel metal1 s 18318 68 18318 68 0 fill_143
rlabel metal1 s 18447 68 18447 68 0 fill_144
rlabel metal1 s 18576 68 18576 68 0 fill_145
rlabel metal1 s 18705 68 18705 68 0 fill_146
rlabel metal1 s 18834 68 18834 68 0 fill_147
rlabel metal1 s 18963 68 18963 68 0 fill_148
rlabel metal1 s 19092 68 19092 68 0 fill_149
rlabel metal1 s 19221 68 19221 68 0 fill_150
rlabel metal1 s 19350 68 19350 68 0 fill_151
rlabel metal1 s 19479 68 19479 68 0 fill_152
rlabel metal1 s 19608 68 19608 68 0 fill_153
rlabel metal1 s 19737 68 19737 68 0 fill_154
rlabel metal1 s 19866 68 19866 68 0 fill_155
rlabel metal1 s 19995 68 19995 68 0 fill_156
rlabel metal1 s 20124 68 20124 68 0 fill_157
rlabel metal1 s 20253 68 20253 68 0 fill_158
rlabel metal1 s 20382 68 20382 68 0 fill_159
rlabel metal1 s 20511 68 20511 68 0 fill_160
rlabel metal1 s 20640 68 20640 68 0 fill_161
rlabel metal1 s 20769 68 20769 68 0 fill_162
rlabel metal1 s 20898 68 20898 68 0 fill_163
rlabel metal1 s 21027 68 21027 68 0 fill_164
rlabel metal1 s 21156 68 21156 68 0 fill_165
rlabel metal1 s 21285 68 21285 68 0 fill_166
rlabel metal1 s 21414 68 21414 68 0 fill_167
rlabel metal1 s 21543 68 21543 68 0 fill_168
rlabel metal1 s 21672 68 21672 68 0 fill_169
rlabel metal1 s 21801 68 21801 68 0 fill_170
rlabel metal1 s 21930 68 21930 68 0 fill_171
rlabel metal1 s 22059 68 22059 68 0 fill_172
rlabel metal1 s 22188 68 22188 68 0 fill_173
rlabel metal1 s 22317 68 22317 68 0 fill_174
rlabel metal1 s 22446 68 22446 68 0 fill_175
rlabel metal1 s 22575 68 22575 68 0 fill_176
rlabel metal1 s 22704 68 22704 68 0 fill_177
rlabel metal1 s 22833 68 22833 68 0 fill_178
rlabel metal1 s 22962 68 22962 68 0 fill_179
rlabel metal1 s 23091 68 23091 68 0 fill_180
rlabel metal1 s 23220 68 23220 68 0 fill_181
rlabel metal1 s 23349 68 23349 68 0 fill_182
rlabel metal1 s 23478 68 23478 68 0 fill_183
rlabel metal1 s 23607 68 23607 68 0 fill_184
rlabel metal1 s 23736 68 23736 68 0 fill_185
rlabel metal1 s 23865 68 23865 68 0 fill_186
rlabel metal1 s 23994 68 23994 68 0 fill_187
rlabel metal1 s 24123 68 24123 68 0 fill_188
rlabel metal1 s 24252 68 24252 68 0 fill_189
rlabel metal1 s 24381 68 24381 68 0 fill_190
rlabel metal1 s 24510 68 24510 68 0 fill_191
rlabel metal1 s 24639 68 24639 68 0 fill_192
rlabel metal1 s 24768 68 24768 68 0 fill_193
rlabel metal1 s 24897 68 24897 68 0 fill_194
rlabel metal1 s 25026 68 25026 68 0 fill_195
rlabel metal1 s 25155 68 25155 68 0 fill_196
rlabel metal1 s 25284 68 25284 68 0 fill_197
rlabel metal1 s 25413 68 25413 68 0 fill_198
rlabel metal1 s 25542 68 25542 68 0 fill_199
rlabel metal1 s 25671 68 25671 68 0 fill_200
rlabel metal1 s 25800 68 25800 68 0 fill_201
rlabel metal1 s 25929 68 25929 68 0 fill_202
rlabel metal1 s 26058 68 26058 68 0 fill_203
rlabel metal1 s 26187 68 26187 68 0 fill_204
rlabel metal1 s 26316 68 26316 68 0 fill_205
rlabel metal1 s 26445 68 26445 68 0 fill_206
rlabel metal1 s 26574 68 26574 68 0 fill_207
rlabel metal1 s 26703 68 26703 68 0 fill_208
rlabel metal1 s 26832 68 26832 68 0 fill_209
rlabel metal1 s 26961 68 26961 68 0 fill_210
rlabel metal1 s 27090 68 27090 68 0 fill_211
rlabel metal1 s 27219 68 27219 68 0 fill_212
rlabel metal1 s 27348 68 27348 68 0 fill_213
rlabel metal1 s 27477 68 27477 68 0 fill_214
rlabel metal1 s 27606 68 27606 68 0 fill_215
rlabel metal1 s 27735 68 27735 68 0 fill_216
rlabel metal1 s 27864 68 27864 68 0 fill_217
rlabel metal1 s 27993 68 27993 68 0 fill_218
rlabel metal1 s 28122 68 28122 68 0 fill_219
rlabel metal1 s 28251 68 28251 68 0 fill_220
rlabel metal1 s 28380 68 28380 68 0 fill_221
rlabel metal1 s 28509 68 28509 68 0 fill_222
rlabel metal1 s 28638 68 28638 68 0 fill_223
rlabel metal1 s 28767 68 28767 68 0 fill_224
rlabel metal1 s 28896 68 28896 68 0 fill_225
rlabel metal1 s 29025 68 29025 68 0 fill_226
rlabel metal1 s 29154 68 29154 68 0 fill_227
rlabel metal1 s 29283 68 29283 68 0 fill_228
rlabel metal1 s 29412 68 29412 68 0 fill_229
rlabel metal1 s 29541 68 29541 68 0 fill_230
rlabel metal1 s 29670 68 29670 68 0 fill_231
rlabel metal1 s 29799 68 29799 68 0 fill_232
rlabel metal1 s 29928 68 29928 68 0 fill_233
rlabel metal1 s 30057 68 30057 68 0 fill_234
rlabel metal1 s 30186 68 30186 68 0 fill_235
rlabel metal1 s 30315 68 30315 68 0 fill_236
rlabel metal1 s 30444 68 30444 68 0 fill_237
rlabel metal1 s 30573 68 30573 68 0 fill_238
rlabel metal1 s 30702 68 30702 68 0 fill_239
rlabel metal1 s 30831 68 30831 68 0 fill_240
rlabel metal1 s 30960 68 30960 68 0 fill_241
rlabel metal1 s 31089 68 31089 68 0 fill_242
rlabel metal1 s 31218 68 31218 68 0 fill_243
rlabel metal1 s 31347 68 31347 68 0 fill_244
rlabel metal1 s 31476 68 31476 68 0 fill_245
rlabel metal1 s 31605 68 31605 68 0 fill_246
rlabel metal1 s 31734 68 31734 68 0 fill_247
rlabel metal1 s 31863 68 31863 68 0 fill_248
rlabel metal1 s 31992 68 31992 68 0 fill_249
rlabel metal1 s 32121 68 32121 68 0 fill_250
rlabel metal1 s 32250 68 32250 68 0 fill_251
rlabel metal1 s 32379 68 32379 68 0 fill_252
rlabel metal1 s 32508 68 32508 68 0 fill_253
rlabel metal1 s 32637 68 32637 68 0 fill_254
rlabel metal1 s 32766 68 32766 68 0 fill_255
rlabel metal1 s 32895 68 32895 68 0 fill_256
rlabel metal1 s 33024 68 33024 68 0 fill_257
rlabel metal1 s 33153 68 33153 68 0 fill_258
rlabel metal1 s 33282 68 33282 68 0 fill_259
rlabel metal1 s 33411 68 33411 68 0 fill_260
rlabel metal1 s 33540 68 33540 68 0 fill_261
rlabel metal1 s 33669 68 33669 68 0 fill_262
rlabel metal1 s 33798 68 33798 68 0 fill_263
rlabel metal1 s 33927 68 33927 68 0 fill_264
rlabel metal1 s 34056 68 34056 68 0 fill_265
rlabel metal1 s 34185 68 34185 68 0 fill_266
rlabel metal1 s 34314 68 34314 68 0 fill_267
rlabel metal1 s 34443 68 34443 68 0 fill_268
rlabel metal1 s 34572 68 34572 68 0 fill_269
rlabel metal1 s 34701 68 34701 68 0 fill_270
rlabel metal1 s 34830 68 34830 68 0 fill_271
rlabel metal1 s 34959 68 34959 68 0 fill_272
rlabel metal1 s 35088 68 35088 68 0 fill_273
rlabel metal1 s 35217 68 35217 68 0 fill_274
rlabel metal1 s 35346 68 35346 68 0 fill_275
rlabel metal1 s 35475 68 35475 68 0 fill_276
rlabel metal1 s 35604 68 35604 68 0 fill_277
rlabel metal1 s 35733 68 35733 68 0 fill_278
rlabel metal1 s 35862 68 35862 68 0 fill_279
rlabel metal1 s 35991 68 35991 68 0 fill_280
rlabel metal1 s 36120 68 36120 68 0 fill_281
rlabel metal1 s 36249 68 36249 68 0 fill_282
rlabel metal1 s 36378 68 36378 68 0 fill_283
rlabel metal1 s 36507 68 36507 68 0 fill_284
rlabel metal1 s 36636 68 36636 68 0 fill_285
rlabel metal1 s 36765 68 36765 68 0 fill_286
rlabel metal1 s 36894 68 36894 68 0 fill_287
rlabel metal1 s 37023 68 37023 68 0 fill_288
rlabel metal1 s 37152 68 37152 68 0 fill_289
rlabel metal1 s 37281 68 37281 68 0 fill_290
rlabel metal1 s 37410 68 37410 68 0 fill_291
rlabel metal1 s 37539 68 37539 68 0 fill_292
rlabel metal1 s 37668 68 37668 68 0 fill_293
rlabel metal1 s 37797 68 37797 68 0 fill_294
rlabel metal1 s 37926 68 37926 68 0 fill_295
rlabel metal1 s 38055 68 38055 68 0 fill_296
rlabel metal1 s 38184 68 38184 68 0 fill_297
rlabel metal1 s 38313 68 38313 68 0 fill_298
rlabel metal1 s 38442 68 38442 68 0 fill_299
rlabel metal1 s 38571 68 38571 68 0 fill_300
rlabel metal1 s 38700 68 38700 68 0 fill_301
rlabel metal1 s 38829 68 38829 68 0 fill_302
rlabel metal1 s 38958 68 38958 68 0 fill_303
rlabel metal1 s 39087 68 39087 68 0 fill_304
rlabel metal1 s 39216 68 39216 68 0 fill_305
rlabel metal1 s 39345 68 39345 68 0 fill_306
rlabel metal1 s 39474 68 39474 68 0 fill_307
rlabel metal1 s 39603 68 39603 68 0 fill_308
rlabel metal1 s 39732 68 39732 68 0 fill_309
rlabel metal1 s 39861 68 39861 68 0 fill_310
rlabel metal1 s 0 197 0 197 0 fill_311
rlabel metal1 s 129 197 129 197 0 fill_312
rlabel metal1 s 258 197 258 197 0 fill_313
rlabel metal1 s 387 197 387 197 0 fill_314
rlabel metal1 s 516 197 516 197 0 fill_315
rlabel metal1 s 645 197 645 197 0 fill_316
rlabel metal1 s 774 197 774 197 0 fill_317
rlabel metal1 s 903 197 903 197 0 fill_318
rlabel metal1 s 1032 197 1032 197 0 fill_319
rlabel metal1 s 1161 197 1161 197 0 fill_320
rlabel metal1 s 1290 197 1290 197 0 fill_321
rlabel metal1 s 1419 197 1419 197 0 fill_322
rlabel metal1 s 1548 197 1548 197 0 fill_323
rlabel metal1 s 1677 197 1677 197 0 fill_324
rlabel metal1 s 1806 197 1806 197 0 fill_325
rlabel metal1 s 1935 197 1935 197 0 fill_326
rlabel metal1 s 2064 197 2064 197 0 fill_327
rlabel metal1 s 2193 197 2193 197 0 fill_328
rlabel metal1 s 2322 197 2322 197 0 fill_329
rlabel metal1 s 2451 197 2451 197 0 fill_330
rlabel metal1 s 2580 197 2580 197 0 fill_331
rlabel metal1 s 2709 197 2709 197 0 fill_332
rlabel metal1 s 2838 197 2838 197 0 fill_333
rlabel metal1 s 2967 197 2967 197 0 fill_334
rlabel metal1 s 3096 197 3096 197 0 fill_335
rlabel metal1 s 3225 197 3225 197 0 fill_336
rlabel metal1 s 3354 197 3354 197 0 fill_337
rlabel metal1 s 3483 197 3483 197 0 fill_338
rlabel metal1 s 3612 197 3612 197 0 fill_339
rlabel metal1 s 3741 197 3741 197 0 fill_340
rlabel metal1 s 3870 197 3870 197 0 fill_341
rlabel metal1 s 3999 197 3999 197 0 fill_342
rlabel metal1 s 4128 197 4128 197 0 fill_343
rlabel metal1 s 4257 197 4257 197 0 fill_344
rlabel metal1 s 4386 197 4386 197 0 fill_345
rlabel metal1 s 4515 197 4515 197 0 fill_346
rlabel metal1 s 4644 197 4644 197 0 fill_347
rlabel metal1 s 4773 197 4773 197 0 fill_348
rlabel metal1 s 4902 197 4902 197 0 fill_349
rlabel metal1 s 5031 197 5031 197 0 fill_350
rlabel metal1 s 5160 197 5160 197 0 fill_351
rlabel metal1 s 5289 197 5289 197 0 fill_352
rlabel metal1 s 5418 197 5418 197 0 fill_353
rlabel metal1 s 5547 197 5547 197 0 fill_354
rlabel metal1 s 5676 197 5676 197 0 fill_355
rlabel metal1 s 5805 197 5805 197 0 fill_356
rlabel metal1 s 5934 197 5934 197 0 fill_357
rlabel metal1 s 6063 197 6063 197 0 fill_358
rlabel metal1 s 6192 197 6192 197 0 fill_359
rlabel metal1 s 6321 197 6321 197 0 fill_360
rlabel metal1 s 6450 197 6450 197 0 fill_361
rlabel metal1 s 6579 197 6579 197 0 fill_362
rlabel metal1 s 6708 197 6708 197 0 fill_363
rlabel metal1 s 6837 197 6837 197 0 fill_364
rlabel metal1 s 6966 197 6966 197 0 fill_365
rlabel metal1 s 7095 197 7095 197 0 fill_366
rlabel metal1 s 7224 197 7224 197 0 fill_367
rlabel metal1 s 7353 197 7353 197 0 fill_368
rlabel metal1 s 7482 197 7482 197 0 fill_369
rlabel metal1 s 7611 197 7611 197 0 fill_370
rlabel metal1 s 7740 197 7740 197 0 fill_371
rlabel metal1 s 7869 197 7869 197 0 fill_372
rlabel metal1 s 7998 197 7998 197 0 fill_373
rlabel metal1 s 8127 197 8127 197 0 fill_374
rlabel metal1 s 8256 197 8256 197 0 fill_375
rlabel metal1 s 8385 197 8385 197 0 fill_376
rlabel metal1 s 8514 197 8514 197 0 fill_377
rlabel metal1 s 8643 197 8643 197 0 fill_378
rlabel metal1 s 8772 197 8772 197 0 fill_379
rlabel metal1 s 8901 197 8901 197 0 fill_380
rlabel metal1 s 9030 197 9030 197 0 fill_381
rlabel metal1 s 9159 197 9159 197 0 fill_382
rlabel metal1 s 9288 197 9288 197 0 fill_383
rlabel metal1 s 9417 197 9417 197 0 fill_384
rlabel metal1 s 9546 197 9546 197 0 fill_385
rlabel metal1 s 9675 197 9675 197 0 fill_386
rlabel metal1 s 9804 197 9804 197 0 fill_387
rlabel metal1 s 9933 197 9933 197 0 fill_388
rlabel metal1 s 10062 197 10062 197 0 fill_389
rlabel metal1 s 10191 197 10191 197 0 fill_390
rlabel metal1 s 10320 197 10320 197 0 fill_391
rlabel metal1 s 10449 197 10449 197 0 fill_392
rlabel metal1 s 10578 197 10578 197 0 fill_393
rlabel metal1 s 10707 197 10707 197 0 fill_394
rlabel metal1 s 10836 197 10836 197 0 fill_395
rlabel metal1 s 10965 197 10965 197 0 fill_396
rlabel metal1 s 11094 197 11094 197 0 fill_397
rlabel metal1 s 11223 197 11223 197 0 fill_398
rlabel metal1 s 11352 197 11352 197 0 fill_399
rlabel metal1 s 11481 197 11481 197 0 fill_400
rlabel metal1 s 11610 197 11610 197 0 fill_401
rlabel metal1 s 11739 197 11739 197 0 fill_402
rlabel metal1 s 11868 197 11868 197 0 fill_403
rlabel metal1 s 11997 197 11997 197 0 fill_404
rlabel metal1 s 12126 197 12126 197 0 fill_405
rlabel metal1 s 12255 197 12255 197 0 fill_406
rlabel metal1 s 12384 197 12384 197 0 fill_407
rlabel metal1 s 12513 197 12513 197 0 fill_408
rlabel metal1 s 12642 197 12642 197 0 fill_409
rlabel metal1 s 12771 197 12771 197 0 fill_410
rlabel metal1 s 12900 197 12900 197 0 fill_411
rlabel metal1 s 13029 197 13029 197 0 fill_412
rlabel metal1 s 13158 197 13158 197 0 fill_413
rlabel metal1 s 13287 197 13287 197 0 fill_414
rlabel metal1 s 13416 197 13416 197 0 fill_415
rlabel metal1 s 13545 197 13545 197 0 fill_416
rlabel metal1 s 13674 197 13674 197 0 fill_417
rlabel metal1 s 13803 197 13803 197 0 fill_418
rlabel metal1 s 13932 197 13932 197 0 fill_419
rlabel metal1 s 14061 197 14061 197 0 fill_420
rlabel metal1 s 14190 197 14190 197 0 fill_421
rlabel metal1 s 14319 197 14319 197 0 fill_422
rlabel metal1 s 14448 197 14448 197 0 fill_423
rlabel metal1 s 14577 197 14577 197 0 fill_424
rlabel metal1 s 14706 197 14706 197 0 fill_425
rlabel metal1 s 14835 197 14835 197 0 fill_426
rlabel metal1 s 14964 197 14964 197 0 fill_427
rlabel metal1 s 15093 197 15093 197 0 fill_428
rlabel metal1 s 15222 197 15222 197 0 fill_429
rlabel metal1 s 15351 197 15351 197 0 fill_430
rlabel metal1 s 15480 197 15480 197 0 fill_431
rlabel metal1 s 15609 197 15609 197 0 fill_432
rlabel metal1 s 15738 197 15738 197 0 fill_433
rlabel metal1 s 15867 197 15867 197 0 fill_434
rlabel metal1 s 15996 197 15996 197 0 fill_435
rlabel metal1 s 16125 197 16125 197 0 fill_436
rlabel metal1 s 16254 197 16254 197 0 fill_437
rlabel metal1 s 16383 197 16383 197 0 fill_438
rlabel metal1 s 16512 197 16512 197 0 fill_439
rlabel metal1 s 16641 197 16641 197 0 fill_440
rlabel metal1 s 16770 197 16770 197 0 fill_441
rlabel metal1 s 16899 197 16899 197 0 fill_442
rlabel metal1 s 17028 197 17028 197 0 fill_443
rlabel metal1 s 17157 197 17157 197 0 fill_444
rlabel metal1 s 17286 197 17286 197 0 fill_445
rlabel metal1 s 17415 197 17415 197 0 fill_446
rlabel metal1 s 17544 197 17544 197 0 fill_447
rlabel metal1 s 17673 197 17673 197 0 fill_448
rlabel metal1 s 17802 197 17802 197 0 fill_449
rlabel metal1 s 17931 197 17931 197 0 fill_450
rlabel metal1 s 18060 197 18060 197 0 fill_451
rlabel metal1 s 18189 197 18189 197 0 fill_452
rlabel metal1 s 18318 197 18318 197 0 fill_453
rlabel metal1 s 18447 197 18447 197 0 fill_454
rlabel metal1 s 18576 197 18576 197 0 fill_455
rlabel metal1 s 18705 197 18705 197 0 fill_456
rlabel metal1 s 18834 197 18834 197 0 fill_457
rlabel metal1 s 18963 197 18963 197 0 fill_458
rlabel metal1 s 19092 197 19092 197 0 fill_459
rlabel metal1 s 19221 197 19221 197 0 fill_460
rlabel metal1 s 19350 197 19350 197 0 fill_461
rlabel metal1 s 19479 197 19479 197 0 fill_462
rlabel metal1 s 19608 197 19608 197 0 fill_463
rlabel metal1 s 19737 197 19737 197 0 fill_464
rlabel metal1 s 19866 197 19866 197 0 fill_465
rlabel metal1 s 19995 197 19995 197 0 fill_466
rlabel metal1 s 20124 197 20124 197 0 fill_467
rlabel metal1 s 20253 197 20253 197 0 fill_468
rlabel metal1 s 20382 197 20382 197 0 fill_469
rlabel metal1 s 20511 197 20511 197 0 fill_470
rlabel metal1 s 20640 197 20640 197 0 fill_471
rlabel metal1 s 20769 197 20769 197 0 fill_472
rlabel metal1 s 20898 197 20898 197 0 fill_473
rlabel metal1 s 21027 197 21027 197 0 fill_474
rlabel metal1 s 21156 197 21156 197 0 fill_475
rlabel metal1 s 21285 197 21285 197 0 fill_476
rlabel metal1 s 21414 197 21414 197 0 fill_477
rlabel metal1 s 21543 197 21543 197 0 fill_478
rlabel metal1 s 21672 197 21672 197 0 fill_479
rlabel metal1 s 21801 197 21801 197 0 fill_480
rlabel metal1 s 21930 197 21930 197 0 fill_481
rlabel metal1 s 22059 197 22059 197 0 fill_482
rlabel metal1 s 22188 197 22188 197 0 fill_483
rlabel metal1 s 22317 197 22317 197 0 fill_484
rlabel metal1 s 22446 197 22446 197 0 fill_485
rlabel metal1 s 22575 197 22575 197 0 fill_486
rlabel metal1 s 22704 197 22704 197 0 fill_487
rlabel metal1 s 22833 197 22833 197 0 fill_488
rlabel metal1 s 22962 197 22962 197 0 fill_489
rlabel metal1 s 23091 197 23091 197 0 fill_490
rlabel metal1 s 23220 197 23220 197 0 fill_491
rlabel metal1 s 23349 197 23349 197 0 fill_492
rlabel metal1 s 23478 197 23478 197 0 fill_493
rlabel metal1 s 23607 197 23607 197 0 fill_494
rlabel metal1 s 23736 197 23736 197 0 fill_495
rlabel metal1 s 23865 197 23865 197 0 fill_496
rlabel metal1 s 23994 197 23994 197 0 fill_497
rlabel metal1 s 24123 197 24123 197 0 fill_498
rlabel metal1 s 24252 197 24252 197 0 fill_499
rlabel metal1 s 24381 197 24381 197 0 fill_500
rlabel metal1 s 24510 197 24510 197 0 fill_501
rlabel metal1 s 24639 197 24639 197 0 fill_502
rlabel metal1 s 24768 197 24768 197 0 fill_503
rlabel metal1 s 24897 197 24897 197 0 fill_504
rlabel metal1 s 25026 197 25026 197 0 fill_505
rlabel metal1 s 25155 197 25155 197 0 fill_506
rlabel metal1 s 25284 197 25284 197 0 fill_507
rlabel metal1 s 25413 197 25413 197 0 fill_508
rlabel metal1 s 25542 197 25542 197 0 fill_509
rlabel metal1 s 25671 197 25671 197 0 fill_510
rlabel metal1 s 25800 197 25800 197 0 fill_511
rlabel metal1 s 25929 197 25929 197 0 fill_512
rlabel metal1 s 26058 197 26058 197 0 fill_513
rlabel metal1 s 26187 197 26187 197 0 fill_514
rlabel metal1 s 26316 197 26316 197 0 fill_515
rlabel metal1 s 26445 197 26445 197 0 fill_516
rlabel metal1 s 26574 197 26574 197 0 fill_517
rlabel metal1 s 26703 197 26703 197 0 fill_518
rlabel metal1 s 26832 197 26832 197 0 fill_519
rlabel metal1 s 26961 197 26961 197 0 fill_520
rlabel metal1 s 27090 197 27090 197 0 fill_521
rlabel metal1 s 27219 197 27219 197 0 fill_522
rlabel metal1 s 27348 197 27348 197 0 fill_523
rlabel metal1 s 27477 197 27477 197 0 fill_524
rlabel metal1 s 27606 197 27606 197 0 fill_525
rlabel metal1 s 27735 197 27735 197 0 fill_526
rlabel metal1 s 27864 197 27864 197 0 fill_527
rlabel metal1 s 27993 197 27993 197 0 fill_528
rlabel metal1 s 28122 197 28122 197 0 fill_529
rlabel metal1 s 28251 197 28251 197 0 fill_530
rlabel metal1 s 28380 197 28380 197 0 fill_531
rlabel metal1 s 28509 197 28509 197 0 fill_532
rlabel metal1 s 28638 197 28638 197 0 fill_533
rlabel metal1 s 28767 197 28767 197 0 fill_534
rlabel metal1 s 28896 197 28896 197 0 fill_535
rlabel metal1 s 29025 197 29025 197 0 fill_536
rlabel metal1 s 29154 197 29154 197 0 fill_537
rlabel metal1 s 29283 197 29283 197 0 fill_538
rlabel metal1 s 29412 197 29412 197 0 fill_539
rlabel metal1 s 29541 197 29541 197 0 fill_540
rlabel metal1 s 29670 197 29670 197 0 fill_541
rlabel metal1 s 29799 197 29799 197 0 fill_542
rlabel metal1 s 29928 197 29928 197 0 fill_543
rlabel metal1 s 30057 197 30057 197 0 fill_544
rlabel metal1 s 30186 197 30186 197 0 fill_545
rlabel metal1 s 30315 197 30315 197 0 fill_546
rlabel metal1 s 30444 197 30444 197 0 fill_547
rlabel metal1 s 30573 197 30573 197 0 fill_548
rlabel metal1 s 30702 197 30702 197 0 fill_549
rlabel metal1 s 30831 197 30831 197 0 fill_550
rlabel metal1 s 30960 197 30960 197 0 fill_551
rlabel metal1 s 31089 197 31089 197 0 fill_552
rlabel metal1 s 31218 197 31218 197 0 fill_553
rlabel metal1 s 31347 197 31347 197 0 fill_554
rlabel metal1 s 31476 197 31476 197 0 fill_555
rlabel metal1 s 31605 197 31605 197 0 fill_556
rlabel metal1 s 31734 197 31734 197 0 fill_557
rlabel metal1 s 31863 197 31863 197 0 fill_558
rlabel metal1 s 31992 197 31992 197 0 fill_559
rlabel metal1 s 32121 197 32121 197 0 fill_560
rlabel metal1 s 32250 197 32250 197 0 fill_561
rlabel metal1 s 32379 197 32379 197 0 fill_562
rlabel metal1 s 32508 197 32508 197 0 fill_563
rlabel metal1 s 32637 197 32637 197 0 fill_564
rlabel metal1 s 32766 197 32766 197 0 fill_565
rlabel metal1 s 32895 197 32895 197 0 fill_566
rlabel metal1 s 33024 197 33024 197 0 fill_567
rlabel metal1 s 33153 197 33153 197 0 fill_568
rlabel metal1 s 33282 197 33282 197 0 fill_569
rlabel metal1 s 33411 197 33411 197 0 fill_570
rlabel metal1 s 33540 197 33540 197 0 fill_571
rlabel metal1 s 33669 197 33669 197 0 fill_572
rlabel metal1 s 33798 197 33798 197 0 fill_573
rlabel metal1 s 33927 197 33927 197 0 fill_574
rlabel metal1 s 34056 197 34056 197 0 fill_575
rlabel metal1 s 34185 197 34185 197 0 fill_576
rlabel metal1 s 34314 197 34314 197 0 fill_577
rlabel metal1 s 34443 197 34443 197 0 fill_578
rlabel metal1 s 34572 197 34572 197 0 fill_579
rlabel metal1 s 34701 197 34701 197 0 fill_580
rlabel metal1 s 34830 197 34830 197 0 fill_581
rlabel metal1 s 34959 197 34959 197 0 fill_582
rlabel metal1 s 35088 197 35088 197 0 fill_583
rlabel metal1 s 35217 197 35217 197 0 fill_584
rlabel metal1 s 35346 197 35346 197 0 fill_585
rlabel metal1 s 35475 197 35475 197 0 fill_586
rlabel metal1 s 35604 197 35604 197 0 fill_587
rlabel metal1 s 35733 197 35733 197 0 fill_588
rlabel metal1 s 35862 197 35862 197 0 fill_589
rlabel metal1 s 35991 197 35991 197 0 fill_590
rlabel metal1 s 36120 197 36120 197 0 fill_591
rlabel metal1 s 36249 197 36249 197 0 fill_592
rlabel metal1 s 36378 197 36378 197 0 fill_593
rlabel metal1 s 36507 197 36507 197 0 fill_594
rlabel metal1 s 36636 197 36636 197 0 fill_595
rlabel metal1 s 36765 197 36765 197 0 fill_596
rlabel metal1 s 36894 197 36894 197 0 fill_597
rlabel metal1 s 37023 197 37023 197 0 fill_598
rlabel metal1 s 37152 197 37152 197 0 fill_599
rlabel metal1 s 37281 197 37281 197 0 fill_600
rlabel metal1 s 37410 197 37410 197 0 fill_601
rlabel metal1 s 37539 197 37539 197 0 fill_602
rlabel metal1 s 37668 197 37668 197 0 fill_603
rlabel metal1 s 37797 197 37797 197 0 fill_604
rlabel metal1 s 37926 197 37926 197 0 fill_605
rlabel metal1 s 38055 197 38055 197 0 fill_606
rlabel metal1 s 38184 197 38184 197 0 fill_607
rlabel metal1 s 38313 197 38313 197 0 fill_608
rlabel metal1 s 38442 197 38442 197 0 fill_609
rlabel metal1 s 38571 197 38571 197 0 fill_610
rlabel metal1 s 38700 197 38700 197 0 fill_611
rlabel metal1 s 38829 197 38829 197 0 fill_612
rlabel metal1 s 38958 197 38958 197 0 fill_613
rlabel metal1 s 39087 197 39087 197 0 fill_614
rlabel metal1 s 39216 197 39216 197 0 fill_615
rlabel metal1 s 39345 197 39345 197 0 fill_616
rlabel metal1 s 39474 197 39474 197 0 fill_617
rlabel metal1 s 39603 197 39603 197 0 fill_618
rlabel metal1 s 39732 197 39732 197 0 fill_619
rlabel metal1 s 39861 197 39861 197 0 fill_620
<< properties >>
string generator oxbow-reduce
<< end >>
