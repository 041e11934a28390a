magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1298 -1308 2954 1852
<< nwell >>
rect -38 261 1694 582
<< pwell >>
rect 1455 157 1641 203
rect 15 21 1641 157
rect 29 -17 63 21
<< scnmos >>
rect 94 47 124 131
rect 190 47 220 131
rect 286 47 316 131
rect 382 47 412 131
rect 478 47 508 131
rect 574 47 604 131
rect 670 47 700 131
rect 766 47 796 131
rect 1052 47 1082 131
rect 1148 47 1178 131
rect 1340 47 1370 131
rect 1436 47 1466 131
rect 1532 47 1562 177
<< scpmoshvt >>
rect 94 413 124 497
rect 190 413 220 497
rect 286 413 316 497
rect 382 413 412 497
rect 478 413 508 497
rect 574 413 604 497
rect 670 413 700 497
rect 766 413 796 497
rect 956 413 986 497
rect 1148 413 1178 497
rect 1340 413 1370 497
rect 1436 413 1466 497
rect 1532 297 1562 497
<< ndiff >>
rect 1481 131 1532 177
rect 41 110 94 131
rect 41 76 49 110
rect 83 76 94 110
rect 41 47 94 76
rect 124 93 190 131
rect 124 59 140 93
rect 174 59 190 93
rect 124 47 190 59
rect 220 110 286 131
rect 220 76 236 110
rect 270 76 286 110
rect 220 47 286 76
rect 316 110 382 131
rect 316 76 332 110
rect 366 76 382 110
rect 316 47 382 76
rect 412 47 478 131
rect 508 93 574 131
rect 508 59 524 93
rect 558 59 574 93
rect 508 47 574 59
rect 604 110 670 131
rect 604 76 620 110
rect 654 76 670 110
rect 604 47 670 76
rect 700 93 766 131
rect 700 59 716 93
rect 750 59 766 93
rect 700 47 766 59
rect 796 110 849 131
rect 796 76 807 110
rect 841 76 849 110
rect 796 47 849 76
rect 999 110 1052 131
rect 999 76 1007 110
rect 1041 76 1052 110
rect 999 47 1052 76
rect 1082 93 1148 131
rect 1082 59 1098 93
rect 1132 59 1148 93
rect 1082 47 1148 59
rect 1178 110 1340 131
rect 1178 76 1242 110
rect 1276 76 1340 110
rect 1178 47 1340 76
rect 1370 47 1436 131
rect 1466 93 1532 131
rect 1466 59 1482 93
rect 1516 59 1532 93
rect 1466 47 1532 59
rect 1562 133 1615 177
rect 1562 99 1573 133
rect 1607 99 1615 133
rect 1562 47 1615 99
<< pdiff >>
rect 41 468 94 497
rect 41 434 49 468
rect 83 434 94 468
rect 41 413 94 434
rect 124 485 190 497
rect 124 451 140 485
rect 174 451 190 485
rect 124 413 190 451
rect 220 468 286 497
rect 220 434 236 468
rect 270 434 286 468
rect 220 413 286 434
rect 316 468 382 497
rect 316 434 332 468
rect 366 434 382 468
rect 316 413 382 434
rect 412 413 478 497
rect 508 485 574 497
rect 508 451 524 485
rect 558 451 574 485
rect 508 413 574 451
rect 604 413 670 497
rect 700 413 766 497
rect 796 468 849 497
rect 796 434 807 468
rect 841 434 849 468
rect 796 413 849 434
rect 903 468 956 497
rect 903 434 911 468
rect 945 434 956 468
rect 903 413 956 434
rect 986 468 1039 497
rect 986 434 997 468
rect 1031 434 1039 468
rect 986 413 1039 434
rect 1095 468 1148 497
rect 1095 434 1103 468
rect 1137 434 1148 468
rect 1095 413 1148 434
rect 1178 485 1340 497
rect 1178 451 1242 485
rect 1276 451 1340 485
rect 1178 413 1340 451
rect 1370 468 1436 497
rect 1370 434 1386 468
rect 1420 434 1436 468
rect 1370 413 1436 434
rect 1466 485 1532 497
rect 1466 451 1482 485
rect 1516 451 1532 485
rect 1466 413 1532 451
rect 1481 297 1532 413
rect 1562 444 1615 497
rect 1562 410 1573 444
rect 1607 410 1615 444
rect 1562 376 1615 410
rect 1562 342 1573 376
rect 1607 342 1615 376
rect 1562 297 1615 342
<< ndiffc >>
rect 49 76 83 110
rect 140 59 174 93
rect 236 76 270 110
rect 332 76 366 110
rect 524 59 558 93
rect 620 76 654 110
rect 716 59 750 93
rect 807 76 841 110
rect 1007 76 1041 110
rect 1098 59 1132 93
rect 1242 76 1276 110
rect 1482 59 1516 93
rect 1573 99 1607 133
<< pdiffc >>
rect 49 434 83 468
rect 140 451 174 485
rect 236 434 270 468
rect 332 434 366 468
rect 524 451 558 485
rect 807 434 841 468
rect 911 434 945 468
rect 997 434 1031 468
rect 1103 434 1137 468
rect 1242 451 1276 485
rect 1386 434 1420 468
rect 1482 451 1516 485
rect 1573 410 1607 444
rect 1573 342 1607 376
<< poly >>
rect 94 497 124 523
rect 190 497 220 523
rect 286 497 316 523
rect 382 497 412 523
rect 478 497 508 523
rect 574 497 604 523
rect 670 497 700 523
rect 766 497 796 523
rect 956 497 986 523
rect 1148 497 1178 523
rect 1340 497 1370 523
rect 1436 497 1466 523
rect 1532 497 1562 523
rect 94 265 124 413
rect 190 265 220 413
rect 286 265 316 413
rect 382 265 412 413
rect 478 265 508 413
rect 574 265 604 413
rect 670 265 700 413
rect 766 265 796 413
rect 956 265 986 413
rect 1148 337 1178 413
rect 1148 307 1286 337
rect 82 249 136 265
rect 82 215 92 249
rect 126 215 136 249
rect 82 199 136 215
rect 178 249 232 265
rect 178 215 188 249
rect 222 215 232 249
rect 178 199 232 215
rect 274 249 328 265
rect 274 215 284 249
rect 318 215 328 249
rect 274 199 328 215
rect 370 249 424 265
rect 370 215 380 249
rect 414 215 424 249
rect 370 199 424 215
rect 466 249 520 265
rect 466 215 476 249
rect 510 215 520 249
rect 466 199 520 215
rect 562 249 616 265
rect 562 215 572 249
rect 606 215 616 249
rect 562 199 616 215
rect 658 249 712 265
rect 658 215 668 249
rect 702 215 712 249
rect 658 199 712 215
rect 754 249 808 265
rect 754 215 764 249
rect 798 215 808 249
rect 754 199 808 215
rect 944 249 998 265
rect 944 215 954 249
rect 988 215 998 249
rect 944 199 998 215
rect 1040 249 1094 265
rect 1040 215 1050 249
rect 1084 215 1094 249
rect 1040 199 1094 215
rect 1136 249 1190 265
rect 1136 215 1146 249
rect 1180 215 1190 249
rect 1136 199 1190 215
rect 1232 249 1286 307
rect 1340 265 1370 413
rect 1436 265 1466 413
rect 1532 265 1562 297
rect 1232 215 1242 249
rect 1276 215 1286 249
rect 1232 199 1286 215
rect 1328 249 1382 265
rect 1328 215 1338 249
rect 1372 215 1382 249
rect 1328 199 1382 215
rect 1424 249 1478 265
rect 1424 215 1434 249
rect 1468 215 1478 249
rect 1424 199 1478 215
rect 1520 249 1574 265
rect 1520 215 1530 249
rect 1564 215 1574 249
rect 1520 199 1574 215
rect 94 131 124 199
rect 190 131 220 199
rect 286 131 316 199
rect 382 131 412 199
rect 478 131 508 199
rect 574 131 604 199
rect 670 131 700 199
rect 766 131 796 199
rect 1052 131 1082 199
rect 1148 131 1178 199
rect 1340 131 1370 199
rect 1436 131 1466 199
rect 1532 177 1562 199
rect 94 21 124 47
rect 190 21 220 47
rect 286 21 316 47
rect 382 21 412 47
rect 478 21 508 47
rect 574 21 604 47
rect 670 21 700 47
rect 766 21 796 47
rect 1052 21 1082 47
rect 1148 21 1178 47
rect 1340 21 1370 47
rect 1436 21 1466 47
rect 1532 21 1562 47
<< polycont >>
rect 92 215 126 249
rect 188 215 222 249
rect 284 215 318 249
rect 380 215 414 249
rect 476 215 510 249
rect 572 215 606 249
rect 668 215 702 249
rect 764 215 798 249
rect 954 215 988 249
rect 1050 215 1084 249
rect 1146 215 1180 249
rect 1242 215 1276 249
rect 1338 215 1372 249
rect 1434 215 1468 249
rect 1530 215 1564 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1656 561
rect 140 485 174 527
rect 524 485 558 527
rect 1242 485 1276 527
rect 1482 485 1516 527
rect 49 468 83 484
rect 83 434 90 459
rect 124 451 140 485
rect 174 451 190 485
rect 236 468 270 484
rect 49 418 90 434
rect 56 417 90 418
rect 332 468 366 484
rect 236 417 270 434
rect 366 434 474 468
rect 508 451 524 485
rect 558 451 574 485
rect 807 468 841 484
rect 608 459 773 468
rect 338 425 366 434
rect 332 418 366 425
rect 56 383 270 417
rect 440 417 474 434
rect 608 434 739 459
rect 608 417 642 434
rect 440 383 642 417
rect 807 417 841 434
rect 911 468 945 484
rect 807 410 866 417
rect 807 383 867 410
rect 832 376 867 383
rect 312 323 591 333
rect 216 265 250 299
rect 305 299 591 323
rect 702 299 799 333
rect 305 289 346 299
rect 305 265 339 289
rect 557 265 591 299
rect 92 249 126 265
rect 188 249 250 265
rect 222 221 250 249
rect 284 249 339 265
rect 92 199 126 215
rect 188 199 222 215
rect 318 221 339 249
rect 380 255 414 265
rect 476 255 510 265
rect 380 249 397 255
rect 476 249 523 255
rect 284 199 318 215
rect 380 199 414 215
rect 510 215 523 249
rect 557 249 606 265
rect 557 221 572 249
rect 476 187 523 215
rect 572 199 606 215
rect 668 249 702 265
rect 668 199 702 215
rect 764 249 799 299
rect 798 221 799 249
rect 833 255 867 376
rect 911 384 945 434
rect 997 468 1031 484
rect 1103 468 1137 484
rect 1031 434 1048 459
rect 997 418 1048 434
rect 1137 434 1158 459
rect 1103 425 1158 434
rect 1226 451 1242 485
rect 1276 451 1292 485
rect 1386 468 1420 484
rect 1466 451 1482 485
rect 1516 451 1532 485
rect 1573 459 1607 460
rect 1103 418 1137 425
rect 1014 384 1048 418
rect 1386 391 1420 434
rect 1573 444 1627 459
rect 911 350 939 384
rect 1014 350 1084 384
rect 1050 333 1084 350
rect 1366 357 1420 391
rect 1488 391 1535 417
rect 1607 410 1627 444
rect 1573 391 1627 410
rect 1488 383 1536 391
rect 1501 357 1536 383
rect 1366 333 1400 357
rect 1050 299 1400 333
rect 833 221 873 255
rect 764 199 798 215
rect 448 161 523 187
rect 839 194 873 221
rect 954 249 988 265
rect 1050 255 1084 265
rect 1056 249 1084 255
rect 954 194 988 215
rect 1146 249 1180 265
rect 1242 255 1276 265
rect 1050 199 1084 215
rect 1118 215 1146 217
rect 1248 249 1276 255
rect 839 187 988 194
rect 839 161 929 187
rect 56 127 270 161
rect 56 126 90 127
rect 49 110 90 126
rect 83 85 90 110
rect 236 110 270 127
rect 440 153 523 161
rect 632 160 929 161
rect 440 127 482 153
rect 632 127 877 160
rect 963 160 988 187
rect 1118 187 1180 215
rect 1152 183 1180 187
rect 332 119 366 126
rect 440 119 474 127
rect 632 126 666 127
rect 49 60 83 76
rect 124 59 140 93
rect 174 59 190 93
rect 338 110 366 119
rect 236 60 270 76
rect 434 85 474 119
rect 620 110 666 126
rect 400 76 474 85
rect 332 60 366 76
rect 508 59 524 93
rect 558 59 574 93
rect 654 85 666 110
rect 807 110 841 127
rect 620 60 654 76
rect 700 59 716 93
rect 750 59 766 93
rect 807 60 841 76
rect 1007 119 1041 126
rect 1007 110 1014 119
rect 1242 110 1276 215
rect 1338 249 1372 265
rect 1338 194 1372 215
rect 1434 249 1468 289
rect 1502 265 1536 357
rect 1573 376 1632 391
rect 1607 342 1632 376
rect 1573 326 1632 342
rect 1502 249 1564 265
rect 1502 215 1530 249
rect 1434 199 1468 215
rect 1505 199 1564 215
rect 1318 165 1372 194
rect 1505 165 1539 199
rect 1318 131 1539 165
rect 1598 161 1632 326
rect 1573 133 1632 161
rect 1318 119 1352 131
rect 1007 60 1041 76
rect 1082 59 1098 93
rect 1132 59 1148 93
rect 1344 85 1352 119
rect 1607 127 1632 133
rect 1242 60 1276 76
rect 1466 59 1482 93
rect 1516 59 1532 93
rect 1573 83 1607 99
rect 140 17 174 59
rect 524 17 558 59
rect 716 17 750 59
rect 1098 17 1132 59
rect 1482 17 1516 59
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1656 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 949 527 983 561
rect 1041 527 1075 561
rect 1133 527 1167 561
rect 1225 527 1259 561
rect 1317 527 1351 561
rect 1409 527 1443 561
rect 1501 527 1535 561
rect 1593 527 1627 561
rect 304 434 332 459
rect 332 434 338 459
rect 304 425 338 434
rect 739 425 773 459
rect 216 299 250 333
rect 668 299 702 333
rect 120 215 126 249
rect 126 215 154 249
rect 397 249 431 255
rect 397 221 414 249
rect 414 221 431 249
rect 668 215 702 249
rect 1158 425 1192 459
rect 939 350 973 384
rect 1454 383 1488 417
rect 1434 289 1468 323
rect 1022 249 1056 255
rect 1022 221 1050 249
rect 1050 221 1056 249
rect 1214 249 1248 255
rect 1214 221 1242 249
rect 1242 221 1248 249
rect 929 153 963 187
rect 1118 153 1152 187
rect 304 110 338 119
rect 304 85 332 110
rect 332 85 338 110
rect 400 85 434 119
rect 1014 110 1048 119
rect 1014 85 1041 110
rect 1041 85 1048 110
rect 1310 85 1344 119
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 1041 -17 1075 17
rect 1133 -17 1167 17
rect 1225 -17 1259 17
rect 1317 -17 1351 17
rect 1409 -17 1443 17
rect 1501 -17 1535 17
rect 1593 -17 1627 17
<< metal1 >>
rect 0 561 1656 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1656 561
rect 0 496 1656 527
rect 292 459 350 465
rect 292 456 304 459
rect 120 428 304 456
rect 120 381 148 428
rect 292 425 304 428
rect 338 425 350 459
rect 292 419 350 425
rect 727 459 785 465
rect 727 425 739 459
rect 773 456 785 459
rect 1146 459 1204 465
rect 773 428 1072 456
rect 773 425 785 428
rect 727 419 785 425
rect 1044 407 1072 428
rect 1146 425 1158 459
rect 1192 425 1204 459
rect 1146 419 1204 425
rect 1161 414 1204 419
rect 1442 417 1500 423
rect 1442 414 1454 417
rect 382 388 651 407
rect 52 353 148 381
rect 234 381 651 388
rect 933 384 979 396
rect 234 379 699 381
rect 234 360 410 379
rect 52 176 80 353
rect 234 339 262 360
rect 204 333 262 339
rect 204 299 216 333
rect 250 299 262 333
rect 204 293 262 299
rect 382 261 410 360
rect 623 353 699 379
rect 656 339 699 353
rect 933 350 939 384
rect 973 350 979 384
rect 1044 388 1081 407
rect 1044 379 1109 388
rect 1161 386 1454 414
rect 1053 360 1109 379
rect 1442 383 1454 386
rect 1488 383 1500 417
rect 1442 377 1500 383
rect 656 333 714 339
rect 933 338 979 350
rect 656 299 668 333
rect 702 299 714 333
rect 942 330 979 338
rect 1081 330 1109 360
rect 942 302 1053 330
rect 1081 329 1440 330
rect 1081 323 1480 329
rect 1081 302 1434 323
rect 656 293 714 299
rect 1025 261 1053 302
rect 1412 292 1434 302
rect 1422 289 1434 292
rect 1468 289 1480 323
rect 1422 283 1480 289
rect 382 255 443 261
rect 1010 255 1068 261
rect 108 249 166 255
rect 108 215 120 249
rect 154 246 166 249
rect 154 218 262 246
rect 382 224 397 255
rect 154 215 166 218
rect 108 209 166 215
rect 234 184 262 218
rect 385 221 397 224
rect 431 221 443 255
rect 385 215 443 221
rect 656 249 714 255
rect 656 215 668 249
rect 702 215 714 249
rect 1010 221 1022 255
rect 1056 252 1068 255
rect 1202 255 1260 261
rect 1202 252 1214 255
rect 1056 224 1214 252
rect 1056 221 1068 224
rect 1010 215 1068 221
rect 1202 221 1214 224
rect 1248 221 1260 255
rect 1202 215 1260 221
rect 656 214 714 215
rect 643 209 714 214
rect 643 186 699 209
rect 923 187 969 199
rect 52 158 152 176
rect 52 148 199 158
rect 234 156 410 184
rect 643 162 671 186
rect 124 130 199 148
rect 171 116 199 130
rect 382 125 410 156
rect 566 134 671 162
rect 923 153 929 187
rect 963 184 969 187
rect 1106 187 1164 193
rect 1106 184 1118 187
rect 963 156 1118 184
rect 963 153 969 156
rect 923 141 969 153
rect 1106 153 1118 156
rect 1152 153 1164 187
rect 1106 147 1164 153
rect 292 119 350 125
rect 292 116 304 119
rect 171 88 304 116
rect 292 85 304 88
rect 338 85 350 119
rect 292 79 350 85
rect 382 119 446 125
rect 382 85 400 119
rect 434 107 446 119
rect 566 116 594 134
rect 479 107 594 116
rect 434 88 594 107
rect 1002 119 1060 125
rect 434 85 507 88
rect 382 79 507 85
rect 1002 85 1014 119
rect 1048 116 1060 119
rect 1298 119 1356 125
rect 1298 116 1310 119
rect 1048 88 1310 116
rect 1048 85 1060 88
rect 1002 79 1060 85
rect 1298 85 1310 88
rect 1344 85 1356 119
rect 1298 79 1356 85
rect 0 17 1656 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1656 17
rect 0 -48 1656 -17
<< labels >>
rlabel metal1 s 29 -17 63 17 4 VGND
port 2 nsew
rlabel metal1 s 29 527 63 561 4 VPWR
port 3 nsew
rlabel pwell s 29 -17 63 17 4 VNB
port 4 nsew
rlabel nwell s 29 527 63 561 4 VPB
port 5 nsew
rlabel locali s 765 221 799 255 4 A
port 7 nsew
rlabel locali s 765 289 799 323 4 A
port 7 nsew
rlabel locali s 489 153 523 187 4 B
port 8 nsew
rlabel locali s 489 221 523 255 4 B
port 8 nsew
rlabel locali s 305 221 339 255 4 C
port 9 nsew
rlabel locali s 305 289 339 323 4 C
port 9 nsew
rlabel locali s 1593 357 1627 391 4 X
port 10 nsew
rlabel locali s 1593 425 1627 459 4 X
port 10 nsew
rlabel locali s 928 370 928 370 4 y
rlabel locali s 1024 93 1024 93 4 k
<< properties >>
string FIXED_BBOX 0 0 1656 544
string GENERATOR avlatch/magic/gds2mag.tcl from av_th23_1.gds; do not edit
string MASKHINTS_HVTP 0 533 1656 544 0 377 58 533 832 377 920 533 1022 377 1112 533 1214 377 1304 533 0 261 1496 377 1598 261 1656 533 0 250 1656 261
string MASKHINTS_NPC 0 195 72 269 818 195 934 269 1584 195 1656 269
string MASKHINTS_NSDM 0 202 1656 203 0 156 1456 202 0 22 16 156 874 22 974 156 1640 22 1656 202 0 -38 1656 22
string MASKHINTS_PSDM 0 522 1656 582 0 388 16 522 0 272 1456 388 1640 272 1656 522 0 271 1656 272
<< end >>
