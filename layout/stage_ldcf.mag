magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2449 -2710 3163 5970
<< dnwell >>
rect -789 -1050 1503 1050
<< nwell >>
rect -449 1950 1163 3970
rect -789 750 1503 1050
rect -789 -750 -489 750
rect 1203 -750 1503 750
rect -789 -1050 1503 -750
<< pwell >>
rect -489 -750 1203 750
<< nsubdiff >>
rect -699 930 1413 960
rect -699 -930 -669 930
rect -609 840 1323 870
rect -609 -840 -579 840
rect 1293 -840 1323 840
rect -609 -870 1323 -840
rect 1383 -930 1413 930
rect -699 -960 1413 -930
<< nsubdiffcont >>
rect -669 870 1383 930
rect -669 -870 -609 870
rect 1323 -870 1383 870
rect -669 -930 1383 -870
<< metal1 >>
rect 327 2980 387 3010
rect 327 2940 337 2980
rect 377 2940 387 2980
rect 327 2910 387 2940
rect 327 -230 387 -200
rect 327 -270 337 -230
rect 377 -270 387 -230
rect 327 -300 387 -270
<< via1 >>
rect 337 2940 377 2980
rect -659 -20 -619 20
rect 337 -270 377 -230
<< metal2 >>
rect 327 2980 387 3010
rect 327 2940 337 2980
rect 377 2940 387 2980
rect 327 2910 387 2940
rect -669 20 -609 50
rect -669 -20 -659 20
rect -619 -20 -609 20
rect -669 -50 -609 -20
rect 327 -230 387 -200
rect 327 -270 337 -230
rect 377 -270 387 -230
rect 327 -300 387 -270
<< via2 >>
rect -173 3340 -133 3380
rect 31 3340 71 3380
rect 235 3340 275 3380
rect 541 3340 581 3380
rect 745 3340 785 3380
rect 949 3340 989 3380
rect 337 2940 377 2980
rect -275 2540 -235 2580
rect -71 2540 -31 2580
rect 133 2540 173 2580
rect 439 2540 479 2580
rect 643 2540 683 2580
rect 847 2540 887 2580
rect -224 2096 -184 2136
rect -122 2096 -82 2136
rect -20 2096 20 2136
rect 82 2096 122 2136
rect 184 2096 224 2136
rect 490 2096 530 2136
rect 592 2096 632 2136
rect 694 2096 734 2136
rect 796 2096 836 2136
rect 898 2096 938 2136
rect -224 524 -184 564
rect -122 524 -82 564
rect -20 524 20 564
rect 82 524 122 564
rect 184 524 224 564
rect 490 524 530 564
rect 592 524 632 564
rect 694 524 734 564
rect 796 524 836 564
rect 898 524 938 564
rect -275 230 -235 270
rect -71 230 -31 270
rect 133 230 173 270
rect 439 230 479 270
rect 643 230 683 270
rect 847 230 887 270
rect -659 -20 -619 20
rect -173 -270 -133 -230
rect 31 -270 71 -230
rect 235 -270 275 -230
rect 337 -270 377 -230
rect 541 -270 581 -230
rect 745 -270 785 -230
rect 949 -270 989 -230
<< metal3 >>
rect -1239 4340 1953 4420
rect -1239 4300 -659 4340
rect -619 4300 -180 4340
rect -140 4300 854 4340
rect 894 4300 1953 4340
rect -1239 4220 1953 4300
rect -190 3380 999 3410
rect -190 3340 -180 3380
rect -133 3340 31 3380
rect 71 3340 235 3380
rect 275 3340 541 3380
rect 581 3340 745 3380
rect 785 3340 854 3380
rect 894 3340 949 3380
rect 989 3340 999 3380
rect -190 3310 999 3340
rect 327 2980 387 3010
rect 327 2940 337 2980
rect 377 2940 387 2980
rect 327 2910 387 2940
rect -285 2580 183 2610
rect -285 2540 -275 2580
rect -235 2540 -180 2580
rect -140 2540 -71 2580
rect -31 2540 133 2580
rect 173 2540 183 2580
rect -285 2510 183 2540
rect 429 2580 897 2610
rect 429 2540 439 2580
rect 479 2540 534 2580
rect 574 2540 643 2580
rect 683 2540 847 2580
rect 887 2540 897 2580
rect 429 2510 897 2540
rect -234 2096 -224 2136
rect -184 2096 -122 2136
rect -82 2096 -20 2136
rect 20 2096 82 2136
rect 122 2096 140 2136
rect 180 2096 184 2136
rect 224 2096 234 2136
rect 480 2096 490 2136
rect 530 2096 592 2136
rect 632 2096 694 2136
rect 734 2096 796 2136
rect 836 2096 854 2136
rect 894 2096 898 2136
rect 938 2096 948 2136
rect 110 1670 604 1700
rect 110 1630 140 1670
rect 180 1630 534 1670
rect 574 1630 604 1670
rect 110 1600 604 1630
rect -210 1370 924 1400
rect -210 1330 -180 1370
rect -140 1330 854 1370
rect 894 1330 924 1370
rect -210 1300 924 1330
rect -234 524 -224 564
rect -184 524 -122 564
rect -82 524 -20 564
rect 20 524 82 564
rect 122 524 140 564
rect 180 524 184 564
rect 224 524 234 564
rect 480 524 490 564
rect 530 524 592 564
rect 632 524 694 564
rect 734 524 796 564
rect 836 524 854 564
rect 894 524 898 564
rect 938 524 948 564
rect -285 270 183 300
rect -285 230 -275 270
rect -235 230 -180 270
rect -140 230 -71 270
rect -31 230 133 270
rect 173 230 183 270
rect -285 200 183 230
rect 429 270 897 300
rect 429 230 439 270
rect 479 230 534 270
rect 574 230 643 270
rect 683 230 847 270
rect 887 230 897 270
rect 429 200 897 230
rect -669 20 -609 50
rect -669 -20 -659 20
rect -619 -20 -609 20
rect -669 -50 -609 -20
rect -190 -230 999 -200
rect -190 -270 -180 -230
rect -133 -270 31 -230
rect 71 -270 235 -230
rect 275 -270 337 -230
rect 377 -270 541 -230
rect 581 -270 745 -230
rect 785 -270 854 -230
rect 894 -270 949 -230
rect 989 -270 999 -230
rect -190 -300 999 -270
rect -1239 -1380 1953 -1300
rect -1239 -1420 -180 -1380
rect -140 -1420 854 -1380
rect 894 -1420 1953 -1380
rect -1239 -1500 1953 -1420
<< via3 >>
rect -659 4300 -619 4340
rect -180 4300 -140 4340
rect 854 4300 894 4340
rect -180 3340 -173 3380
rect -173 3340 -140 3380
rect 854 3340 894 3380
rect 337 2940 377 2980
rect -180 2540 -140 2580
rect 534 2540 574 2580
rect 140 2096 180 2136
rect 854 2096 894 2136
rect 140 1630 180 1670
rect 534 1630 574 1670
rect -180 1330 -140 1370
rect 854 1330 894 1370
rect 140 524 180 564
rect 854 524 894 564
rect -180 230 -140 270
rect 534 230 574 270
rect -659 -20 -619 20
rect -180 -270 -173 -230
rect -173 -270 -140 -230
rect 337 -270 377 -230
rect 854 -270 894 -230
rect -180 -1420 -140 -1380
rect 854 -1420 894 -1380
<< metal4 >>
rect -689 4340 -589 4370
rect -689 4300 -659 4340
rect -619 4300 -589 4340
rect -689 20 -589 4300
rect -210 4340 -110 4370
rect -210 4300 -180 4340
rect -140 4300 -110 4340
rect -210 3380 -110 4300
rect -210 3340 -180 3380
rect -140 3340 -110 3380
rect -210 3310 -110 3340
rect 824 4340 924 4370
rect 824 4300 854 4340
rect 894 4300 924 4340
rect 824 3380 924 4300
rect 824 3340 854 3380
rect 894 3340 924 3380
rect 824 3310 924 3340
rect 307 2980 407 3010
rect 307 2940 337 2980
rect 377 2940 407 2980
rect -210 2580 -110 2610
rect -210 2540 -180 2580
rect -140 2540 -110 2580
rect -210 1370 -110 2540
rect -210 1330 -180 1370
rect -140 1330 -110 1370
rect -210 270 -110 1330
rect 110 2136 210 2166
rect 110 2096 140 2136
rect 180 2096 210 2136
rect 110 1670 210 2096
rect 110 1630 140 1670
rect 180 1630 210 1670
rect 110 564 210 1630
rect 110 524 140 564
rect 180 524 210 564
rect 110 494 210 524
rect -210 230 -180 270
rect -140 230 -110 270
rect -210 200 -110 230
rect -689 -20 -659 20
rect -619 -20 -589 20
rect -689 -50 -589 -20
rect -210 -230 -110 -200
rect -210 -270 -180 -230
rect -140 -270 -110 -230
rect -210 -1380 -110 -270
rect 307 -230 407 2940
rect 504 2580 604 2610
rect 504 2540 534 2580
rect 574 2540 604 2580
rect 504 1670 604 2540
rect 504 1630 534 1670
rect 574 1630 604 1670
rect 504 270 604 1630
rect 824 2136 924 2166
rect 824 2096 854 2136
rect 894 2096 924 2136
rect 824 1370 924 2096
rect 824 1330 854 1370
rect 894 1330 924 1370
rect 824 564 924 1330
rect 824 524 854 564
rect 894 524 924 564
rect 824 494 924 524
rect 504 230 534 270
rect 574 230 604 270
rect 504 200 604 230
rect 307 -270 337 -230
rect 377 -270 407 -230
rect 307 -300 407 -270
rect 824 -230 924 -200
rect 824 -270 854 -230
rect 894 -270 924 -230
rect -210 -1420 -180 -1380
rect -140 -1420 -110 -1380
rect -210 -1450 -110 -1420
rect 824 -1380 924 -270
rect 824 -1420 854 -1380
rect 894 -1420 924 -1380
rect 824 -1450 924 -1420
use sg13_lv_nmos_5JNZGE  mn1
timestamp 0
transform 1 0 0 0 1 0
box -449 -710 449 710
use sg13_lv_nmos_5JNZGE  mn2
timestamp 0
transform 1 0 714 0 1 0
box -449 -710 449 710
use sg13_lv_pmos_7J6BB7  mp1
timestamp 0
transform 1 0 0 0 1 2960
box -449 -1010 449 1010
use sg13_lv_pmos_7J6BB7  mp2
timestamp 0
transform 1 0 714 0 1 2960
box -449 -1010 449 1010
<< labels >>
flabel metal4 -200 1460 -120 1540 0 FreeSans 800 0 0 0 X
port 1 nsew
flabel metal4 514 1460 594 1540 0 FreeSans 800 0 0 0 Y
port 2 nsew
flabel metal3 -1239 -1500 1953 -1300 0 FreeSans 800 0 0 0 LO
port 3 nsew
flabel metal3 -1239 4220 1953 4420 0 FreeSans 800 0 0 0 HI
port 4 nsew
<< properties >>
string FIXED_BBOX -1239 -1500 1953 4420
<< end >>
