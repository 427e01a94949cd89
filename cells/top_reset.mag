magic
tech sky130A
magscale 1 2
timestamp 1798157886
<< nwell >>
rect 0 1426 1864 2648
<< nmos >>
rect 434 466 634 866
rect 706 466 906 866
rect 978 466 1178 866
rect 1514 466 1544 666
<< pmos >>
rect 434 1946 634 2146
rect 706 1946 906 2146
rect 978 1946 1178 2146
rect 1514 1946 1584 2146
<< ndiff >>
rect 362 854 434 866
rect 362 478 381 854
rect 415 478 434 854
rect 362 466 434 478
rect 634 854 706 866
rect 634 478 653 854
rect 687 478 706 854
rect 634 466 706 478
rect 906 854 978 866
rect 906 478 925 854
rect 959 478 978 854
rect 906 466 978 478
rect 1178 854 1250 866
rect 1178 478 1197 854
rect 1231 478 1250 854
rect 1178 466 1250 478
rect 1442 654 1514 666
rect 1442 478 1461 654
rect 1495 478 1514 654
rect 1442 466 1514 478
rect 1544 654 1616 666
rect 1544 478 1563 654
rect 1597 478 1616 654
rect 1544 466 1616 478
<< pdiff >>
rect 362 2134 434 2146
rect 362 1958 381 2134
rect 415 1958 434 2134
rect 362 1946 434 1958
rect 634 2134 706 2146
rect 634 1958 653 2134
rect 687 1958 706 2134
rect 634 1946 706 1958
rect 906 2134 978 2146
rect 906 1958 925 2134
rect 959 1958 978 2134
rect 906 1946 978 1958
rect 1178 2134 1250 2146
rect 1178 1958 1197 2134
rect 1231 1958 1250 2134
rect 1178 1946 1250 1958
rect 1442 2134 1514 2146
rect 1442 1958 1461 2134
rect 1495 1958 1514 2134
rect 1442 1946 1514 1958
rect 1584 2134 1656 2146
rect 1584 1958 1603 2134
rect 1637 1958 1656 2134
rect 1584 1946 1656 1958
<< ndiffc >>
rect 381 478 415 854
rect 653 478 687 854
rect 925 478 959 854
rect 1197 478 1231 854
rect 1461 478 1495 654
rect 1563 478 1597 654
<< pdiffc >>
rect 381 1958 415 2134
rect 653 1958 687 2134
rect 925 1958 959 2134
rect 1197 1958 1231 2134
rect 1461 1958 1495 2134
rect 1603 1958 1637 2134
<< psubdiff >>
rect 36 1276 1828 1302
rect 36 1242 102 1276
rect 1762 1242 1828 1276
rect 36 1216 1828 1242
rect 36 1196 122 1216
rect 36 106 62 1196
rect 96 106 122 1196
rect 1742 1196 1828 1216
rect 36 86 122 106
rect 1742 106 1768 1196
rect 1802 106 1828 1196
rect 1742 86 1828 106
rect 36 60 1828 86
rect 36 26 102 60
rect 1762 26 1828 60
rect 36 0 1828 26
<< nsubdiff >>
rect 36 2586 1828 2612
rect 36 2552 102 2586
rect 1762 2552 1828 2586
rect 36 2526 1828 2552
rect 36 2506 122 2526
rect 36 1568 62 2506
rect 96 1568 122 2506
rect 1742 2506 1828 2526
rect 36 1548 122 1568
rect 1742 1568 1768 2506
rect 1802 1568 1828 2506
rect 1742 1548 1828 1568
rect 36 1522 1828 1548
rect 36 1488 102 1522
rect 1762 1488 1828 1522
rect 36 1462 1828 1488
<< psubdiffcont >>
rect 102 1242 1762 1276
rect 62 106 96 1196
rect 1768 106 1802 1196
rect 102 26 1762 60
<< nsubdiffcont >>
rect 102 2552 1762 2586
rect 62 1568 96 2506
rect 1768 1568 1802 2506
rect 102 1488 1762 1522
<< poly >>
rect 706 2264 906 2280
rect 706 2230 789 2264
rect 823 2230 906 2264
rect 434 2146 634 2172
rect 706 2146 906 2230
rect 1514 2264 1584 2280
rect 1514 2230 1532 2264
rect 1566 2230 1584 2264
rect 978 2146 1178 2172
rect 1514 2146 1584 2230
rect 434 1868 634 1946
rect 706 1920 906 1946
rect 978 1868 1178 1946
rect 1514 1920 1584 1946
rect 434 1852 1332 1868
rect 434 1818 1282 1852
rect 1316 1818 1332 1852
rect 434 1802 1332 1818
rect 706 984 906 1000
rect 706 950 789 984
rect 823 950 906 984
rect 434 866 634 892
rect 706 866 906 950
rect 978 866 1178 892
rect 1514 666 1544 692
rect 434 388 634 466
rect 706 440 906 466
rect 978 388 1178 466
rect 1514 388 1544 466
rect 434 372 1544 388
rect 434 338 1282 372
rect 1316 338 1544 372
rect 434 322 1544 338
<< polycont >>
rect 789 2230 823 2264
rect 1532 2230 1566 2264
rect 1282 1818 1316 1852
rect 789 950 823 984
rect 1282 338 1316 372
<< locali >>
rect 36 2586 1828 2612
rect 36 2552 102 2586
rect 1762 2552 1828 2586
rect 36 2526 1828 2552
rect 36 2506 122 2526
rect 36 1568 62 2506
rect 96 1568 122 2506
rect 1742 2506 1828 2526
rect 789 2264 823 2280
rect 1348 2264 1382 2280
rect 1532 2264 1566 2280
rect 823 2230 1348 2264
rect 1382 2230 1532 2264
rect 789 2214 823 2230
rect 1348 2214 1382 2230
rect 1532 2214 1566 2230
rect 381 2134 415 2150
rect 381 1942 415 1958
rect 653 2134 687 2150
rect 653 1942 687 1958
rect 925 2134 959 2150
rect 925 1942 959 1958
rect 1197 2134 1231 2150
rect 1197 1942 1231 1958
rect 1461 2134 1495 2150
rect 1461 1942 1495 1958
rect 1603 2134 1637 2150
rect 1603 1942 1637 1958
rect 1282 1852 1382 1868
rect 1316 1818 1348 1852
rect 1282 1802 1382 1818
rect 36 1548 122 1568
rect 1742 1568 1768 2506
rect 1802 1568 1828 2506
rect 1742 1548 1828 1568
rect 36 1522 1828 1548
rect 36 1488 102 1522
rect 1762 1488 1828 1522
rect 36 1462 1828 1488
rect 36 1276 1828 1302
rect 36 1242 102 1276
rect 1762 1242 1828 1276
rect 36 1216 1828 1242
rect 36 1196 122 1216
rect 36 106 62 1196
rect 96 106 122 1196
rect 1742 1196 1828 1216
rect 789 984 823 1000
rect 1563 984 1597 1000
rect 823 950 1563 984
rect 789 934 823 950
rect 381 854 415 870
rect 381 462 415 478
rect 653 854 687 870
rect 653 462 687 478
rect 925 854 959 870
rect 925 462 959 478
rect 1197 854 1231 870
rect 1197 462 1231 478
rect 1461 654 1495 670
rect 1461 462 1495 478
rect 1563 654 1597 950
rect 1563 462 1597 478
rect 1282 372 1382 388
rect 1316 338 1348 372
rect 1282 322 1382 338
rect 36 86 122 106
rect 1742 106 1768 1196
rect 1802 106 1828 1196
rect 1742 86 1828 106
rect 36 60 1828 86
rect 36 26 102 60
rect 1762 26 1828 60
rect 36 0 1828 26
<< viali >>
rect 102 2552 1762 2586
rect 62 1568 96 2506
rect 1348 2230 1382 2264
rect 381 1958 415 2134
rect 653 1958 687 2134
rect 925 1958 959 2134
rect 1197 1958 1231 2134
rect 1461 1958 1495 2134
rect 1603 1958 1637 2134
rect 1348 1818 1382 1852
rect 1768 1568 1802 2506
rect 102 1488 1762 1522
rect 102 1242 1762 1276
rect 62 106 96 1196
rect 1563 950 1597 984
rect 381 478 415 854
rect 653 478 687 854
rect 925 478 959 854
rect 1197 478 1231 854
rect 1461 478 1495 654
rect 1348 338 1382 372
rect 1768 106 1802 1196
rect 102 26 1762 60
<< metal1 >>
rect 36 2586 1828 2612
rect 36 2552 102 2586
rect 1762 2552 1828 2586
rect 36 2526 1828 2552
rect 36 2506 122 2526
rect 36 1568 62 2506
rect 96 1568 122 2506
rect 242 2402 1243 2408
rect 242 2350 252 2402
rect 304 2350 1243 2402
rect 242 2344 1243 2350
rect 369 2134 427 2344
rect 369 1958 381 2134
rect 415 1958 427 2134
rect 369 1946 427 1958
rect 641 2134 699 2146
rect 641 1958 653 2134
rect 687 1958 699 2134
rect 641 1748 699 1958
rect 913 2134 971 2146
rect 913 1958 925 2134
rect 959 1958 971 2134
rect 913 1748 971 1958
rect 1185 2134 1243 2344
rect 1333 2273 1397 2279
rect 1333 2221 1339 2273
rect 1391 2221 1397 2273
rect 1333 2215 1397 2221
rect 1185 1958 1197 2134
rect 1231 1958 1243 2134
rect 1185 1946 1243 1958
rect 1449 2134 1507 2526
rect 1742 2506 1828 2526
rect 1449 1958 1461 2134
rect 1495 1958 1507 2134
rect 1449 1946 1507 1958
rect 1591 2134 1649 2146
rect 1591 1958 1603 2134
rect 1637 1958 1649 2134
rect 1591 1867 1649 1958
rect 1548 1864 1649 1867
rect 1336 1861 1649 1864
rect 1336 1852 1554 1861
rect 1336 1818 1348 1852
rect 1382 1818 1554 1852
rect 1336 1809 1554 1818
rect 1606 1809 1649 1861
rect 1336 1806 1649 1809
rect 1548 1803 1612 1806
rect 641 1742 971 1748
rect 641 1690 780 1742
rect 832 1690 971 1742
rect 641 1684 971 1690
rect 36 1548 122 1568
rect 1742 1568 1768 2506
rect 1802 1568 1828 2506
rect 1742 1548 1828 1568
rect 36 1522 1828 1548
rect 36 1488 102 1522
rect 1762 1488 1828 1522
rect 36 1462 1828 1488
rect 36 1276 1828 1302
rect 36 1242 102 1276
rect 1762 1242 1828 1276
rect 36 1216 1828 1242
rect 36 1196 122 1216
rect 36 106 62 1196
rect 96 106 122 1196
rect 1742 1196 1828 1216
rect 641 1092 971 1098
rect 641 1040 780 1092
rect 832 1040 971 1092
rect 641 1034 971 1040
rect 369 854 427 866
rect 369 478 381 854
rect 415 478 427 854
rect 369 268 427 478
rect 641 854 699 1034
rect 641 478 653 854
rect 687 478 699 854
rect 641 466 699 478
rect 913 854 971 1034
rect 1548 993 1612 999
rect 1548 941 1554 993
rect 1606 941 1612 993
rect 1548 935 1612 941
rect 913 478 925 854
rect 959 478 971 854
rect 913 466 971 478
rect 1185 854 1243 866
rect 1185 478 1197 854
rect 1231 478 1243 854
rect 1185 268 1243 478
rect 1449 654 1507 666
rect 1449 478 1461 654
rect 1495 478 1507 654
rect 1333 381 1397 387
rect 1333 329 1339 381
rect 1391 329 1397 381
rect 1333 323 1397 329
rect 242 262 1243 268
rect 242 210 252 262
rect 304 210 1243 262
rect 242 204 1243 210
rect 36 86 122 106
rect 1449 86 1507 478
rect 1742 106 1768 1196
rect 1802 106 1828 1196
rect 1742 86 1828 106
rect 36 60 1828 86
rect 36 26 102 60
rect 1762 26 1828 60
rect 36 0 1828 26
<< via1 >>
rect 252 2350 304 2402
rect 1339 2264 1391 2273
rect 1339 2230 1348 2264
rect 1348 2230 1382 2264
rect 1382 2230 1391 2264
rect 1339 2221 1391 2230
rect 1554 1809 1606 1861
rect 780 1690 832 1742
rect 780 1040 832 1092
rect 1554 984 1606 993
rect 1554 950 1563 984
rect 1563 950 1597 984
rect 1597 950 1606 984
rect 1554 941 1606 950
rect 1339 372 1391 381
rect 1339 338 1348 372
rect 1348 338 1382 372
rect 1382 338 1391 372
rect 1339 329 1391 338
rect 252 210 304 262
<< metal2 >>
rect 246 2402 310 2408
rect 246 2350 252 2402
rect 304 2350 310 2402
rect 246 2344 310 2350
rect 248 268 308 2344
rect 1333 2273 1397 2279
rect 1333 2221 1339 2273
rect 1391 2221 1397 2273
rect 1333 2215 1397 2221
rect 774 1742 838 1748
rect 774 1690 780 1742
rect 832 1690 838 1742
rect 774 1684 838 1690
rect 776 1098 836 1684
rect 774 1092 838 1098
rect 774 1040 780 1092
rect 832 1040 838 1092
rect 774 1034 838 1040
rect 1335 387 1395 2215
rect 1548 1861 1612 1867
rect 1548 1809 1554 1861
rect 1606 1809 1612 1861
rect 1548 1803 1612 1809
rect 1550 999 1610 1803
rect 1548 993 1612 999
rect 1548 941 1554 993
rect 1606 941 1612 993
rect 1548 935 1612 941
rect 1333 381 1397 387
rect 1333 329 1339 381
rect 1391 329 1397 381
rect 1333 323 1397 329
rect 246 262 310 268
rect 246 210 252 262
rect 304 210 310 262
rect 246 204 310 210
<< labels >>
flabel metal2 806 1386 806 1386 0 FreeSans 0 0 0 0 top
port 1 nsew
flabel metal2 278 1386 278 1386 0 FreeSans 0 0 0 0 VCM
port 2 nsew
flabel metal2 1365 1386 1365 1386 0 FreeSans 0 0 0 0 sample_top
port 3 nsew
flabel metal1 79 2566 79 2566 0 FreeSans 0 0 0 0 VDD
port 4 nsew
flabel metal1 79 46 79 46 0 FreeSans 0 0 0 0 VSS
port 5 nsew
<< properties >>
string FIXED_BBOX 0 0 1864 2648
<< end >>
