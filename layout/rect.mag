magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -6503 43118 7217 54480
rect -6503 42118 9389 43118
rect -8675 -518 9389 42118
rect -8675 -1518 3953 -518
rect -3239 -2000 3953 -1518
<< psubdiff >>
rect -1649 41430 -1529 41460
rect -1649 330 -1619 41430
rect -1559 330 -1529 41430
rect -1649 300 -1529 330
<< psubdiffcont >>
rect -1619 330 -1559 41430
<< via1 >>
rect -1609 40580 -1569 40620
rect -1609 38580 -1569 38620
rect -1609 36580 -1569 36620
rect -1609 34580 -1569 34620
rect -1609 32580 -1569 32620
rect -1609 30580 -1569 30620
rect -1609 28580 -1569 28620
rect -1609 26580 -1569 26620
rect -1609 24580 -1569 24620
rect -1609 22580 -1569 22620
rect -1609 20580 -1569 20620
rect -1609 18580 -1569 18620
rect -1609 16580 -1569 16620
rect -1609 14580 -1569 14620
rect -1609 12580 -1569 12620
rect -1609 10580 -1569 10620
rect -1609 8580 -1569 8620
rect -1609 6580 -1569 6620
rect -1609 4580 -1569 4620
rect -1609 2580 -1569 2620
rect -1609 580 -1569 620
<< metal2 >>
rect -1619 40620 -1559 40650
rect -1619 40580 -1609 40620
rect -1569 40580 -1559 40620
rect -1619 40550 -1559 40580
rect -1619 38620 -1559 38650
rect -1619 38580 -1609 38620
rect -1569 38580 -1559 38620
rect -1619 38550 -1559 38580
rect -1619 36620 -1559 36650
rect -1619 36580 -1609 36620
rect -1569 36580 -1559 36620
rect -1619 36550 -1559 36580
rect -1619 34620 -1559 34650
rect -1619 34580 -1609 34620
rect -1569 34580 -1559 34620
rect -1619 34550 -1559 34580
rect -1619 32620 -1559 32650
rect -1619 32580 -1609 32620
rect -1569 32580 -1559 32620
rect -1619 32550 -1559 32580
rect -1619 30620 -1559 30650
rect -1619 30580 -1609 30620
rect -1569 30580 -1559 30620
rect -1619 30550 -1559 30580
rect -1619 28620 -1559 28650
rect -1619 28580 -1609 28620
rect -1569 28580 -1559 28620
rect -1619 28550 -1559 28580
rect -1619 26620 -1559 26650
rect -1619 26580 -1609 26620
rect -1569 26580 -1559 26620
rect -1619 26550 -1559 26580
rect -1619 24620 -1559 24650
rect -1619 24580 -1609 24620
rect -1569 24580 -1559 24620
rect -1619 24550 -1559 24580
rect -1619 22620 -1559 22650
rect -1619 22580 -1609 22620
rect -1569 22580 -1559 22620
rect -1619 22550 -1559 22580
rect -1619 20620 -1559 20650
rect -1619 20580 -1609 20620
rect -1569 20580 -1559 20620
rect -1619 20550 -1559 20580
rect -1619 18620 -1559 18650
rect -1619 18580 -1609 18620
rect -1569 18580 -1559 18620
rect -1619 18550 -1559 18580
rect -1619 16620 -1559 16650
rect -1619 16580 -1609 16620
rect -1569 16580 -1559 16620
rect -1619 16550 -1559 16580
rect -1619 14620 -1559 14650
rect -1619 14580 -1609 14620
rect -1569 14580 -1559 14620
rect -1619 14550 -1559 14580
rect -1619 12620 -1559 12650
rect -1619 12580 -1609 12620
rect -1569 12580 -1559 12620
rect -1619 12550 -1559 12580
rect -1619 10620 -1559 10650
rect -1619 10580 -1609 10620
rect -1569 10580 -1559 10620
rect -1619 10550 -1559 10580
rect -1619 8620 -1559 8650
rect -1619 8580 -1609 8620
rect -1569 8580 -1559 8620
rect -1619 8550 -1559 8580
rect -1619 6620 -1559 6650
rect -1619 6580 -1609 6620
rect -1569 6580 -1559 6620
rect -1619 6550 -1559 6580
rect -1619 4620 -1559 4650
rect -1619 4580 -1609 4620
rect -1569 4580 -1559 4620
rect -1619 4550 -1559 4580
rect -1619 2620 -1559 2650
rect -1619 2580 -1609 2620
rect -1569 2580 -1559 2620
rect -1619 2550 -1559 2580
rect -1619 620 -1559 650
rect -1619 580 -1609 620
rect -1569 580 -1559 620
rect -1619 550 -1559 580
<< via2 >>
rect -1609 40580 -1569 40620
rect -1609 38580 -1569 38620
rect -1609 36580 -1569 36620
rect -1609 34580 -1569 34620
rect -1609 32580 -1569 32620
rect -1609 30580 -1569 30620
rect -1609 28580 -1569 28620
rect -1609 26580 -1569 26620
rect -1609 24580 -1569 24620
rect -1609 22580 -1569 22620
rect -1609 20580 -1569 20620
rect -1609 18580 -1569 18620
rect -1609 16580 -1569 16620
rect -1609 14580 -1569 14620
rect -1609 12580 -1569 12620
rect -1609 10580 -1569 10620
rect -1609 8580 -1569 8620
rect -1609 6580 -1569 6620
rect -1609 4580 -1569 4620
rect -1609 2580 -1569 2620
rect -1609 580 -1569 620
<< metal3 >>
rect -1739 42280 -1439 42310
rect -1739 42240 -1609 42280
rect -1569 42240 -1439 42280
rect -1739 40620 -1439 42240
rect 1523 41680 1583 41710
rect 1523 41640 1533 41680
rect 1573 41640 1583 41680
rect 1523 41610 1583 41640
rect 1753 41560 1953 41760
rect -1739 40580 -1609 40620
rect -1569 40580 -1439 40620
rect -1739 38620 -1439 40580
rect -1739 38580 -1609 38620
rect -1569 38580 -1439 38620
rect -1739 36620 -1439 38580
rect -1739 36580 -1609 36620
rect -1569 36580 -1439 36620
rect -1739 34620 -1439 36580
rect -1739 34580 -1609 34620
rect -1569 34580 -1439 34620
rect -1739 32620 -1439 34580
rect -1739 32580 -1609 32620
rect -1569 32580 -1439 32620
rect -1739 30620 -1439 32580
rect -1739 30580 -1609 30620
rect -1569 30580 -1439 30620
rect -1739 28620 -1439 30580
rect -1739 28580 -1609 28620
rect -1569 28580 -1439 28620
rect -1739 26620 -1439 28580
rect -1739 26580 -1609 26620
rect -1569 26580 -1439 26620
rect -1739 24620 -1439 26580
rect -1739 24580 -1609 24620
rect -1569 24580 -1439 24620
rect -1739 22620 -1439 24580
rect -1739 22580 -1609 22620
rect -1569 22580 -1439 22620
rect -1739 20620 -1439 22580
rect 1753 20780 1953 20980
rect -1739 20580 -1609 20620
rect -1569 20580 -1439 20620
rect -1739 18620 -1439 20580
rect -1739 18580 -1609 18620
rect -1569 18580 -1439 18620
rect -1739 16620 -1439 18580
rect -1739 16580 -1609 16620
rect -1569 16580 -1439 16620
rect -1739 14620 -1439 16580
rect -1739 14580 -1609 14620
rect -1569 14580 -1439 14620
rect -1739 12620 -1439 14580
rect -1739 12580 -1609 12620
rect -1569 12580 -1439 12620
rect -1739 10620 -1439 12580
rect -1739 10580 -1609 10620
rect -1569 10580 -1439 10620
rect -1739 8620 -1439 10580
rect -1739 8580 -1609 8620
rect -1569 8580 -1439 8620
rect -1739 6620 -1439 8580
rect -1739 6580 -1609 6620
rect -1569 6580 -1439 6620
rect -1739 4620 -1439 6580
rect -1739 4580 -1609 4620
rect -1569 4580 -1439 4620
rect -1739 2620 -1439 4580
rect -1739 2580 -1609 2620
rect -1569 2580 -1439 2620
rect -1739 620 -1439 2580
rect -1739 580 -1609 620
rect -1569 580 -1439 620
rect -1739 200 -1439 580
rect -1739 0 -1139 200
<< via3 >>
rect -1609 42240 -1569 42280
rect 1533 41640 1573 41680
<< metal4 >>
rect -1619 42280 -1559 42310
rect -1619 42240 -1609 42280
rect -1569 42240 -1559 42280
rect -1619 42210 -1559 42240
rect 1503 42280 1603 42310
rect 1503 42240 1533 42280
rect 1573 42240 1603 42280
rect 1503 41680 1603 42240
rect 1503 41640 1533 41680
rect 1573 41640 1603 41680
rect 1503 41610 1603 41640
rect 524 38720 584 38750
rect 524 38680 534 38720
rect 574 38680 584 38720
rect 524 38650 584 38680
rect -190 37720 -130 37750
rect -190 37680 -180 37720
rect -140 37680 -130 37720
rect -190 37650 -130 37680
rect 524 31760 584 31790
rect 524 31720 534 31760
rect 574 31720 584 31760
rect 524 31690 584 31720
rect -190 30760 -130 30790
rect -190 30720 -180 30760
rect -140 30720 -130 30760
rect -190 30690 -130 30720
rect 524 24800 584 24830
rect 524 24760 534 24800
rect 574 24760 584 24800
rect 524 24730 584 24760
rect -190 23800 -130 23830
rect -190 23760 -180 23800
rect -140 23760 -130 23800
rect -190 23730 -130 23760
rect 524 17840 584 17870
rect 524 17800 534 17840
rect 574 17800 584 17840
rect 524 17770 584 17800
rect -190 16840 -130 16870
rect -190 16800 -180 16840
rect -140 16800 -130 16840
rect -190 16770 -130 16800
rect 524 10880 584 10910
rect 524 10840 534 10880
rect 574 10840 584 10880
rect 524 10810 584 10840
rect -190 9880 -130 9910
rect -190 9840 -180 9880
rect -140 9840 -130 9880
rect -190 9810 -130 9840
rect 524 3920 584 3950
rect 524 3880 534 3920
rect 574 3880 584 3920
rect 524 3850 584 3880
rect -190 2920 -130 2950
rect -190 2880 -180 2920
rect -140 2880 -130 2920
rect -190 2850 -130 2880
<< via4 >>
rect -1609 42240 -1569 42280
rect 1533 42240 1573 42280
rect 534 38680 574 38720
rect -180 37680 -140 37720
rect 534 31720 574 31760
rect -180 30720 -140 30760
rect 534 24760 574 24800
rect -180 23760 -140 23800
rect 534 17800 574 17840
rect -180 16800 -140 16840
rect 534 10840 574 10880
rect -180 9840 -140 9880
rect 534 3880 574 3920
rect -180 2880 -140 2920
<< metal5 >>
rect -1689 42280 -1489 42960
rect -1689 42240 -1609 42280
rect -1569 42240 -1489 42280
rect -1689 42210 -1489 42240
rect 1491 42280 1691 42322
rect 1491 42240 1533 42280
rect 1573 42240 1691 42280
rect 1491 42198 1691 42240
rect -7475 482 -6575 41118
rect 492 38720 692 38762
rect 492 38680 534 38720
rect 574 38680 692 38720
rect 492 38638 692 38680
rect -298 37720 -98 37762
rect -298 37680 -180 37720
rect -140 37680 -98 37720
rect -298 37638 -98 37680
rect 492 31760 692 31802
rect 492 31720 534 31760
rect 574 31720 692 31760
rect 492 31678 692 31720
rect -298 30760 -98 30802
rect -298 30720 -180 30760
rect -140 30720 -98 30760
rect -298 30678 -98 30720
rect 492 24800 692 24842
rect 492 24760 534 24800
rect 574 24760 692 24800
rect 492 24718 692 24760
rect -298 23800 -98 23842
rect -298 23760 -180 23800
rect -140 23760 -98 23800
rect -298 23718 -98 23760
rect 492 17840 692 17882
rect 492 17800 534 17840
rect 574 17800 692 17840
rect 492 17758 692 17800
rect -298 16840 -98 16882
rect -298 16800 -180 16840
rect -140 16800 -98 16840
rect -298 16758 -98 16800
rect 492 10880 692 10922
rect 492 10840 534 10880
rect 574 10840 692 10880
rect 492 10798 692 10840
rect -298 9880 -98 9922
rect -298 9840 -180 9880
rect -140 9840 -98 9880
rect -298 9798 -98 9840
rect 492 3920 692 3962
rect 492 3880 534 3920
rect 574 3880 692 3920
rect 492 3838 692 3880
rect -298 2920 -98 2962
rect -298 2880 -180 2920
rect -140 2880 -98 2920
rect -298 2838 -98 2880
rect 7289 482 8189 41118
<< via5 >>
rect 1691 42198 1815 42322
rect 692 38638 816 38762
rect -422 37638 -298 37762
rect 692 31678 816 31802
rect -422 30678 -298 30802
rect 692 24718 816 24842
rect -422 23718 -298 23842
rect 692 17758 816 17882
rect -422 16758 -298 16882
rect 692 10798 816 10922
rect -422 9798 -298 9922
rect 692 3838 816 3962
rect -422 2838 -298 2962
<< metal6 >>
rect 1553 42322 1953 45385
rect 1553 42198 1691 42322
rect 1815 42198 1953 42322
rect 1553 42060 1953 42198
rect 554 38762 5171 38900
rect 554 38638 692 38762
rect 816 38638 5171 38762
rect 554 38500 5171 38638
rect -4457 37762 -160 37900
rect -4457 37638 -422 37762
rect -298 37638 -160 37762
rect -4457 37500 -160 37638
rect 554 31802 5171 31940
rect 554 31678 692 31802
rect 816 31678 5171 31802
rect 554 31540 5171 31678
rect -4457 30802 -160 30940
rect -4457 30678 -422 30802
rect -298 30678 -160 30802
rect -4457 30540 -160 30678
rect 554 24842 5171 24980
rect 554 24718 692 24842
rect 816 24718 5171 24842
rect 554 24580 5171 24718
rect -4457 23842 -160 23980
rect -4457 23718 -422 23842
rect -298 23718 -160 23842
rect -4457 23580 -160 23718
rect 554 17882 5171 18020
rect 554 17758 692 17882
rect 816 17758 5171 17882
rect 554 17620 5171 17758
rect -4457 16882 -160 17020
rect -4457 16758 -422 16882
rect -298 16758 -160 16882
rect -4457 16620 -160 16758
rect 554 10922 5171 11060
rect 554 10798 692 10922
rect 816 10798 5171 10922
rect 554 10660 5171 10798
rect -4457 9922 -160 10060
rect -4457 9798 -422 9922
rect -298 9798 -160 9922
rect -4457 9660 -160 9798
rect 554 3962 5171 4100
rect 554 3838 692 3962
rect 816 3838 5171 3962
rect 554 3700 5171 3838
rect -4457 2962 -160 3100
rect -4457 2838 -422 2962
rect -298 2838 -160 2962
rect -4457 2700 -160 2838
use scap  CS
timestamp 0
transform 1 0 -2078 0 1 45185
box -2425 -2425 7295 7295
use ccap  CX1
timestamp 0
transform 1 0 -4257 0 1 2900
box -2418 -2418 2418 2418
use ccap  CX2
timestamp 0
transform 1 0 -4257 0 1 9860
box -2418 -2418 2418 2418
use ccap  CX3
timestamp 0
transform 1 0 -4257 0 1 16820
box -2418 -2418 2418 2418
use ccap  CX4
timestamp 0
transform 1 0 -4257 0 1 23780
box -2418 -2418 2418 2418
use ccap  CX5
timestamp 0
transform 1 0 -4257 0 1 30740
box -2418 -2418 2418 2418
use ccap  CX6
timestamp 0
transform 1 0 -4257 0 1 37700
box -2418 -2418 2418 2418
use ccap  CY1
timestamp 0
transform 1 0 4971 0 1 3900
box -2418 -2418 2418 2418
use ccap  CY2
timestamp 0
transform 1 0 4971 0 1 10860
box -2418 -2418 2418 2418
use ccap  CY3
timestamp 0
transform 1 0 4971 0 1 17820
box -2418 -2418 2418 2418
use ccap  CY4
timestamp 0
transform 1 0 4971 0 1 24780
box -2418 -2418 2418 2418
use ccap  CY5
timestamp 0
transform 1 0 4971 0 1 31740
box -2418 -2418 2418 2418
use ccap  CY6
timestamp 0
transform 1 0 4971 0 1 38700
box -2418 -2418 2418 2418
use stage_ldcf  S1
timestamp 0
transform 1 0 0 0 1 1700
box -1239 -1700 1953 5260
use stage_ldcf  S2
timestamp 0
transform 1 0 0 0 1 8660
box -1239 -1700 1953 5260
use stage_ldcf  S3
timestamp 0
transform 1 0 0 0 1 15620
box -1239 -1700 1953 5260
use stage_ldcf  S4
timestamp 0
transform 1 0 0 0 1 22580
box -1239 -1700 1953 5260
use stage_ldcf  S5
timestamp 0
transform 1 0 0 0 1 29540
box -1239 -1700 1953 5260
use stage_ldcf  S6
timestamp 0
transform 1 0 0 0 1 36500
box -1239 -1700 1953 5260
<< labels >>
flabel metal5 -7475 482 -7275 682 0 FreeSans 800 0 0 0 RFP
port 1 nsew
flabel metal5 7989 482 8189 682 0 FreeSans 800 0 0 0 RFN
port 2 nsew
flabel metal3 1753 41560 1953 41760 0 FreeSans 800 0 0 0 VDD
port 3 nsew
flabel metal3 1753 20780 1953 20980 0 FreeSans 800 0 0 0 VMID
port 4 nsew
flabel metal3 -1739 0 -1439 200 0 FreeSans 800 0 0 0 VSS
port 5 nsew
<< properties >>
string FIXED_BBOX -7475 0 8189 52480
<< end >>
