magic
tech sky130A
<< checkpaint >>
rect 5644 7014 6984 7144
rect -830 5536 7054 7014
rect -1150 4836 7374 5536
rect -1230 -1074 7374 4836
rect -1230 -1076 150 -1074
rect 5994 -1076 7374 -1074
rect -1230 -1120 70 -1076
rect 6074 -1120 7374 -1076
<< metal1 >>
rect 840 4943 866 4946
rect 840 4851 866 4917
rect 4780 4943 4806 4946
rect 840 4822 866 4825
rect 1628 4899 1654 4902
rect 1628 4851 1654 4873
rect 1628 4822 1654 4825
rect 2416 4899 2442 4902
rect 2416 4851 2442 4873
rect 2416 4822 2442 4825
rect 3204 4899 3230 4902
rect 3204 4851 3230 4873
rect 3204 4822 3230 4825
rect 3992 4899 4018 4902
rect 3992 4851 4018 4873
rect 3992 4822 4018 4825
rect 4780 4851 4806 4917
rect 4780 4822 4806 4825
rect 840 4199 866 4202
rect 840 4063 866 4173
rect 840 4034 866 4037
rect 1628 4155 1654 4158
rect 1628 4063 1654 4129
rect 3992 4155 4018 4158
rect 1628 4034 1654 4037
rect 2416 4111 2442 4114
rect 2416 4063 2442 4085
rect 2416 4034 2442 4037
rect 3204 4111 3230 4114
rect 3204 4063 3230 4085
rect 3204 4034 3230 4037
rect 3992 4063 4018 4129
rect 3992 4034 4018 4037
rect 4780 4155 4806 4158
rect 4780 4063 4806 4129
rect 4780 4034 4806 4037
rect 3204 3411 3230 3414
rect 1628 3367 1654 3370
rect 840 3323 866 3326
rect 840 3275 866 3297
rect 840 3246 866 3249
rect 1628 3275 1654 3341
rect 1628 3246 1654 3249
rect 2416 3367 2442 3370
rect 2416 3275 2442 3341
rect 2416 3246 2442 3249
rect 3204 3275 3230 3385
rect 4780 3367 4806 3370
rect 3204 3246 3230 3249
rect 3992 3323 4018 3326
rect 3992 3275 4018 3297
rect 3992 3246 4018 3249
rect 4780 3275 4806 3341
rect 4780 3246 4806 3249
rect 840 2623 866 2626
rect 840 2487 866 2597
rect 840 2458 866 2461
rect 1628 2579 1654 2582
rect 1628 2487 1654 2553
rect 3204 2579 3230 2582
rect 1628 2458 1654 2461
rect 2416 2535 2442 2538
rect 2416 2487 2442 2509
rect 2416 2458 2442 2461
rect 3204 2487 3230 2553
rect 3204 2458 3230 2461
rect 3992 2579 4018 2582
rect 3992 2487 4018 2553
rect 3992 2458 4018 2461
rect 4780 2535 4806 2538
rect 4780 2487 4806 2509
rect 4780 2458 4806 2461
rect 4780 1835 4806 1838
rect 840 1791 866 1794
rect 840 1699 866 1765
rect 840 1670 866 1673
rect 1628 1791 1654 1794
rect 1628 1699 1654 1765
rect 3992 1791 4018 1794
rect 1628 1670 1654 1673
rect 2416 1747 2442 1750
rect 2416 1699 2442 1721
rect 2416 1670 2442 1673
rect 3204 1747 3230 1750
rect 3204 1699 3230 1721
rect 3204 1670 3230 1673
rect 3992 1699 4018 1765
rect 3992 1670 4018 1673
rect 4780 1699 4806 1809
rect 4780 1670 4806 1673
rect 840 1003 866 1006
rect 840 911 866 977
rect 4780 1003 4806 1006
rect 840 882 866 885
rect 1628 959 1654 962
rect 1628 911 1654 933
rect 1628 882 1654 885
rect 2416 959 2442 962
rect 2416 911 2442 933
rect 2416 882 2442 885
rect 3204 959 3230 962
rect 3204 911 3230 933
rect 3204 882 3230 885
rect 3992 959 4018 962
rect 3992 911 4018 933
rect 3992 882 4018 885
rect 4780 911 4806 977
rect 4780 882 4806 885
<< via1 >>
rect 840 4917 866 4943
rect 4780 4917 4806 4943
rect 840 4825 866 4851
rect 1628 4873 1654 4899
rect 1628 4825 1654 4851
rect 2416 4873 2442 4899
rect 2416 4825 2442 4851
rect 3204 4873 3230 4899
rect 3204 4825 3230 4851
rect 3992 4873 4018 4899
rect 3992 4825 4018 4851
rect 4780 4825 4806 4851
rect 840 4173 866 4199
rect 840 4037 866 4063
rect 1628 4129 1654 4155
rect 3992 4129 4018 4155
rect 1628 4037 1654 4063
rect 2416 4085 2442 4111
rect 2416 4037 2442 4063
rect 3204 4085 3230 4111
rect 3204 4037 3230 4063
rect 3992 4037 4018 4063
rect 4780 4129 4806 4155
rect 4780 4037 4806 4063
rect 3204 3385 3230 3411
rect 1628 3341 1654 3367
rect 840 3297 866 3323
rect 840 3249 866 3275
rect 1628 3249 1654 3275
rect 2416 3341 2442 3367
rect 2416 3249 2442 3275
rect 4780 3341 4806 3367
rect 3204 3249 3230 3275
rect 3992 3297 4018 3323
rect 3992 3249 4018 3275
rect 4780 3249 4806 3275
rect 840 2597 866 2623
rect 840 2461 866 2487
rect 1628 2553 1654 2579
rect 3204 2553 3230 2579
rect 1628 2461 1654 2487
rect 2416 2509 2442 2535
rect 2416 2461 2442 2487
rect 3204 2461 3230 2487
rect 3992 2553 4018 2579
rect 3992 2461 4018 2487
rect 4780 2509 4806 2535
rect 4780 2461 4806 2487
rect 4780 1809 4806 1835
rect 840 1765 866 1791
rect 840 1673 866 1699
rect 1628 1765 1654 1791
rect 3992 1765 4018 1791
rect 1628 1673 1654 1699
rect 2416 1721 2442 1747
rect 2416 1673 2442 1699
rect 3204 1721 3230 1747
rect 3204 1673 3230 1699
rect 3992 1673 4018 1699
rect 4780 1673 4806 1699
rect 840 977 866 1003
rect 4780 977 4806 1003
rect 840 885 866 911
rect 1628 933 1654 959
rect 1628 885 1654 911
rect 2416 933 2442 959
rect 2416 885 2442 911
rect 3204 933 3230 959
rect 3204 885 3230 911
rect 3992 933 4018 959
rect 3992 885 4018 911
rect 4780 885 4806 911
<< metal2 >>
rect -170 4916 -165 4944
rect -135 4943 873 4944
rect -135 4917 840 4943
rect 866 4917 873 4943
rect -135 4916 873 4917
rect 4773 4943 6359 4944
rect 4773 4917 4780 4943
rect 4806 4917 6359 4943
rect 4773 4916 6359 4917
rect 6389 4916 6394 4944
rect -520 4872 -515 4900
rect -485 4899 2449 4900
rect -485 4873 1628 4899
rect 1654 4873 2416 4899
rect 2442 4873 2449 4899
rect -485 4872 2449 4873
rect 3197 4899 6709 4900
rect 3197 4873 3204 4899
rect 3230 4873 3992 4899
rect 4018 4873 6709 4899
rect 3197 4872 6709 4873
rect 6739 4872 6744 4900
rect -600 4172 -595 4200
rect -565 4199 873 4200
rect -565 4173 840 4199
rect 866 4173 873 4199
rect -565 4172 873 4173
rect -520 4128 -515 4156
rect -485 4155 1661 4156
rect -485 4129 1628 4155
rect 1654 4129 1661 4155
rect -485 4128 1661 4129
rect 3985 4155 6709 4156
rect 3985 4129 3992 4155
rect 4018 4129 4780 4155
rect 4806 4129 6709 4155
rect 3985 4128 6709 4129
rect 6739 4128 6744 4156
rect -360 4084 -355 4112
rect -325 4111 2449 4112
rect -325 4085 2416 4111
rect 2442 4085 2449 4111
rect -325 4084 2449 4085
rect 3197 4111 6549 4112
rect 3197 4085 3204 4111
rect 3230 4085 6549 4111
rect 3197 4084 6549 4085
rect 6579 4084 6584 4112
rect 3197 3411 6359 3412
rect 3197 3385 3204 3411
rect 3230 3385 6359 3411
rect 3197 3384 6359 3385
rect 6389 3384 6394 3412
rect -600 3340 -595 3368
rect -565 3367 2449 3368
rect -565 3341 1628 3367
rect 1654 3341 2416 3367
rect 2442 3341 2449 3367
rect -565 3340 2449 3341
rect 4773 3367 6709 3368
rect 4773 3341 4780 3367
rect 4806 3341 6709 3367
rect 4773 3340 6709 3341
rect 6739 3340 6744 3368
rect -440 3296 -435 3324
rect -405 3323 873 3324
rect -405 3297 840 3323
rect 866 3297 873 3323
rect -405 3296 873 3297
rect 3985 3323 6629 3324
rect 3985 3297 3992 3323
rect 4018 3297 6629 3323
rect 3985 3296 6629 3297
rect 6659 3296 6664 3324
rect -600 2596 -595 2624
rect -565 2623 873 2624
rect -565 2597 840 2623
rect 866 2597 873 2623
rect -565 2596 873 2597
rect -520 2552 -515 2580
rect -485 2579 1661 2580
rect -485 2553 1628 2579
rect 1654 2553 1661 2579
rect -485 2552 1661 2553
rect 3197 2579 6709 2580
rect 3197 2553 3204 2579
rect 3230 2553 3992 2579
rect 4018 2553 6709 2579
rect 3197 2552 6709 2553
rect 6739 2552 6744 2580
rect -280 2508 -275 2536
rect -245 2535 2449 2536
rect -245 2509 2416 2535
rect 2442 2509 2449 2535
rect -245 2508 2449 2509
rect 4773 2535 6549 2536
rect 4773 2509 4780 2535
rect 4806 2509 6549 2535
rect 4773 2508 6549 2509
rect 6579 2508 6584 2536
rect 4773 1835 6709 1836
rect 4773 1809 4780 1835
rect 4806 1809 6709 1835
rect 4773 1808 6709 1809
rect 6739 1808 6744 1836
rect -600 1764 -595 1792
rect -565 1791 1661 1792
rect -565 1765 840 1791
rect 866 1765 1628 1791
rect 1654 1765 1661 1791
rect -565 1764 1661 1765
rect 3985 1791 6629 1792
rect 3985 1765 3992 1791
rect 4018 1765 6629 1791
rect 3985 1764 6629 1765
rect 6659 1764 6664 1792
rect -440 1720 -435 1748
rect -405 1747 2449 1748
rect -405 1721 2416 1747
rect 2442 1721 2449 1747
rect -405 1720 2449 1721
rect 3197 1747 6469 1748
rect 3197 1721 3204 1747
rect 3230 1721 6469 1747
rect 3197 1720 6469 1721
rect 6499 1720 6504 1748
rect -170 976 -165 1004
rect -135 1003 873 1004
rect -135 977 840 1003
rect 866 977 873 1003
rect -135 976 873 977
rect 4773 1003 6359 1004
rect 4773 977 4780 1003
rect 4806 977 6359 1003
rect 4773 976 6359 977
rect 6389 976 6394 1004
rect -600 932 -595 960
rect -565 959 2449 960
rect -565 933 1628 959
rect 1654 933 2416 959
rect 2442 933 2449 959
rect -565 932 2449 933
rect 3197 959 6629 960
rect 3197 933 3204 959
rect 3230 933 3992 959
rect 4018 933 6629 959
rect 3197 932 6629 933
rect 6659 932 6664 960
rect -360 -312 -355 -284
rect -325 -312 6469 -284
rect 6499 -312 6504 -284
rect -440 -356 -435 -328
rect -405 -356 6549 -328
rect 6579 -356 6584 -328
rect -520 -400 -515 -372
rect -485 -400 6629 -372
rect 6659 -400 6664 -372
rect -600 -444 -595 -416
rect -565 -444 6709 -416
rect 6739 -444 6744 -416
<< via2 >>
rect -165 4916 -135 4944
rect 6359 4916 6389 4944
rect -515 4872 -485 4900
rect 6709 4872 6739 4900
rect -595 4172 -565 4200
rect -515 4128 -485 4156
rect 6709 4128 6739 4156
rect -355 4084 -325 4112
rect 6549 4084 6579 4112
rect 6359 3384 6389 3412
rect -595 3340 -565 3368
rect 6709 3340 6739 3368
rect -435 3296 -405 3324
rect 6629 3296 6659 3324
rect -595 2596 -565 2624
rect -515 2552 -485 2580
rect 6709 2552 6739 2580
rect -275 2508 -245 2536
rect 6549 2508 6579 2536
rect 6709 1808 6739 1836
rect -595 1764 -565 1792
rect 6629 1764 6659 1792
rect -435 1720 -405 1748
rect 6469 1720 6499 1748
rect -165 976 -135 1004
rect 6359 976 6389 1004
rect -595 932 -565 960
rect 6629 932 6659 960
rect -355 -312 -325 -284
rect 6469 -312 6499 -284
rect -435 -356 -405 -328
rect 6549 -356 6579 -328
rect -515 -400 -485 -372
rect 6629 -400 6659 -372
rect -595 -444 -565 -416
rect 6709 -444 6739 -416
<< metal3 >>
rect 6274 6424 6354 6514
rect -200 6227 6424 6384
rect -200 6191 316 6227
rect 352 6191 1104 6227
rect 1140 6191 1892 6227
rect 1928 6191 2680 6227
rect 2716 6191 3468 6227
rect 3504 6191 4256 6227
rect 4292 6191 5044 6227
rect 5080 6191 5832 6227
rect 5868 6191 6424 6227
rect -200 6184 6424 6191
rect -200 5516 0 6184
rect 6184 5516 6424 6184
rect -200 5396 6424 5516
rect -200 5080 0 5396
rect -200 5044 -43 5080
rect -7 5044 0 5080
rect -200 4944 0 5044
rect -200 4916 -165 4944
rect -135 4916 0 4944
rect -520 4900 -480 4906
rect -520 4872 -515 4900
rect -485 4872 -480 4900
rect -600 4200 -560 4206
rect -600 4172 -595 4200
rect -565 4172 -560 4200
rect -600 3368 -560 4172
rect -600 3340 -595 3368
rect -565 3340 -560 3368
rect -600 2624 -560 3340
rect -600 2596 -595 2624
rect -565 2596 -560 2624
rect -600 1792 -560 2596
rect -600 1764 -595 1792
rect -565 1764 -560 1792
rect -600 960 -560 1764
rect -600 932 -595 960
rect -565 932 -560 960
rect -600 -416 -560 932
rect -600 -444 -595 -416
rect -565 -444 -560 -416
rect -600 -490 -560 -444
rect -520 4156 -480 4872
rect -520 4128 -515 4156
rect -485 4128 -480 4156
rect -520 2580 -480 4128
rect -200 4728 0 4916
rect 6184 5080 6424 5396
rect 6184 5044 6191 5080
rect 6227 5044 6424 5080
rect 6184 4944 6424 5044
rect 6184 4916 6359 4944
rect 6389 4916 6424 4944
rect 6184 4728 6424 4916
rect -200 4608 6424 4728
rect -200 4292 0 4608
rect -200 4256 -43 4292
rect -7 4256 0 4292
rect -360 4112 -320 4118
rect -360 4084 -355 4112
rect -325 4084 -320 4112
rect -520 2552 -515 2580
rect -485 2552 -480 2580
rect -520 -372 -480 2552
rect -520 -400 -515 -372
rect -485 -400 -480 -372
rect -520 -446 -480 -400
rect -440 3324 -400 3330
rect -440 3296 -435 3324
rect -405 3296 -400 3324
rect -440 1748 -400 3296
rect -440 1720 -435 1748
rect -405 1720 -400 1748
rect -440 -328 -400 1720
rect -440 -356 -435 -328
rect -405 -356 -400 -328
rect -440 -402 -400 -356
rect -360 -284 -320 4084
rect -200 3940 0 4256
rect 6184 4292 6424 4608
rect 6184 4256 6191 4292
rect 6227 4256 6424 4292
rect 6184 3940 6424 4256
rect -200 3820 6424 3940
rect -200 3504 0 3820
rect -200 3468 -43 3504
rect -7 3468 0 3504
rect -200 3152 0 3468
rect 6184 3504 6424 3820
rect 6184 3468 6191 3504
rect 6227 3468 6424 3504
rect 6184 3412 6424 3468
rect 6184 3384 6359 3412
rect 6389 3384 6424 3412
rect 6184 3152 6424 3384
rect -200 3032 6424 3152
rect -200 2716 0 3032
rect -200 2680 -43 2716
rect -7 2680 0 2716
rect -360 -312 -355 -284
rect -325 -312 -320 -284
rect -360 -358 -320 -312
rect -280 2536 -240 2542
rect -280 2508 -275 2536
rect -245 2508 -240 2536
rect -280 -314 -240 2508
rect -200 2364 0 2680
rect 6184 2716 6424 3032
rect 6184 2680 6191 2716
rect 6227 2680 6424 2716
rect 6184 2364 6424 2680
rect -200 2244 6424 2364
rect -200 1928 0 2244
rect -200 1892 -43 1928
rect -7 1892 0 1928
rect -200 1576 0 1892
rect 6184 1928 6424 2244
rect 6184 1892 6191 1928
rect 6227 1892 6424 1928
rect 6184 1576 6424 1892
rect -200 1456 6424 1576
rect -200 1140 0 1456
rect -200 1104 -43 1140
rect -7 1104 0 1140
rect -200 1004 0 1104
rect -200 976 -165 1004
rect -135 976 0 1004
rect -200 788 0 976
rect 6184 1140 6424 1456
rect 6184 1104 6191 1140
rect 6227 1104 6424 1140
rect 6184 1004 6424 1104
rect 6184 976 6359 1004
rect 6389 976 6424 1004
rect 6184 788 6424 976
rect -200 668 6424 788
rect -200 0 0 668
rect 6184 0 6424 668
rect -200 -7 6424 0
rect -200 -43 316 -7
rect 352 -43 1104 -7
rect 1140 -43 1892 -7
rect 1928 -43 2680 -7
rect 2716 -43 3468 -7
rect 3504 -43 4256 -7
rect 4292 -43 5044 -7
rect 5080 -43 5832 -7
rect 5868 -43 6424 -7
rect -200 -200 6424 -43
rect 6464 1748 6504 4118
rect 6464 1720 6469 1748
rect 6499 1720 6504 1748
rect 6464 -284 6504 1720
rect 6464 -312 6469 -284
rect 6499 -312 6504 -284
rect 6464 -358 6504 -312
rect 6544 4112 6584 4118
rect 6544 4084 6549 4112
rect 6579 4084 6584 4112
rect 6544 2536 6584 4084
rect 6544 2508 6549 2536
rect 6579 2508 6584 2536
rect 6544 -328 6584 2508
rect 6544 -356 6549 -328
rect 6579 -356 6584 -328
rect 6544 -402 6584 -356
rect 6624 3324 6664 4906
rect 6624 3296 6629 3324
rect 6659 3296 6664 3324
rect 6624 1792 6664 3296
rect 6624 1764 6629 1792
rect 6659 1764 6664 1792
rect 6624 960 6664 1764
rect 6624 932 6629 960
rect 6659 932 6664 960
rect 6624 -372 6664 932
rect 6624 -400 6629 -372
rect 6659 -400 6664 -372
rect 6624 -446 6664 -400
rect 6704 4900 6744 4906
rect 6704 4872 6709 4900
rect 6739 4872 6744 4900
rect 6704 4156 6744 4872
rect 6704 4128 6709 4156
rect 6739 4128 6744 4156
rect 6704 3368 6744 4128
rect 6704 3340 6709 3368
rect 6739 3340 6744 3368
rect 6704 2580 6744 3340
rect 6704 2552 6709 2580
rect 6739 2552 6744 2580
rect 6704 1836 6744 2552
rect 6704 1808 6709 1836
rect 6739 1808 6744 1836
rect 6704 -416 6744 1808
rect 6704 -444 6709 -416
rect 6739 -444 6744 -416
rect 6704 -490 6744 -444
<< via3 >>
rect 316 6191 352 6227
rect 1104 6191 1140 6227
rect 1892 6191 1928 6227
rect 2680 6191 2716 6227
rect 3468 6191 3504 6227
rect 4256 6191 4292 6227
rect 5044 6191 5080 6227
rect 5832 6191 5868 6227
rect -43 5044 -7 5080
rect 6191 5044 6227 5080
rect -43 4256 -7 4292
rect 6191 4256 6227 4292
rect -43 3468 -7 3504
rect 6191 3468 6227 3504
rect -43 2680 -7 2716
rect 6191 2680 6227 2716
rect -43 1892 -7 1928
rect 6191 1892 6227 1928
rect -43 1104 -7 1140
rect 6191 1104 6227 1140
rect 316 -43 352 -7
rect 1104 -43 1140 -7
rect 1892 -43 1928 -7
rect 2680 -43 2716 -7
rect 3468 -43 3504 -7
rect 4256 -43 4292 -7
rect 5044 -43 5080 -7
rect 5832 -43 5868 -7
<< metal4 >>
rect 314 6227 354 6234
rect 314 6191 316 6227
rect 352 6191 354 6227
rect 314 6184 354 6191
rect 1102 6227 1142 6234
rect 1102 6191 1104 6227
rect 1140 6191 1142 6227
rect 1102 6184 1142 6191
rect 1890 6227 1930 6234
rect 1890 6191 1892 6227
rect 1928 6191 1930 6227
rect 1890 6184 1930 6191
rect 2678 6227 2718 6234
rect 2678 6191 2680 6227
rect 2716 6191 2718 6227
rect 2678 6184 2718 6191
rect 3466 6227 3506 6234
rect 3466 6191 3468 6227
rect 3504 6191 3506 6227
rect 3466 6184 3506 6191
rect 4254 6227 4294 6234
rect 4254 6191 4256 6227
rect 4292 6191 4294 6227
rect 4254 6184 4294 6191
rect 5042 6227 5082 6234
rect 5042 6191 5044 6227
rect 5080 6191 5082 6227
rect 5042 6184 5082 6191
rect 5830 6227 5870 6234
rect 5830 6191 5832 6227
rect 5868 6191 5870 6227
rect 5830 6184 5870 6191
rect 6274 5476 6354 6514
rect 1102 5436 6354 5476
rect 1890 5396 1930 5436
rect 2678 5396 2718 5436
rect 3466 5396 3506 5436
rect 4254 5396 4294 5436
rect -50 5080 0 5082
rect -50 5044 -43 5080
rect -7 5044 0 5080
rect -50 5042 0 5044
rect 6184 5080 6234 5082
rect 6184 5044 6191 5080
rect 6227 5044 6234 5080
rect 6184 5042 6234 5044
rect 1890 4688 1930 4728
rect 2678 4688 2718 4728
rect 3466 4688 3506 4728
rect 4254 4688 4294 4728
rect 6274 4688 6354 5436
rect 1102 4648 6354 4688
rect 1102 4608 1142 4648
rect 1890 4608 1930 4648
rect 2678 4608 2718 4648
rect 3466 4608 3506 4648
rect 4254 4608 4294 4648
rect 5042 4608 5082 4648
rect -50 4292 0 4294
rect -50 4256 -43 4292
rect -7 4256 0 4292
rect -50 4254 0 4256
rect 6184 4292 6234 4294
rect 6184 4256 6191 4292
rect 6227 4256 6234 4292
rect 6184 4254 6234 4256
rect 1102 3900 1142 3940
rect 1890 3900 1930 3940
rect 2678 3900 2718 3940
rect 3466 3900 3506 3940
rect 4254 3900 4294 3940
rect 5042 3900 5082 3940
rect 6274 3900 6354 4648
rect 1102 3860 6354 3900
rect 1102 3820 1142 3860
rect 1890 3820 1930 3860
rect 2678 3820 2718 3860
rect 4254 3820 4294 3860
rect 5042 3820 5082 3860
rect -50 3504 0 3506
rect -50 3468 -43 3504
rect -7 3468 0 3504
rect -50 3466 0 3468
rect 6184 3504 6234 3506
rect 6184 3468 6191 3504
rect 6227 3468 6234 3504
rect 6184 3466 6234 3468
rect 1102 3112 1142 3152
rect 1890 3112 1930 3152
rect 2678 3112 2718 3152
rect 4254 3112 4294 3152
rect 5042 3112 5082 3152
rect 6274 3112 6354 3860
rect 1102 3072 6354 3112
rect 1102 3032 1142 3072
rect 1890 3032 1930 3072
rect 2678 3032 2718 3072
rect 3466 3032 3506 3072
rect 4254 3032 4294 3072
rect 5042 3032 5082 3072
rect -50 2716 0 2718
rect -50 2680 -43 2716
rect -7 2680 0 2716
rect -50 2678 0 2680
rect 6184 2716 6234 2718
rect 6184 2680 6191 2716
rect 6227 2680 6234 2716
rect 6184 2678 6234 2680
rect 1102 2324 1142 2364
rect 1890 2324 1930 2364
rect 2678 2324 2718 2364
rect 3466 2324 3506 2364
rect 4254 2324 4294 2364
rect 5042 2324 5082 2364
rect 6274 2324 6354 3072
rect 1102 2284 6354 2324
rect 1102 2244 1142 2284
rect 1890 2244 1930 2284
rect 2678 2244 2718 2284
rect 3466 2244 3506 2284
rect 4254 2244 4294 2284
rect 5042 2244 5082 2284
rect -50 1928 0 1930
rect -50 1892 -43 1928
rect -7 1892 0 1928
rect -50 1890 0 1892
rect 6184 1928 6234 1930
rect 6184 1892 6191 1928
rect 6227 1892 6234 1928
rect 6184 1890 6234 1892
rect 1102 1536 1142 1576
rect 1890 1536 1930 1576
rect 2678 1536 2718 1576
rect 3466 1536 3506 1576
rect 4254 1536 4294 1576
rect 5042 1536 5082 1576
rect 6274 1536 6354 2284
rect 1102 1496 6354 1536
rect 1890 1456 1930 1496
rect 2678 1456 2718 1496
rect 3466 1456 3506 1496
rect 4254 1456 4294 1496
rect -50 1140 0 1142
rect -50 1104 -43 1140
rect -7 1104 0 1140
rect -50 1102 0 1104
rect 6184 1140 6234 1142
rect 6184 1104 6191 1140
rect 6227 1104 6234 1140
rect 6184 1102 6234 1104
rect 1890 748 1930 788
rect 2678 748 2718 788
rect 3466 748 3506 788
rect 4254 748 4294 788
rect 6274 748 6354 1496
rect 1102 708 6354 748
rect 314 -7 354 0
rect 314 -43 316 -7
rect 352 -43 354 -7
rect 314 -50 354 -43
rect 1102 -7 1142 0
rect 1102 -43 1104 -7
rect 1140 -43 1142 -7
rect 1102 -50 1142 -43
rect 1890 -7 1930 0
rect 1890 -43 1892 -7
rect 1928 -43 1930 -7
rect 1890 -50 1930 -43
rect 2678 -7 2718 0
rect 2678 -43 2680 -7
rect 2716 -43 2718 -7
rect 2678 -50 2718 -43
rect 3466 -7 3506 0
rect 3466 -43 3468 -7
rect 3504 -43 3506 -7
rect 3466 -50 3506 -43
rect 4254 -7 4294 0
rect 4254 -43 4256 -7
rect 4292 -43 4294 -7
rect 4254 -50 4294 -43
rect 5042 -7 5082 0
rect 5042 -43 5044 -7
rect 5080 -43 5082 -7
rect 5042 -50 5082 -43
rect 5830 -7 5870 0
rect 5830 -43 5832 -7
rect 5868 -43 5870 -7
rect 5830 -50 5870 -43
use cap_dummy  d_0_0 /work/main/cells
transform 1 0 0 0 1 0
box 0 0 668 668
use cap_dummy  d_0_1
transform 1 0 788 0 1 0
box 0 0 668 668
use cap_dummy  d_0_2
transform 1 0 1576 0 1 0
box 0 0 668 668
use cap_dummy  d_0_3
transform 1 0 2364 0 1 0
box 0 0 668 668
use cap_dummy  d_0_4
transform 1 0 3152 0 1 0
box 0 0 668 668
use cap_dummy  d_0_5
transform 1 0 3940 0 1 0
box 0 0 668 668
use cap_dummy  d_0_6
transform 1 0 4728 0 1 0
box 0 0 668 668
use cap_dummy  d_0_7
transform 1 0 5516 0 1 0
box 0 0 668 668
use cap_dummy  d_1_0
transform 1 0 0 0 1 788
box 0 0 668 668
use cap_dummy  d_1_1
transform 1 0 788 0 1 788
box 0 0 668 668
use cap_dummy  d_1_6
transform 1 0 4728 0 1 788
box 0 0 668 668
use cap_dummy  d_1_7
transform 1 0 5516 0 1 788
box 0 0 668 668
use cap_dummy  d_2_0
transform 1 0 0 0 1 1576
box 0 0 668 668
use cap_dummy  d_2_7
transform 1 0 5516 0 1 1576
box 0 0 668 668
use cap_dummy  d_3_0
transform 1 0 0 0 1 2364
box 0 0 668 668
use cap_dummy  d_3_7
transform 1 0 5516 0 1 2364
box 0 0 668 668
use cap_dummy  d_4_0
transform 1 0 0 0 1 3152
box 0 0 668 668
use cap_dummy  d_4_4
transform 1 0 3152 0 1 3152
box 0 0 668 668
use cap_dummy  d_4_7
transform 1 0 5516 0 1 3152
box 0 0 668 668
use cap_dummy  d_5_0
transform 1 0 0 0 1 3940
box 0 0 668 668
use cap_dummy  d_5_7
transform 1 0 5516 0 1 3940
box 0 0 668 668
use cap_dummy  d_6_0
transform 1 0 0 0 1 4728
box 0 0 668 668
use cap_dummy  d_6_1
transform 1 0 788 0 1 4728
box 0 0 668 668
use cap_dummy  d_6_6
transform 1 0 4728 0 1 4728
box 0 0 668 668
use cap_dummy  d_6_7
transform 1 0 5516 0 1 4728
box 0 0 668 668
use cap_dummy  d_7_0
transform 1 0 0 0 1 5516
box 0 0 668 668
use cap_dummy  d_7_1
transform 1 0 788 0 1 5516
box 0 0 668 668
use cap_dummy  d_7_2
transform 1 0 1576 0 1 5516
box 0 0 668 668
use cap_dummy  d_7_3
transform 1 0 2364 0 1 5516
box 0 0 668 668
use cap_dummy  d_7_4
transform 1 0 3152 0 1 5516
box 0 0 668 668
use cap_dummy  d_7_5
transform 1 0 3940 0 1 5516
box 0 0 668 668
use cap_dummy  d_7_6
transform 1 0 4728 0 1 5516
box 0 0 668 668
use cap_dummy  d_7_7
transform 1 0 5516 0 1 5516
box 0 0 668 668
use cc_ref_exit  exit
transform 1 0 6274 0 1 6384
box 0 0 80 130
use cap_unit  u_1_2 /work/main/cells
transform 1 0 1576 0 1 788
box 0 0 668 668
use cap_unit  u_1_3
transform 1 0 2364 0 1 788
box 0 0 668 668
use cap_unit  u_1_4
transform 1 0 3152 0 1 788
box 0 0 668 668
use cap_unit  u_1_5
transform 1 0 3940 0 1 788
box 0 0 668 668
use cap_unit  u_2_1
transform 1 0 788 0 1 1576
box 0 0 668 668
use cap_unit  u_2_2
transform 1 0 1576 0 1 1576
box 0 0 668 668
use cap_unit  u_2_3
transform 1 0 2364 0 1 1576
box 0 0 668 668
use cap_unit  u_2_4
transform 1 0 3152 0 1 1576
box 0 0 668 668
use cap_unit  u_2_5
transform 1 0 3940 0 1 1576
box 0 0 668 668
use cap_unit  u_2_6
transform 1 0 4728 0 1 1576
box 0 0 668 668
use cap_unit  u_3_1
transform 1 0 788 0 1 2364
box 0 0 668 668
use cap_unit  u_3_2
transform 1 0 1576 0 1 2364
box 0 0 668 668
use cap_unit  u_3_3
transform 1 0 2364 0 1 2364
box 0 0 668 668
use cap_unit  u_3_4
transform 1 0 3152 0 1 2364
box 0 0 668 668
use cap_unit  u_3_5
transform 1 0 3940 0 1 2364
box 0 0 668 668
use cap_unit  u_3_6
transform 1 0 4728 0 1 2364
box 0 0 668 668
use cap_unit  u_4_1
transform 1 0 788 0 1 3152
box 0 0 668 668
use cap_unit  u_4_2
transform 1 0 1576 0 1 3152
box 0 0 668 668
use cap_unit  u_4_3
transform 1 0 2364 0 1 3152
box 0 0 668 668
use cap_unit  u_4_5
transform 1 0 3940 0 1 3152
box 0 0 668 668
use cap_unit  u_4_6
transform 1 0 4728 0 1 3152
box 0 0 668 668
use cap_unit  u_5_1
transform 1 0 788 0 1 3940
box 0 0 668 668
use cap_unit  u_5_2
transform 1 0 1576 0 1 3940
box 0 0 668 668
use cap_unit  u_5_3
transform 1 0 2364 0 1 3940
box 0 0 668 668
use cap_unit  u_5_4
transform 1 0 3152 0 1 3940
box 0 0 668 668
use cap_unit  u_5_5
transform 1 0 3940 0 1 3940
box 0 0 668 668
use cap_unit  u_5_6
transform 1 0 4728 0 1 3940
box 0 0 668 668
use cap_unit  u_6_2
transform 1 0 1576 0 1 4728
box 0 0 668 668
use cap_unit  u_6_3
transform 1 0 2364 0 1 4728
box 0 0 668 668
use cap_unit  u_6_4
transform 1 0 3152 0 1 4728
box 0 0 668 668
use cap_unit  u_6_5
transform 1 0 3940 0 1 4728
box 0 0 668 668
<< labels >>
flabel metal3 -260 -294 -260 -294 0 FreeSans 0 0 0 0 b0
port 1 nsew
flabel metal3 -340 -338 -340 -338 0 FreeSans 0 0 0 0 b1
port 2 nsew
flabel metal3 -420 -382 -420 -382 0 FreeSans 0 0 0 0 b2
port 3 nsew
flabel metal3 -500 -426 -500 -426 0 FreeSans 0 0 0 0 b3
port 4 nsew
flabel metal3 -580 -470 -580 -470 0 FreeSans 0 0 0 0 b4
port 5 nsew
flabel metal3 6314 6469 6314 6469 0 FreeSans 0 0 0 0 top
port 6 nsew
flabel metal3 -100 -100 -100 -100 0 FreeSans 0 0 0 0 VSS
port 7 nsew
<< properties >>
string generated_by tests/cases/make_cc_reference.sh, tiler at 571ce45
<< end >>
