magic
tech sky130A
magscale 1 2
timestamp 1798307774
<< error_p >>
rect 0 2920 1610 5480
rect 60 660 132 1460
rect 162 660 234 1460
rect 264 660 336 1460
rect 366 660 438 1460
rect 468 660 540 1460
rect 570 660 642 1460
rect 740 660 812 860
rect 842 660 914 860
rect 944 660 1016 860
rect 1046 660 1118 860
rect 1148 660 1220 860
rect 1274 660 1346 860
rect 1376 660 1448 860
rect 1478 660 1550 860
<< nwell >>
rect 0 2920 1610 5480
<< pwell >>
rect 0 0 1610 2000
<< nmos >>
rect 132 660 162 1460
rect 234 660 264 1460
rect 336 660 366 1460
rect 438 660 468 1460
rect 540 660 570 1460
rect 812 660 842 860
rect 914 660 944 860
rect 1016 660 1046 860
rect 1118 660 1148 860
rect 1346 660 1376 860
rect 1448 660 1478 860
<< pmos >>
rect 132 4440 202 5240
rect 274 4440 344 5240
rect 416 4440 486 5240
rect 558 4440 628 5240
rect 700 4440 770 5240
rect 842 4440 912 5240
rect 984 4440 1054 5240
rect 1126 4440 1196 5240
rect 132 3470 202 3670
rect 274 3470 344 3670
rect 416 3470 486 3670
rect 692 3470 762 3670
rect 834 3470 904 3670
rect 1112 3470 1182 3870
<< ndiff >>
rect 60 1448 132 1460
rect 60 672 79 1448
rect 113 672 132 1448
rect 60 660 132 672
rect 162 1448 234 1460
rect 162 672 181 1448
rect 215 672 234 1448
rect 162 660 234 672
rect 264 1448 336 1460
rect 264 672 283 1448
rect 317 672 336 1448
rect 264 660 336 672
rect 366 1448 438 1460
rect 366 672 385 1448
rect 419 672 438 1448
rect 366 660 438 672
rect 468 1448 540 1460
rect 468 672 487 1448
rect 521 672 540 1448
rect 468 660 540 672
rect 570 1448 642 1460
rect 570 672 589 1448
rect 623 672 642 1448
rect 570 660 642 672
rect 740 848 812 860
rect 740 672 759 848
rect 793 672 812 848
rect 740 660 812 672
rect 842 848 914 860
rect 842 672 861 848
rect 895 672 914 848
rect 842 660 914 672
rect 944 848 1016 860
rect 944 672 963 848
rect 997 672 1016 848
rect 944 660 1016 672
rect 1046 848 1118 860
rect 1046 672 1065 848
rect 1099 672 1118 848
rect 1046 660 1118 672
rect 1148 848 1220 860
rect 1148 672 1167 848
rect 1201 672 1220 848
rect 1148 660 1220 672
rect 1274 848 1346 860
rect 1274 672 1293 848
rect 1327 672 1346 848
rect 1274 660 1346 672
rect 1376 660 1448 860
rect 1478 848 1550 860
rect 1478 672 1497 848
rect 1531 672 1550 848
rect 1478 660 1550 672
<< pdiff >>
rect 60 5228 132 5240
rect 60 4452 79 5228
rect 113 4452 132 5228
rect 60 4440 132 4452
rect 202 5228 274 5240
rect 202 4452 221 5228
rect 255 4452 274 5228
rect 202 4440 274 4452
rect 344 5228 416 5240
rect 344 4452 363 5228
rect 397 4452 416 5228
rect 344 4440 416 4452
rect 486 5228 558 5240
rect 486 4452 505 5228
rect 539 4452 558 5228
rect 486 4440 558 4452
rect 628 5228 700 5240
rect 628 4452 647 5228
rect 681 4452 700 5228
rect 628 4440 700 4452
rect 770 5228 842 5240
rect 770 4452 789 5228
rect 823 4452 842 5228
rect 770 4440 842 4452
rect 912 5228 984 5240
rect 912 4452 931 5228
rect 965 4452 984 5228
rect 912 4440 984 4452
rect 1054 5228 1126 5240
rect 1054 4452 1073 5228
rect 1107 4452 1126 5228
rect 1054 4440 1126 4452
rect 1196 5228 1268 5240
rect 1196 4452 1215 5228
rect 1249 4452 1268 5228
rect 1196 4440 1268 4452
rect 1040 3858 1112 3870
rect 60 3658 132 3670
rect 60 3482 79 3658
rect 113 3482 132 3658
rect 60 3470 132 3482
rect 202 3470 274 3670
rect 344 3658 416 3670
rect 344 3482 363 3658
rect 397 3482 416 3658
rect 344 3470 416 3482
rect 486 3658 558 3670
rect 486 3482 505 3658
rect 539 3482 558 3658
rect 486 3470 558 3482
rect 620 3658 692 3670
rect 620 3482 639 3658
rect 673 3482 692 3658
rect 620 3470 692 3482
rect 762 3658 834 3670
rect 762 3482 781 3658
rect 815 3482 834 3658
rect 762 3470 834 3482
rect 904 3658 976 3670
rect 904 3482 923 3658
rect 957 3482 976 3658
rect 904 3470 976 3482
rect 1040 3482 1059 3858
rect 1093 3482 1112 3858
rect 1040 3470 1112 3482
rect 1182 3858 1254 3870
rect 1182 3482 1201 3858
rect 1235 3482 1254 3858
rect 1182 3470 1254 3482
<< ndiffc >>
rect 79 672 113 1448
rect 181 672 215 1448
rect 283 672 317 1448
rect 385 672 419 1448
rect 487 672 521 1448
rect 589 672 623 1448
rect 759 672 793 848
rect 861 672 895 848
rect 963 672 997 848
rect 1065 672 1099 848
rect 1167 672 1201 848
rect 1293 672 1327 848
rect 1497 672 1531 848
<< pdiffc >>
rect 79 4452 113 5228
rect 221 4452 255 5228
rect 363 4452 397 5228
rect 505 4452 539 5228
rect 647 4452 681 5228
rect 789 4452 823 5228
rect 931 4452 965 5228
rect 1073 4452 1107 5228
rect 1215 4452 1249 5228
rect 79 3482 113 3658
rect 363 3482 397 3658
rect 505 3482 539 3658
rect 639 3482 673 3658
rect 781 3482 815 3658
rect 923 3482 957 3658
rect 1059 3482 1093 3858
rect 1201 3482 1235 3858
<< poly >>
rect 132 5322 1196 5338
rect 132 5288 1023 5322
rect 1057 5288 1196 5322
rect 132 5272 1196 5288
rect 132 5240 202 5272
rect 274 5240 344 5272
rect 416 5240 486 5272
rect 558 5240 628 5272
rect 700 5240 770 5272
rect 842 5240 912 5272
rect 984 5240 1054 5272
rect 1126 5240 1196 5272
rect 132 4414 202 4440
rect 274 4414 344 4440
rect 416 4414 486 4440
rect 558 4414 628 4440
rect 700 4414 770 4440
rect 842 4414 912 4440
rect 984 4414 1054 4440
rect 1126 4414 1196 4440
rect 1112 3870 1182 3896
rect 132 3670 202 3696
rect 274 3670 344 3696
rect 416 3670 486 3696
rect 692 3670 762 3696
rect 834 3670 904 3696
rect 132 3422 202 3470
rect 132 3388 150 3422
rect 184 3388 202 3422
rect 132 3372 202 3388
rect 274 3438 344 3470
rect 416 3438 486 3470
rect 274 3422 486 3438
rect 274 3388 363 3422
rect 397 3388 486 3422
rect 274 3372 486 3388
rect 692 3422 762 3470
rect 692 3388 710 3422
rect 744 3388 762 3422
rect 692 3372 762 3388
rect 834 3422 904 3470
rect 834 3388 852 3422
rect 886 3388 904 3422
rect 834 3372 904 3388
rect 1112 3422 1182 3470
rect 1112 3388 1130 3422
rect 1164 3388 1182 3422
rect 1112 3372 1182 3388
rect 132 1460 162 1486
rect 234 1460 264 1486
rect 336 1460 366 1486
rect 438 1460 468 1486
rect 540 1460 570 1486
rect 812 860 842 886
rect 914 860 944 886
rect 1016 860 1046 886
rect 1118 860 1148 886
rect 1346 860 1376 886
rect 1448 860 1478 886
rect 132 634 162 660
rect 234 634 264 660
rect 336 634 366 660
rect 438 634 468 660
rect 540 634 570 660
rect 132 618 570 634
rect 812 625 842 660
rect 914 625 944 660
rect 1016 625 1046 660
rect 1118 625 1148 660
rect 1346 625 1376 660
rect 1448 625 1478 660
rect 132 584 181 618
rect 215 584 570 618
rect 132 568 570 584
rect 800 609 854 625
rect 800 575 810 609
rect 844 575 854 609
rect 800 559 854 575
rect 902 609 956 625
rect 902 575 912 609
rect 946 575 956 609
rect 902 559 956 575
rect 1004 609 1160 625
rect 1004 575 1065 609
rect 1099 575 1160 609
rect 1004 559 1160 575
rect 1334 609 1388 625
rect 1334 575 1344 609
rect 1378 575 1388 609
rect 1334 559 1388 575
rect 1436 609 1490 625
rect 1436 575 1446 609
rect 1480 575 1490 609
rect 1436 559 1490 575
<< polycont >>
rect 1023 5288 1057 5322
rect 150 3388 184 3422
rect 363 3388 397 3422
rect 710 3388 744 3422
rect 852 3388 886 3422
rect 1130 3388 1164 3422
rect 181 584 215 618
rect 810 575 844 609
rect 912 575 946 609
rect 1065 575 1099 609
rect 1344 575 1378 609
rect 1446 575 1480 609
<< locali >>
rect 1023 5407 1057 5423
rect 1023 5322 1057 5373
rect 1023 5272 1057 5288
rect 63 4452 79 5228
rect 113 4452 129 5228
rect 205 4452 221 5228
rect 255 4452 271 5228
rect 347 4452 363 5228
rect 397 4452 413 5228
rect 489 4452 505 5228
rect 539 4452 555 5228
rect 631 4452 647 5228
rect 681 4452 697 5228
rect 773 4452 789 5228
rect 823 4452 839 5228
rect 915 4452 931 5228
rect 965 4452 981 5228
rect 1057 4452 1073 5228
rect 1107 4452 1123 5228
rect 1199 4452 1215 5228
rect 1249 4452 1265 5228
rect 79 4381 113 4452
rect 79 4331 113 4347
rect 221 4277 255 4452
rect 363 4381 397 4452
rect 363 4331 397 4347
rect 221 4227 255 4243
rect 505 4277 539 4452
rect 647 4381 681 4452
rect 647 4331 681 4347
rect 505 4227 539 4243
rect 789 4277 823 4452
rect 931 4381 965 4452
rect 931 4331 965 4347
rect 789 4227 823 4243
rect 1073 4277 1107 4452
rect 1215 4381 1249 4452
rect 1215 4331 1249 4347
rect 1073 4227 1107 4243
rect 1201 4277 1235 4293
rect 1059 4173 1093 4189
rect 363 4069 397 4085
rect 79 3757 113 3773
rect 79 3658 113 3723
rect 363 3658 397 4035
rect 781 4069 815 4085
rect 505 3965 539 3981
rect 505 3658 539 3931
rect 639 3861 673 3877
rect 639 3658 673 3827
rect 781 3658 815 4035
rect 923 3861 957 3877
rect 1059 3858 1093 4139
rect 1201 3858 1235 4243
rect 923 3658 957 3827
rect 63 3482 79 3658
rect 113 3482 129 3658
rect 347 3482 363 3658
rect 397 3482 413 3658
rect 489 3482 505 3658
rect 539 3482 555 3658
rect 623 3482 639 3658
rect 673 3482 689 3658
rect 765 3482 781 3658
rect 815 3482 831 3658
rect 907 3482 923 3658
rect 957 3482 973 3658
rect 1043 3482 1059 3858
rect 1093 3482 1109 3858
rect 1185 3482 1201 3858
rect 1235 3482 1251 3858
rect 150 3422 184 3438
rect 150 3057 184 3388
rect 363 3422 397 3438
rect 363 3149 397 3388
rect 363 3099 397 3115
rect 710 3422 744 3438
rect 150 3007 184 3023
rect 710 3057 744 3388
rect 852 3422 886 3438
rect 852 3241 886 3388
rect 1130 3422 1164 3438
rect 1130 3333 1164 3388
rect 1130 3283 1164 3299
rect 852 3191 886 3207
rect 710 3007 744 3023
rect 1167 1965 1201 1981
rect 963 1781 997 1797
rect 861 1689 895 1705
rect 181 1597 215 1613
rect 181 1448 215 1563
rect 385 1597 419 1613
rect 385 1448 419 1563
rect 589 1597 623 1613
rect 589 1448 623 1563
rect 759 1597 793 1613
rect 63 672 79 1448
rect 113 672 129 1448
rect 165 672 181 1448
rect 215 672 231 1448
rect 267 672 283 1448
rect 317 672 333 1448
rect 369 672 385 1448
rect 419 672 435 1448
rect 471 672 487 1448
rect 521 672 537 1448
rect 573 672 589 1448
rect 623 672 639 1448
rect 759 848 793 1563
rect 861 848 895 1655
rect 963 848 997 1747
rect 1065 1689 1099 1705
rect 1065 848 1099 1655
rect 1167 848 1201 1931
rect 1497 1873 1531 1889
rect 1293 1689 1327 1705
rect 1293 848 1327 1655
rect 1497 848 1531 1839
rect 743 672 759 848
rect 793 672 809 848
rect 845 672 861 848
rect 895 672 911 848
rect 947 672 963 848
rect 997 672 1013 848
rect 1049 672 1065 848
rect 1099 672 1115 848
rect 1151 672 1167 848
rect 1201 672 1217 848
rect 1277 672 1293 848
rect 1327 672 1343 848
rect 1481 672 1497 848
rect 1531 672 1547 848
rect 79 107 113 672
rect 181 618 215 634
rect 181 199 215 584
rect 181 149 215 165
rect 79 57 113 73
rect 283 107 317 672
rect 283 57 317 73
rect 487 107 521 672
rect 810 609 844 625
rect 810 383 844 575
rect 810 333 844 349
rect 912 609 946 625
rect 912 291 946 575
rect 912 241 946 257
rect 1065 609 1099 625
rect 1065 199 1099 575
rect 1344 609 1378 625
rect 1344 475 1378 575
rect 1344 425 1378 441
rect 1446 609 1480 625
rect 1446 291 1480 575
rect 1446 241 1480 257
rect 1065 149 1099 165
rect 487 57 521 73
<< viali >>
rect 1023 5373 1057 5407
rect 79 4347 113 4381
rect 363 4347 397 4381
rect 221 4243 255 4277
rect 647 4347 681 4381
rect 505 4243 539 4277
rect 931 4347 965 4381
rect 789 4243 823 4277
rect 1215 4347 1249 4381
rect 1073 4243 1107 4277
rect 1201 4243 1235 4277
rect 1059 4139 1093 4173
rect 363 4035 397 4069
rect 79 3723 113 3757
rect 781 4035 815 4069
rect 505 3931 539 3965
rect 639 3827 673 3861
rect 923 3827 957 3861
rect 363 3115 397 3149
rect 150 3023 184 3057
rect 1130 3299 1164 3333
rect 852 3207 886 3241
rect 710 3023 744 3057
rect 1167 1931 1201 1965
rect 963 1747 997 1781
rect 861 1655 895 1689
rect 181 1563 215 1597
rect 385 1563 419 1597
rect 589 1563 623 1597
rect 759 1563 793 1597
rect 1065 1655 1099 1689
rect 1497 1839 1531 1873
rect 1293 1655 1327 1689
rect 181 165 215 199
rect 79 73 113 107
rect 283 73 317 107
rect 810 349 844 383
rect 912 257 946 291
rect 1344 441 1378 475
rect 1446 257 1480 291
rect 1065 165 1099 199
rect 487 73 521 107
<< metal1 >>
rect 1008 5416 1072 5422
rect 1008 5364 1014 5416
rect 1066 5364 1072 5416
rect 1008 5358 1072 5364
rect 64 4390 1264 4393
rect 64 4338 70 4390
rect 122 4381 1264 4390
rect 122 4347 363 4381
rect 397 4347 647 4381
rect 681 4347 931 4381
rect 965 4347 1215 4381
rect 1249 4347 1264 4381
rect 122 4338 1264 4347
rect 64 4335 1264 4338
rect 206 4286 1250 4289
rect 206 4277 274 4286
rect 206 4243 221 4277
rect 255 4243 274 4277
rect 206 4234 274 4243
rect 326 4277 1250 4286
rect 326 4243 505 4277
rect 539 4243 789 4277
rect 823 4243 1073 4277
rect 1107 4243 1201 4277
rect 1235 4243 1250 4277
rect 326 4234 1250 4243
rect 206 4231 1250 4234
rect 1044 4182 1392 4185
rect 1044 4173 1334 4182
rect 1044 4139 1059 4173
rect 1093 4139 1334 4173
rect 1044 4130 1334 4139
rect 1386 4130 1392 4182
rect 1044 4127 1392 4130
rect 348 4078 1552 4081
rect 348 4069 1494 4078
rect 348 4035 363 4069
rect 397 4035 781 4069
rect 815 4035 1494 4069
rect 348 4026 1494 4035
rect 1546 4026 1552 4078
rect 348 4023 1552 4026
rect 490 3974 1072 3977
rect 490 3965 1014 3974
rect 490 3931 505 3965
rect 539 3931 1014 3965
rect 490 3922 1014 3931
rect 1066 3922 1072 3974
rect 490 3919 1072 3922
rect 624 3870 1232 3873
rect 624 3861 1174 3870
rect 624 3827 639 3861
rect 673 3827 923 3861
rect 957 3827 1174 3861
rect 624 3818 1174 3827
rect 1226 3818 1232 3870
rect 624 3815 1232 3818
rect 64 3766 912 3769
rect 64 3757 854 3766
rect 64 3723 79 3757
rect 113 3723 854 3757
rect 64 3714 854 3723
rect 906 3714 912 3766
rect 64 3711 912 3714
rect 1115 3342 1232 3345
rect 1115 3333 1174 3342
rect 1115 3299 1130 3333
rect 1164 3299 1174 3333
rect 1115 3290 1174 3299
rect 1226 3290 1232 3342
rect 1115 3287 1232 3290
rect 837 3250 1072 3253
rect 837 3241 1014 3250
rect 837 3207 852 3241
rect 886 3207 1014 3241
rect 837 3198 1014 3207
rect 1066 3198 1072 3250
rect 837 3195 1072 3198
rect 348 3158 536 3161
rect 348 3149 478 3158
rect 348 3115 363 3149
rect 397 3115 478 3149
rect 348 3106 478 3115
rect 530 3106 536 3158
rect 348 3103 536 3106
rect 135 3066 759 3069
rect 135 3057 664 3066
rect 716 3057 759 3066
rect 135 3023 150 3057
rect 184 3023 664 3057
rect 744 3023 759 3057
rect 135 3014 664 3023
rect 716 3014 759 3023
rect 135 3011 759 3014
rect 1008 1974 1216 1977
rect 1008 1922 1014 1974
rect 1066 1965 1216 1974
rect 1066 1931 1167 1965
rect 1201 1931 1216 1965
rect 1066 1922 1216 1931
rect 1008 1919 1216 1922
rect 1168 1882 1546 1885
rect 1168 1830 1174 1882
rect 1226 1873 1546 1882
rect 1226 1839 1497 1873
rect 1531 1839 1546 1873
rect 1226 1830 1546 1839
rect 1168 1827 1546 1830
rect 848 1790 1012 1793
rect 848 1738 854 1790
rect 906 1781 1012 1790
rect 906 1747 963 1781
rect 997 1747 1012 1781
rect 906 1738 1012 1747
rect 848 1735 1012 1738
rect 846 1698 1392 1701
rect 846 1689 1334 1698
rect 846 1655 861 1689
rect 895 1655 1065 1689
rect 1099 1655 1293 1689
rect 1327 1655 1334 1689
rect 846 1646 1334 1655
rect 1386 1646 1392 1698
rect 846 1643 1392 1646
rect 166 1606 808 1609
rect 166 1597 274 1606
rect 166 1563 181 1597
rect 215 1563 274 1597
rect 166 1554 274 1563
rect 326 1597 808 1606
rect 326 1563 385 1597
rect 419 1563 589 1597
rect 623 1563 759 1597
rect 793 1563 808 1597
rect 326 1554 808 1563
rect 166 1551 808 1554
rect 1008 484 1393 487
rect 1008 432 1014 484
rect 1066 475 1393 484
rect 1066 441 1344 475
rect 1378 441 1393 475
rect 1066 432 1393 441
rect 1008 429 1393 432
rect 795 392 912 395
rect 795 383 854 392
rect 795 349 810 383
rect 844 349 854 383
rect 795 340 854 349
rect 906 340 912 392
rect 795 337 912 340
rect 658 300 1495 303
rect 658 248 664 300
rect 716 291 1495 300
rect 716 257 912 291
rect 946 257 1446 291
rect 1480 257 1495 291
rect 716 248 1495 257
rect 658 245 1495 248
rect 166 208 1114 211
rect 166 199 478 208
rect 166 165 181 199
rect 215 165 478 199
rect 166 156 478 165
rect 530 199 1114 208
rect 530 165 1065 199
rect 1099 165 1114 199
rect 530 156 1114 165
rect 166 153 1114 156
rect 64 116 536 119
rect 64 64 70 116
rect 122 107 536 116
rect 122 73 283 107
rect 317 73 487 107
rect 521 73 536 107
rect 122 64 536 73
rect 64 61 536 64
<< via1 >>
rect 1014 5407 1066 5416
rect 1014 5373 1023 5407
rect 1023 5373 1057 5407
rect 1057 5373 1066 5407
rect 1014 5364 1066 5373
rect 70 4381 122 4390
rect 70 4347 79 4381
rect 79 4347 113 4381
rect 113 4347 122 4381
rect 70 4338 122 4347
rect 274 4234 326 4286
rect 1334 4130 1386 4182
rect 1494 4026 1546 4078
rect 1014 3922 1066 3974
rect 1174 3818 1226 3870
rect 854 3714 906 3766
rect 1174 3290 1226 3342
rect 1014 3198 1066 3250
rect 478 3106 530 3158
rect 664 3057 716 3066
rect 664 3023 710 3057
rect 710 3023 716 3057
rect 664 3014 716 3023
rect 1014 1922 1066 1974
rect 1174 1830 1226 1882
rect 854 1738 906 1790
rect 1334 1646 1386 1698
rect 274 1554 326 1606
rect 1014 432 1066 484
rect 854 340 906 392
rect 664 248 716 300
rect 478 156 530 208
rect 70 107 122 116
rect 70 73 79 107
rect 79 73 113 107
rect 113 73 122 107
rect 70 64 122 73
<< metal2 >>
rect 70 4390 122 4398
rect 70 116 122 4338
rect 274 4286 326 5480
rect 274 1606 326 4234
rect 1014 5416 1066 5424
rect 1014 3974 1066 5364
rect 1334 4182 1386 5480
rect 1334 4122 1386 4130
rect 1494 4078 1546 5480
rect 1494 4018 1546 4026
rect 854 3766 906 3774
rect 274 1546 326 1554
rect 478 3158 530 3166
rect 478 208 530 3106
rect 478 148 530 156
rect 664 3066 716 3074
rect 664 300 716 3014
rect 854 1790 906 3714
rect 854 392 906 1738
rect 1014 3250 1066 3922
rect 1014 1974 1066 3198
rect 1014 484 1066 1922
rect 1174 3870 1226 3878
rect 1174 3342 1226 3818
rect 1174 1882 1226 3290
rect 1174 1822 1226 1830
rect 1014 424 1066 432
rect 1334 1698 1386 1706
rect 854 332 906 340
rect 70 56 122 64
rect 664 0 716 248
rect 1334 40 1386 1646
<< labels >>
flabel metal2 300 5440 300 5440 0 FreeSans 0 0 0 0 bot
port 1 nsew
flabel metal2 1360 5440 1360 5440 0 FreeSans 0 0 0 0 VREF
port 2 nsew
flabel metal2 1360 80 1360 80 0 FreeSans 0 0 0 0 VSS
port 3 nsew
flabel metal2 96 2480 96 2480 0 FreeSans 0 0 0 0 VIN
port 4 nsew
flabel metal2 690 30 690 30 0 FreeSans 0 0 0 0 ctl
port 5 nsew
flabel metal2 504 2480 504 2480 0 FreeSans 0 0 0 0 sample
port 6 nsew
flabel metal2 1520 5440 1520 5440 0 FreeSans 0 0 0 0 VDD
port 7 nsew
flabel pwell 20 20 20 20 0 FreeSans 0 0 0 0 VSS
flabel nwell 20 2940 20 2940 0 FreeSans 0 0 0 0 VDD
<< properties >>
string FIXED_BBOX 0 0 1610 5480
<< end >>
