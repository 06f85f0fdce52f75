magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2449 -2910 3163 6810
<< dnwell >>
rect -789 -1250 1503 1250
<< nwell >>
rect -449 2150 1163 4810
rect -789 950 1503 1250
rect -789 -950 -489 950
rect 1203 -950 1503 950
rect -789 -1250 1503 -950
<< pwell >>
rect -489 -950 1203 950
<< nsubdiff >>
rect -699 1130 1413 1160
rect -699 -1130 -669 1130
rect -609 1040 1323 1070
rect -609 -1040 -579 1040
rect 1293 -1040 1323 1040
rect -609 -1070 1323 -1040
rect 1383 -1130 1413 1130
rect -699 -1160 1413 -1130
<< nsubdiffcont >>
rect -669 1070 1383 1130
rect -669 -1070 -609 1070
rect 1323 -1070 1383 1070
rect -669 -1130 1383 -1070
<< metal1 >>
rect 327 4060 387 4090
rect 327 4020 337 4060
rect 377 4020 387 4060
rect 327 3990 387 4020
rect 327 -330 387 -300
rect 327 -370 337 -330
rect 377 -370 387 -330
rect 327 -400 387 -370
<< via1 >>
rect 337 4020 377 4060
rect -659 -20 -619 20
rect 337 -370 377 -330
<< metal2 >>
rect 327 4060 387 4090
rect 327 4020 337 4060
rect 377 4020 387 4060
rect 327 3990 387 4020
rect -669 20 -609 50
rect -669 -20 -659 20
rect -619 -20 -609 20
rect -669 -50 -609 -20
rect 327 -330 387 -300
rect 327 -370 337 -330
rect 377 -370 387 -330
rect 327 -400 387 -370
<< via2 >>
rect -173 4020 -133 4060
rect 31 4020 71 4060
rect 235 4020 275 4060
rect 337 4020 377 4060
rect 541 4020 581 4060
rect 745 4020 785 4060
rect 949 4020 989 4060
rect -275 2900 -235 2940
rect -71 2900 -31 2940
rect 133 2900 173 2940
rect 439 2900 479 2940
rect 643 2900 683 2940
rect 847 2900 887 2940
rect -224 2296 -184 2336
rect -122 2296 -82 2336
rect -20 2296 20 2336
rect 82 2296 122 2336
rect 184 2296 224 2336
rect 490 2296 530 2336
rect 592 2296 632 2336
rect 694 2296 734 2336
rect 796 2296 836 2336
rect 898 2296 938 2336
rect -224 724 -184 764
rect -122 724 -82 764
rect -20 724 20 764
rect 82 724 122 764
rect 184 724 224 764
rect 490 724 530 764
rect 592 724 632 764
rect 694 724 734 764
rect 796 724 836 764
rect 898 724 938 764
rect -275 330 -235 370
rect -71 330 -31 370
rect 133 330 173 370
rect 439 330 479 370
rect 643 330 683 370
rect 847 330 887 370
rect -659 -20 -619 20
rect -173 -370 -133 -330
rect 31 -370 71 -330
rect 235 -370 275 -330
rect 337 -370 377 -330
rect 541 -370 581 -330
rect 745 -370 785 -330
rect 949 -370 989 -330
<< metal3 >>
rect -1239 5180 1953 5260
rect -1239 5140 -659 5180
rect -619 5140 -180 5180
rect -140 5140 854 5180
rect 894 5140 1953 5180
rect -1239 5060 1953 5140
rect -190 4060 999 4090
rect -190 4020 -180 4060
rect -133 4020 31 4060
rect 71 4020 235 4060
rect 275 4020 337 4060
rect 377 4020 541 4060
rect 581 4020 745 4060
rect 785 4020 854 4060
rect 894 4020 949 4060
rect 989 4020 999 4060
rect -190 3990 999 4020
rect -285 2940 183 2970
rect -285 2900 -275 2940
rect -235 2900 -180 2940
rect -140 2900 -71 2940
rect -31 2900 133 2940
rect 173 2900 183 2940
rect -285 2870 183 2900
rect 429 2940 897 2970
rect 429 2900 439 2940
rect 479 2900 534 2940
rect 574 2900 643 2940
rect 683 2900 847 2940
rect 887 2900 897 2940
rect 429 2870 897 2900
rect -234 2296 -224 2336
rect -184 2296 -122 2336
rect -82 2296 -20 2336
rect 20 2296 82 2336
rect 122 2296 140 2336
rect 180 2296 184 2336
rect 224 2296 234 2336
rect 480 2296 490 2336
rect 530 2296 592 2336
rect 632 2296 694 2336
rect 734 2296 796 2336
rect 836 2296 854 2336
rect 894 2296 898 2336
rect 938 2296 948 2336
rect 110 1870 604 1900
rect 110 1830 140 1870
rect 180 1830 534 1870
rect 574 1830 604 1870
rect 110 1800 604 1830
rect -210 1570 924 1600
rect -210 1530 -180 1570
rect -140 1530 854 1570
rect 894 1530 924 1570
rect -210 1500 924 1530
rect -234 724 -224 764
rect -184 724 -122 764
rect -82 724 -20 764
rect 20 724 82 764
rect 122 724 140 764
rect 180 724 184 764
rect 224 724 234 764
rect 480 724 490 764
rect 530 724 592 764
rect 632 724 694 764
rect 734 724 796 764
rect 836 724 854 764
rect 894 724 898 764
rect 938 724 948 764
rect -285 370 183 400
rect -285 330 -275 370
rect -235 330 -180 370
rect -140 330 -71 370
rect -31 330 133 370
rect 173 330 183 370
rect -285 300 183 330
rect 429 370 897 400
rect 429 330 439 370
rect 479 330 534 370
rect 574 330 643 370
rect 683 330 847 370
rect 887 330 897 370
rect 429 300 897 330
rect -669 20 -609 50
rect -669 -20 -659 20
rect -619 -20 -609 20
rect -669 -50 -609 -20
rect -190 -330 999 -300
rect -190 -370 -180 -330
rect -133 -370 31 -330
rect 71 -370 235 -330
rect 275 -370 337 -330
rect 377 -370 541 -330
rect 581 -370 745 -330
rect 785 -370 854 -330
rect 894 -370 949 -330
rect 989 -370 999 -330
rect -190 -400 999 -370
rect -1239 -1580 1953 -1500
rect -1239 -1620 -180 -1580
rect -140 -1620 854 -1580
rect 894 -1620 1953 -1580
rect -1239 -1700 1953 -1620
<< via3 >>
rect -659 5140 -619 5180
rect -180 5140 -140 5180
rect 854 5140 894 5180
rect -180 4020 -173 4060
rect -173 4020 -140 4060
rect 854 4020 894 4060
rect -180 2900 -140 2940
rect 534 2900 574 2940
rect 140 2296 180 2336
rect 854 2296 894 2336
rect 140 1830 180 1870
rect 534 1830 574 1870
rect -180 1530 -140 1570
rect 854 1530 894 1570
rect 140 724 180 764
rect 854 724 894 764
rect -180 330 -140 370
rect 534 330 574 370
rect -659 -20 -619 20
rect -180 -370 -173 -330
rect -173 -370 -140 -330
rect 337 -370 377 -330
rect 854 -370 894 -330
rect -180 -1620 -140 -1580
rect 854 -1620 894 -1580
<< metal4 >>
rect -689 5180 -589 5210
rect -689 5140 -659 5180
rect -619 5140 -589 5180
rect -689 20 -589 5140
rect -210 5180 -110 5210
rect -210 5140 -180 5180
rect -140 5140 -110 5180
rect -210 4060 -110 5140
rect -210 4020 -180 4060
rect -140 4020 -110 4060
rect -210 3990 -110 4020
rect 824 5180 924 5210
rect 824 5140 854 5180
rect 894 5140 924 5180
rect 824 4060 924 5140
rect 824 4020 854 4060
rect 894 4020 924 4060
rect 824 3990 924 4020
rect -210 2940 -110 2970
rect -210 2900 -180 2940
rect -140 2900 -110 2940
rect -210 1570 -110 2900
rect 504 2940 604 2970
rect 504 2900 534 2940
rect 574 2900 604 2940
rect -210 1530 -180 1570
rect -140 1530 -110 1570
rect -210 370 -110 1530
rect 110 2336 210 2366
rect 110 2296 140 2336
rect 180 2296 210 2336
rect 110 1870 210 2296
rect 110 1830 140 1870
rect 180 1830 210 1870
rect 110 764 210 1830
rect 110 724 140 764
rect 180 724 210 764
rect 110 694 210 724
rect 504 1870 604 2900
rect 504 1830 534 1870
rect 574 1830 604 1870
rect -210 330 -180 370
rect -140 330 -110 370
rect -210 300 -110 330
rect 504 370 604 1830
rect 824 2336 924 2366
rect 824 2296 854 2336
rect 894 2296 924 2336
rect 824 1570 924 2296
rect 824 1530 854 1570
rect 894 1530 924 1570
rect 824 764 924 1530
rect 824 724 854 764
rect 894 724 924 764
rect 824 694 924 724
rect 504 330 534 370
rect 574 330 604 370
rect 504 300 604 330
rect -689 -20 -659 20
rect -619 -20 -589 20
rect -689 -50 -589 -20
rect -210 -330 -110 -300
rect -210 -370 -180 -330
rect -140 -370 -110 -330
rect -210 -1580 -110 -370
rect 327 -330 387 -300
rect 327 -370 337 -330
rect 377 -370 387 -330
rect 327 -400 387 -370
rect 824 -330 924 -300
rect 824 -370 854 -330
rect 894 -370 924 -330
rect -210 -1620 -180 -1580
rect -140 -1620 -110 -1580
rect -210 -1650 -110 -1620
rect 824 -1580 924 -370
rect 824 -1620 854 -1580
rect 894 -1620 924 -1580
rect 824 -1650 924 -1620
use sg13_lv_nmos_5JNNGE  mn1
timestamp 0
transform 1 0 0 0 1 0
box -449 -910 449 910
use sg13_lv_nmos_5JNNGE  mn2
timestamp 0
transform 1 0 714 0 1 0
box -449 -910 449 910
use sg13_lv_pmos_XMD8Q7  mp1
timestamp 0
transform 1 0 0 0 1 3480
box -449 -1330 449 1330
use sg13_lv_pmos_XMD8Q7  mp2
timestamp 0
transform 1 0 714 0 1 3480
box -449 -1330 449 1330
<< labels >>
flabel metal4 -200 1660 -120 1740 0 FreeSans 800 0 0 0 X
port 1 nsew
flabel metal4 514 1660 594 1740 0 FreeSans 800 0 0 0 Y
port 2 nsew
flabel metal3 -1239 -1700 1953 -1500 0 FreeSans 800 0 0 0 LO
port 3 nsew
flabel metal3 -1239 5060 1953 5260 0 FreeSans 800 0 0 0 HI
port 4 nsew
<< properties >>
string FIXED_BBOX -1239 -1700 1953 5260
<< end >>
