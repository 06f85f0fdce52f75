magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2449 -3210 3163 6470
<< dnwell >>
rect -789 -1550 1503 1550
<< nwell >>
rect -449 2450 1163 4470
rect -789 1250 1503 1550
rect -789 -1250 -489 1250
rect 1203 -1250 1503 1250
rect -789 -1550 1503 -1250
<< pwell >>
rect -489 -1250 1203 1250
<< nsubdiff >>
rect -699 1430 1413 1460
rect -699 -1430 -669 1430
rect -609 1340 1323 1370
rect -609 -1340 -579 1340
rect 1293 -1340 1323 1340
rect -609 -1370 1323 -1340
rect 1383 -1430 1413 1430
rect -699 -1460 1413 -1430
<< nsubdiffcont >>
rect -669 1370 1383 1430
rect -669 -1370 -609 1370
rect 1323 -1370 1383 1370
rect -669 -1430 1383 -1370
<< metal1 >>
rect 327 3480 387 3510
rect 327 3440 337 3480
rect 377 3440 387 3480
rect 327 3410 387 3440
rect 327 -480 387 -450
rect 327 -520 337 -480
rect 377 -520 387 -480
rect 327 -550 387 -520
<< via1 >>
rect 337 3440 377 3480
rect -659 -20 -619 20
rect 337 -520 377 -480
<< metal2 >>
rect 327 3480 387 3510
rect 327 3440 337 3480
rect 377 3440 387 3480
rect 327 3410 387 3440
rect -669 20 -609 50
rect -669 -20 -659 20
rect -619 -20 -609 20
rect -669 -50 -609 -20
rect 327 -480 387 -450
rect 327 -520 337 -480
rect 377 -520 387 -480
rect 327 -550 387 -520
<< via2 >>
rect -173 3840 -133 3880
rect 31 3840 71 3880
rect 235 3840 275 3880
rect 541 3840 581 3880
rect 745 3840 785 3880
rect 949 3840 989 3880
rect 337 3440 377 3480
rect -275 3040 -235 3080
rect -71 3040 -31 3080
rect 133 3040 173 3080
rect 439 3040 479 3080
rect 643 3040 683 3080
rect 847 3040 887 3080
rect -224 2596 -184 2636
rect -122 2596 -82 2636
rect -20 2596 20 2636
rect 82 2596 122 2636
rect 184 2596 224 2636
rect 490 2596 530 2636
rect 592 2596 632 2636
rect 694 2596 734 2636
rect 796 2596 836 2636
rect 898 2596 938 2636
rect -224 1024 -184 1064
rect -122 1024 -82 1064
rect -20 1024 20 1064
rect 82 1024 122 1064
rect 184 1024 224 1064
rect 490 1024 530 1064
rect 592 1024 632 1064
rect 694 1024 734 1064
rect 796 1024 836 1064
rect 898 1024 938 1064
rect -275 480 -235 520
rect -71 480 -31 520
rect 133 480 173 520
rect 439 480 479 520
rect 643 480 683 520
rect 847 480 887 520
rect -659 -20 -619 20
rect -173 -520 -133 -480
rect 31 -520 71 -480
rect 235 -520 275 -480
rect 337 -520 377 -480
rect 541 -520 581 -480
rect 745 -520 785 -480
rect 949 -520 989 -480
<< metal3 >>
rect -1239 4840 1953 4920
rect -1239 4800 -659 4840
rect -619 4800 -180 4840
rect -140 4800 854 4840
rect 894 4800 1953 4840
rect -1239 4720 1953 4800
rect -190 3880 999 3910
rect -190 3840 -180 3880
rect -133 3840 31 3880
rect 71 3840 235 3880
rect 275 3840 541 3880
rect 581 3840 745 3880
rect 785 3840 854 3880
rect 894 3840 949 3880
rect 989 3840 999 3880
rect -190 3810 999 3840
rect 327 3480 387 3510
rect 327 3440 337 3480
rect 377 3440 387 3480
rect 327 3410 387 3440
rect -285 3080 183 3110
rect -285 3040 -275 3080
rect -235 3040 -180 3080
rect -140 3040 -71 3080
rect -31 3040 133 3080
rect 173 3040 183 3080
rect -285 3010 183 3040
rect 429 3080 897 3110
rect 429 3040 439 3080
rect 479 3040 534 3080
rect 574 3040 643 3080
rect 683 3040 847 3080
rect 887 3040 897 3080
rect 429 3010 897 3040
rect -234 2596 -224 2636
rect -184 2596 -122 2636
rect -82 2596 -20 2636
rect 20 2596 82 2636
rect 122 2596 140 2636
rect 180 2596 184 2636
rect 224 2596 234 2636
rect 480 2596 490 2636
rect 530 2596 592 2636
rect 632 2596 694 2636
rect 734 2596 796 2636
rect 836 2596 854 2636
rect 894 2596 898 2636
rect 938 2596 948 2636
rect 110 2170 604 2200
rect 110 2130 140 2170
rect 180 2130 534 2170
rect 574 2130 604 2170
rect 110 2100 604 2130
rect -210 1870 924 1900
rect -210 1830 -180 1870
rect -140 1830 854 1870
rect 894 1830 924 1870
rect -210 1800 924 1830
rect -234 1024 -224 1064
rect -184 1024 -122 1064
rect -82 1024 -20 1064
rect 20 1024 82 1064
rect 122 1024 140 1064
rect 180 1024 184 1064
rect 224 1024 234 1064
rect 480 1024 490 1064
rect 530 1024 592 1064
rect 632 1024 694 1064
rect 734 1024 796 1064
rect 836 1024 854 1064
rect 894 1024 898 1064
rect 938 1024 948 1064
rect -285 520 183 550
rect -285 480 -275 520
rect -235 480 -180 520
rect -140 480 -71 520
rect -31 480 133 520
rect 173 480 183 520
rect -285 450 183 480
rect 429 520 897 550
rect 429 480 439 520
rect 479 480 534 520
rect 574 480 643 520
rect 683 480 847 520
rect 887 480 897 520
rect 429 450 897 480
rect -669 20 -609 50
rect -669 -20 -659 20
rect -619 -20 -609 20
rect -669 -50 -609 -20
rect -190 -480 999 -450
rect -190 -520 -180 -480
rect -133 -520 31 -480
rect 71 -520 235 -480
rect 275 -520 337 -480
rect 377 -520 541 -480
rect 581 -520 745 -480
rect 785 -520 854 -480
rect 894 -520 949 -480
rect 989 -520 999 -480
rect -190 -550 999 -520
rect -1239 -1880 1953 -1800
rect -1239 -1920 -180 -1880
rect -140 -1920 854 -1880
rect 894 -1920 1953 -1880
rect -1239 -2000 1953 -1920
<< via3 >>
rect -659 4800 -619 4840
rect -180 4800 -140 4840
rect 854 4800 894 4840
rect -180 3840 -173 3880
rect -173 3840 -140 3880
rect 854 3840 894 3880
rect 337 3440 377 3480
rect -180 3040 -140 3080
rect 534 3040 574 3080
rect 140 2596 180 2636
rect 854 2596 894 2636
rect 140 2130 180 2170
rect 534 2130 574 2170
rect -180 1830 -140 1870
rect 854 1830 894 1870
rect 140 1024 180 1064
rect 854 1024 894 1064
rect -180 480 -140 520
rect 534 480 574 520
rect -659 -20 -619 20
rect -180 -520 -173 -480
rect -173 -520 -140 -480
rect 337 -520 377 -480
rect 854 -520 894 -480
rect -180 -1920 -140 -1880
rect 854 -1920 894 -1880
<< metal4 >>
rect -689 4840 -589 4870
rect -689 4800 -659 4840
rect -619 4800 -589 4840
rect -689 20 -589 4800
rect -210 4840 -110 4870
rect -210 4800 -180 4840
rect -140 4800 -110 4840
rect -210 3880 -110 4800
rect -210 3840 -180 3880
rect -140 3840 -110 3880
rect -210 3810 -110 3840
rect 824 4840 924 4870
rect 824 4800 854 4840
rect 894 4800 924 4840
rect 824 3880 924 4800
rect 824 3840 854 3880
rect 894 3840 924 3880
rect 824 3810 924 3840
rect 307 3480 407 3510
rect 307 3440 337 3480
rect 377 3440 407 3480
rect -210 3080 -110 3110
rect -210 3040 -180 3080
rect -140 3040 -110 3080
rect -210 1870 -110 3040
rect -210 1830 -180 1870
rect -140 1830 -110 1870
rect -210 520 -110 1830
rect 110 2636 210 2666
rect 110 2596 140 2636
rect 180 2596 210 2636
rect 110 2170 210 2596
rect 110 2130 140 2170
rect 180 2130 210 2170
rect 110 1064 210 2130
rect 110 1024 140 1064
rect 180 1024 210 1064
rect 110 994 210 1024
rect -210 480 -180 520
rect -140 480 -110 520
rect -210 450 -110 480
rect -689 -20 -659 20
rect -619 -20 -589 20
rect -689 -50 -589 -20
rect -210 -480 -110 -450
rect -210 -520 -180 -480
rect -140 -520 -110 -480
rect -210 -1880 -110 -520
rect 307 -480 407 3440
rect 504 3080 604 3110
rect 504 3040 534 3080
rect 574 3040 604 3080
rect 504 2170 604 3040
rect 504 2130 534 2170
rect 574 2130 604 2170
rect 504 520 604 2130
rect 824 2636 924 2666
rect 824 2596 854 2636
rect 894 2596 924 2636
rect 824 1870 924 2596
rect 824 1830 854 1870
rect 894 1830 924 1870
rect 824 1064 924 1830
rect 824 1024 854 1064
rect 894 1024 924 1064
rect 824 994 924 1024
rect 504 480 534 520
rect 574 480 604 520
rect 504 450 604 480
rect 307 -520 337 -480
rect 377 -520 407 -480
rect 307 -550 407 -520
rect 824 -480 924 -450
rect 824 -520 854 -480
rect 894 -520 924 -480
rect -210 -1920 -180 -1880
rect -140 -1920 -110 -1880
rect -210 -1950 -110 -1920
rect 824 -1880 924 -520
rect 824 -1920 854 -1880
rect 894 -1920 924 -1880
rect 824 -1950 924 -1920
use sg13_lv_nmos_T46Z3H  mn1
timestamp 0
transform 1 0 0 0 1 0
box -449 -1210 449 1210
use sg13_lv_nmos_T46Z3H  mn2
timestamp 0
transform 1 0 714 0 1 0
box -449 -1210 449 1210
use sg13_lv_pmos_7J6BB7  mp1
timestamp 0
transform 1 0 0 0 1 3460
box -449 -1010 449 1010
use sg13_lv_pmos_7J6BB7  mp2
timestamp 0
transform 1 0 714 0 1 3460
box -449 -1010 449 1010
<< labels >>
flabel metal4 -200 1960 -120 2040 0 FreeSans 800 0 0 0 X
port 1 nsew
flabel metal4 514 1960 594 2040 0 FreeSans 800 0 0 0 Y
port 2 nsew
flabel metal3 -1239 -2000 1953 -1800 0 FreeSans 800 0 0 0 LO
port 3 nsew
flabel metal3 -1239 4720 1953 4920 0 FreeSans 800 0 0 0 HI
port 4 nsew
<< properties >>
string FIXED_BBOX -1239 -2000 1953 4920
<< end >>
