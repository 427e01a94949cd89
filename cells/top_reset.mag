magic
tech sky130A
magscale 1 2
timestamp 1798157186
<< nwell >>
rect 0 1426 1564 2648
<< nmos >>
rect 434 466 534 866
rect 606 466 706 866
rect 778 466 878 866
rect 1214 466 1244 666
<< pmos >>
rect 434 1946 534 2146
rect 606 1946 706 2146
rect 778 1946 878 2146
rect 1214 1946 1284 2146
<< ndiff >>
rect 362 854 434 866
rect 362 478 381 854
rect 415 478 434 854
rect 362 466 434 478
rect 534 854 606 866
rect 534 478 553 854
rect 587 478 606 854
rect 534 466 606 478
rect 706 854 778 866
rect 706 478 725 854
rect 759 478 778 854
rect 706 466 778 478
rect 878 854 950 866
rect 878 478 897 854
rect 931 478 950 854
rect 878 466 950 478
rect 1142 654 1214 666
rect 1142 478 1161 654
rect 1195 478 1214 654
rect 1142 466 1214 478
rect 1244 654 1316 666
rect 1244 478 1263 654
rect 1297 478 1316 654
rect 1244 466 1316 478
<< pdiff >>
rect 362 2134 434 2146
rect 362 1958 381 2134
rect 415 1958 434 2134
rect 362 1946 434 1958
rect 534 2134 606 2146
rect 534 1958 553 2134
rect 587 1958 606 2134
rect 534 1946 606 1958
rect 706 2134 778 2146
rect 706 1958 725 2134
rect 759 1958 778 2134
rect 706 1946 778 1958
rect 878 2134 950 2146
rect 878 1958 897 2134
rect 931 1958 950 2134
rect 878 1946 950 1958
rect 1142 2134 1214 2146
rect 1142 1958 1161 2134
rect 1195 1958 1214 2134
rect 1142 1946 1214 1958
rect 1284 2134 1356 2146
rect 1284 1958 1303 2134
rect 1337 1958 1356 2134
rect 1284 1946 1356 1958
<< ndiffc >>
rect 381 478 415 854
rect 553 478 587 854
rect 725 478 759 854
rect 897 478 931 854
rect 1161 478 1195 654
rect 1263 478 1297 654
<< pdiffc >>
rect 381 1958 415 2134
rect 553 1958 587 2134
rect 725 1958 759 2134
rect 897 1958 931 2134
rect 1161 1958 1195 2134
rect 1303 1958 1337 2134
<< psubdiff >>
rect 36 1276 1528 1302
rect 36 1242 102 1276
rect 1462 1242 1528 1276
rect 36 1216 1528 1242
rect 36 1196 122 1216
rect 36 106 62 1196
rect 96 106 122 1196
rect 1442 1196 1528 1216
rect 36 86 122 106
rect 1442 106 1468 1196
rect 1502 106 1528 1196
rect 1442 86 1528 106
rect 36 60 1528 86
rect 36 26 102 60
rect 1462 26 1528 60
rect 36 0 1528 26
<< nsubdiff >>
rect 36 2586 1528 2612
rect 36 2552 102 2586
rect 1462 2552 1528 2586
rect 36 2526 1528 2552
rect 36 2506 122 2526
rect 36 1568 62 2506
rect 96 1568 122 2506
rect 1442 2506 1528 2526
rect 36 1548 122 1568
rect 1442 1568 1468 2506
rect 1502 1568 1528 2506
rect 1442 1548 1528 1568
rect 36 1522 1528 1548
rect 36 1488 102 1522
rect 1462 1488 1528 1522
rect 36 1462 1528 1488
<< psubdiffcont >>
rect 102 1242 1462 1276
rect 62 106 96 1196
rect 1468 106 1502 1196
rect 102 26 1462 60
<< nsubdiffcont >>
rect 102 2552 1462 2586
rect 62 1568 96 2506
rect 1468 1568 1502 2506
rect 102 1488 1462 1522
<< poly >>
rect 606 2264 706 2280
rect 606 2230 639 2264
rect 673 2230 706 2264
rect 434 2146 534 2172
rect 606 2146 706 2230
rect 1214 2264 1284 2280
rect 1214 2230 1232 2264
rect 1266 2230 1284 2264
rect 778 2146 878 2172
rect 1214 2146 1284 2230
rect 434 1868 534 1946
rect 606 1920 706 1946
rect 778 1868 878 1946
rect 1214 1920 1284 1946
rect 434 1852 1032 1868
rect 434 1818 982 1852
rect 1016 1818 1032 1852
rect 434 1802 1032 1818
rect 606 984 706 1000
rect 606 950 639 984
rect 673 950 706 984
rect 434 866 534 892
rect 606 866 706 950
rect 778 866 878 892
rect 1214 666 1244 692
rect 434 388 534 466
rect 606 440 706 466
rect 778 388 878 466
rect 1214 388 1244 466
rect 434 372 1244 388
rect 434 338 982 372
rect 1016 338 1244 372
rect 434 322 1244 338
<< polycont >>
rect 639 2230 673 2264
rect 1232 2230 1266 2264
rect 982 1818 1016 1852
rect 639 950 673 984
rect 982 338 1016 372
<< locali >>
rect 36 2586 1528 2612
rect 36 2552 102 2586
rect 1462 2552 1528 2586
rect 36 2526 1528 2552
rect 36 2506 122 2526
rect 36 1568 62 2506
rect 96 1568 122 2506
rect 1442 2506 1528 2526
rect 639 2264 673 2280
rect 1048 2264 1082 2280
rect 1232 2264 1266 2280
rect 673 2230 1048 2264
rect 1082 2230 1232 2264
rect 639 2214 673 2230
rect 1048 2214 1082 2230
rect 1232 2214 1266 2230
rect 381 2134 415 2150
rect 381 1942 415 1958
rect 553 2134 587 2150
rect 553 1942 587 1958
rect 725 2134 759 2150
rect 725 1942 759 1958
rect 897 2134 931 2150
rect 897 1942 931 1958
rect 1161 2134 1195 2150
rect 1161 1942 1195 1958
rect 1303 2134 1337 2150
rect 1303 1942 1337 1958
rect 982 1852 1082 1868
rect 1016 1818 1048 1852
rect 982 1802 1082 1818
rect 36 1548 122 1568
rect 1442 1568 1468 2506
rect 1502 1568 1528 2506
rect 1442 1548 1528 1568
rect 36 1522 1528 1548
rect 36 1488 102 1522
rect 1462 1488 1528 1522
rect 36 1462 1528 1488
rect 36 1276 1528 1302
rect 36 1242 102 1276
rect 1462 1242 1528 1276
rect 36 1216 1528 1242
rect 36 1196 122 1216
rect 36 106 62 1196
rect 96 106 122 1196
rect 1442 1196 1528 1216
rect 639 984 673 1000
rect 1263 984 1297 1000
rect 673 950 1263 984
rect 639 934 673 950
rect 381 854 415 870
rect 381 462 415 478
rect 553 854 587 870
rect 553 462 587 478
rect 725 854 759 870
rect 725 462 759 478
rect 897 854 931 870
rect 897 462 931 478
rect 1161 654 1195 670
rect 1161 462 1195 478
rect 1263 654 1297 950
rect 1263 462 1297 478
rect 982 372 1082 388
rect 1016 338 1048 372
rect 982 322 1082 338
rect 36 86 122 106
rect 1442 106 1468 1196
rect 1502 106 1528 1196
rect 1442 86 1528 106
rect 36 60 1528 86
rect 36 26 102 60
rect 1462 26 1528 60
rect 36 0 1528 26
<< viali >>
rect 102 2552 1462 2586
rect 62 1568 96 2506
rect 1048 2230 1082 2264
rect 381 1958 415 2134
rect 553 1958 587 2134
rect 725 1958 759 2134
rect 897 1958 931 2134
rect 1161 1958 1195 2134
rect 1303 1958 1337 2134
rect 1048 1818 1082 1852
rect 1468 1568 1502 2506
rect 102 1488 1462 1522
rect 102 1242 1462 1276
rect 62 106 96 1196
rect 1263 950 1297 984
rect 381 478 415 854
rect 553 478 587 854
rect 725 478 759 854
rect 897 478 931 854
rect 1161 478 1195 654
rect 1048 338 1082 372
rect 1468 106 1502 1196
rect 102 26 1462 60
<< metal1 >>
rect 36 2586 1528 2612
rect 36 2552 102 2586
rect 1462 2552 1528 2586
rect 36 2526 1528 2552
rect 36 2506 122 2526
rect 36 1568 62 2506
rect 96 1568 122 2506
rect 242 2402 943 2408
rect 242 2350 252 2402
rect 304 2350 943 2402
rect 242 2344 943 2350
rect 369 2134 427 2344
rect 369 1958 381 2134
rect 415 1958 427 2134
rect 369 1946 427 1958
rect 541 2134 599 2146
rect 541 1958 553 2134
rect 587 1958 599 2134
rect 541 1748 599 1958
rect 713 2134 771 2146
rect 713 1958 725 2134
rect 759 1958 771 2134
rect 713 1748 771 1958
rect 885 2134 943 2344
rect 1033 2273 1097 2279
rect 1033 2221 1039 2273
rect 1091 2221 1097 2273
rect 1033 2215 1097 2221
rect 885 1958 897 2134
rect 931 1958 943 2134
rect 885 1946 943 1958
rect 1149 2134 1207 2526
rect 1442 2506 1528 2526
rect 1149 1958 1161 2134
rect 1195 1958 1207 2134
rect 1149 1946 1207 1958
rect 1291 2134 1349 2146
rect 1291 1958 1303 2134
rect 1337 1958 1349 2134
rect 1291 1867 1349 1958
rect 1248 1864 1349 1867
rect 1036 1861 1349 1864
rect 1036 1852 1254 1861
rect 1036 1818 1048 1852
rect 1082 1818 1254 1852
rect 1036 1809 1254 1818
rect 1306 1809 1349 1861
rect 1036 1806 1349 1809
rect 1248 1803 1312 1806
rect 541 1742 771 1748
rect 541 1690 630 1742
rect 682 1690 771 1742
rect 541 1684 771 1690
rect 36 1548 122 1568
rect 1442 1568 1468 2506
rect 1502 1568 1528 2506
rect 1442 1548 1528 1568
rect 36 1522 1528 1548
rect 36 1488 102 1522
rect 1462 1488 1528 1522
rect 36 1462 1528 1488
rect 36 1276 1528 1302
rect 36 1242 102 1276
rect 1462 1242 1528 1276
rect 36 1216 1528 1242
rect 36 1196 122 1216
rect 36 106 62 1196
rect 96 106 122 1196
rect 1442 1196 1528 1216
rect 541 1092 771 1098
rect 541 1040 630 1092
rect 682 1040 771 1092
rect 541 1034 771 1040
rect 369 854 427 866
rect 369 478 381 854
rect 415 478 427 854
rect 369 268 427 478
rect 541 854 599 1034
rect 541 478 553 854
rect 587 478 599 854
rect 541 466 599 478
rect 713 854 771 1034
rect 1248 993 1312 999
rect 1248 941 1254 993
rect 1306 941 1312 993
rect 1248 935 1312 941
rect 713 478 725 854
rect 759 478 771 854
rect 713 466 771 478
rect 885 854 943 866
rect 885 478 897 854
rect 931 478 943 854
rect 885 268 943 478
rect 1149 654 1207 666
rect 1149 478 1161 654
rect 1195 478 1207 654
rect 1033 381 1097 387
rect 1033 329 1039 381
rect 1091 329 1097 381
rect 1033 323 1097 329
rect 242 262 943 268
rect 242 210 252 262
rect 304 210 943 262
rect 242 204 943 210
rect 36 86 122 106
rect 1149 86 1207 478
rect 1442 106 1468 1196
rect 1502 106 1528 1196
rect 1442 86 1528 106
rect 36 60 1528 86
rect 36 26 102 60
rect 1462 26 1528 60
rect 36 0 1528 26
<< via1 >>
rect 252 2350 304 2402
rect 1039 2264 1091 2273
rect 1039 2230 1048 2264
rect 1048 2230 1082 2264
rect 1082 2230 1091 2264
rect 1039 2221 1091 2230
rect 1254 1809 1306 1861
rect 630 1690 682 1742
rect 630 1040 682 1092
rect 1254 984 1306 993
rect 1254 950 1263 984
rect 1263 950 1297 984
rect 1297 950 1306 984
rect 1254 941 1306 950
rect 1039 372 1091 381
rect 1039 338 1048 372
rect 1048 338 1082 372
rect 1082 338 1091 372
rect 1039 329 1091 338
rect 252 210 304 262
<< metal2 >>
rect 246 2402 310 2408
rect 246 2350 252 2402
rect 304 2350 310 2402
rect 246 2344 310 2350
rect 248 268 308 2344
rect 1033 2273 1097 2279
rect 1033 2221 1039 2273
rect 1091 2221 1097 2273
rect 1033 2215 1097 2221
rect 624 1742 688 1748
rect 624 1690 630 1742
rect 682 1690 688 1742
rect 624 1684 688 1690
rect 626 1098 686 1684
rect 624 1092 688 1098
rect 624 1040 630 1092
rect 682 1040 688 1092
rect 624 1034 688 1040
rect 1035 387 1095 2215
rect 1248 1861 1312 1867
rect 1248 1809 1254 1861
rect 1306 1809 1312 1861
rect 1248 1803 1312 1809
rect 1250 999 1310 1803
rect 1248 993 1312 999
rect 1248 941 1254 993
rect 1306 941 1312 993
rect 1248 935 1312 941
rect 1033 381 1097 387
rect 1033 329 1039 381
rect 1091 329 1097 381
rect 1033 323 1097 329
rect 246 262 310 268
rect 246 210 252 262
rect 304 210 310 262
rect 246 204 310 210
<< labels >>
flabel metal2 656 1386 656 1386 0 FreeSans 0 0 0 0 top
port 1 nsew
flabel metal2 278 1386 278 1386 0 FreeSans 0 0 0 0 VCM
port 2 nsew
flabel metal2 1065 1386 1065 1386 0 FreeSans 0 0 0 0 sample_top
port 3 nsew
flabel metal1 79 2566 79 2566 0 FreeSans 0 0 0 0 VDD
port 4 nsew
flabel metal1 79 46 79 46 0 FreeSans 0 0 0 0 VSS
port 5 nsew
<< properties >>
string FIXED_BBOX 0 0 1564 2648
<< end >>
