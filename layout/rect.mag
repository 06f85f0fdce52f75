magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -6503 37215 7217 48240
rect -6503 36215 8783 37215
rect -8069 -615 8783 36215
rect -8069 -1615 3953 -615
rect -3239 -2000 3953 -1615
<< psubdiff >>
rect -1649 35190 -1529 35220
rect -1649 330 -1619 35190
rect -1559 330 -1529 35190
rect -1649 300 -1529 330
<< psubdiffcont >>
rect -1619 330 -1559 35190
<< via1 >>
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
rect -1739 36040 -1439 36070
rect -1739 36000 -1609 36040
rect -1569 36000 -1439 36040
rect -1739 34620 -1439 36000
rect 1523 35440 1583 35470
rect 1523 35400 1533 35440
rect 1573 35400 1583 35440
rect 1523 35370 1583 35400
rect 1753 35320 1953 35520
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
rect -1739 20580 -1609 20620
rect -1569 20580 -1439 20620
rect -1739 18620 -1439 20580
rect -1739 18580 -1609 18620
rect -1569 18580 -1439 18620
rect -1739 16620 -1439 18580
rect 1753 17660 1953 17860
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
rect -1609 36000 -1569 36040
rect 1533 35400 1573 35440
<< metal4 >>
rect -1619 36040 -1559 36070
rect -1619 36000 -1609 36040
rect -1569 36000 -1559 36040
rect -1619 35970 -1559 36000
rect 1503 36040 1603 36070
rect 1503 36000 1533 36040
rect 1573 36000 1603 36040
rect 1503 35440 1603 36000
rect 1503 35400 1533 35440
rect 1573 35400 1603 35440
rect 1503 35370 1603 35400
rect 524 33120 584 33150
rect 524 33080 534 33120
rect 574 33080 584 33120
rect 524 33050 584 33080
rect -190 32120 -130 32150
rect -190 32080 -180 32120
rect -140 32080 -130 32120
rect -190 32050 -130 32080
rect 524 27200 584 27230
rect 524 27160 534 27200
rect 574 27160 584 27200
rect 524 27130 584 27160
rect -190 26200 -130 26230
rect -190 26160 -180 26200
rect -140 26160 -130 26200
rect -190 26130 -130 26160
rect 524 21280 584 21310
rect 524 21240 534 21280
rect 574 21240 584 21280
rect 524 21210 584 21240
rect -190 20280 -130 20310
rect -190 20240 -180 20280
rect -140 20240 -130 20280
rect -190 20210 -130 20240
rect 524 15360 584 15390
rect 524 15320 534 15360
rect 574 15320 584 15360
rect 524 15290 584 15320
rect -190 14360 -130 14390
rect -190 14320 -180 14360
rect -140 14320 -130 14360
rect -190 14290 -130 14320
rect 524 9440 584 9470
rect 524 9400 534 9440
rect 574 9400 584 9440
rect 524 9370 584 9400
rect -190 8440 -130 8470
rect -190 8400 -180 8440
rect -140 8400 -130 8440
rect -190 8370 -130 8400
rect 524 3520 584 3550
rect 524 3480 534 3520
rect 574 3480 584 3520
rect 524 3450 584 3480
rect -190 2520 -130 2550
rect -190 2480 -180 2520
rect -140 2480 -130 2520
rect -190 2450 -130 2480
<< via4 >>
rect -1609 36000 -1569 36040
rect 1533 36000 1573 36040
rect 534 33080 574 33120
rect -180 32080 -140 32120
rect 534 27160 574 27200
rect -180 26160 -140 26200
rect 534 21240 574 21280
rect -180 20240 -140 20280
rect 534 15320 574 15360
rect -180 14320 -140 14360
rect 534 9400 574 9440
rect -180 8400 -140 8440
rect 534 3480 574 3520
rect -180 2480 -140 2520
<< metal5 >>
rect -1689 36040 -1489 36720
rect -1689 36000 -1609 36040
rect -1569 36000 -1489 36040
rect -1689 35970 -1489 36000
rect 1491 36040 1691 36082
rect 1491 36000 1533 36040
rect 1573 36000 1691 36040
rect 1491 35958 1691 36000
rect -6869 385 -5969 35215
rect 492 33120 692 33162
rect 492 33080 534 33120
rect 574 33080 692 33120
rect 492 33038 692 33080
rect -298 32120 -98 32162
rect -298 32080 -180 32120
rect -140 32080 -98 32120
rect -298 32038 -98 32080
rect 492 27200 692 27242
rect 492 27160 534 27200
rect 574 27160 692 27200
rect 492 27118 692 27160
rect -298 26200 -98 26242
rect -298 26160 -180 26200
rect -140 26160 -98 26200
rect -298 26118 -98 26160
rect 492 21280 692 21322
rect 492 21240 534 21280
rect 574 21240 692 21280
rect 492 21198 692 21240
rect -298 20280 -98 20322
rect -298 20240 -180 20280
rect -140 20240 -98 20280
rect -298 20198 -98 20240
rect 492 15360 692 15402
rect 492 15320 534 15360
rect 574 15320 692 15360
rect 492 15278 692 15320
rect -298 14360 -98 14402
rect -298 14320 -180 14360
rect -140 14320 -98 14360
rect -298 14278 -98 14320
rect 492 9440 692 9482
rect 492 9400 534 9440
rect 574 9400 692 9440
rect 492 9358 692 9400
rect -298 8440 -98 8482
rect -298 8400 -180 8440
rect -140 8400 -98 8440
rect -298 8358 -98 8400
rect 492 3520 692 3562
rect 492 3480 534 3520
rect 574 3480 692 3520
rect 492 3438 692 3480
rect -298 2520 -98 2562
rect -298 2480 -180 2520
rect -140 2480 -98 2520
rect -298 2438 -98 2480
rect 6683 385 7583 35215
<< via5 >>
rect 1691 35958 1815 36082
rect 692 33038 816 33162
rect -422 32038 -298 32162
rect 692 27118 816 27242
rect -422 26118 -298 26242
rect 692 21198 816 21322
rect -422 20198 -298 20322
rect 692 15278 816 15402
rect -422 14278 -298 14402
rect 692 9358 816 9482
rect -422 8358 -298 8482
rect 692 3438 816 3562
rect -422 2438 -298 2562
<< metal6 >>
rect 1553 36082 1953 39145
rect 1553 35958 1691 36082
rect 1815 35958 1953 36082
rect 1553 35820 1953 35958
rect 554 33162 4868 33300
rect 554 33038 692 33162
rect 816 33038 4868 33162
rect 554 32900 4868 33038
rect -4154 32162 -160 32300
rect -4154 32038 -422 32162
rect -298 32038 -160 32162
rect -4154 31900 -160 32038
rect 554 27242 4868 27380
rect 554 27118 692 27242
rect 816 27118 4868 27242
rect 554 26980 4868 27118
rect -4154 26242 -160 26380
rect -4154 26118 -422 26242
rect -298 26118 -160 26242
rect -4154 25980 -160 26118
rect 554 21322 4868 21460
rect 554 21198 692 21322
rect 816 21198 4868 21322
rect 554 21060 4868 21198
rect -4154 20322 -160 20460
rect -4154 20198 -422 20322
rect -298 20198 -160 20322
rect -4154 20060 -160 20198
rect 554 15402 4868 15540
rect 554 15278 692 15402
rect 816 15278 4868 15402
rect 554 15140 4868 15278
rect -4154 14402 -160 14540
rect -4154 14278 -422 14402
rect -298 14278 -160 14402
rect -4154 14140 -160 14278
rect 554 9482 4868 9620
rect 554 9358 692 9482
rect 816 9358 4868 9482
rect 554 9220 4868 9358
rect -4154 8482 -160 8620
rect -4154 8358 -422 8482
rect -298 8358 -160 8482
rect -4154 8220 -160 8358
rect 554 3562 4868 3700
rect 554 3438 692 3562
rect 816 3438 4868 3562
rect 554 3300 4868 3438
rect -4154 2562 -160 2700
rect -4154 2438 -422 2562
rect -298 2438 -160 2562
rect -4154 2300 -160 2438
use scap  CS
timestamp 0
transform 1 0 -2078 0 1 38945
box -2425 -2425 7295 7295
use ccap  CX1
timestamp 0
transform 1 0 -3954 0 1 2500
box -2115 -2115 2115 2115
use ccap  CX2
timestamp 0
transform 1 0 -3954 0 1 8420
box -2115 -2115 2115 2115
use ccap  CX3
timestamp 0
transform 1 0 -3954 0 1 14340
box -2115 -2115 2115 2115
use ccap  CX4
timestamp 0
transform 1 0 -3954 0 1 20260
box -2115 -2115 2115 2115
use ccap  CX5
timestamp 0
transform 1 0 -3954 0 1 26180
box -2115 -2115 2115 2115
use ccap  CX6
timestamp 0
transform 1 0 -3954 0 1 32100
box -2115 -2115 2115 2115
use ccap  CY1
timestamp 0
transform 1 0 4668 0 1 3500
box -2115 -2115 2115 2115
use ccap  CY2
timestamp 0
transform 1 0 4668 0 1 9420
box -2115 -2115 2115 2115
use ccap  CY3
timestamp 0
transform 1 0 4668 0 1 15340
box -2115 -2115 2115 2115
use ccap  CY4
timestamp 0
transform 1 0 4668 0 1 21260
box -2115 -2115 2115 2115
use ccap  CY5
timestamp 0
transform 1 0 4668 0 1 27180
box -2115 -2115 2115 2115
use ccap  CY6
timestamp 0
transform 1 0 4668 0 1 33100
box -2115 -2115 2115 2115
use stage_ldcf  S1
timestamp 0
transform 1 0 0 0 1 1500
box -1239 -1500 1953 4420
use stage_ldcf  S2
timestamp 0
transform 1 0 0 0 1 7420
box -1239 -1500 1953 4420
use stage_ldcf  S3
timestamp 0
transform 1 0 0 0 1 13340
box -1239 -1500 1953 4420
use stage_ldcf  S4
timestamp 0
transform 1 0 0 0 1 19260
box -1239 -1500 1953 4420
use stage_ldcf  S5
timestamp 0
transform 1 0 0 0 1 25180
box -1239 -1500 1953 4420
use stage_ldcf  S6
timestamp 0
transform 1 0 0 0 1 31100
box -1239 -1500 1953 4420
<< labels >>
flabel metal5 -6869 385 -6669 585 0 FreeSans 800 0 0 0 RFP
port 1 nsew
flabel metal5 7383 385 7583 585 0 FreeSans 800 0 0 0 RFN
port 2 nsew
flabel metal3 1753 35320 1953 35520 0 FreeSans 800 0 0 0 VDD
port 3 nsew
flabel metal3 1753 17660 1953 17860 0 FreeSans 800 0 0 0 VMID
port 4 nsew
flabel metal3 -1739 0 -1439 200 0 FreeSans 800 0 0 0 VSS
port 5 nsew
<< properties >>
string FIXED_BBOX -6869 0 7583 46240
<< end >>
