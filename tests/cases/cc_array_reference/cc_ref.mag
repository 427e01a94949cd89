magic
tech sky130A
<< checkpaint >>
rect 4044 5610 5384 5740
rect -830 4316 5454 5610
rect -1150 3612 5774 4316
rect -1230 -1074 5774 3612
rect -1230 -1076 150 -1074
rect 4394 -1076 5774 -1074
rect -1230 -1120 70 -1076
rect 4474 -1120 5774 -1076
<< metal1 >>
rect 640 3819 666 3822
rect 640 3635 666 3793
rect 1228 3819 1254 3822
rect 1228 3679 1254 3793
rect 1228 3650 1254 3653
rect 1816 3819 1842 3822
rect 1816 3679 1842 3793
rect 1816 3650 1842 3653
rect 2404 3819 2430 3822
rect 2404 3679 2430 3793
rect 2404 3650 2430 3653
rect 2992 3819 3018 3822
rect 2992 3679 3018 3793
rect 2992 3650 3018 3653
rect 3580 3819 3606 3822
rect 640 3606 666 3609
rect 3580 3635 3606 3793
rect 3580 3606 3606 3609
rect 640 3203 666 3206
rect 640 2975 666 3177
rect 1228 3203 1254 3206
rect 1228 3019 1254 3177
rect 1816 3203 1842 3206
rect 1816 3063 1842 3177
rect 1816 3034 1842 3037
rect 2404 3203 2430 3206
rect 2404 3063 2430 3177
rect 2404 3034 2430 3037
rect 2992 3203 3018 3206
rect 1228 2990 1254 2993
rect 2992 3019 3018 3177
rect 2992 2990 3018 2993
rect 3580 3203 3606 3206
rect 3580 3019 3606 3177
rect 3580 2990 3606 2993
rect 640 2946 666 2949
rect 640 2587 666 2590
rect 640 2447 666 2561
rect 640 2418 666 2421
rect 1228 2587 1254 2590
rect 1228 2403 1254 2561
rect 1228 2374 1254 2377
rect 1816 2587 1842 2590
rect 1816 2403 1842 2561
rect 1816 2374 1842 2377
rect 2404 2587 2430 2590
rect 2404 2359 2430 2561
rect 2992 2587 3018 2590
rect 2992 2447 3018 2561
rect 2992 2418 3018 2421
rect 3580 2587 3606 2590
rect 3580 2403 3606 2561
rect 3580 2374 3606 2377
rect 2404 2330 2430 2333
rect 640 1971 666 1974
rect 640 1743 666 1945
rect 1228 1971 1254 1974
rect 1228 1787 1254 1945
rect 1816 1971 1842 1974
rect 1816 1831 1842 1945
rect 1816 1802 1842 1805
rect 2404 1971 2430 1974
rect 1228 1758 1254 1761
rect 2404 1787 2430 1945
rect 2404 1758 2430 1761
rect 2992 1971 3018 1974
rect 2992 1787 3018 1945
rect 3580 1971 3606 1974
rect 3580 1831 3606 1945
rect 3580 1802 3606 1805
rect 2992 1758 3018 1761
rect 640 1714 666 1717
rect 640 1355 666 1358
rect 640 1171 666 1329
rect 640 1142 666 1145
rect 1228 1355 1254 1358
rect 1228 1171 1254 1329
rect 1816 1355 1842 1358
rect 1816 1215 1842 1329
rect 1816 1186 1842 1189
rect 2404 1355 2430 1358
rect 2404 1215 2430 1329
rect 2404 1186 2430 1189
rect 2992 1355 3018 1358
rect 1228 1142 1254 1145
rect 2992 1171 3018 1329
rect 2992 1142 3018 1145
rect 3580 1355 3606 1358
rect 3580 1127 3606 1329
rect 3580 1098 3606 1101
rect 640 739 666 742
rect 640 555 666 713
rect 1228 739 1254 742
rect 1228 599 1254 713
rect 1228 570 1254 573
rect 1816 739 1842 742
rect 1816 599 1842 713
rect 1816 570 1842 573
rect 2404 739 2430 742
rect 2404 599 2430 713
rect 2404 570 2430 573
rect 2992 739 3018 742
rect 2992 599 3018 713
rect 2992 570 3018 573
rect 3580 739 3606 742
rect 640 526 666 529
rect 3580 555 3606 713
rect 3580 526 3606 529
<< via1 >>
rect 640 3793 666 3819
rect 1228 3793 1254 3819
rect 1228 3653 1254 3679
rect 1816 3793 1842 3819
rect 1816 3653 1842 3679
rect 2404 3793 2430 3819
rect 2404 3653 2430 3679
rect 2992 3793 3018 3819
rect 2992 3653 3018 3679
rect 3580 3793 3606 3819
rect 640 3609 666 3635
rect 3580 3609 3606 3635
rect 640 3177 666 3203
rect 1228 3177 1254 3203
rect 1816 3177 1842 3203
rect 1816 3037 1842 3063
rect 2404 3177 2430 3203
rect 2404 3037 2430 3063
rect 2992 3177 3018 3203
rect 1228 2993 1254 3019
rect 2992 2993 3018 3019
rect 3580 3177 3606 3203
rect 3580 2993 3606 3019
rect 640 2949 666 2975
rect 640 2561 666 2587
rect 640 2421 666 2447
rect 1228 2561 1254 2587
rect 1228 2377 1254 2403
rect 1816 2561 1842 2587
rect 1816 2377 1842 2403
rect 2404 2561 2430 2587
rect 2992 2561 3018 2587
rect 2992 2421 3018 2447
rect 3580 2561 3606 2587
rect 3580 2377 3606 2403
rect 2404 2333 2430 2359
rect 640 1945 666 1971
rect 1228 1945 1254 1971
rect 1816 1945 1842 1971
rect 1816 1805 1842 1831
rect 2404 1945 2430 1971
rect 1228 1761 1254 1787
rect 2404 1761 2430 1787
rect 2992 1945 3018 1971
rect 3580 1945 3606 1971
rect 3580 1805 3606 1831
rect 2992 1761 3018 1787
rect 640 1717 666 1743
rect 640 1329 666 1355
rect 640 1145 666 1171
rect 1228 1329 1254 1355
rect 1816 1329 1842 1355
rect 1816 1189 1842 1215
rect 2404 1329 2430 1355
rect 2404 1189 2430 1215
rect 2992 1329 3018 1355
rect 1228 1145 1254 1171
rect 2992 1145 3018 1171
rect 3580 1329 3606 1355
rect 3580 1101 3606 1127
rect 640 713 666 739
rect 1228 713 1254 739
rect 1228 573 1254 599
rect 1816 713 1842 739
rect 1816 573 1842 599
rect 2404 713 2430 739
rect 2404 573 2430 599
rect 2992 713 3018 739
rect 2992 573 3018 599
rect 3580 713 3606 739
rect 640 529 666 555
rect 3580 529 3606 555
<< metal2 >>
rect -520 3652 -515 3680
rect -485 3679 1849 3680
rect -485 3653 1228 3679
rect 1254 3653 1816 3679
rect 1842 3653 1849 3679
rect -485 3652 1849 3653
rect 2397 3679 5109 3680
rect 2397 3653 2404 3679
rect 2430 3653 2992 3679
rect 3018 3653 5109 3679
rect 2397 3652 5109 3653
rect 5139 3652 5144 3680
rect -170 3608 -165 3636
rect -135 3635 673 3636
rect -135 3609 640 3635
rect 666 3609 673 3635
rect -135 3608 673 3609
rect 3573 3635 4759 3636
rect 3573 3609 3580 3635
rect 3606 3609 4759 3635
rect 3573 3608 4759 3609
rect 4789 3608 4794 3636
rect -360 3036 -355 3064
rect -325 3063 1849 3064
rect -325 3037 1816 3063
rect 1842 3037 1849 3063
rect -325 3036 1849 3037
rect 2397 3063 4949 3064
rect 2397 3037 2404 3063
rect 2430 3037 4949 3063
rect 2397 3036 4949 3037
rect 4979 3036 4984 3064
rect -520 2992 -515 3020
rect -485 3019 1261 3020
rect -485 2993 1228 3019
rect 1254 2993 1261 3019
rect -485 2992 1261 2993
rect 2985 3019 5109 3020
rect 2985 2993 2992 3019
rect 3018 2993 3580 3019
rect 3606 2993 5109 3019
rect 2985 2992 5109 2993
rect 5139 2992 5144 3020
rect -600 2948 -595 2976
rect -565 2975 673 2976
rect -565 2949 640 2975
rect 666 2949 673 2975
rect -565 2948 673 2949
rect -440 2420 -435 2448
rect -405 2447 673 2448
rect -405 2421 640 2447
rect 666 2421 673 2447
rect -405 2420 673 2421
rect 2985 2447 5029 2448
rect 2985 2421 2992 2447
rect 3018 2421 5029 2447
rect 2985 2420 5029 2421
rect 5059 2420 5064 2448
rect -600 2376 -595 2404
rect -565 2403 1849 2404
rect -565 2377 1228 2403
rect 1254 2377 1816 2403
rect 1842 2377 1849 2403
rect -565 2376 1849 2377
rect 3573 2403 5109 2404
rect 3573 2377 3580 2403
rect 3606 2377 5109 2403
rect 3573 2376 5109 2377
rect 5139 2376 5144 2404
rect 2397 2359 4759 2360
rect 2397 2333 2404 2359
rect 2430 2333 4759 2359
rect 2397 2332 4759 2333
rect 4789 2332 4794 2360
rect -280 1804 -275 1832
rect -245 1831 1849 1832
rect -245 1805 1816 1831
rect 1842 1805 1849 1831
rect -245 1804 1849 1805
rect 3573 1831 4949 1832
rect 3573 1805 3580 1831
rect 3606 1805 4949 1831
rect 3573 1804 4949 1805
rect 4979 1804 4984 1832
rect -520 1760 -515 1788
rect -485 1787 1261 1788
rect -485 1761 1228 1787
rect 1254 1761 1261 1787
rect -485 1760 1261 1761
rect 2397 1787 5109 1788
rect 2397 1761 2404 1787
rect 2430 1761 2992 1787
rect 3018 1761 5109 1787
rect 2397 1760 5109 1761
rect 5139 1760 5144 1788
rect -600 1716 -595 1744
rect -565 1743 673 1744
rect -565 1717 640 1743
rect 666 1717 673 1743
rect -565 1716 673 1717
rect -440 1188 -435 1216
rect -405 1215 1849 1216
rect -405 1189 1816 1215
rect 1842 1189 1849 1215
rect -405 1188 1849 1189
rect 2397 1215 4869 1216
rect 2397 1189 2404 1215
rect 2430 1189 4869 1215
rect 2397 1188 4869 1189
rect 4899 1188 4904 1216
rect -600 1144 -595 1172
rect -565 1171 1261 1172
rect -565 1145 640 1171
rect 666 1145 1228 1171
rect 1254 1145 1261 1171
rect -565 1144 1261 1145
rect 2985 1171 5029 1172
rect 2985 1145 2992 1171
rect 3018 1145 5029 1171
rect 2985 1144 5029 1145
rect 5059 1144 5064 1172
rect 3573 1127 5109 1128
rect 3573 1101 3580 1127
rect 3606 1101 5109 1127
rect 3573 1100 5109 1101
rect 5139 1100 5144 1128
rect -600 572 -595 600
rect -565 599 1849 600
rect -565 573 1228 599
rect 1254 573 1816 599
rect 1842 573 1849 599
rect -565 572 1849 573
rect 2397 599 5029 600
rect 2397 573 2404 599
rect 2430 573 2992 599
rect 3018 573 5029 599
rect 2397 572 5029 573
rect 5059 572 5064 600
rect -170 528 -165 556
rect -135 555 673 556
rect -135 529 640 555
rect 666 529 673 555
rect -135 528 673 529
rect 3573 555 4759 556
rect 3573 529 3580 555
rect 3606 529 4759 555
rect 3573 528 4759 529
rect 4789 528 4794 556
rect -360 -312 -355 -284
rect -325 -312 4869 -284
rect 4899 -312 4904 -284
rect -440 -356 -435 -328
rect -405 -356 4949 -328
rect 4979 -356 4984 -328
rect -520 -400 -515 -372
rect -485 -400 5029 -372
rect 5059 -400 5064 -372
rect -600 -444 -595 -416
rect -565 -444 5109 -416
rect 5139 -444 5144 -416
<< via2 >>
rect -515 3652 -485 3680
rect 5109 3652 5139 3680
rect -165 3608 -135 3636
rect 4759 3608 4789 3636
rect -355 3036 -325 3064
rect 4949 3036 4979 3064
rect -515 2992 -485 3020
rect 5109 2992 5139 3020
rect -595 2948 -565 2976
rect -435 2420 -405 2448
rect 5029 2420 5059 2448
rect -595 2376 -565 2404
rect 5109 2376 5139 2404
rect 4759 2332 4789 2360
rect -275 1804 -245 1832
rect 4949 1804 4979 1832
rect -515 1760 -485 1788
rect 5109 1760 5139 1788
rect -595 1716 -565 1744
rect -435 1188 -405 1216
rect 4869 1188 4899 1216
rect -595 1144 -565 1172
rect 5029 1144 5059 1172
rect 5109 1100 5139 1128
rect -595 572 -565 600
rect 5029 572 5059 600
rect -165 528 -135 556
rect 4759 528 4789 556
rect -355 -312 -325 -284
rect 4869 -312 4899 -284
rect -435 -356 -405 -328
rect 4949 -356 4979 -328
rect -515 -400 -485 -372
rect 5029 -400 5059 -372
rect -595 -444 -565 -416
rect 5109 -444 5139 -416
<< metal3 >>
rect 4674 5020 4754 5110
rect -200 4823 4824 4980
rect -200 4787 216 4823
rect 252 4787 804 4823
rect 840 4787 1392 4823
rect 1428 4787 1980 4823
rect 2016 4787 2568 4823
rect 2604 4787 3156 4823
rect 3192 4787 3744 4823
rect 3780 4787 4332 4823
rect 4368 4787 4824 4823
rect -200 4780 4824 4787
rect -200 4312 0 4780
rect 4584 4312 4824 4780
rect -200 4164 4824 4312
rect -200 3948 0 4164
rect -200 3912 -43 3948
rect -7 3912 0 3948
rect -200 3696 0 3912
rect 4584 3948 4824 4164
rect 4584 3912 4591 3948
rect 4627 3912 4824 3948
rect 4584 3696 4824 3912
rect -520 3680 -480 3686
rect -520 3652 -515 3680
rect -485 3652 -480 3680
rect -520 3020 -480 3652
rect -200 3636 4824 3696
rect -200 3608 -165 3636
rect -135 3608 4759 3636
rect 4789 3608 4824 3636
rect -200 3548 4824 3608
rect -200 3332 0 3548
rect -200 3296 -43 3332
rect -7 3296 0 3332
rect -200 3080 0 3296
rect 4584 3332 4824 3548
rect 4584 3296 4591 3332
rect 4627 3296 4824 3332
rect 4584 3080 4824 3296
rect -520 2992 -515 3020
rect -485 2992 -480 3020
rect -600 2976 -560 2982
rect -600 2948 -595 2976
rect -565 2948 -560 2976
rect -600 2404 -560 2948
rect -600 2376 -595 2404
rect -565 2376 -560 2404
rect -600 1744 -560 2376
rect -600 1716 -595 1744
rect -565 1716 -560 1744
rect -600 1172 -560 1716
rect -600 1144 -595 1172
rect -565 1144 -560 1172
rect -600 600 -560 1144
rect -600 572 -595 600
rect -565 572 -560 600
rect -600 -416 -560 572
rect -600 -444 -595 -416
rect -565 -444 -560 -416
rect -600 -490 -560 -444
rect -520 1788 -480 2992
rect -360 3064 -320 3070
rect -360 3036 -355 3064
rect -325 3036 -320 3064
rect -520 1760 -515 1788
rect -485 1760 -480 1788
rect -520 -372 -480 1760
rect -520 -400 -515 -372
rect -485 -400 -480 -372
rect -520 -446 -480 -400
rect -440 2448 -400 2454
rect -440 2420 -435 2448
rect -405 2420 -400 2448
rect -440 1216 -400 2420
rect -440 1188 -435 1216
rect -405 1188 -400 1216
rect -440 -328 -400 1188
rect -440 -356 -435 -328
rect -405 -356 -400 -328
rect -440 -402 -400 -356
rect -360 -284 -320 3036
rect -200 2932 4824 3080
rect -200 2716 0 2932
rect -200 2680 -43 2716
rect -7 2680 0 2716
rect -200 2464 0 2680
rect 4584 2716 4824 2932
rect 4584 2680 4591 2716
rect 4627 2680 4824 2716
rect 4584 2464 4824 2680
rect -200 2360 4824 2464
rect -200 2332 4759 2360
rect 4789 2332 4824 2360
rect -200 2316 4824 2332
rect -200 2100 0 2316
rect -200 2064 -43 2100
rect -7 2064 0 2100
rect -200 1848 0 2064
rect 4584 2100 4824 2316
rect 4584 2064 4591 2100
rect 4627 2064 4824 2100
rect 4584 1848 4824 2064
rect -360 -312 -355 -284
rect -325 -312 -320 -284
rect -360 -358 -320 -312
rect -280 1832 -240 1838
rect -280 1804 -275 1832
rect -245 1804 -240 1832
rect -280 -314 -240 1804
rect -200 1700 4824 1848
rect -200 1484 0 1700
rect -200 1448 -43 1484
rect -7 1448 0 1484
rect -200 1232 0 1448
rect 4584 1484 4824 1700
rect 4584 1448 4591 1484
rect 4627 1448 4824 1484
rect 4584 1232 4824 1448
rect -200 1084 4824 1232
rect -200 868 0 1084
rect -200 832 -43 868
rect -7 832 0 868
rect -200 616 0 832
rect 4584 868 4824 1084
rect 4584 832 4591 868
rect 4627 832 4824 868
rect 4584 616 4824 832
rect -200 556 4824 616
rect -200 528 -165 556
rect -135 528 4759 556
rect 4789 528 4824 556
rect -200 468 4824 528
rect -200 0 0 468
rect 4584 0 4824 468
rect -200 -7 4824 0
rect -200 -43 216 -7
rect 252 -43 804 -7
rect 840 -43 1392 -7
rect 1428 -43 1980 -7
rect 2016 -43 2568 -7
rect 2604 -43 3156 -7
rect 3192 -43 3744 -7
rect 3780 -43 4332 -7
rect 4368 -43 4824 -7
rect -200 -200 4824 -43
rect 4864 1216 4904 3070
rect 4864 1188 4869 1216
rect 4899 1188 4904 1216
rect 4864 -284 4904 1188
rect 4864 -312 4869 -284
rect 4899 -312 4904 -284
rect 4864 -358 4904 -312
rect 4944 3064 4984 3070
rect 4944 3036 4949 3064
rect 4979 3036 4984 3064
rect 4944 1832 4984 3036
rect 4944 1804 4949 1832
rect 4979 1804 4984 1832
rect 4944 -328 4984 1804
rect 4944 -356 4949 -328
rect 4979 -356 4984 -328
rect 4944 -402 4984 -356
rect 5024 2448 5064 3686
rect 5024 2420 5029 2448
rect 5059 2420 5064 2448
rect 5024 1172 5064 2420
rect 5024 1144 5029 1172
rect 5059 1144 5064 1172
rect 5024 600 5064 1144
rect 5024 572 5029 600
rect 5059 572 5064 600
rect 5024 -372 5064 572
rect 5024 -400 5029 -372
rect 5059 -400 5064 -372
rect 5024 -446 5064 -400
rect 5104 3680 5144 3686
rect 5104 3652 5109 3680
rect 5139 3652 5144 3680
rect 5104 3020 5144 3652
rect 5104 2992 5109 3020
rect 5139 2992 5144 3020
rect 5104 2404 5144 2992
rect 5104 2376 5109 2404
rect 5139 2376 5144 2404
rect 5104 1788 5144 2376
rect 5104 1760 5109 1788
rect 5139 1760 5144 1788
rect 5104 1128 5144 1760
rect 5104 1100 5109 1128
rect 5139 1100 5144 1128
rect 5104 -416 5144 1100
rect 5104 -444 5109 -416
rect 5139 -444 5144 -416
rect 5104 -490 5144 -444
<< via3 >>
rect 216 4787 252 4823
rect 804 4787 840 4823
rect 1392 4787 1428 4823
rect 1980 4787 2016 4823
rect 2568 4787 2604 4823
rect 3156 4787 3192 4823
rect 3744 4787 3780 4823
rect 4332 4787 4368 4823
rect -43 3912 -7 3948
rect 4591 3912 4627 3948
rect -43 3296 -7 3332
rect 4591 3296 4627 3332
rect -43 2680 -7 2716
rect 4591 2680 4627 2716
rect -43 2064 -7 2100
rect 4591 2064 4627 2100
rect -43 1448 -7 1484
rect 4591 1448 4627 1484
rect -43 832 -7 868
rect 4591 832 4627 868
rect 216 -43 252 -7
rect 804 -43 840 -7
rect 1392 -43 1428 -7
rect 1980 -43 2016 -7
rect 2568 -43 2604 -7
rect 3156 -43 3192 -7
rect 3744 -43 3780 -7
rect 4332 -43 4368 -7
<< metal4 >>
rect 214 4823 254 4830
rect 214 4787 216 4823
rect 252 4787 254 4823
rect 214 4780 254 4787
rect 802 4823 842 4830
rect 802 4787 804 4823
rect 840 4787 842 4823
rect 802 4780 842 4787
rect 1390 4823 1430 4830
rect 1390 4787 1392 4823
rect 1428 4787 1430 4823
rect 1390 4780 1430 4787
rect 1978 4823 2018 4830
rect 1978 4787 1980 4823
rect 2016 4787 2018 4823
rect 1978 4780 2018 4787
rect 2566 4823 2606 4830
rect 2566 4787 2568 4823
rect 2604 4787 2606 4823
rect 2566 4780 2606 4787
rect 3154 4823 3194 4830
rect 3154 4787 3156 4823
rect 3192 4787 3194 4823
rect 3154 4780 3194 4787
rect 3742 4823 3782 4830
rect 3742 4787 3744 4823
rect 3780 4787 3782 4823
rect 3742 4780 3782 4787
rect 4330 4823 4370 4830
rect 4330 4787 4332 4823
rect 4368 4787 4370 4823
rect 4330 4780 4370 4787
rect 4674 4258 4754 5110
rect 802 4218 4754 4258
rect 1390 4164 1430 4218
rect 1978 4164 2018 4218
rect 2566 4164 2606 4218
rect 3154 4164 3194 4218
rect -50 3948 0 3950
rect -50 3912 -43 3948
rect -7 3912 0 3948
rect -50 3910 0 3912
rect 4584 3948 4634 3950
rect 4584 3912 4591 3948
rect 4627 3912 4634 3948
rect 4584 3910 4634 3912
rect 1390 3642 1430 3696
rect 1978 3642 2018 3696
rect 2566 3642 2606 3696
rect 3154 3642 3194 3696
rect 4674 3642 4754 4218
rect 802 3602 4754 3642
rect 802 3548 842 3602
rect 1390 3548 1430 3602
rect 1978 3548 2018 3602
rect 2566 3548 2606 3602
rect 3154 3548 3194 3602
rect 3742 3548 3782 3602
rect -50 3332 0 3334
rect -50 3296 -43 3332
rect -7 3296 0 3332
rect -50 3294 0 3296
rect 4584 3332 4634 3334
rect 4584 3296 4591 3332
rect 4627 3296 4634 3332
rect 4584 3294 4634 3296
rect 802 3026 842 3080
rect 1390 3026 1430 3080
rect 1978 3026 2018 3080
rect 2566 3026 2606 3080
rect 3154 3026 3194 3080
rect 3742 3026 3782 3080
rect 4674 3026 4754 3602
rect 802 2986 4754 3026
rect 802 2932 842 2986
rect 1390 2932 1430 2986
rect 1978 2932 2018 2986
rect 3154 2932 3194 2986
rect 3742 2932 3782 2986
rect -50 2716 0 2718
rect -50 2680 -43 2716
rect -7 2680 0 2716
rect -50 2678 0 2680
rect 4584 2716 4634 2718
rect 4584 2680 4591 2716
rect 4627 2680 4634 2716
rect 4584 2678 4634 2680
rect 802 2410 842 2464
rect 1390 2410 1430 2464
rect 1978 2410 2018 2464
rect 3154 2410 3194 2464
rect 3742 2410 3782 2464
rect 4674 2410 4754 2986
rect 802 2370 4754 2410
rect 802 2316 842 2370
rect 1390 2316 1430 2370
rect 1978 2316 2018 2370
rect 2566 2316 2606 2370
rect 3154 2316 3194 2370
rect 3742 2316 3782 2370
rect -50 2100 0 2102
rect -50 2064 -43 2100
rect -7 2064 0 2100
rect -50 2062 0 2064
rect 4584 2100 4634 2102
rect 4584 2064 4591 2100
rect 4627 2064 4634 2100
rect 4584 2062 4634 2064
rect 802 1794 842 1848
rect 1390 1794 1430 1848
rect 1978 1794 2018 1848
rect 2566 1794 2606 1848
rect 3154 1794 3194 1848
rect 3742 1794 3782 1848
rect 4674 1794 4754 2370
rect 802 1754 4754 1794
rect 802 1700 842 1754
rect 1390 1700 1430 1754
rect 1978 1700 2018 1754
rect 2566 1700 2606 1754
rect 3154 1700 3194 1754
rect 3742 1700 3782 1754
rect -50 1484 0 1486
rect -50 1448 -43 1484
rect -7 1448 0 1484
rect -50 1446 0 1448
rect 4584 1484 4634 1486
rect 4584 1448 4591 1484
rect 4627 1448 4634 1484
rect 4584 1446 4634 1448
rect 802 1178 842 1232
rect 1390 1178 1430 1232
rect 1978 1178 2018 1232
rect 2566 1178 2606 1232
rect 3154 1178 3194 1232
rect 3742 1178 3782 1232
rect 4674 1178 4754 1754
rect 802 1138 4754 1178
rect 1390 1084 1430 1138
rect 1978 1084 2018 1138
rect 2566 1084 2606 1138
rect 3154 1084 3194 1138
rect -50 868 0 870
rect -50 832 -43 868
rect -7 832 0 868
rect -50 830 0 832
rect 4584 868 4634 870
rect 4584 832 4591 868
rect 4627 832 4634 868
rect 4584 830 4634 832
rect 1390 562 1430 616
rect 1978 562 2018 616
rect 2566 562 2606 616
rect 3154 562 3194 616
rect 4674 562 4754 1138
rect 802 522 4754 562
rect 214 -7 254 0
rect 214 -43 216 -7
rect 252 -43 254 -7
rect 214 -50 254 -43
rect 802 -7 842 0
rect 802 -43 804 -7
rect 840 -43 842 -7
rect 802 -50 842 -43
rect 1390 -7 1430 0
rect 1390 -43 1392 -7
rect 1428 -43 1430 -7
rect 1390 -50 1430 -43
rect 1978 -7 2018 0
rect 1978 -43 1980 -7
rect 2016 -43 2018 -7
rect 1978 -50 2018 -43
rect 2566 -7 2606 0
rect 2566 -43 2568 -7
rect 2604 -43 2606 -7
rect 2566 -50 2606 -43
rect 3154 -7 3194 0
rect 3154 -43 3156 -7
rect 3192 -43 3194 -7
rect 3154 -50 3194 -43
rect 3742 -7 3782 0
rect 3742 -43 3744 -7
rect 3780 -43 3782 -7
rect 3742 -50 3782 -43
rect 4330 -7 4370 0
rect 4330 -43 4332 -7
rect 4368 -43 4370 -7
rect 4330 -50 4370 -43
use cap_dummy  d_0_0 /tmp/tmp.1JIObttRTo/cells
transform 1 0 0 0 1 0
box 0 0 468 468
use cap_dummy  d_0_1
transform 1 0 588 0 1 0
box 0 0 468 468
use cap_dummy  d_0_2
transform 1 0 1176 0 1 0
box 0 0 468 468
use cap_dummy  d_0_3
transform 1 0 1764 0 1 0
box 0 0 468 468
use cap_dummy  d_0_4
transform 1 0 2352 0 1 0
box 0 0 468 468
use cap_dummy  d_0_5
transform 1 0 2940 0 1 0
box 0 0 468 468
use cap_dummy  d_0_6
transform 1 0 3528 0 1 0
box 0 0 468 468
use cap_dummy  d_0_7
transform 1 0 4116 0 1 0
box 0 0 468 468
use cap_dummy  d_1_0
transform 1 0 0 0 1 616
box 0 0 468 468
use cap_dummy  d_1_1
transform 1 0 588 0 1 616
box 0 0 468 468
use cap_dummy  d_1_6
transform 1 0 3528 0 1 616
box 0 0 468 468
use cap_dummy  d_1_7
transform 1 0 4116 0 1 616
box 0 0 468 468
use cap_dummy  d_2_0
transform 1 0 0 0 1 1232
box 0 0 468 468
use cap_dummy  d_2_7
transform 1 0 4116 0 1 1232
box 0 0 468 468
use cap_dummy  d_3_0
transform 1 0 0 0 1 1848
box 0 0 468 468
use cap_dummy  d_3_7
transform 1 0 4116 0 1 1848
box 0 0 468 468
use cap_dummy  d_4_0
transform 1 0 0 0 1 2464
box 0 0 468 468
use cap_dummy  d_4_4
transform 1 0 2352 0 1 2464
box 0 0 468 468
use cap_dummy  d_4_7
transform 1 0 4116 0 1 2464
box 0 0 468 468
use cap_dummy  d_5_0
transform 1 0 0 0 1 3080
box 0 0 468 468
use cap_dummy  d_5_7
transform 1 0 4116 0 1 3080
box 0 0 468 468
use cap_dummy  d_6_0
transform 1 0 0 0 1 3696
box 0 0 468 468
use cap_dummy  d_6_1
transform 1 0 588 0 1 3696
box 0 0 468 468
use cap_dummy  d_6_6
transform 1 0 3528 0 1 3696
box 0 0 468 468
use cap_dummy  d_6_7
transform 1 0 4116 0 1 3696
box 0 0 468 468
use cap_dummy  d_7_0
transform 1 0 0 0 1 4312
box 0 0 468 468
use cap_dummy  d_7_1
transform 1 0 588 0 1 4312
box 0 0 468 468
use cap_dummy  d_7_2
transform 1 0 1176 0 1 4312
box 0 0 468 468
use cap_dummy  d_7_3
transform 1 0 1764 0 1 4312
box 0 0 468 468
use cap_dummy  d_7_4
transform 1 0 2352 0 1 4312
box 0 0 468 468
use cap_dummy  d_7_5
transform 1 0 2940 0 1 4312
box 0 0 468 468
use cap_dummy  d_7_6
transform 1 0 3528 0 1 4312
box 0 0 468 468
use cap_dummy  d_7_7
transform 1 0 4116 0 1 4312
box 0 0 468 468
use cc_ref_exit  exit
transform 1 0 4674 0 1 4980
box 0 0 80 130
use cap_unit  u_1_2 /tmp/tmp.1JIObttRTo/cells
transform 1 0 1176 0 1 616
box 0 0 468 468
use cap_unit  u_1_3
transform 1 0 1764 0 1 616
box 0 0 468 468
use cap_unit  u_1_4
transform 1 0 2352 0 1 616
box 0 0 468 468
use cap_unit  u_1_5
transform 1 0 2940 0 1 616
box 0 0 468 468
use cap_unit  u_2_1
transform 1 0 588 0 1 1232
box 0 0 468 468
use cap_unit  u_2_2
transform 1 0 1176 0 1 1232
box 0 0 468 468
use cap_unit  u_2_3
transform 1 0 1764 0 1 1232
box 0 0 468 468
use cap_unit  u_2_4
transform 1 0 2352 0 1 1232
box 0 0 468 468
use cap_unit  u_2_5
transform 1 0 2940 0 1 1232
box 0 0 468 468
use cap_unit  u_2_6
transform 1 0 3528 0 1 1232
box 0 0 468 468
use cap_unit  u_3_1
transform 1 0 588 0 1 1848
box 0 0 468 468
use cap_unit  u_3_2
transform 1 0 1176 0 1 1848
box 0 0 468 468
use cap_unit  u_3_3
transform 1 0 1764 0 1 1848
box 0 0 468 468
use cap_unit  u_3_4
transform 1 0 2352 0 1 1848
box 0 0 468 468
use cap_unit  u_3_5
transform 1 0 2940 0 1 1848
box 0 0 468 468
use cap_unit  u_3_6
transform 1 0 3528 0 1 1848
box 0 0 468 468
use cap_unit  u_4_1
transform 1 0 588 0 1 2464
box 0 0 468 468
use cap_unit  u_4_2
transform 1 0 1176 0 1 2464
box 0 0 468 468
use cap_unit  u_4_3
transform 1 0 1764 0 1 2464
box 0 0 468 468
use cap_unit  u_4_5
transform 1 0 2940 0 1 2464
box 0 0 468 468
use cap_unit  u_4_6
transform 1 0 3528 0 1 2464
box 0 0 468 468
use cap_unit  u_5_1
transform 1 0 588 0 1 3080
box 0 0 468 468
use cap_unit  u_5_2
transform 1 0 1176 0 1 3080
box 0 0 468 468
use cap_unit  u_5_3
transform 1 0 1764 0 1 3080
box 0 0 468 468
use cap_unit  u_5_4
transform 1 0 2352 0 1 3080
box 0 0 468 468
use cap_unit  u_5_5
transform 1 0 2940 0 1 3080
box 0 0 468 468
use cap_unit  u_5_6
transform 1 0 3528 0 1 3080
box 0 0 468 468
use cap_unit  u_6_2
transform 1 0 1176 0 1 3696
box 0 0 468 468
use cap_unit  u_6_3
transform 1 0 1764 0 1 3696
box 0 0 468 468
use cap_unit  u_6_4
transform 1 0 2352 0 1 3696
box 0 0 468 468
use cap_unit  u_6_5
transform 1 0 2940 0 1 3696
box 0 0 468 468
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
flabel metal3 4714 5065 4714 5065 0 FreeSans 0 0 0 0 top
port 6 nsew
flabel metal3 -100 -100 -100 -100 0 FreeSans 0 0 0 0 VSS
port 7 nsew
<< properties >>
string generated_by tests/cases/make_cc_reference.sh, tiler at c99668d
<< end >>
