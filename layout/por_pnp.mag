magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2776 -3428 2776 3428
<< dnwell >>
rect -488 -1140 488 1140
<< nwell >>
rect -540 -1192 540 1192
<< pwell >>
rect -776 1306 776 1428
rect -776 -1306 -654 1306
rect 654 -1306 776 1306
rect -776 -1428 776 -1306
<< pdiff >>
rect -200 986 200 1000
rect -200 954 -186 986
rect -154 954 -101 986
rect -69 954 -16 986
rect 16 954 69 986
rect 101 954 154 986
rect 186 954 200 986
rect -200 911 200 954
rect -200 879 -186 911
rect -154 879 -101 911
rect -69 879 -16 911
rect 16 879 69 911
rect 101 879 154 911
rect 186 879 200 911
rect -200 836 200 879
rect -200 804 -186 836
rect -154 804 -101 836
rect -69 804 -16 836
rect 16 804 69 836
rect 101 804 154 836
rect 186 804 200 836
rect -200 762 200 804
rect -200 730 -186 762
rect -154 730 -101 762
rect -69 730 -16 762
rect 16 730 69 762
rect 101 730 154 762
rect 186 730 200 762
rect -200 687 200 730
rect -200 655 -186 687
rect -154 655 -101 687
rect -69 655 -16 687
rect 16 655 69 687
rect 101 655 154 687
rect 186 655 200 687
rect -200 612 200 655
rect -200 580 -186 612
rect -154 580 -101 612
rect -69 580 -16 612
rect 16 580 69 612
rect 101 580 154 612
rect 186 580 200 612
rect -200 538 200 580
rect -200 506 -186 538
rect -154 506 -101 538
rect -69 506 -16 538
rect 16 506 69 538
rect 101 506 154 538
rect 186 506 200 538
rect -200 463 200 506
rect -200 431 -186 463
rect -154 431 -101 463
rect -69 431 -16 463
rect 16 431 69 463
rect 101 431 154 463
rect 186 431 200 463
rect -200 389 200 431
rect -200 357 -186 389
rect -154 357 -101 389
rect -69 357 -16 389
rect 16 357 69 389
rect 101 357 154 389
rect 186 357 200 389
rect -200 314 200 357
rect -200 282 -186 314
rect -154 282 -101 314
rect -69 282 -16 314
rect 16 282 69 314
rect 101 282 154 314
rect 186 282 200 314
rect -200 239 200 282
rect -200 207 -186 239
rect -154 207 -101 239
rect -69 207 -16 239
rect 16 207 69 239
rect 101 207 154 239
rect 186 207 200 239
rect -200 165 200 207
rect -200 133 -186 165
rect -154 133 -101 165
rect -69 133 -16 165
rect 16 133 69 165
rect 101 133 154 165
rect 186 133 200 165
rect -200 90 200 133
rect -200 58 -186 90
rect -154 58 -101 90
rect -69 58 -16 90
rect 16 58 69 90
rect 101 58 154 90
rect 186 58 200 90
rect -200 16 200 58
rect -200 -16 -186 16
rect -154 -16 -101 16
rect -69 -16 -16 16
rect 16 -16 69 16
rect 101 -16 154 16
rect 186 -16 200 16
rect -200 -59 200 -16
rect -200 -91 -186 -59
rect -154 -91 -101 -59
rect -69 -91 -16 -59
rect 16 -91 69 -59
rect 101 -91 154 -59
rect 186 -91 200 -59
rect -200 -134 200 -91
rect -200 -166 -186 -134
rect -154 -166 -101 -134
rect -69 -166 -16 -134
rect 16 -166 69 -134
rect 101 -166 154 -134
rect 186 -166 200 -134
rect -200 -208 200 -166
rect -200 -240 -186 -208
rect -154 -240 -101 -208
rect -69 -240 -16 -208
rect 16 -240 69 -208
rect 101 -240 154 -208
rect 186 -240 200 -208
rect -200 -283 200 -240
rect -200 -315 -186 -283
rect -154 -315 -101 -283
rect -69 -315 -16 -283
rect 16 -315 69 -283
rect 101 -315 154 -283
rect 186 -315 200 -283
rect -200 -358 200 -315
rect -200 -390 -186 -358
rect -154 -390 -101 -358
rect -69 -390 -16 -358
rect 16 -390 69 -358
rect 101 -390 154 -358
rect 186 -390 200 -358
rect -200 -432 200 -390
rect -200 -464 -186 -432
rect -154 -464 -101 -432
rect -69 -464 -16 -432
rect 16 -464 69 -432
rect 101 -464 154 -432
rect 186 -464 200 -432
rect -200 -507 200 -464
rect -200 -539 -186 -507
rect -154 -539 -101 -507
rect -69 -539 -16 -507
rect 16 -539 69 -507
rect 101 -539 154 -507
rect 186 -539 200 -507
rect -200 -581 200 -539
rect -200 -613 -186 -581
rect -154 -613 -101 -581
rect -69 -613 -16 -581
rect 16 -613 69 -581
rect 101 -613 154 -581
rect 186 -613 200 -581
rect -200 -656 200 -613
rect -200 -688 -186 -656
rect -154 -688 -101 -656
rect -69 -688 -16 -656
rect 16 -688 69 -656
rect 101 -688 154 -656
rect 186 -688 200 -656
rect -200 -731 200 -688
rect -200 -763 -186 -731
rect -154 -763 -101 -731
rect -69 -763 -16 -731
rect 16 -763 69 -731
rect 101 -763 154 -731
rect 186 -763 200 -731
rect -200 -805 200 -763
rect -200 -837 -186 -805
rect -154 -837 -101 -805
rect -69 -837 -16 -805
rect 16 -837 69 -805
rect 101 -837 154 -805
rect 186 -837 200 -805
rect -200 -880 200 -837
rect -200 -912 -186 -880
rect -154 -912 -101 -880
rect -69 -912 -16 -880
rect 16 -912 69 -880
rect 101 -912 154 -880
rect 186 -912 200 -880
rect -200 -954 200 -912
rect -200 -986 -186 -954
rect -154 -986 -101 -954
rect -69 -986 -16 -954
rect 16 -986 69 -954
rect 101 -986 154 -954
rect 186 -986 200 -954
rect -200 -1000 200 -986
<< pdiffc >>
rect -186 954 -154 986
rect -101 954 -69 986
rect -16 954 16 986
rect 69 954 101 986
rect 154 954 186 986
rect -186 879 -154 911
rect -101 879 -69 911
rect -16 879 16 911
rect 69 879 101 911
rect 154 879 186 911
rect -186 804 -154 836
rect -101 804 -69 836
rect -16 804 16 836
rect 69 804 101 836
rect 154 804 186 836
rect -186 730 -154 762
rect -101 730 -69 762
rect -16 730 16 762
rect 69 730 101 762
rect 154 730 186 762
rect -186 655 -154 687
rect -101 655 -69 687
rect -16 655 16 687
rect 69 655 101 687
rect 154 655 186 687
rect -186 580 -154 612
rect -101 580 -69 612
rect -16 580 16 612
rect 69 580 101 612
rect 154 580 186 612
rect -186 506 -154 538
rect -101 506 -69 538
rect -16 506 16 538
rect 69 506 101 538
rect 154 506 186 538
rect -186 431 -154 463
rect -101 431 -69 463
rect -16 431 16 463
rect 69 431 101 463
rect 154 431 186 463
rect -186 357 -154 389
rect -101 357 -69 389
rect -16 357 16 389
rect 69 357 101 389
rect 154 357 186 389
rect -186 282 -154 314
rect -101 282 -69 314
rect -16 282 16 314
rect 69 282 101 314
rect 154 282 186 314
rect -186 207 -154 239
rect -101 207 -69 239
rect -16 207 16 239
rect 69 207 101 239
rect 154 207 186 239
rect -186 133 -154 165
rect -101 133 -69 165
rect -16 133 16 165
rect 69 133 101 165
rect 154 133 186 165
rect -186 58 -154 90
rect -101 58 -69 90
rect -16 58 16 90
rect 69 58 101 90
rect 154 58 186 90
rect -186 -16 -154 16
rect -101 -16 -69 16
rect -16 -16 16 16
rect 69 -16 101 16
rect 154 -16 186 16
rect -186 -91 -154 -59
rect -101 -91 -69 -59
rect -16 -91 16 -59
rect 69 -91 101 -59
rect 154 -91 186 -59
rect -186 -166 -154 -134
rect -101 -166 -69 -134
rect -16 -166 16 -134
rect 69 -166 101 -134
rect 154 -166 186 -134
rect -186 -240 -154 -208
rect -101 -240 -69 -208
rect -16 -240 16 -208
rect 69 -240 101 -208
rect 154 -240 186 -208
rect -186 -315 -154 -283
rect -101 -315 -69 -283
rect -16 -315 16 -283
rect 69 -315 101 -283
rect 154 -315 186 -283
rect -186 -390 -154 -358
rect -101 -390 -69 -358
rect -16 -390 16 -358
rect 69 -390 101 -358
rect 154 -390 186 -358
rect -186 -464 -154 -432
rect -101 -464 -69 -432
rect -16 -464 16 -432
rect 69 -464 101 -432
rect 154 -464 186 -432
rect -186 -539 -154 -507
rect -101 -539 -69 -507
rect -16 -539 16 -507
rect 69 -539 101 -507
rect 154 -539 186 -507
rect -186 -613 -154 -581
rect -101 -613 -69 -581
rect -16 -613 16 -581
rect 69 -613 101 -581
rect 154 -613 186 -581
rect -186 -688 -154 -656
rect -101 -688 -69 -656
rect -16 -688 16 -656
rect 69 -688 101 -656
rect 154 -688 186 -656
rect -186 -763 -154 -731
rect -101 -763 -69 -731
rect -16 -763 16 -731
rect 69 -763 101 -731
rect 154 -763 186 -731
rect -186 -837 -154 -805
rect -101 -837 -69 -805
rect -16 -837 16 -805
rect 69 -837 101 -805
rect 154 -837 186 -805
rect -186 -912 -154 -880
rect -101 -912 -69 -880
rect -16 -912 16 -880
rect 69 -912 101 -880
rect 154 -912 186 -880
rect -186 -986 -154 -954
rect -101 -986 -69 -954
rect -16 -986 16 -954
rect 69 -986 101 -954
rect 154 -986 186 -954
<< psubdiff >>
rect -750 1383 750 1402
rect -750 1351 -731 1383
rect -699 1351 -663 1383
rect -631 1351 -595 1383
rect -563 1351 -527 1383
rect -495 1351 -459 1383
rect -427 1351 -391 1383
rect -359 1351 -323 1383
rect -291 1351 -255 1383
rect -223 1351 -187 1383
rect -155 1351 -119 1383
rect -87 1351 -51 1383
rect -19 1351 18 1383
rect 50 1351 86 1383
rect 118 1351 154 1383
rect 186 1351 222 1383
rect 254 1351 290 1383
rect 322 1351 358 1383
rect 390 1351 426 1383
rect 458 1351 494 1383
rect 526 1351 562 1383
rect 594 1351 630 1383
rect 662 1351 699 1383
rect 731 1351 750 1383
rect -750 1332 750 1351
rect -750 1315 -680 1332
rect -750 1283 -731 1315
rect -699 1283 -680 1315
rect -750 1246 -680 1283
rect -750 1214 -731 1246
rect -699 1214 -680 1246
rect -750 1178 -680 1214
rect -750 1146 -731 1178
rect -699 1146 -680 1178
rect -750 1109 -680 1146
rect 680 1315 750 1332
rect 680 1283 699 1315
rect 731 1283 750 1315
rect 680 1246 750 1283
rect 680 1214 699 1246
rect 731 1214 750 1246
rect 680 1178 750 1214
rect 680 1146 699 1178
rect 731 1146 750 1178
rect -750 1077 -731 1109
rect -699 1077 -680 1109
rect -750 1041 -680 1077
rect -750 1009 -731 1041
rect -699 1009 -680 1041
rect -750 973 -680 1009
rect -750 941 -731 973
rect -699 941 -680 973
rect -750 904 -680 941
rect -750 872 -731 904
rect -699 872 -680 904
rect -750 836 -680 872
rect -750 804 -731 836
rect -699 804 -680 836
rect -750 768 -680 804
rect -750 736 -731 768
rect -699 736 -680 768
rect -750 699 -680 736
rect -750 667 -731 699
rect -699 667 -680 699
rect -750 631 -680 667
rect -750 599 -731 631
rect -699 599 -680 631
rect -750 562 -680 599
rect -750 530 -731 562
rect -699 530 -680 562
rect -750 494 -680 530
rect -750 462 -731 494
rect -699 462 -680 494
rect -750 426 -680 462
rect -750 394 -731 426
rect -699 394 -680 426
rect -750 357 -680 394
rect -750 325 -731 357
rect -699 325 -680 357
rect -750 289 -680 325
rect -750 257 -731 289
rect -699 257 -680 289
rect -750 221 -680 257
rect -750 189 -731 221
rect -699 189 -680 221
rect -750 152 -680 189
rect -750 120 -731 152
rect -699 120 -680 152
rect -750 84 -680 120
rect -750 52 -731 84
rect -699 52 -680 84
rect -750 16 -680 52
rect -750 -16 -731 16
rect -699 -16 -680 16
rect -750 -53 -680 -16
rect -750 -85 -731 -53
rect -699 -85 -680 -53
rect -750 -121 -680 -85
rect -750 -153 -731 -121
rect -699 -153 -680 -121
rect -750 -190 -680 -153
rect -750 -222 -731 -190
rect -699 -222 -680 -190
rect -750 -258 -680 -222
rect -750 -290 -731 -258
rect -699 -290 -680 -258
rect -750 -326 -680 -290
rect -750 -358 -731 -326
rect -699 -358 -680 -326
rect -750 -395 -680 -358
rect -750 -427 -731 -395
rect -699 -427 -680 -395
rect -750 -463 -680 -427
rect -750 -495 -731 -463
rect -699 -495 -680 -463
rect -750 -531 -680 -495
rect -750 -563 -731 -531
rect -699 -563 -680 -531
rect -750 -600 -680 -563
rect -750 -632 -731 -600
rect -699 -632 -680 -600
rect -750 -668 -680 -632
rect -750 -700 -731 -668
rect -699 -700 -680 -668
rect -750 -737 -680 -700
rect -750 -769 -731 -737
rect -699 -769 -680 -737
rect -750 -805 -680 -769
rect -750 -837 -731 -805
rect -699 -837 -680 -805
rect -750 -873 -680 -837
rect -750 -905 -731 -873
rect -699 -905 -680 -873
rect -750 -942 -680 -905
rect -750 -974 -731 -942
rect -699 -974 -680 -942
rect -750 -1010 -680 -974
rect -750 -1042 -731 -1010
rect -699 -1042 -680 -1010
rect -750 -1078 -680 -1042
rect -750 -1110 -731 -1078
rect -699 -1110 -680 -1078
rect -750 -1147 -680 -1110
rect 680 1109 750 1146
rect 680 1077 699 1109
rect 731 1077 750 1109
rect 680 1041 750 1077
rect 680 1009 699 1041
rect 731 1009 750 1041
rect 680 973 750 1009
rect 680 941 699 973
rect 731 941 750 973
rect 680 904 750 941
rect 680 872 699 904
rect 731 872 750 904
rect 680 836 750 872
rect 680 804 699 836
rect 731 804 750 836
rect 680 768 750 804
rect 680 736 699 768
rect 731 736 750 768
rect 680 699 750 736
rect 680 667 699 699
rect 731 667 750 699
rect 680 631 750 667
rect 680 599 699 631
rect 731 599 750 631
rect 680 562 750 599
rect 680 530 699 562
rect 731 530 750 562
rect 680 494 750 530
rect 680 462 699 494
rect 731 462 750 494
rect 680 426 750 462
rect 680 394 699 426
rect 731 394 750 426
rect 680 357 750 394
rect 680 325 699 357
rect 731 325 750 357
rect 680 289 750 325
rect 680 257 699 289
rect 731 257 750 289
rect 680 221 750 257
rect 680 189 699 221
rect 731 189 750 221
rect 680 152 750 189
rect 680 120 699 152
rect 731 120 750 152
rect 680 84 750 120
rect 680 52 699 84
rect 731 52 750 84
rect 680 16 750 52
rect 680 -16 699 16
rect 731 -16 750 16
rect 680 -53 750 -16
rect 680 -85 699 -53
rect 731 -85 750 -53
rect 680 -121 750 -85
rect 680 -153 699 -121
rect 731 -153 750 -121
rect 680 -190 750 -153
rect 680 -222 699 -190
rect 731 -222 750 -190
rect 680 -258 750 -222
rect 680 -290 699 -258
rect 731 -290 750 -258
rect 680 -326 750 -290
rect 680 -358 699 -326
rect 731 -358 750 -326
rect 680 -395 750 -358
rect 680 -427 699 -395
rect 731 -427 750 -395
rect 680 -463 750 -427
rect 680 -495 699 -463
rect 731 -495 750 -463
rect 680 -531 750 -495
rect 680 -563 699 -531
rect 731 -563 750 -531
rect 680 -600 750 -563
rect 680 -632 699 -600
rect 731 -632 750 -600
rect 680 -668 750 -632
rect 680 -700 699 -668
rect 731 -700 750 -668
rect 680 -737 750 -700
rect 680 -769 699 -737
rect 731 -769 750 -737
rect 680 -805 750 -769
rect 680 -837 699 -805
rect 731 -837 750 -805
rect 680 -873 750 -837
rect 680 -905 699 -873
rect 731 -905 750 -873
rect 680 -942 750 -905
rect 680 -974 699 -942
rect 731 -974 750 -942
rect 680 -1010 750 -974
rect 680 -1042 699 -1010
rect 731 -1042 750 -1010
rect 680 -1078 750 -1042
rect 680 -1110 699 -1078
rect 731 -1110 750 -1078
rect -750 -1179 -731 -1147
rect -699 -1179 -680 -1147
rect -750 -1215 -680 -1179
rect -750 -1247 -731 -1215
rect -699 -1247 -680 -1215
rect -750 -1283 -680 -1247
rect -750 -1315 -731 -1283
rect -699 -1315 -680 -1283
rect -750 -1332 -680 -1315
rect 680 -1147 750 -1110
rect 680 -1179 699 -1147
rect 731 -1179 750 -1147
rect 680 -1215 750 -1179
rect 680 -1247 699 -1215
rect 731 -1247 750 -1215
rect 680 -1283 750 -1247
rect 680 -1315 699 -1283
rect 731 -1315 750 -1283
rect 680 -1332 750 -1315
rect -750 -1351 750 -1332
rect -750 -1383 -731 -1351
rect -699 -1383 -663 -1351
rect -631 -1383 -595 -1351
rect -563 -1383 -527 -1351
rect -495 -1383 -459 -1351
rect -427 -1383 -391 -1351
rect -359 -1383 -323 -1351
rect -291 -1383 -255 -1351
rect -223 -1383 -187 -1351
rect -155 -1383 -119 -1351
rect -87 -1383 -51 -1351
rect -19 -1383 18 -1351
rect 50 -1383 86 -1351
rect 118 -1383 154 -1351
rect 186 -1383 222 -1351
rect 254 -1383 290 -1351
rect 322 -1383 358 -1351
rect 390 -1383 426 -1351
rect 458 -1383 494 -1351
rect 526 -1383 562 -1351
rect 594 -1383 630 -1351
rect 662 -1383 699 -1351
rect 731 -1383 750 -1351
rect -750 -1402 750 -1383
<< ntapdiff >>
rect -478 1072 478 1130
rect -478 1066 -278 1072
rect -478 1034 -464 1066
rect -432 1034 -324 1066
rect -292 1034 -278 1066
rect -478 993 -278 1034
rect 278 1066 478 1072
rect 278 1034 292 1066
rect 324 1034 432 1066
rect 464 1034 478 1066
rect -478 961 -464 993
rect -432 961 -324 993
rect -292 961 -278 993
rect -478 921 -278 961
rect -478 889 -464 921
rect -432 889 -324 921
rect -292 889 -278 921
rect -478 848 -278 889
rect -478 816 -464 848
rect -432 816 -324 848
rect -292 816 -278 848
rect -478 776 -278 816
rect -478 744 -464 776
rect -432 744 -324 776
rect -292 744 -278 776
rect -478 703 -278 744
rect -478 671 -464 703
rect -432 671 -324 703
rect -292 671 -278 703
rect -478 631 -278 671
rect -478 599 -464 631
rect -432 599 -324 631
rect -292 599 -278 631
rect -478 559 -278 599
rect -478 527 -464 559
rect -432 527 -324 559
rect -292 527 -278 559
rect -478 486 -278 527
rect -478 454 -464 486
rect -432 454 -324 486
rect -292 454 -278 486
rect -478 414 -278 454
rect -478 382 -464 414
rect -432 382 -324 414
rect -292 382 -278 414
rect -478 341 -278 382
rect -478 309 -464 341
rect -432 309 -324 341
rect -292 309 -278 341
rect -478 269 -278 309
rect -478 237 -464 269
rect -432 237 -324 269
rect -292 237 -278 269
rect -478 197 -278 237
rect -478 165 -464 197
rect -432 165 -324 197
rect -292 165 -278 197
rect -478 124 -278 165
rect -478 92 -464 124
rect -432 92 -324 124
rect -292 92 -278 124
rect -478 52 -278 92
rect -478 20 -464 52
rect -432 20 -324 52
rect -292 20 -278 52
rect -478 -21 -278 20
rect -478 -53 -464 -21
rect -432 -53 -324 -21
rect -292 -53 -278 -21
rect -478 -93 -278 -53
rect -478 -125 -464 -93
rect -432 -125 -324 -93
rect -292 -125 -278 -93
rect -478 -166 -278 -125
rect -478 -198 -464 -166
rect -432 -198 -324 -166
rect -292 -198 -278 -166
rect -478 -238 -278 -198
rect -478 -270 -464 -238
rect -432 -270 -324 -238
rect -292 -270 -278 -238
rect -478 -310 -278 -270
rect -478 -342 -464 -310
rect -432 -342 -324 -310
rect -292 -342 -278 -310
rect -478 -383 -278 -342
rect -478 -415 -464 -383
rect -432 -415 -324 -383
rect -292 -415 -278 -383
rect -478 -455 -278 -415
rect -478 -487 -464 -455
rect -432 -487 -324 -455
rect -292 -487 -278 -455
rect -478 -528 -278 -487
rect -478 -560 -464 -528
rect -432 -560 -324 -528
rect -292 -560 -278 -528
rect -478 -600 -278 -560
rect -478 -632 -464 -600
rect -432 -632 -324 -600
rect -292 -632 -278 -600
rect -478 -672 -278 -632
rect -478 -704 -464 -672
rect -432 -704 -324 -672
rect -292 -704 -278 -672
rect -478 -745 -278 -704
rect -478 -777 -464 -745
rect -432 -777 -324 -745
rect -292 -777 -278 -745
rect -478 -817 -278 -777
rect -478 -849 -464 -817
rect -432 -849 -324 -817
rect -292 -849 -278 -817
rect -478 -890 -278 -849
rect -478 -922 -464 -890
rect -432 -922 -324 -890
rect -292 -922 -278 -890
rect -478 -962 -278 -922
rect -478 -994 -464 -962
rect -432 -994 -324 -962
rect -292 -994 -278 -962
rect -478 -1034 -278 -994
rect 278 993 478 1034
rect 278 961 292 993
rect 324 961 432 993
rect 464 961 478 993
rect 278 921 478 961
rect 278 889 292 921
rect 324 889 432 921
rect 464 889 478 921
rect 278 848 478 889
rect 278 816 292 848
rect 324 816 432 848
rect 464 816 478 848
rect 278 776 478 816
rect 278 744 292 776
rect 324 744 432 776
rect 464 744 478 776
rect 278 703 478 744
rect 278 671 292 703
rect 324 671 432 703
rect 464 671 478 703
rect 278 631 478 671
rect 278 599 292 631
rect 324 599 432 631
rect 464 599 478 631
rect 278 559 478 599
rect 278 527 292 559
rect 324 527 432 559
rect 464 527 478 559
rect 278 486 478 527
rect 278 454 292 486
rect 324 454 432 486
rect 464 454 478 486
rect 278 414 478 454
rect 278 382 292 414
rect 324 382 432 414
rect 464 382 478 414
rect 278 341 478 382
rect 278 309 292 341
rect 324 309 432 341
rect 464 309 478 341
rect 278 269 478 309
rect 278 237 292 269
rect 324 237 432 269
rect 464 237 478 269
rect 278 197 478 237
rect 278 165 292 197
rect 324 165 432 197
rect 464 165 478 197
rect 278 124 478 165
rect 278 92 292 124
rect 324 92 432 124
rect 464 92 478 124
rect 278 52 478 92
rect 278 20 292 52
rect 324 20 432 52
rect 464 20 478 52
rect 278 -21 478 20
rect 278 -53 292 -21
rect 324 -53 432 -21
rect 464 -53 478 -21
rect 278 -93 478 -53
rect 278 -125 292 -93
rect 324 -125 432 -93
rect 464 -125 478 -93
rect 278 -166 478 -125
rect 278 -198 292 -166
rect 324 -198 432 -166
rect 464 -198 478 -166
rect 278 -238 478 -198
rect 278 -270 292 -238
rect 324 -270 432 -238
rect 464 -270 478 -238
rect 278 -310 478 -270
rect 278 -342 292 -310
rect 324 -342 432 -310
rect 464 -342 478 -310
rect 278 -383 478 -342
rect 278 -415 292 -383
rect 324 -415 432 -383
rect 464 -415 478 -383
rect 278 -455 478 -415
rect 278 -487 292 -455
rect 324 -487 432 -455
rect 464 -487 478 -455
rect 278 -528 478 -487
rect 278 -560 292 -528
rect 324 -560 432 -528
rect 464 -560 478 -528
rect 278 -600 478 -560
rect 278 -632 292 -600
rect 324 -632 432 -600
rect 464 -632 478 -600
rect 278 -672 478 -632
rect 278 -704 292 -672
rect 324 -704 432 -672
rect 464 -704 478 -672
rect 278 -745 478 -704
rect 278 -777 292 -745
rect 324 -777 432 -745
rect 464 -777 478 -745
rect 278 -817 478 -777
rect 278 -849 292 -817
rect 324 -849 432 -817
rect 464 -849 478 -817
rect 278 -890 478 -849
rect 278 -922 292 -890
rect 324 -922 432 -890
rect 464 -922 478 -890
rect 278 -962 478 -922
rect 278 -994 292 -962
rect 324 -994 432 -962
rect 464 -994 478 -962
rect -478 -1066 -464 -1034
rect -432 -1066 -324 -1034
rect -292 -1066 -278 -1034
rect -478 -1072 -278 -1066
rect 278 -1034 478 -994
rect 278 -1066 292 -1034
rect 324 -1066 432 -1034
rect 464 -1066 478 -1034
rect 278 -1072 478 -1066
rect -478 -1130 478 -1072
<< psubdiffcont >>
rect -731 1351 -699 1383
rect -663 1351 -631 1383
rect -595 1351 -563 1383
rect -527 1351 -495 1383
rect -459 1351 -427 1383
rect -391 1351 -359 1383
rect -323 1351 -291 1383
rect -255 1351 -223 1383
rect -187 1351 -155 1383
rect -119 1351 -87 1383
rect -51 1351 -19 1383
rect 18 1351 50 1383
rect 86 1351 118 1383
rect 154 1351 186 1383
rect 222 1351 254 1383
rect 290 1351 322 1383
rect 358 1351 390 1383
rect 426 1351 458 1383
rect 494 1351 526 1383
rect 562 1351 594 1383
rect 630 1351 662 1383
rect 699 1351 731 1383
rect -731 1283 -699 1315
rect -731 1214 -699 1246
rect -731 1146 -699 1178
rect 699 1283 731 1315
rect 699 1214 731 1246
rect 699 1146 731 1178
rect -731 1077 -699 1109
rect -731 1009 -699 1041
rect -731 941 -699 973
rect -731 872 -699 904
rect -731 804 -699 836
rect -731 736 -699 768
rect -731 667 -699 699
rect -731 599 -699 631
rect -731 530 -699 562
rect -731 462 -699 494
rect -731 394 -699 426
rect -731 325 -699 357
rect -731 257 -699 289
rect -731 189 -699 221
rect -731 120 -699 152
rect -731 52 -699 84
rect -731 -16 -699 16
rect -731 -85 -699 -53
rect -731 -153 -699 -121
rect -731 -222 -699 -190
rect -731 -290 -699 -258
rect -731 -358 -699 -326
rect -731 -427 -699 -395
rect -731 -495 -699 -463
rect -731 -563 -699 -531
rect -731 -632 -699 -600
rect -731 -700 -699 -668
rect -731 -769 -699 -737
rect -731 -837 -699 -805
rect -731 -905 -699 -873
rect -731 -974 -699 -942
rect -731 -1042 -699 -1010
rect -731 -1110 -699 -1078
rect 699 1077 731 1109
rect 699 1009 731 1041
rect 699 941 731 973
rect 699 872 731 904
rect 699 804 731 836
rect 699 736 731 768
rect 699 667 731 699
rect 699 599 731 631
rect 699 530 731 562
rect 699 462 731 494
rect 699 394 731 426
rect 699 325 731 357
rect 699 257 731 289
rect 699 189 731 221
rect 699 120 731 152
rect 699 52 731 84
rect 699 -16 731 16
rect 699 -85 731 -53
rect 699 -153 731 -121
rect 699 -222 731 -190
rect 699 -290 731 -258
rect 699 -358 731 -326
rect 699 -427 731 -395
rect 699 -495 731 -463
rect 699 -563 731 -531
rect 699 -632 731 -600
rect 699 -700 731 -668
rect 699 -769 731 -737
rect 699 -837 731 -805
rect 699 -905 731 -873
rect 699 -974 731 -942
rect 699 -1042 731 -1010
rect 699 -1110 731 -1078
rect -731 -1179 -699 -1147
rect -731 -1247 -699 -1215
rect -731 -1315 -699 -1283
rect 699 -1179 731 -1147
rect 699 -1247 731 -1215
rect 699 -1315 731 -1283
rect -731 -1383 -699 -1351
rect -663 -1383 -631 -1351
rect -595 -1383 -563 -1351
rect -527 -1383 -495 -1351
rect -459 -1383 -427 -1351
rect -391 -1383 -359 -1351
rect -323 -1383 -291 -1351
rect -255 -1383 -223 -1351
rect -187 -1383 -155 -1351
rect -119 -1383 -87 -1351
rect -51 -1383 -19 -1351
rect 18 -1383 50 -1351
rect 86 -1383 118 -1351
rect 154 -1383 186 -1351
rect 222 -1383 254 -1351
rect 290 -1383 322 -1351
rect 358 -1383 390 -1351
rect 426 -1383 458 -1351
rect 494 -1383 526 -1351
rect 562 -1383 594 -1351
rect 630 -1383 662 -1351
rect 699 -1383 731 -1351
<< ntapdiffcont >>
rect -464 1034 -432 1066
rect -324 1034 -292 1066
rect 292 1034 324 1066
rect 432 1034 464 1066
rect -464 961 -432 993
rect -324 961 -292 993
rect -464 889 -432 921
rect -324 889 -292 921
rect -464 816 -432 848
rect -324 816 -292 848
rect -464 744 -432 776
rect -324 744 -292 776
rect -464 671 -432 703
rect -324 671 -292 703
rect -464 599 -432 631
rect -324 599 -292 631
rect -464 527 -432 559
rect -324 527 -292 559
rect -464 454 -432 486
rect -324 454 -292 486
rect -464 382 -432 414
rect -324 382 -292 414
rect -464 309 -432 341
rect -324 309 -292 341
rect -464 237 -432 269
rect -324 237 -292 269
rect -464 165 -432 197
rect -324 165 -292 197
rect -464 92 -432 124
rect -324 92 -292 124
rect -464 20 -432 52
rect -324 20 -292 52
rect -464 -53 -432 -21
rect -324 -53 -292 -21
rect -464 -125 -432 -93
rect -324 -125 -292 -93
rect -464 -198 -432 -166
rect -324 -198 -292 -166
rect -464 -270 -432 -238
rect -324 -270 -292 -238
rect -464 -342 -432 -310
rect -324 -342 -292 -310
rect -464 -415 -432 -383
rect -324 -415 -292 -383
rect -464 -487 -432 -455
rect -324 -487 -292 -455
rect -464 -560 -432 -528
rect -324 -560 -292 -528
rect -464 -632 -432 -600
rect -324 -632 -292 -600
rect -464 -704 -432 -672
rect -324 -704 -292 -672
rect -464 -777 -432 -745
rect -324 -777 -292 -745
rect -464 -849 -432 -817
rect -324 -849 -292 -817
rect -464 -922 -432 -890
rect -324 -922 -292 -890
rect -464 -994 -432 -962
rect -324 -994 -292 -962
rect 292 961 324 993
rect 432 961 464 993
rect 292 889 324 921
rect 432 889 464 921
rect 292 816 324 848
rect 432 816 464 848
rect 292 744 324 776
rect 432 744 464 776
rect 292 671 324 703
rect 432 671 464 703
rect 292 599 324 631
rect 432 599 464 631
rect 292 527 324 559
rect 432 527 464 559
rect 292 454 324 486
rect 432 454 464 486
rect 292 382 324 414
rect 432 382 464 414
rect 292 309 324 341
rect 432 309 464 341
rect 292 237 324 269
rect 432 237 464 269
rect 292 165 324 197
rect 432 165 464 197
rect 292 92 324 124
rect 432 92 464 124
rect 292 20 324 52
rect 432 20 464 52
rect 292 -53 324 -21
rect 432 -53 464 -21
rect 292 -125 324 -93
rect 432 -125 464 -93
rect 292 -198 324 -166
rect 432 -198 464 -166
rect 292 -270 324 -238
rect 432 -270 464 -238
rect 292 -342 324 -310
rect 432 -342 464 -310
rect 292 -415 324 -383
rect 432 -415 464 -383
rect 292 -487 324 -455
rect 432 -487 464 -455
rect 292 -560 324 -528
rect 432 -560 464 -528
rect 292 -632 324 -600
rect 432 -632 464 -600
rect 292 -704 324 -672
rect 432 -704 464 -672
rect 292 -777 324 -745
rect 432 -777 464 -745
rect 292 -849 324 -817
rect 432 -849 464 -817
rect 292 -922 324 -890
rect 432 -922 464 -890
rect 292 -994 324 -962
rect 432 -994 464 -962
rect -464 -1066 -432 -1034
rect -324 -1066 -292 -1034
rect 292 -1066 324 -1034
rect 432 -1066 464 -1034
<< metal1 >>
rect -750 1383 750 1402
rect -750 1351 -731 1383
rect -699 1351 -663 1383
rect -631 1351 -595 1383
rect -563 1351 -527 1383
rect -495 1351 -459 1383
rect -427 1351 -391 1383
rect -359 1351 -323 1383
rect -291 1351 -255 1383
rect -223 1351 -187 1383
rect -155 1351 -119 1383
rect -87 1351 -51 1383
rect -19 1351 18 1383
rect 50 1351 86 1383
rect 118 1351 154 1383
rect 186 1351 222 1383
rect 254 1351 290 1383
rect 322 1351 358 1383
rect 390 1351 426 1383
rect 458 1351 494 1383
rect 526 1351 562 1383
rect 594 1351 630 1383
rect 662 1351 699 1383
rect 731 1351 750 1383
rect -750 1332 750 1351
rect -750 1315 -680 1332
rect -750 1283 -731 1315
rect -699 1283 -680 1315
rect -750 1246 -680 1283
rect -750 1214 -731 1246
rect -699 1214 -680 1246
rect -750 1178 -680 1214
rect -750 1146 -731 1178
rect -699 1146 -680 1178
rect -750 1109 -680 1146
rect 680 1315 750 1332
rect 680 1283 699 1315
rect 731 1283 750 1315
rect 680 1246 750 1283
rect 680 1214 699 1246
rect 731 1214 750 1246
rect 680 1178 750 1214
rect 680 1146 699 1178
rect 731 1146 750 1178
rect -750 1077 -731 1109
rect -699 1077 -680 1109
rect -750 1041 -680 1077
rect -750 1009 -731 1041
rect -699 1009 -680 1041
rect -750 973 -680 1009
rect -750 941 -731 973
rect -699 941 -680 973
rect -750 904 -680 941
rect -750 872 -731 904
rect -699 872 -680 904
rect -750 836 -680 872
rect -750 804 -731 836
rect -699 804 -680 836
rect -750 768 -680 804
rect -750 736 -731 768
rect -699 736 -680 768
rect -750 699 -680 736
rect -750 667 -731 699
rect -699 667 -680 699
rect -750 631 -680 667
rect -750 599 -731 631
rect -699 599 -680 631
rect -750 562 -680 599
rect -750 530 -731 562
rect -699 530 -680 562
rect -750 494 -680 530
rect -750 462 -731 494
rect -699 462 -680 494
rect -750 426 -680 462
rect -750 394 -731 426
rect -699 394 -680 426
rect -750 357 -680 394
rect -750 325 -731 357
rect -699 325 -680 357
rect -750 289 -680 325
rect -750 257 -731 289
rect -699 257 -680 289
rect -750 221 -680 257
rect -750 189 -731 221
rect -699 189 -680 221
rect -750 152 -680 189
rect -750 120 -731 152
rect -699 120 -680 152
rect -750 84 -680 120
rect -750 52 -731 84
rect -699 52 -680 84
rect -750 16 -680 52
rect -750 -16 -731 16
rect -699 -16 -680 16
rect -750 -53 -680 -16
rect -750 -85 -731 -53
rect -699 -85 -680 -53
rect -750 -121 -680 -85
rect -750 -153 -731 -121
rect -699 -153 -680 -121
rect -750 -190 -680 -153
rect -750 -222 -731 -190
rect -699 -222 -680 -190
rect -750 -258 -680 -222
rect -750 -290 -731 -258
rect -699 -290 -680 -258
rect -750 -326 -680 -290
rect -750 -358 -731 -326
rect -699 -358 -680 -326
rect -750 -395 -680 -358
rect -750 -427 -731 -395
rect -699 -427 -680 -395
rect -750 -463 -680 -427
rect -750 -495 -731 -463
rect -699 -495 -680 -463
rect -750 -531 -680 -495
rect -750 -563 -731 -531
rect -699 -563 -680 -531
rect -750 -600 -680 -563
rect -750 -632 -731 -600
rect -699 -632 -680 -600
rect -750 -668 -680 -632
rect -750 -700 -731 -668
rect -699 -700 -680 -668
rect -750 -737 -680 -700
rect -750 -769 -731 -737
rect -699 -769 -680 -737
rect -750 -805 -680 -769
rect -750 -837 -731 -805
rect -699 -837 -680 -805
rect -750 -873 -680 -837
rect -750 -905 -731 -873
rect -699 -905 -680 -873
rect -750 -942 -680 -905
rect -750 -974 -731 -942
rect -699 -974 -680 -942
rect -750 -1010 -680 -974
rect -750 -1042 -731 -1010
rect -699 -1042 -680 -1010
rect -750 -1078 -680 -1042
rect -750 -1110 -731 -1078
rect -699 -1110 -680 -1078
rect -750 -1147 -680 -1110
rect -474 1076 474 1126
rect -474 1066 -282 1076
rect -474 1034 -464 1066
rect -432 1034 -324 1066
rect -292 1034 -282 1066
rect -474 993 -282 1034
rect 282 1066 474 1076
rect 282 1034 292 1066
rect 324 1034 432 1066
rect 464 1034 474 1066
rect -474 961 -464 993
rect -432 961 -324 993
rect -292 961 -282 993
rect -474 921 -282 961
rect -474 889 -464 921
rect -432 889 -324 921
rect -292 889 -282 921
rect -474 848 -282 889
rect -474 816 -464 848
rect -432 816 -324 848
rect -292 816 -282 848
rect -474 776 -282 816
rect -474 744 -464 776
rect -432 744 -324 776
rect -292 744 -282 776
rect -474 703 -282 744
rect -474 671 -464 703
rect -432 671 -324 703
rect -292 671 -282 703
rect -474 631 -282 671
rect -474 599 -464 631
rect -432 599 -324 631
rect -292 599 -282 631
rect -474 559 -282 599
rect -474 527 -464 559
rect -432 527 -324 559
rect -292 527 -282 559
rect -474 486 -282 527
rect -474 454 -464 486
rect -432 454 -324 486
rect -292 454 -282 486
rect -474 414 -282 454
rect -474 382 -464 414
rect -432 382 -324 414
rect -292 382 -282 414
rect -474 341 -282 382
rect -474 309 -464 341
rect -432 309 -324 341
rect -292 309 -282 341
rect -474 269 -282 309
rect -474 237 -464 269
rect -432 237 -324 269
rect -292 237 -282 269
rect -474 197 -282 237
rect -474 165 -464 197
rect -432 165 -324 197
rect -292 165 -282 197
rect -474 124 -282 165
rect -474 92 -464 124
rect -432 92 -324 124
rect -292 92 -282 124
rect -474 52 -282 92
rect -474 20 -464 52
rect -432 20 -324 52
rect -292 20 -282 52
rect -474 -21 -282 20
rect -474 -53 -464 -21
rect -432 -53 -324 -21
rect -292 -53 -282 -21
rect -474 -93 -282 -53
rect -474 -125 -464 -93
rect -432 -125 -324 -93
rect -292 -125 -282 -93
rect -474 -166 -282 -125
rect -474 -198 -464 -166
rect -432 -198 -324 -166
rect -292 -198 -282 -166
rect -474 -238 -282 -198
rect -474 -270 -464 -238
rect -432 -270 -324 -238
rect -292 -270 -282 -238
rect -474 -310 -282 -270
rect -474 -342 -464 -310
rect -432 -342 -324 -310
rect -292 -342 -282 -310
rect -474 -383 -282 -342
rect -474 -415 -464 -383
rect -432 -415 -324 -383
rect -292 -415 -282 -383
rect -474 -455 -282 -415
rect -474 -487 -464 -455
rect -432 -487 -324 -455
rect -292 -487 -282 -455
rect -474 -528 -282 -487
rect -474 -560 -464 -528
rect -432 -560 -324 -528
rect -292 -560 -282 -528
rect -474 -600 -282 -560
rect -474 -632 -464 -600
rect -432 -632 -324 -600
rect -292 -632 -282 -600
rect -474 -672 -282 -632
rect -474 -704 -464 -672
rect -432 -704 -324 -672
rect -292 -704 -282 -672
rect -474 -745 -282 -704
rect -474 -777 -464 -745
rect -432 -777 -324 -745
rect -292 -777 -282 -745
rect -474 -817 -282 -777
rect -474 -849 -464 -817
rect -432 -849 -324 -817
rect -292 -849 -282 -817
rect -474 -890 -282 -849
rect -474 -922 -464 -890
rect -432 -922 -324 -890
rect -292 -922 -282 -890
rect -474 -962 -282 -922
rect -474 -994 -464 -962
rect -432 -994 -324 -962
rect -292 -994 -282 -962
rect -474 -1034 -282 -994
rect -196 986 196 996
rect -196 954 -186 986
rect -154 954 -101 986
rect -69 954 -16 986
rect 16 954 69 986
rect 101 954 154 986
rect 186 954 196 986
rect -196 911 196 954
rect -196 879 -186 911
rect -154 879 -101 911
rect -69 879 -16 911
rect 16 879 69 911
rect 101 879 154 911
rect 186 879 196 911
rect -196 836 196 879
rect -196 804 -186 836
rect -154 804 -101 836
rect -69 804 -16 836
rect 16 804 69 836
rect 101 804 154 836
rect 186 804 196 836
rect -196 762 196 804
rect -196 730 -186 762
rect -154 730 -101 762
rect -69 730 -16 762
rect 16 730 69 762
rect 101 730 154 762
rect 186 730 196 762
rect -196 687 196 730
rect -196 655 -186 687
rect -154 655 -101 687
rect -69 655 -16 687
rect 16 655 69 687
rect 101 655 154 687
rect 186 655 196 687
rect -196 612 196 655
rect -196 580 -186 612
rect -154 580 -101 612
rect -69 580 -16 612
rect 16 580 69 612
rect 101 580 154 612
rect 186 580 196 612
rect -196 538 196 580
rect -196 506 -186 538
rect -154 506 -101 538
rect -69 506 -16 538
rect 16 506 69 538
rect 101 506 154 538
rect 186 506 196 538
rect -196 463 196 506
rect -196 431 -186 463
rect -154 431 -101 463
rect -69 431 -16 463
rect 16 431 69 463
rect 101 431 154 463
rect 186 431 196 463
rect -196 389 196 431
rect -196 357 -186 389
rect -154 357 -101 389
rect -69 357 -16 389
rect 16 357 69 389
rect 101 357 154 389
rect 186 357 196 389
rect -196 314 196 357
rect -196 282 -186 314
rect -154 282 -101 314
rect -69 282 -16 314
rect 16 282 69 314
rect 101 282 154 314
rect 186 282 196 314
rect -196 239 196 282
rect -196 207 -186 239
rect -154 207 -101 239
rect -69 207 -16 239
rect 16 207 69 239
rect 101 207 154 239
rect 186 207 196 239
rect -196 165 196 207
rect -196 133 -186 165
rect -154 133 -101 165
rect -69 133 -16 165
rect 16 133 69 165
rect 101 133 154 165
rect 186 133 196 165
rect -196 90 196 133
rect -196 58 -186 90
rect -154 58 -101 90
rect -69 58 -16 90
rect 16 58 69 90
rect 101 58 154 90
rect 186 58 196 90
rect -196 16 196 58
rect -196 -16 -186 16
rect -154 -16 -101 16
rect -69 -16 -16 16
rect 16 -16 69 16
rect 101 -16 154 16
rect 186 -16 196 16
rect -196 -59 196 -16
rect -196 -91 -186 -59
rect -154 -91 -101 -59
rect -69 -91 -16 -59
rect 16 -91 69 -59
rect 101 -91 154 -59
rect 186 -91 196 -59
rect -196 -134 196 -91
rect -196 -166 -186 -134
rect -154 -166 -101 -134
rect -69 -166 -16 -134
rect 16 -166 69 -134
rect 101 -166 154 -134
rect 186 -166 196 -134
rect -196 -208 196 -166
rect -196 -240 -186 -208
rect -154 -240 -101 -208
rect -69 -240 -16 -208
rect 16 -240 69 -208
rect 101 -240 154 -208
rect 186 -240 196 -208
rect -196 -283 196 -240
rect -196 -315 -186 -283
rect -154 -315 -101 -283
rect -69 -315 -16 -283
rect 16 -315 69 -283
rect 101 -315 154 -283
rect 186 -315 196 -283
rect -196 -358 196 -315
rect -196 -390 -186 -358
rect -154 -390 -101 -358
rect -69 -390 -16 -358
rect 16 -390 69 -358
rect 101 -390 154 -358
rect 186 -390 196 -358
rect -196 -432 196 -390
rect -196 -464 -186 -432
rect -154 -464 -101 -432
rect -69 -464 -16 -432
rect 16 -464 69 -432
rect 101 -464 154 -432
rect 186 -464 196 -432
rect -196 -507 196 -464
rect -196 -539 -186 -507
rect -154 -539 -101 -507
rect -69 -539 -16 -507
rect 16 -539 69 -507
rect 101 -539 154 -507
rect 186 -539 196 -507
rect -196 -581 196 -539
rect -196 -613 -186 -581
rect -154 -613 -101 -581
rect -69 -613 -16 -581
rect 16 -613 69 -581
rect 101 -613 154 -581
rect 186 -613 196 -581
rect -196 -656 196 -613
rect -196 -688 -186 -656
rect -154 -688 -101 -656
rect -69 -688 -16 -656
rect 16 -688 69 -656
rect 101 -688 154 -656
rect 186 -688 196 -656
rect -196 -731 196 -688
rect -196 -763 -186 -731
rect -154 -763 -101 -731
rect -69 -763 -16 -731
rect 16 -763 69 -731
rect 101 -763 154 -731
rect 186 -763 196 -731
rect -196 -805 196 -763
rect -196 -837 -186 -805
rect -154 -837 -101 -805
rect -69 -837 -16 -805
rect 16 -837 69 -805
rect 101 -837 154 -805
rect 186 -837 196 -805
rect -196 -880 196 -837
rect -196 -912 -186 -880
rect -154 -912 -101 -880
rect -69 -912 -16 -880
rect 16 -912 69 -880
rect 101 -912 154 -880
rect 186 -912 196 -880
rect -196 -954 196 -912
rect -196 -986 -186 -954
rect -154 -986 -101 -954
rect -69 -986 -16 -954
rect 16 -986 69 -954
rect 101 -986 154 -954
rect 186 -986 196 -954
rect -196 -996 196 -986
rect 282 993 474 1034
rect 282 961 292 993
rect 324 961 432 993
rect 464 961 474 993
rect 282 921 474 961
rect 282 889 292 921
rect 324 889 432 921
rect 464 889 474 921
rect 282 848 474 889
rect 282 816 292 848
rect 324 816 432 848
rect 464 816 474 848
rect 282 776 474 816
rect 282 744 292 776
rect 324 744 432 776
rect 464 744 474 776
rect 282 703 474 744
rect 282 671 292 703
rect 324 671 432 703
rect 464 671 474 703
rect 282 631 474 671
rect 282 599 292 631
rect 324 599 432 631
rect 464 599 474 631
rect 282 559 474 599
rect 282 527 292 559
rect 324 527 432 559
rect 464 527 474 559
rect 282 486 474 527
rect 282 454 292 486
rect 324 454 432 486
rect 464 454 474 486
rect 282 414 474 454
rect 282 382 292 414
rect 324 382 432 414
rect 464 382 474 414
rect 282 341 474 382
rect 282 309 292 341
rect 324 309 432 341
rect 464 309 474 341
rect 282 269 474 309
rect 282 237 292 269
rect 324 237 432 269
rect 464 237 474 269
rect 282 197 474 237
rect 282 165 292 197
rect 324 165 432 197
rect 464 165 474 197
rect 282 124 474 165
rect 282 92 292 124
rect 324 92 432 124
rect 464 92 474 124
rect 282 52 474 92
rect 282 20 292 52
rect 324 20 432 52
rect 464 20 474 52
rect 282 -21 474 20
rect 282 -53 292 -21
rect 324 -53 432 -21
rect 464 -53 474 -21
rect 282 -93 474 -53
rect 282 -125 292 -93
rect 324 -125 432 -93
rect 464 -125 474 -93
rect 282 -166 474 -125
rect 282 -198 292 -166
rect 324 -198 432 -166
rect 464 -198 474 -166
rect 282 -238 474 -198
rect 282 -270 292 -238
rect 324 -270 432 -238
rect 464 -270 474 -238
rect 282 -310 474 -270
rect 282 -342 292 -310
rect 324 -342 432 -310
rect 464 -342 474 -310
rect 282 -383 474 -342
rect 282 -415 292 -383
rect 324 -415 432 -383
rect 464 -415 474 -383
rect 282 -455 474 -415
rect 282 -487 292 -455
rect 324 -487 432 -455
rect 464 -487 474 -455
rect 282 -528 474 -487
rect 282 -560 292 -528
rect 324 -560 432 -528
rect 464 -560 474 -528
rect 282 -600 474 -560
rect 282 -632 292 -600
rect 324 -632 432 -600
rect 464 -632 474 -600
rect 282 -672 474 -632
rect 282 -704 292 -672
rect 324 -704 432 -672
rect 464 -704 474 -672
rect 282 -745 474 -704
rect 282 -777 292 -745
rect 324 -777 432 -745
rect 464 -777 474 -745
rect 282 -817 474 -777
rect 282 -849 292 -817
rect 324 -849 432 -817
rect 464 -849 474 -817
rect 282 -890 474 -849
rect 282 -922 292 -890
rect 324 -922 432 -890
rect 464 -922 474 -890
rect 282 -962 474 -922
rect 282 -994 292 -962
rect 324 -994 432 -962
rect 464 -994 474 -962
rect -474 -1066 -464 -1034
rect -432 -1066 -324 -1034
rect -292 -1066 -282 -1034
rect -474 -1076 -282 -1066
rect 282 -1034 474 -994
rect 282 -1066 292 -1034
rect 324 -1066 432 -1034
rect 464 -1066 474 -1034
rect 282 -1076 474 -1066
rect -474 -1126 474 -1076
rect 680 1109 750 1146
rect 680 1077 699 1109
rect 731 1077 750 1109
rect 680 1041 750 1077
rect 680 1009 699 1041
rect 731 1009 750 1041
rect 680 973 750 1009
rect 680 941 699 973
rect 731 941 750 973
rect 680 904 750 941
rect 680 872 699 904
rect 731 872 750 904
rect 680 836 750 872
rect 680 804 699 836
rect 731 804 750 836
rect 680 768 750 804
rect 680 736 699 768
rect 731 736 750 768
rect 680 699 750 736
rect 680 667 699 699
rect 731 667 750 699
rect 680 631 750 667
rect 680 599 699 631
rect 731 599 750 631
rect 680 562 750 599
rect 680 530 699 562
rect 731 530 750 562
rect 680 494 750 530
rect 680 462 699 494
rect 731 462 750 494
rect 680 426 750 462
rect 680 394 699 426
rect 731 394 750 426
rect 680 357 750 394
rect 680 325 699 357
rect 731 325 750 357
rect 680 289 750 325
rect 680 257 699 289
rect 731 257 750 289
rect 680 221 750 257
rect 680 189 699 221
rect 731 189 750 221
rect 680 152 750 189
rect 680 120 699 152
rect 731 120 750 152
rect 680 84 750 120
rect 680 52 699 84
rect 731 52 750 84
rect 680 16 750 52
rect 680 -16 699 16
rect 731 -16 750 16
rect 680 -53 750 -16
rect 680 -85 699 -53
rect 731 -85 750 -53
rect 680 -121 750 -85
rect 680 -153 699 -121
rect 731 -153 750 -121
rect 680 -190 750 -153
rect 680 -222 699 -190
rect 731 -222 750 -190
rect 680 -258 750 -222
rect 680 -290 699 -258
rect 731 -290 750 -258
rect 680 -326 750 -290
rect 680 -358 699 -326
rect 731 -358 750 -326
rect 680 -395 750 -358
rect 680 -427 699 -395
rect 731 -427 750 -395
rect 680 -463 750 -427
rect 680 -495 699 -463
rect 731 -495 750 -463
rect 680 -531 750 -495
rect 680 -563 699 -531
rect 731 -563 750 -531
rect 680 -600 750 -563
rect 680 -632 699 -600
rect 731 -632 750 -600
rect 680 -668 750 -632
rect 680 -700 699 -668
rect 731 -700 750 -668
rect 680 -737 750 -700
rect 680 -769 699 -737
rect 731 -769 750 -737
rect 680 -805 750 -769
rect 680 -837 699 -805
rect 731 -837 750 -805
rect 680 -873 750 -837
rect 680 -905 699 -873
rect 731 -905 750 -873
rect 680 -942 750 -905
rect 680 -974 699 -942
rect 731 -974 750 -942
rect 680 -1010 750 -974
rect 680 -1042 699 -1010
rect 731 -1042 750 -1010
rect 680 -1078 750 -1042
rect 680 -1110 699 -1078
rect 731 -1110 750 -1078
rect -750 -1179 -731 -1147
rect -699 -1179 -680 -1147
rect -750 -1215 -680 -1179
rect -750 -1247 -731 -1215
rect -699 -1247 -680 -1215
rect -750 -1283 -680 -1247
rect -750 -1315 -731 -1283
rect -699 -1315 -680 -1283
rect -750 -1332 -680 -1315
rect 680 -1147 750 -1110
rect 680 -1179 699 -1147
rect 731 -1179 750 -1147
rect 680 -1215 750 -1179
rect 680 -1247 699 -1215
rect 731 -1247 750 -1215
rect 680 -1283 750 -1247
rect 680 -1315 699 -1283
rect 731 -1315 750 -1283
rect 680 -1332 750 -1315
rect -750 -1351 750 -1332
rect -750 -1383 -731 -1351
rect -699 -1383 -663 -1351
rect -631 -1383 -595 -1351
rect -563 -1383 -527 -1351
rect -495 -1383 -459 -1351
rect -427 -1383 -391 -1351
rect -359 -1383 -323 -1351
rect -291 -1383 -255 -1351
rect -223 -1383 -187 -1351
rect -155 -1383 -119 -1351
rect -87 -1383 -51 -1351
rect -19 -1383 18 -1351
rect 50 -1383 86 -1351
rect 118 -1383 154 -1351
rect 186 -1383 222 -1351
rect 254 -1383 290 -1351
rect 322 -1383 358 -1351
rect 390 -1383 426 -1351
rect 458 -1383 494 -1351
rect 526 -1383 562 -1351
rect 594 -1383 630 -1351
rect 662 -1383 699 -1351
rect 731 -1383 750 -1351
rect -750 -1402 750 -1383
<< labels >>
flabel comment s 0 0 0 0 0 FreeSans 1400 90 0 0 PLUS
flabel comment s -378 0 -378 0 0 FreeSans 1400 90 0 0 MINUS
flabel comment s 0 -1242 0 -1242 0 FreeSans 1000 0 0 0 pnpMPA
flabel comment s 0 1367 0 1367 0 FreeSans 1400 0 0 0 TIE
<< properties >>
string GDS_END 26310
string GDS_FILE por_devices.gds
string GDS_START 102
<< end >>
