magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1298 -1308 2862 1852
<< nwell >>
rect -38 261 1602 582
<< pwell >>
rect 115 157 1357 203
rect 17 21 1547 157
rect 29 -17 63 21
<< scnmos >>
rect 96 47 126 131
rect 288 47 318 177
rect 384 47 414 177
rect 480 47 510 177
rect 672 47 702 177
rect 768 47 798 177
rect 960 47 990 177
rect 1056 47 1086 177
rect 1248 47 1278 177
rect 1438 47 1468 131
<< scpmoshvt >>
rect 96 369 126 497
rect 288 357 318 497
rect 384 357 414 497
rect 480 357 510 497
rect 672 357 702 497
rect 768 357 798 497
rect 960 357 990 497
rect 1056 357 1086 497
rect 1248 357 1278 497
rect 1438 369 1468 497
<< ndiff >>
rect 141 131 288 177
rect 43 110 96 131
rect 43 76 51 110
rect 85 76 96 110
rect 43 47 96 76
rect 126 93 288 131
rect 126 59 190 93
rect 224 59 288 93
rect 126 47 288 59
rect 318 47 384 177
rect 414 133 480 177
rect 414 99 430 133
rect 464 99 480 133
rect 414 47 480 99
rect 510 47 672 177
rect 702 161 768 177
rect 702 127 718 161
rect 752 127 768 161
rect 702 93 768 127
rect 702 59 718 93
rect 752 59 768 93
rect 702 47 768 59
rect 798 47 960 177
rect 990 133 1056 177
rect 990 99 1006 133
rect 1040 99 1056 133
rect 990 47 1056 99
rect 1086 47 1248 177
rect 1278 161 1331 177
rect 1278 127 1289 161
rect 1323 127 1331 161
rect 1278 93 1331 127
rect 1278 59 1289 93
rect 1323 59 1331 93
rect 1278 47 1331 59
rect 1385 110 1438 131
rect 1385 76 1393 110
rect 1427 76 1438 110
rect 1385 47 1438 76
rect 1468 93 1521 131
rect 1468 59 1479 93
rect 1513 59 1521 93
rect 1468 47 1521 59
<< pdiff >>
rect 43 446 96 497
rect 43 412 51 446
rect 85 412 96 446
rect 43 369 96 412
rect 126 485 288 497
rect 126 451 190 485
rect 224 451 288 485
rect 126 417 288 451
rect 126 383 190 417
rect 224 383 288 417
rect 126 369 288 383
rect 141 357 288 369
rect 318 357 384 497
rect 414 474 480 497
rect 414 440 430 474
rect 464 440 480 474
rect 414 406 480 440
rect 414 372 430 406
rect 464 372 480 406
rect 414 357 480 372
rect 510 357 672 497
rect 702 485 768 497
rect 702 451 718 485
rect 752 451 768 485
rect 702 417 768 451
rect 702 383 718 417
rect 752 383 768 417
rect 702 357 768 383
rect 798 357 960 497
rect 990 474 1056 497
rect 990 440 1006 474
rect 1040 440 1056 474
rect 990 406 1056 440
rect 990 372 1006 406
rect 1040 372 1056 406
rect 990 357 1056 372
rect 1086 357 1248 497
rect 1278 485 1331 497
rect 1278 451 1289 485
rect 1323 451 1331 485
rect 1278 417 1331 451
rect 1278 383 1289 417
rect 1323 383 1331 417
rect 1278 357 1331 383
rect 1385 446 1438 497
rect 1385 412 1393 446
rect 1427 412 1438 446
rect 1385 369 1438 412
rect 1468 485 1521 497
rect 1468 451 1479 485
rect 1513 451 1521 485
rect 1468 417 1521 451
rect 1468 383 1479 417
rect 1513 383 1521 417
rect 1468 369 1521 383
<< ndiffc >>
rect 51 76 85 110
rect 190 59 224 93
rect 430 99 464 133
rect 718 127 752 161
rect 718 59 752 93
rect 1006 99 1040 133
rect 1289 127 1323 161
rect 1289 59 1323 93
rect 1393 76 1427 110
rect 1479 59 1513 93
<< pdiffc >>
rect 51 412 85 446
rect 190 451 224 485
rect 190 383 224 417
rect 430 440 464 474
rect 430 372 464 406
rect 718 451 752 485
rect 718 383 752 417
rect 1006 440 1040 474
rect 1006 372 1040 406
rect 1289 451 1323 485
rect 1289 383 1323 417
rect 1393 412 1427 446
rect 1479 451 1513 485
rect 1479 383 1513 417
<< poly >>
rect 96 497 126 523
rect 288 497 318 523
rect 384 497 414 523
rect 480 497 510 523
rect 672 497 702 523
rect 768 497 798 523
rect 960 497 990 523
rect 1056 497 1086 523
rect 1248 497 1278 523
rect 1438 497 1468 523
rect 96 265 126 369
rect 288 337 318 357
rect 180 307 318 337
rect 84 249 138 265
rect 84 215 94 249
rect 128 215 138 249
rect 84 199 138 215
rect 180 249 234 307
rect 384 265 414 357
rect 480 265 510 357
rect 672 337 702 357
rect 564 307 702 337
rect 768 337 798 357
rect 768 307 906 337
rect 180 215 190 249
rect 224 215 234 249
rect 180 199 234 215
rect 276 249 330 265
rect 276 215 286 249
rect 320 215 330 249
rect 276 199 330 215
rect 372 249 426 265
rect 372 215 382 249
rect 416 215 426 249
rect 372 199 426 215
rect 468 249 522 265
rect 468 215 478 249
rect 512 215 522 249
rect 468 199 522 215
rect 564 249 618 307
rect 564 215 574 249
rect 608 215 618 249
rect 564 199 618 215
rect 660 249 714 265
rect 660 215 670 249
rect 704 215 714 249
rect 660 199 714 215
rect 756 249 810 265
rect 756 215 766 249
rect 800 215 810 249
rect 756 199 810 215
rect 852 249 906 307
rect 960 265 990 357
rect 1056 265 1086 357
rect 1248 337 1278 357
rect 1140 307 1278 337
rect 852 215 862 249
rect 896 215 906 249
rect 852 199 906 215
rect 948 249 1002 265
rect 948 215 958 249
rect 992 215 1002 249
rect 948 199 1002 215
rect 1044 249 1098 265
rect 1044 215 1054 249
rect 1088 215 1098 249
rect 1044 199 1098 215
rect 1140 249 1194 307
rect 1438 265 1468 369
rect 1140 215 1150 249
rect 1184 215 1194 249
rect 1140 199 1194 215
rect 1236 249 1290 265
rect 1236 215 1246 249
rect 1280 215 1290 249
rect 1236 199 1290 215
rect 1426 249 1480 265
rect 1426 215 1436 249
rect 1470 215 1480 249
rect 1426 199 1480 215
rect 96 131 126 199
rect 288 177 318 199
rect 384 177 414 199
rect 480 177 510 199
rect 672 177 702 199
rect 768 177 798 199
rect 960 177 990 199
rect 1056 177 1086 199
rect 1248 177 1278 199
rect 1438 131 1468 199
rect 96 21 126 47
rect 288 21 318 47
rect 384 21 414 47
rect 480 21 510 47
rect 672 21 702 47
rect 768 21 798 47
rect 960 21 990 47
rect 1056 21 1086 47
rect 1248 21 1278 47
rect 1438 21 1468 47
<< polycont >>
rect 94 215 128 249
rect 190 215 224 249
rect 286 215 320 249
rect 382 215 416 249
rect 478 215 512 249
rect 574 215 608 249
rect 670 215 704 249
rect 766 215 800 249
rect 862 215 896 249
rect 958 215 992 249
rect 1054 215 1088 249
rect 1150 215 1184 249
rect 1246 215 1280 249
rect 1436 215 1470 249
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
rect 1535 527 1564 561
rect 190 485 224 527
rect 51 446 85 462
rect 174 451 190 485
rect 224 451 240 485
rect 430 474 464 490
rect 718 485 752 527
rect 85 412 140 440
rect 51 396 140 412
rect 106 349 140 396
rect 174 417 240 451
rect 174 383 190 417
rect 224 383 240 417
rect 397 440 430 459
rect 464 440 546 459
rect 397 425 546 440
rect 702 451 718 485
rect 752 451 768 485
rect 1006 474 1040 490
rect 1289 485 1323 527
rect 1477 485 1511 527
rect 397 406 464 425
rect 397 372 430 406
rect 702 417 768 451
rect 836 440 1006 459
rect 1273 451 1289 485
rect 1323 451 1339 485
rect 836 425 1040 440
rect 397 357 464 372
rect 602 362 634 391
rect 430 356 464 357
rect 581 357 634 362
rect 702 383 718 417
rect 752 383 768 417
rect 1006 406 1040 425
rect 1108 406 1184 440
rect 802 357 938 391
rect 1006 362 1040 372
rect 1150 391 1184 406
rect 1273 417 1339 451
rect 106 333 155 349
rect 581 333 636 357
rect 802 349 836 357
rect 106 322 196 333
rect 106 315 224 322
rect 121 299 224 315
rect 532 328 636 333
rect 532 299 615 328
rect 766 323 836 349
rect 1006 328 1082 362
rect 1150 357 1205 391
rect 1273 383 1289 417
rect 1323 383 1339 417
rect 1393 446 1427 462
rect 1463 451 1479 485
rect 1513 451 1529 485
rect 1393 406 1395 412
rect 1463 417 1529 451
rect 1393 396 1427 406
rect 1463 383 1479 417
rect 1513 383 1529 417
rect 162 288 224 299
rect 546 289 615 299
rect 765 315 836 323
rect 1289 315 1317 322
rect 546 288 608 289
rect 94 249 128 265
rect 190 249 224 288
rect 286 255 320 265
rect 292 249 320 255
rect 94 199 128 215
rect 190 165 224 215
rect 190 161 218 165
rect 106 131 218 161
rect 286 161 320 215
rect 382 249 416 265
rect 478 249 512 265
rect 574 249 608 288
rect 670 255 704 265
rect 765 255 800 315
rect 1289 288 1351 315
rect 1289 265 1323 288
rect 862 255 896 265
rect 416 215 478 249
rect 512 215 532 249
rect 382 199 416 215
rect 478 199 532 215
rect 676 249 800 255
rect 704 221 766 249
rect 574 199 608 215
rect 670 199 704 215
rect 891 249 896 255
rect 958 249 992 265
rect 1054 249 1088 265
rect 766 199 800 215
rect 992 215 1054 249
rect 1150 255 1184 265
rect 1088 215 1108 217
rect 862 199 896 215
rect 958 199 992 215
rect 498 187 532 199
rect 106 127 224 131
rect 286 127 363 161
rect 498 153 506 187
rect 1054 183 1108 215
rect 1150 199 1184 215
rect 1246 249 1323 265
rect 1280 221 1323 249
rect 1409 265 1443 323
rect 1535 315 1538 333
rect 1501 299 1538 315
rect 1409 249 1470 265
rect 1409 221 1436 249
rect 1246 199 1280 215
rect 1436 199 1470 215
rect 106 126 140 127
rect 51 110 140 126
rect 85 85 140 110
rect 329 119 363 127
rect 430 133 464 149
rect 51 60 85 76
rect 174 59 190 93
rect 224 59 240 93
rect 329 85 362 119
rect 702 127 718 161
rect 752 127 768 161
rect 464 99 602 119
rect 430 85 602 99
rect 702 93 768 127
rect 1006 133 1040 149
rect 430 83 464 85
rect 702 59 718 93
rect 752 59 768 93
rect 896 99 1006 119
rect 896 85 1040 99
rect 1074 127 1108 183
rect 1504 161 1538 299
rect 1273 127 1289 161
rect 1323 127 1339 161
rect 1074 119 1116 127
rect 1074 93 1205 119
rect 1082 85 1205 93
rect 1273 93 1339 127
rect 1395 127 1538 161
rect 1395 126 1429 127
rect 1393 119 1429 126
rect 1006 83 1040 85
rect 1273 59 1289 93
rect 1323 59 1339 93
rect 1407 110 1429 119
rect 1427 85 1429 110
rect 1393 60 1427 76
rect 1463 59 1479 93
rect 1513 59 1529 93
rect 190 17 224 59
rect 718 17 752 59
rect 1289 17 1323 59
rect 1477 17 1511 59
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
rect 1535 -17 1564 17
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
rect 546 425 580 459
rect 802 425 836 459
rect 634 357 668 391
rect 1074 406 1108 440
rect 938 357 972 391
rect 498 299 532 333
rect 1082 328 1116 362
rect 1205 357 1239 391
rect 1395 412 1427 440
rect 1427 412 1429 440
rect 1395 406 1429 412
rect 1317 315 1351 349
rect 122 215 128 249
rect 128 215 156 249
rect 258 249 292 255
rect 258 221 286 249
rect 286 221 292 249
rect 218 131 252 165
rect 642 249 676 255
rect 642 221 670 249
rect 670 221 676 249
rect 857 249 891 255
rect 857 221 862 249
rect 862 221 891 249
rect 938 215 958 249
rect 958 215 972 249
rect 1150 249 1184 255
rect 1150 221 1184 249
rect 506 153 540 187
rect 1501 315 1535 349
rect 362 85 396 119
rect 602 85 636 119
rect 862 85 896 119
rect 1006 99 1040 133
rect 1205 85 1239 119
rect 1373 110 1407 119
rect 1373 85 1393 110
rect 1393 85 1407 110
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
<< metal1 >>
rect 0 561 1564 592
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
rect 1535 527 1564 561
rect 0 496 1564 527
rect 534 459 592 465
rect 534 425 546 459
rect 580 456 592 459
rect 790 459 848 465
rect 790 456 802 459
rect 580 428 802 456
rect 580 425 592 428
rect 534 419 592 425
rect 790 425 802 428
rect 836 425 848 459
rect 1062 440 1120 446
rect 1062 437 1074 440
rect 790 419 848 425
rect 1009 406 1074 437
rect 1108 406 1120 440
rect 1009 400 1120 406
rect 1383 440 1441 446
rect 1383 406 1395 440
rect 1429 406 1441 440
rect 1383 400 1441 406
rect 1009 397 1037 400
rect 622 391 680 397
rect 622 357 634 391
rect 668 388 680 391
rect 926 391 1037 397
rect 668 360 870 388
rect 668 357 680 360
rect 622 351 680 357
rect 486 333 544 339
rect 486 320 498 333
rect 385 319 498 320
rect 365 299 498 319
rect 532 299 544 333
rect 365 293 544 299
rect 842 319 870 360
rect 926 357 938 391
rect 972 360 1037 391
rect 1193 391 1251 397
rect 1070 362 1128 368
rect 972 357 984 360
rect 926 351 984 357
rect 1070 328 1082 362
rect 1116 359 1128 362
rect 1116 328 1153 359
rect 1193 357 1205 391
rect 1239 388 1251 391
rect 1398 388 1441 400
rect 1239 360 1320 388
rect 1398 360 1514 388
rect 1239 357 1251 360
rect 1193 351 1251 357
rect 1292 355 1320 360
rect 1486 359 1514 360
rect 1486 355 1532 359
rect 1070 322 1153 328
rect 1125 320 1153 322
rect 1292 349 1363 355
rect 365 292 529 293
rect 365 291 413 292
rect 842 291 1037 319
rect 1125 292 1256 320
rect 1292 318 1317 349
rect 1305 315 1317 318
rect 1351 315 1363 349
rect 1486 349 1547 355
rect 1486 331 1501 349
rect 1305 309 1363 315
rect 1489 315 1501 331
rect 1535 315 1547 349
rect 1489 309 1547 315
rect 246 255 304 261
rect 110 252 168 255
rect 246 252 258 255
rect 110 249 258 252
rect 110 215 122 249
rect 156 224 258 249
rect 156 215 168 224
rect 246 221 258 224
rect 292 221 304 255
rect 246 215 304 221
rect 110 209 168 215
rect 365 191 393 291
rect 860 261 888 291
rect 630 255 688 261
rect 630 252 642 255
rect 332 184 393 191
rect 289 171 393 184
rect 206 165 393 171
rect 206 131 218 165
rect 252 163 393 165
rect 433 224 642 252
rect 252 156 360 163
rect 252 134 317 156
rect 252 131 264 134
rect 206 125 264 131
rect 433 130 461 224
rect 630 221 642 224
rect 676 221 688 255
rect 630 215 688 221
rect 845 255 903 261
rect 845 221 857 255
rect 891 221 903 255
rect 845 215 903 221
rect 932 249 978 261
rect 932 215 938 249
rect 972 215 978 249
rect 1009 252 1037 291
rect 1138 255 1196 261
rect 1138 252 1150 255
rect 1009 224 1150 252
rect 1138 221 1150 224
rect 1184 221 1196 255
rect 1138 215 1196 221
rect 932 203 978 215
rect 494 187 552 193
rect 494 153 506 187
rect 540 184 552 187
rect 932 184 961 203
rect 1228 184 1256 292
rect 540 156 961 184
rect 1136 158 1256 184
rect 1125 156 1256 158
rect 540 153 552 156
rect 494 147 552 153
rect 400 125 461 130
rect 994 133 1052 139
rect 350 119 461 125
rect 350 85 362 119
rect 396 102 461 119
rect 590 119 648 125
rect 396 96 428 102
rect 396 88 413 96
rect 396 85 408 88
rect 350 79 408 85
rect 590 85 602 119
rect 636 107 648 119
rect 850 119 908 125
rect 850 107 862 119
rect 636 85 862 107
rect 896 85 908 119
rect 994 99 1006 133
rect 1040 130 1052 133
rect 1125 130 1164 156
rect 1040 102 1153 130
rect 1193 119 1251 125
rect 1040 99 1052 102
rect 994 93 1052 99
rect 590 79 908 85
rect 1193 85 1205 119
rect 1239 116 1251 119
rect 1361 119 1419 125
rect 1361 116 1373 119
rect 1239 88 1373 116
rect 1239 85 1251 88
rect 1193 79 1251 85
rect 1361 85 1373 88
rect 1407 85 1419 119
rect 1361 79 1419 85
rect 0 17 1564 48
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
rect 1535 -17 1564 17
rect 0 -48 1564 -17
<< labels >>
rlabel metal1 s 29 -17 63 17 4 VGND
port 2 nsew
rlabel metal1 s 29 527 63 561 4 VPWR
port 3 nsew
rlabel pwell s 29 -17 63 17 4 VNB
port 4 nsew
rlabel nwell s 29 527 63 561 4 VPB
port 5 nsew
rlabel locali s 1409 221 1443 255 4 A
port 7 nsew
rlabel locali s 1409 289 1443 323 4 A
port 7 nsew
rlabel locali s 765 221 799 255 4 TE
port 8 nsew
rlabel locali s 765 289 799 323 4 TE
port 8 nsew
rlabel locali s 397 357 431 391 4 Z
port 9 nsew
rlabel locali s 397 425 431 459 4 Z
port 9 nsew
<< properties >>
string FIXED_BBOX 0 0 1564 544
string GENERATOR avlatch/magic/gds2mag.tcl from av_sbtbuf_4.gds; do not edit
string MASKHINTS_HVTP 0 533 1564 544 0 333 60 533 162 333 252 533 0 321 252 333 546 321 636 533 834 321 924 533 1122 321 1212 533 1314 333 1402 533 1504 333 1564 533 1314 321 1564 333 0 250 1564 321
string MASKHINTS_NPC 0 195 74 269 1300 195 1416 269 1490 195 1564 269
string MASKHINTS_NSDM 0 202 1564 203 0 156 116 202 1356 156 1564 202 0 22 18 156 1546 22 1564 156 0 -38 1564 22
string MASKHINTS_PSDM 0 522 1564 582 0 344 18 522 1546 344 1564 522 0 332 116 344 1356 332 1564 344 0 271 1564 332
<< end >>
