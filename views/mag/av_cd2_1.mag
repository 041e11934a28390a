magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1298 -1308 2862 1852
<< nwell >>
rect -38 261 1602 582
<< pwell >>
rect 1375 183 1563 203
rect 1 21 1563 183
rect 29 -17 63 21
<< scnmos >>
rect 80 47 110 157
rect 240 47 270 157
rect 400 47 430 157
rect 560 47 590 157
rect 720 47 750 157
rect 880 47 910 157
rect 1040 47 1070 157
rect 1200 47 1230 157
rect 1454 47 1484 177
<< scpmoshvt >>
rect 80 329 110 497
rect 240 329 270 497
rect 400 329 430 497
rect 560 329 590 497
rect 720 329 750 497
rect 880 329 910 497
rect 1040 329 1070 497
rect 1200 329 1230 497
rect 1454 297 1484 497
<< ndiff >>
rect 27 123 80 157
rect 27 89 35 123
rect 69 89 80 123
rect 27 47 80 89
rect 110 123 240 157
rect 110 89 158 123
rect 192 89 240 123
rect 110 47 240 89
rect 270 123 400 157
rect 270 89 318 123
rect 352 89 400 123
rect 270 47 400 89
rect 430 93 560 157
rect 430 59 478 93
rect 512 59 560 93
rect 430 47 560 59
rect 590 123 720 157
rect 590 89 638 123
rect 672 89 720 123
rect 590 47 720 89
rect 750 93 880 157
rect 750 59 798 93
rect 832 59 880 93
rect 750 47 880 59
rect 910 123 1040 157
rect 910 89 958 123
rect 992 89 1040 123
rect 910 47 1040 89
rect 1070 123 1200 157
rect 1070 89 1118 123
rect 1152 89 1200 123
rect 1070 47 1200 89
rect 1230 123 1283 157
rect 1230 89 1241 123
rect 1275 89 1283 123
rect 1230 47 1283 89
rect 1401 133 1454 177
rect 1401 99 1409 133
rect 1443 99 1454 133
rect 1401 47 1454 99
rect 1484 161 1537 177
rect 1484 127 1495 161
rect 1529 127 1537 161
rect 1484 93 1537 127
rect 1484 59 1495 93
rect 1529 59 1537 93
rect 1484 47 1537 59
<< pdiff >>
rect 27 485 80 497
rect 27 451 35 485
rect 69 451 80 485
rect 27 417 80 451
rect 27 383 35 417
rect 69 383 80 417
rect 27 329 80 383
rect 110 329 240 497
rect 270 460 400 497
rect 270 426 318 460
rect 352 426 400 460
rect 270 392 400 426
rect 270 358 318 392
rect 352 358 400 392
rect 270 329 400 358
rect 430 485 560 497
rect 430 451 478 485
rect 512 451 560 485
rect 430 417 560 451
rect 430 383 478 417
rect 512 383 560 417
rect 430 329 560 383
rect 590 329 720 497
rect 750 329 880 497
rect 910 460 1040 497
rect 910 426 958 460
rect 992 426 1040 460
rect 910 392 1040 426
rect 910 358 958 392
rect 992 358 1040 392
rect 910 329 1040 358
rect 1070 329 1200 497
rect 1230 460 1283 497
rect 1230 426 1241 460
rect 1275 426 1283 460
rect 1230 392 1283 426
rect 1230 358 1241 392
rect 1275 358 1283 392
rect 1230 329 1283 358
rect 1401 444 1454 497
rect 1401 410 1409 444
rect 1443 410 1454 444
rect 1401 376 1454 410
rect 1401 342 1409 376
rect 1443 342 1454 376
rect 1401 297 1454 342
rect 1484 485 1537 497
rect 1484 451 1495 485
rect 1529 451 1537 485
rect 1484 417 1537 451
rect 1484 383 1495 417
rect 1529 383 1537 417
rect 1484 349 1537 383
rect 1484 315 1495 349
rect 1529 315 1537 349
rect 1484 297 1537 315
<< ndiffc >>
rect 35 89 69 123
rect 158 89 192 123
rect 318 89 352 123
rect 478 59 512 93
rect 638 89 672 123
rect 798 59 832 93
rect 958 89 992 123
rect 1118 89 1152 123
rect 1241 89 1275 123
rect 1409 99 1443 133
rect 1495 127 1529 161
rect 1495 59 1529 93
<< pdiffc >>
rect 35 451 69 485
rect 35 383 69 417
rect 318 426 352 460
rect 318 358 352 392
rect 478 451 512 485
rect 478 383 512 417
rect 958 426 992 460
rect 958 358 992 392
rect 1241 426 1275 460
rect 1241 358 1275 392
rect 1409 410 1443 444
rect 1409 342 1443 376
rect 1495 451 1529 485
rect 1495 383 1529 417
rect 1495 315 1529 349
<< poly >>
rect 80 497 110 523
rect 240 497 270 523
rect 400 497 430 523
rect 560 497 590 523
rect 720 497 750 523
rect 880 497 910 523
rect 1040 497 1070 523
rect 1200 497 1230 523
rect 1454 497 1484 523
rect 80 265 110 329
rect 240 265 270 329
rect 400 265 430 329
rect 560 265 590 329
rect 720 265 750 329
rect 880 265 910 329
rect 1040 265 1070 329
rect 1200 265 1230 329
rect 1454 265 1484 297
rect 68 249 122 265
rect 68 215 78 249
rect 112 215 122 249
rect 68 199 122 215
rect 228 249 282 265
rect 228 215 238 249
rect 272 215 282 249
rect 228 199 282 215
rect 388 249 442 265
rect 388 215 398 249
rect 432 215 442 249
rect 388 199 442 215
rect 548 249 602 265
rect 548 215 558 249
rect 592 215 602 249
rect 548 199 602 215
rect 708 249 762 265
rect 708 215 718 249
rect 752 215 762 249
rect 708 199 762 215
rect 868 249 922 265
rect 868 215 878 249
rect 912 215 922 249
rect 868 199 922 215
rect 1028 249 1082 265
rect 1028 215 1038 249
rect 1072 215 1082 249
rect 1028 199 1082 215
rect 1188 249 1242 265
rect 1188 215 1198 249
rect 1232 215 1242 249
rect 1188 199 1242 215
rect 1442 249 1496 265
rect 1442 215 1452 249
rect 1486 215 1496 249
rect 1442 199 1496 215
rect 80 157 110 199
rect 240 157 270 199
rect 400 157 430 199
rect 560 157 590 199
rect 720 157 750 199
rect 880 157 910 199
rect 1040 157 1070 199
rect 1200 157 1230 199
rect 1454 177 1484 199
rect 80 21 110 47
rect 240 21 270 47
rect 400 21 430 47
rect 560 21 590 47
rect 720 21 750 47
rect 880 21 910 47
rect 1040 21 1070 47
rect 1200 21 1230 47
rect 1454 21 1484 47
<< polycont >>
rect 78 215 112 249
rect 238 215 272 249
rect 398 215 432 249
rect 558 215 592 249
rect 718 215 752 249
rect 878 215 912 249
rect 1038 215 1072 249
rect 1198 215 1232 249
rect 1452 215 1486 249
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
rect 29 485 63 527
rect 465 485 499 527
rect 19 451 35 485
rect 69 451 85 485
rect 19 417 85 451
rect 19 383 35 417
rect 69 383 85 417
rect 318 460 352 476
rect 352 426 394 459
rect 318 425 394 426
rect 462 451 478 485
rect 512 451 528 485
rect 570 471 924 493
rect 318 392 352 425
rect 170 357 250 391
rect 462 417 528 451
rect 562 459 924 471
rect 596 437 604 459
rect 958 460 992 476
rect 1050 471 1275 493
rect 1495 485 1529 527
rect 462 383 478 417
rect 512 383 528 417
rect 683 376 689 410
rect 958 392 992 426
rect 1026 460 1275 471
rect 1026 459 1241 460
rect 1060 437 1084 459
rect 170 333 204 357
rect 318 342 352 358
rect 655 349 689 376
rect 890 358 958 391
rect 1133 391 1173 417
rect 992 383 1173 391
rect 1241 392 1275 426
rect 992 358 1167 383
rect 890 357 1167 358
rect 121 299 204 333
rect 121 265 155 299
rect 250 292 305 308
rect 78 249 155 265
rect 112 221 155 249
rect 238 274 305 292
rect 238 258 284 274
rect 238 249 272 258
rect 398 255 432 265
rect 78 199 112 215
rect 238 199 272 215
rect 397 249 432 255
rect 397 215 398 249
rect 523 265 541 281
rect 581 265 615 323
rect 655 315 752 349
rect 890 342 992 357
rect 890 333 924 342
rect 523 249 615 265
rect 523 247 558 249
rect 507 221 558 247
rect 397 187 432 215
rect 592 221 615 249
rect 718 249 752 315
rect 786 323 924 333
rect 820 299 924 323
rect 1041 299 1143 357
rect 1241 342 1275 358
rect 1409 444 1443 460
rect 1409 376 1443 410
rect 1391 342 1409 349
rect 1391 333 1443 342
rect 1343 299 1409 333
rect 1479 451 1495 485
rect 1529 451 1545 485
rect 1479 417 1545 451
rect 1479 383 1495 417
rect 1529 383 1545 417
rect 1479 349 1545 383
rect 1479 315 1495 349
rect 1529 315 1545 349
rect 878 255 912 265
rect 958 255 992 274
rect 1109 281 1143 299
rect 878 249 992 255
rect 558 199 592 215
rect 798 229 878 249
rect 718 199 752 215
rect 820 215 878 229
rect 912 221 992 249
rect 1038 255 1072 265
rect 1038 249 1075 255
rect 820 195 832 215
rect 878 199 912 215
rect 1072 215 1075 249
rect 1109 247 1152 281
rect 1477 265 1495 281
rect 1038 199 1075 215
rect 35 131 90 165
rect 397 165 524 187
rect 340 153 352 161
rect 397 153 596 165
rect 35 123 69 131
rect 35 73 69 89
rect 158 123 192 139
rect 306 127 352 153
rect 490 131 596 153
rect 655 139 992 161
rect 1041 153 1075 199
rect 318 123 352 127
rect 158 85 170 89
rect 562 119 596 131
rect 638 127 992 139
rect 638 123 689 127
rect 158 73 192 85
rect 318 73 352 89
rect 462 59 478 93
rect 512 59 528 93
rect 562 85 570 119
rect 672 99 689 123
rect 958 123 992 127
rect 638 73 672 89
rect 782 59 798 93
rect 832 59 848 93
rect 958 73 992 89
rect 1118 123 1152 247
rect 1198 255 1232 265
rect 1198 249 1351 255
rect 1232 221 1351 249
rect 1198 199 1232 215
rect 1317 153 1351 221
rect 1452 249 1495 265
rect 1486 247 1495 249
rect 1486 221 1511 247
rect 1452 199 1486 215
rect 1241 123 1275 139
rect 1118 73 1152 89
rect 1220 89 1241 119
rect 1220 85 1275 89
rect 1241 73 1275 85
rect 1409 83 1443 99
rect 1479 127 1495 161
rect 1529 127 1545 161
rect 1479 93 1545 127
rect 1479 59 1495 93
rect 1529 59 1545 93
rect 465 17 499 59
rect 786 17 820 59
rect 1495 17 1529 59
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
rect 394 425 428 459
rect 250 357 284 391
rect 562 425 596 459
rect 890 425 924 459
rect 649 376 683 410
rect 1026 425 1060 459
rect 1173 383 1207 417
rect 305 274 339 308
rect 489 247 523 281
rect 786 289 820 323
rect 958 274 992 308
rect 1309 299 1343 333
rect 1409 299 1443 333
rect 786 195 820 229
rect 90 131 124 165
rect 306 153 340 187
rect 170 89 192 119
rect 192 89 204 119
rect 170 85 204 89
rect 570 85 604 119
rect 958 89 992 123
rect 1495 247 1529 281
rect 1186 85 1220 119
rect 1409 133 1443 165
rect 1409 131 1443 133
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
rect 382 459 440 465
rect 382 425 394 459
rect 428 456 440 459
rect 550 459 608 465
rect 550 456 562 459
rect 428 428 562 456
rect 428 425 440 428
rect 382 419 440 425
rect 550 425 562 428
rect 596 425 608 459
rect 550 419 608 425
rect 878 459 936 465
rect 878 425 890 459
rect 924 456 936 459
rect 1014 459 1072 465
rect 1014 456 1026 459
rect 924 428 1026 456
rect 924 425 936 428
rect 878 419 936 425
rect 1014 425 1026 428
rect 1060 425 1072 459
rect 1014 419 1072 425
rect 1167 417 1213 429
rect 637 410 695 416
rect 238 391 296 397
rect 238 357 250 391
rect 284 388 296 391
rect 637 388 649 410
rect 284 376 649 388
rect 683 376 695 410
rect 284 370 695 376
rect 1167 383 1173 417
rect 1207 414 1213 417
rect 1207 407 1442 414
rect 1207 386 1526 407
rect 1207 383 1213 386
rect 1167 371 1213 383
rect 1414 379 1526 386
rect 284 360 680 370
rect 284 357 296 360
rect 238 351 296 357
rect 1297 333 1355 339
rect 1297 330 1309 333
rect 774 323 832 329
rect 774 320 786 323
rect 326 314 502 320
rect 293 308 502 314
rect 293 274 305 308
rect 339 292 502 308
rect 721 305 786 320
rect 339 277 354 292
rect 474 289 502 292
rect 717 289 786 305
rect 820 289 832 323
rect 1252 320 1309 330
rect 474 287 520 289
rect 474 281 535 287
rect 339 274 351 277
rect 293 268 351 274
rect 474 261 489 281
rect 477 247 489 261
rect 523 247 535 281
rect 717 283 832 289
rect 952 308 1146 320
rect 717 278 749 283
rect 477 241 535 247
rect 709 277 749 278
rect 709 250 745 277
rect 952 274 958 308
rect 992 292 1146 308
rect 992 274 998 292
rect 952 262 998 274
rect 294 187 352 193
rect 294 184 306 187
rect 93 177 306 184
rect 84 165 306 177
rect 84 131 90 165
rect 124 156 306 165
rect 124 131 130 156
rect 294 153 306 156
rect 340 153 352 187
rect 709 184 737 250
rect 774 229 832 235
rect 774 204 786 229
rect 294 147 352 153
rect 493 156 737 184
rect 768 195 786 204
rect 820 195 832 229
rect 768 189 832 195
rect 1118 204 1146 292
rect 1246 299 1309 320
rect 1343 299 1355 333
rect 1246 293 1355 299
rect 1397 333 1455 339
rect 1397 299 1409 333
rect 1443 299 1455 333
rect 1397 293 1455 299
rect 1246 292 1280 293
rect 1246 204 1274 292
rect 768 176 817 189
rect 1118 176 1274 204
rect 84 119 130 131
rect 158 119 216 125
rect 158 85 170 119
rect 204 104 216 119
rect 493 104 521 156
rect 204 85 521 104
rect 158 79 521 85
rect 558 119 616 125
rect 558 85 570 119
rect 604 104 616 119
rect 768 104 796 176
rect 1412 171 1440 293
rect 1498 287 1526 379
rect 1483 281 1541 287
rect 1483 247 1495 281
rect 1529 247 1541 281
rect 1483 241 1541 247
rect 1397 165 1455 171
rect 604 85 796 104
rect 558 79 796 85
rect 173 76 521 79
rect 573 76 796 79
rect 952 123 998 135
rect 1397 131 1409 165
rect 1443 131 1455 165
rect 1397 125 1455 131
rect 952 89 958 123
rect 992 116 998 123
rect 1174 119 1232 125
rect 1174 116 1186 119
rect 992 89 1186 116
rect 952 88 1186 89
rect 952 77 998 88
rect 1174 85 1186 88
rect 1220 85 1232 119
rect 1174 79 1232 85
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
rlabel locali s 1041 153 1075 187 4 A_T
port 7 nsew
rlabel locali s 1041 221 1075 255 4 A_T
port 7 nsew
rlabel locali s 1317 153 1351 187 4 A_F
port 8 nsew
rlabel locali s 1317 221 1351 255 4 A_F
port 8 nsew
rlabel locali s 121 221 155 255 4 B_T
port 9 nsew
rlabel locali s 121 289 155 323 4 B_T
port 9 nsew
rlabel locali s 581 221 615 255 4 B_F
port 10 nsew
rlabel locali s 581 289 615 323 4 B_F
port 10 nsew
rlabel locali s 397 153 431 187 4 X
port 11 nsew
rlabel locali s 397 221 431 255 4 X
port 11 nsew
rlabel locali s 175 106 175 106 4 st
<< properties >>
string FIXED_BBOX 0 0 1564 544
string GENERATOR avlatch/magic/gds2mag.tcl from av_cd2_1.gds; do not edit
string MASKHINTS_HVTP 0 533 1564 544 0 293 44 533 1266 293 1418 533 0 261 1418 293 1520 261 1564 533 0 250 1564 261
string MASKHINTS_NPC 0 195 58 269 132 195 218 269 292 195 378 269 452 195 538 269 612 195 698 269 772 195 858 269 932 195 1018 269 1092 195 1178 269 1252 195 1432 269 1506 195 1564 269
string MASKHINTS_NSDM 0 202 1564 203 0 182 1376 202 0 22 2 182 1562 22 1564 202 0 -38 1564 22
string MASKHINTS_PSDM 0 522 1564 582 0 304 2 522 0 272 1376 304 1562 272 1564 522 0 271 1564 272
<< end >>
