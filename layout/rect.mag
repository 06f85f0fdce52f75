magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -6503 43529 7217 54240
rect -6503 42529 9411 43529
rect -8697 71 9411 42529
rect -8697 -929 3953 71
rect -3239 -2000 3953 -929
<< psubdiff >>
rect -1649 41190 -1529 41220
rect -1649 330 -1619 41190
rect -1559 330 -1529 41190
rect -1649 300 -1529 330
<< psubdiffcont >>
rect -1619 330 -1559 41190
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
rect -1739 42040 -1439 42070
rect -1739 42000 -1609 42040
rect -1569 42000 -1439 42040
rect -1739 40620 -1439 42000
rect 1523 41440 1583 41470
rect 1523 41400 1533 41440
rect 1573 41400 1583 41440
rect 1523 41370 1583 41400
rect 1753 41320 1953 41520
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
rect 1753 20660 1953 20860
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
rect -1609 42000 -1569 42040
rect 1533 41400 1573 41440
<< metal4 >>
rect -1619 42040 -1559 42070
rect -1619 42000 -1609 42040
rect -1569 42000 -1559 42040
rect -1619 41970 -1559 42000
rect 1503 42040 1603 42070
rect 1503 42000 1533 42040
rect 1573 42000 1603 42040
rect 1503 41440 1603 42000
rect 1503 41400 1533 41440
rect 1573 41400 1603 41440
rect 1503 41370 1603 41400
rect 524 39120 584 39150
rect 524 39080 534 39120
rect 574 39080 584 39120
rect 524 39050 584 39080
rect -190 38120 -130 38150
rect -190 38080 -180 38120
rect -140 38080 -130 38120
rect -190 38050 -130 38080
rect 524 32200 584 32230
rect 524 32160 534 32200
rect 574 32160 584 32200
rect 524 32130 584 32160
rect -190 31200 -130 31230
rect -190 31160 -180 31200
rect -140 31160 -130 31200
rect -190 31130 -130 31160
rect 524 25280 584 25310
rect 524 25240 534 25280
rect 574 25240 584 25280
rect 524 25210 584 25240
rect -190 24280 -130 24310
rect -190 24240 -180 24280
rect -140 24240 -130 24280
rect -190 24210 -130 24240
rect 524 18360 584 18390
rect 524 18320 534 18360
rect 574 18320 584 18360
rect 524 18290 584 18320
rect -190 17360 -130 17390
rect -190 17320 -180 17360
rect -140 17320 -130 17360
rect -190 17290 -130 17320
rect 524 11440 584 11470
rect 524 11400 534 11440
rect 574 11400 584 11440
rect 524 11370 584 11400
rect -190 10440 -130 10470
rect -190 10400 -180 10440
rect -140 10400 -130 10440
rect -190 10370 -130 10400
rect 524 4520 584 4550
rect 524 4480 534 4520
rect 574 4480 584 4520
rect 524 4450 584 4480
rect -190 3520 -130 3550
rect -190 3480 -180 3520
rect -140 3480 -130 3520
rect -190 3450 -130 3480
<< via4 >>
rect -1609 42000 -1569 42040
rect 1533 42000 1573 42040
rect 534 39080 574 39120
rect -180 38080 -140 38120
rect 534 32160 574 32200
rect -180 31160 -140 31200
rect 534 25240 574 25280
rect -180 24240 -140 24280
rect 534 18320 574 18360
rect -180 17320 -140 17360
rect 534 11400 574 11440
rect -180 10400 -140 10440
rect 534 4480 574 4520
rect -180 3480 -140 3520
<< metal5 >>
rect -1689 42040 -1489 42720
rect -1689 42000 -1609 42040
rect -1569 42000 -1489 42040
rect -1689 41970 -1489 42000
rect 1491 42040 1691 42082
rect 1491 42000 1533 42040
rect 1573 42000 1691 42040
rect 1491 41958 1691 42000
rect -7497 1071 -6597 41529
rect 492 39120 692 39162
rect 492 39080 534 39120
rect 574 39080 692 39120
rect 492 39038 692 39080
rect -298 38120 -98 38162
rect -298 38080 -180 38120
rect -140 38080 -98 38120
rect -298 38038 -98 38080
rect 492 32200 692 32242
rect 492 32160 534 32200
rect 574 32160 692 32200
rect 492 32118 692 32160
rect -298 31200 -98 31242
rect -298 31160 -180 31200
rect -140 31160 -98 31200
rect -298 31118 -98 31160
rect 492 25280 692 25322
rect 492 25240 534 25280
rect 574 25240 692 25280
rect 492 25198 692 25240
rect -298 24280 -98 24322
rect -298 24240 -180 24280
rect -140 24240 -98 24280
rect -298 24198 -98 24240
rect 492 18360 692 18402
rect 492 18320 534 18360
rect 574 18320 692 18360
rect 492 18278 692 18320
rect -298 17360 -98 17402
rect -298 17320 -180 17360
rect -140 17320 -98 17360
rect -298 17278 -98 17320
rect 492 11440 692 11482
rect 492 11400 534 11440
rect 574 11400 692 11440
rect 492 11358 692 11400
rect -298 10440 -98 10482
rect -298 10400 -180 10440
rect -140 10400 -98 10440
rect -298 10358 -98 10400
rect 492 4520 692 4562
rect 492 4480 534 4520
rect 574 4480 692 4520
rect 492 4438 692 4480
rect -298 3520 -98 3562
rect -298 3480 -180 3520
rect -140 3480 -98 3520
rect -298 3438 -98 3480
rect 7311 1071 8211 41529
<< via5 >>
rect 1691 41958 1815 42082
rect 692 39038 816 39162
rect -422 38038 -298 38162
rect 692 32118 816 32242
rect -422 31118 -298 31242
rect 692 25198 816 25322
rect -422 24198 -298 24322
rect 692 18278 816 18402
rect -422 17278 -298 17402
rect 692 11358 816 11482
rect -422 10358 -298 10482
rect 692 4438 816 4562
rect -422 3438 -298 3562
<< metal6 >>
rect 1553 42082 1953 45145
rect 1553 41958 1691 42082
rect 1815 41958 1953 42082
rect 1553 41820 1953 41958
rect 554 39162 5182 39300
rect 554 39038 692 39162
rect 816 39038 5182 39162
rect 554 38900 5182 39038
rect -4468 38162 -160 38300
rect -4468 38038 -422 38162
rect -298 38038 -160 38162
rect -4468 37900 -160 38038
rect 554 32242 5182 32380
rect 554 32118 692 32242
rect 816 32118 5182 32242
rect 554 31980 5182 32118
rect -4468 31242 -160 31380
rect -4468 31118 -422 31242
rect -298 31118 -160 31242
rect -4468 30980 -160 31118
rect 554 25322 5182 25460
rect 554 25198 692 25322
rect 816 25198 5182 25322
rect 554 25060 5182 25198
rect -4468 24322 -160 24460
rect -4468 24198 -422 24322
rect -298 24198 -160 24322
rect -4468 24060 -160 24198
rect 554 18402 5182 18540
rect 554 18278 692 18402
rect 816 18278 5182 18402
rect 554 18140 5182 18278
rect -4468 17402 -160 17540
rect -4468 17278 -422 17402
rect -298 17278 -160 17402
rect -4468 17140 -160 17278
rect 554 11482 5182 11620
rect 554 11358 692 11482
rect 816 11358 5182 11482
rect 554 11220 5182 11358
rect -4468 10482 -160 10620
rect -4468 10358 -422 10482
rect -298 10358 -160 10482
rect -4468 10220 -160 10358
rect 554 4562 5182 4700
rect 554 4438 692 4562
rect 816 4438 5182 4562
rect 554 4300 5182 4438
rect -4468 3562 -160 3700
rect -4468 3438 -422 3562
rect -298 3438 -160 3562
rect -4468 3300 -160 3438
use scap  CS
timestamp 0
transform 1 0 -2078 0 1 44945
box -2425 -2425 7295 7295
use ccap  CX1
timestamp 0
transform 1 0 -4268 0 1 3500
box -2429 -2429 2429 2429
use ccap  CX2
timestamp 0
transform 1 0 -4268 0 1 10420
box -2429 -2429 2429 2429
use ccap  CX3
timestamp 0
transform 1 0 -4268 0 1 17340
box -2429 -2429 2429 2429
use ccap  CX4
timestamp 0
transform 1 0 -4268 0 1 24260
box -2429 -2429 2429 2429
use ccap  CX5
timestamp 0
transform 1 0 -4268 0 1 31180
box -2429 -2429 2429 2429
use ccap  CX6
timestamp 0
transform 1 0 -4268 0 1 38100
box -2429 -2429 2429 2429
use ccap  CY1
timestamp 0
transform 1 0 4982 0 1 4500
box -2429 -2429 2429 2429
use ccap  CY2
timestamp 0
transform 1 0 4982 0 1 11420
box -2429 -2429 2429 2429
use ccap  CY3
timestamp 0
transform 1 0 4982 0 1 18340
box -2429 -2429 2429 2429
use ccap  CY4
timestamp 0
transform 1 0 4982 0 1 25260
box -2429 -2429 2429 2429
use ccap  CY5
timestamp 0
transform 1 0 4982 0 1 32180
box -2429 -2429 2429 2429
use ccap  CY6
timestamp 0
transform 1 0 4982 0 1 39100
box -2429 -2429 2429 2429
use stage_ldcf  S1
timestamp 0
transform 1 0 0 0 1 2000
box -1239 -2000 1953 4920
use stage_ldcf  S2
timestamp 0
transform 1 0 0 0 1 8920
box -1239 -2000 1953 4920
use stage_ldcf  S3
timestamp 0
transform 1 0 0 0 1 15840
box -1239 -2000 1953 4920
use stage_ldcf  S4
timestamp 0
transform 1 0 0 0 1 22760
box -1239 -2000 1953 4920
use stage_ldcf  S5
timestamp 0
transform 1 0 0 0 1 29680
box -1239 -2000 1953 4920
use stage_ldcf  S6
timestamp 0
transform 1 0 0 0 1 36600
box -1239 -2000 1953 4920
<< labels >>
flabel metal5 -7497 1071 -7297 1271 0 FreeSans 800 0 0 0 RFP
port 1 nsew
flabel metal5 8011 1071 8211 1271 0 FreeSans 800 0 0 0 RFN
port 2 nsew
flabel metal3 1753 41320 1953 41520 0 FreeSans 800 0 0 0 VDD
port 3 nsew
flabel metal3 1753 20660 1953 20860 0 FreeSans 800 0 0 0 VMID
port 4 nsew
flabel metal3 -1739 0 -1439 200 0 FreeSans 800 0 0 0 VSS
port 5 nsew
<< properties >>
string FIXED_BBOX -7497 0 8211 52240
<< end >>
