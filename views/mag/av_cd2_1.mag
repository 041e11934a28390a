magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1298 -1308 2770 1852
<< nwell >>
rect -38 261 1510 582
<< pwell >>
rect 977 157 1257 203
rect 21 21 1451 157
rect 29 -17 63 21
<< scnmos >>
rect 100 47 130 131
rect 196 47 226 131
rect 386 47 416 131
rect 482 47 512 131
rect 578 47 608 131
rect 674 47 704 131
rect 770 47 800 131
rect 866 47 896 131
rect 1056 47 1086 177
rect 1246 47 1276 131
rect 1342 47 1372 131
<< scpmoshvt >>
rect 100 369 130 497
rect 196 369 226 497
rect 386 413 416 497
rect 482 413 512 497
rect 578 413 608 497
rect 674 413 704 497
rect 770 413 800 497
rect 866 413 896 497
rect 1056 297 1086 497
rect 1246 369 1276 497
rect 1342 369 1372 497
<< ndiff >>
rect 1003 133 1056 177
rect 47 93 100 131
rect 47 59 55 93
rect 89 59 100 93
rect 47 47 100 59
rect 130 110 196 131
rect 130 76 146 110
rect 180 76 196 110
rect 130 47 196 76
rect 226 93 279 131
rect 226 59 237 93
rect 271 59 279 93
rect 226 47 279 59
rect 333 110 386 131
rect 333 76 341 110
rect 375 76 386 110
rect 333 47 386 76
rect 416 93 482 131
rect 416 59 432 93
rect 466 59 482 93
rect 416 47 482 59
rect 512 47 578 131
rect 608 110 674 131
rect 608 76 624 110
rect 658 76 674 110
rect 608 47 674 76
rect 704 110 770 131
rect 704 76 720 110
rect 754 76 770 110
rect 704 47 770 76
rect 800 93 866 131
rect 800 59 816 93
rect 850 59 866 93
rect 800 47 866 59
rect 896 110 949 131
rect 896 76 907 110
rect 941 76 949 110
rect 896 47 949 76
rect 1003 99 1011 133
rect 1045 99 1056 133
rect 1003 47 1056 99
rect 1086 131 1231 177
rect 1086 93 1246 131
rect 1086 59 1149 93
rect 1183 59 1246 93
rect 1086 47 1246 59
rect 1276 110 1342 131
rect 1276 76 1292 110
rect 1326 76 1342 110
rect 1276 47 1342 76
rect 1372 93 1425 131
rect 1372 59 1383 93
rect 1417 59 1425 93
rect 1372 47 1425 59
<< pdiff >>
rect 47 485 100 497
rect 47 451 55 485
rect 89 451 100 485
rect 47 417 100 451
rect 47 383 55 417
rect 89 383 100 417
rect 47 369 100 383
rect 130 369 196 497
rect 226 446 279 497
rect 226 412 237 446
rect 271 412 279 446
rect 333 468 386 497
rect 333 434 341 468
rect 375 434 386 468
rect 333 413 386 434
rect 416 485 482 497
rect 416 451 432 485
rect 466 451 482 485
rect 416 413 482 451
rect 512 413 578 497
rect 608 468 674 497
rect 608 434 624 468
rect 658 434 674 468
rect 608 413 674 434
rect 704 468 770 497
rect 704 434 720 468
rect 754 434 770 468
rect 704 413 770 434
rect 800 485 866 497
rect 800 451 816 485
rect 850 451 866 485
rect 800 413 866 451
rect 896 468 949 497
rect 896 434 907 468
rect 941 434 949 468
rect 896 413 949 434
rect 1003 444 1056 497
rect 226 369 279 412
rect 1003 410 1011 444
rect 1045 410 1056 444
rect 1003 376 1056 410
rect 1003 342 1011 376
rect 1045 342 1056 376
rect 1003 297 1056 342
rect 1086 485 1139 497
rect 1086 451 1097 485
rect 1131 451 1139 485
rect 1086 417 1139 451
rect 1086 383 1097 417
rect 1131 383 1139 417
rect 1086 349 1139 383
rect 1193 446 1246 497
rect 1193 412 1201 446
rect 1235 412 1246 446
rect 1193 369 1246 412
rect 1276 369 1342 497
rect 1372 485 1425 497
rect 1372 451 1383 485
rect 1417 451 1425 485
rect 1372 417 1425 451
rect 1372 383 1383 417
rect 1417 383 1425 417
rect 1372 369 1425 383
rect 1086 315 1097 349
rect 1131 315 1139 349
rect 1086 297 1139 315
<< ndiffc >>
rect 55 59 89 93
rect 146 76 180 110
rect 237 59 271 93
rect 341 76 375 110
rect 432 59 466 93
rect 624 76 658 110
rect 720 76 754 110
rect 816 59 850 93
rect 907 76 941 110
rect 1011 99 1045 133
rect 1149 59 1183 93
rect 1292 76 1326 110
rect 1383 59 1417 93
<< pdiffc >>
rect 55 451 89 485
rect 55 383 89 417
rect 237 412 271 446
rect 341 434 375 468
rect 432 451 466 485
rect 624 434 658 468
rect 720 434 754 468
rect 816 451 850 485
rect 907 434 941 468
rect 1011 410 1045 444
rect 1011 342 1045 376
rect 1097 451 1131 485
rect 1097 383 1131 417
rect 1201 412 1235 446
rect 1383 451 1417 485
rect 1383 383 1417 417
rect 1097 315 1131 349
<< poly >>
rect 100 497 130 523
rect 196 497 226 523
rect 386 497 416 523
rect 482 497 512 523
rect 578 497 608 523
rect 674 497 704 523
rect 770 497 800 523
rect 866 497 896 523
rect 1056 497 1086 523
rect 1246 497 1276 523
rect 1342 497 1372 523
rect 100 265 130 369
rect 196 265 226 369
rect 386 265 416 413
rect 482 265 512 413
rect 578 265 608 413
rect 674 265 704 413
rect 770 265 800 413
rect 866 265 896 413
rect 1056 265 1086 297
rect 1246 265 1276 369
rect 1342 265 1372 369
rect 88 249 142 265
rect 88 215 98 249
rect 132 215 142 249
rect 88 199 142 215
rect 184 249 238 265
rect 184 215 194 249
rect 228 215 238 249
rect 184 199 238 215
rect 374 249 428 265
rect 374 215 384 249
rect 418 215 428 249
rect 374 199 428 215
rect 470 249 524 265
rect 470 215 480 249
rect 514 215 524 249
rect 470 199 524 215
rect 566 249 620 265
rect 566 215 576 249
rect 610 215 620 249
rect 566 199 620 215
rect 662 249 716 265
rect 662 215 672 249
rect 706 215 716 249
rect 662 199 716 215
rect 758 249 812 265
rect 758 215 768 249
rect 802 215 812 249
rect 758 199 812 215
rect 854 249 908 265
rect 854 215 864 249
rect 898 215 908 249
rect 854 199 908 215
rect 1044 249 1098 265
rect 1044 215 1054 249
rect 1088 215 1098 249
rect 1044 199 1098 215
rect 1234 249 1288 265
rect 1234 215 1244 249
rect 1278 215 1288 249
rect 1234 199 1288 215
rect 1330 249 1384 265
rect 1330 215 1340 249
rect 1374 215 1384 249
rect 1330 199 1384 215
rect 100 131 130 199
rect 196 131 226 199
rect 386 131 416 199
rect 482 131 512 199
rect 578 131 608 199
rect 674 131 704 199
rect 770 131 800 199
rect 866 131 896 199
rect 1056 177 1086 199
rect 1246 131 1276 199
rect 1342 131 1372 199
rect 100 21 130 47
rect 196 21 226 47
rect 386 21 416 47
rect 482 21 512 47
rect 578 21 608 47
rect 674 21 704 47
rect 770 21 800 47
rect 866 21 896 47
rect 1056 21 1086 47
rect 1246 21 1276 47
rect 1342 21 1372 47
<< polycont >>
rect 98 215 132 249
rect 194 215 228 249
rect 384 215 418 249
rect 480 215 514 249
rect 576 215 610 249
rect 672 215 706 249
rect 768 215 802 249
rect 864 215 898 249
rect 1054 215 1088 249
rect 1244 215 1278 249
rect 1340 215 1374 249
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
rect 1443 527 1472 561
rect 55 485 89 527
rect 432 485 466 527
rect 816 485 850 527
rect 1097 485 1131 527
rect 1383 485 1417 527
rect 39 451 55 485
rect 89 451 105 485
rect 341 468 375 484
rect 39 417 105 451
rect 237 446 271 462
rect 39 383 55 417
rect 89 383 105 417
rect 153 412 237 417
rect 153 391 271 412
rect 145 383 271 391
rect 316 434 341 446
rect 416 451 432 485
rect 466 451 482 485
rect 624 468 658 484
rect 316 412 375 434
rect 581 434 624 459
rect 581 418 658 434
rect 720 468 754 484
rect 800 451 816 485
rect 850 451 866 485
rect 907 468 941 484
rect 754 434 766 446
rect 581 417 615 418
rect 145 357 187 383
rect 145 333 179 357
rect 160 299 179 333
rect 213 265 247 323
rect 98 255 132 265
rect 29 249 132 255
rect 29 221 98 249
rect 29 153 63 221
rect 98 199 132 215
rect 194 249 247 265
rect 228 221 247 249
rect 194 199 228 215
rect 160 131 237 165
rect 316 161 350 412
rect 412 383 615 417
rect 720 417 766 434
rect 900 434 907 451
rect 900 417 941 434
rect 1011 444 1045 460
rect 720 412 934 417
rect 732 383 934 412
rect 412 265 446 383
rect 1011 376 1045 410
rect 489 289 508 323
rect 604 299 774 333
rect 870 315 898 349
rect 1011 333 1045 342
rect 986 323 1045 333
rect 489 265 523 289
rect 604 281 638 299
rect 384 249 446 265
rect 418 215 446 249
rect 384 199 446 215
rect 480 249 523 265
rect 514 221 523 249
rect 576 249 604 281
rect 740 292 774 299
rect 672 249 706 265
rect 740 258 802 292
rect 480 199 514 215
rect 576 199 610 215
rect 412 161 446 199
rect 672 194 706 215
rect 768 249 802 258
rect 768 199 802 215
rect 864 249 898 315
rect 949 299 1045 323
rect 1081 451 1097 485
rect 1131 451 1147 485
rect 1081 417 1147 451
rect 1201 446 1235 462
rect 1367 451 1383 485
rect 1417 451 1433 485
rect 1081 383 1097 417
rect 1131 383 1147 417
rect 1235 412 1333 446
rect 1201 396 1235 412
rect 1081 349 1147 383
rect 1081 315 1097 349
rect 1131 315 1147 349
rect 1299 349 1333 412
rect 1367 417 1433 451
rect 1367 383 1383 417
rect 1417 383 1433 417
rect 1299 333 1346 349
rect 949 289 1020 299
rect 949 249 983 289
rect 1225 265 1259 323
rect 1299 315 1312 333
rect 1054 249 1088 265
rect 1225 249 1278 265
rect 949 215 1009 249
rect 864 199 898 215
rect 145 110 180 131
rect 316 127 355 161
rect 412 127 550 161
rect 686 160 706 194
rect 975 161 1009 215
rect 1088 215 1113 249
rect 1225 221 1244 249
rect 1054 199 1113 215
rect 1244 199 1278 215
rect 1340 255 1374 265
rect 1340 249 1443 255
rect 1374 221 1443 249
rect 1340 199 1374 215
rect 1079 187 1113 199
rect 975 133 1045 161
rect 975 127 1011 133
rect 39 59 55 93
rect 89 59 105 93
rect 145 85 146 110
rect 321 126 355 127
rect 321 119 375 126
rect 146 60 180 76
rect 221 59 237 93
rect 271 59 287 93
rect 321 85 341 119
rect 516 110 550 127
rect 624 110 658 126
rect 341 60 375 76
rect 416 59 432 93
rect 466 59 482 93
rect 516 76 624 110
rect 624 60 658 76
rect 720 119 754 126
rect 907 119 941 126
rect 720 110 732 119
rect 934 110 941 119
rect 720 60 754 76
rect 800 59 816 93
rect 850 59 866 93
rect 1011 83 1045 99
rect 1292 131 1312 165
rect 1409 153 1443 221
rect 1292 110 1326 131
rect 907 60 941 76
rect 1133 59 1149 93
rect 1183 59 1199 93
rect 1292 60 1326 76
rect 1367 59 1383 93
rect 1417 59 1433 93
rect 55 17 89 59
rect 237 17 271 59
rect 432 17 466 59
rect 816 17 850 59
rect 1133 17 1167 59
rect 1383 17 1417 59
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
rect 1443 -17 1472 17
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
rect 126 299 160 333
rect 126 131 160 165
rect 237 131 271 165
rect 508 289 542 323
rect 836 315 870 349
rect 604 249 638 281
rect 604 247 610 249
rect 610 247 638 249
rect 1181 412 1201 446
rect 1201 412 1215 446
rect 1312 299 1346 333
rect 652 160 686 194
rect 1079 153 1113 187
rect 341 110 375 119
rect 341 85 375 110
rect 732 110 766 119
rect 732 85 754 110
rect 754 85 766 110
rect 900 110 934 119
rect 900 85 907 110
rect 907 85 934 110
rect 1312 131 1346 165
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
<< metal1 >>
rect 0 561 1472 592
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
rect 1443 527 1472 561
rect 0 496 1472 527
rect 519 443 799 448
rect 1169 446 1227 452
rect 1169 443 1181 446
rect 519 420 1181 443
rect 120 333 166 345
rect 120 299 126 333
rect 160 299 166 333
rect 519 329 547 420
rect 771 415 1181 420
rect 771 355 799 415
rect 1169 412 1181 415
rect 1215 412 1227 446
rect 1169 406 1227 412
rect 771 349 882 355
rect 120 287 166 299
rect 496 323 554 329
rect 496 289 508 323
rect 542 289 554 323
rect 771 318 836 349
rect 824 315 836 318
rect 870 315 882 349
rect 824 309 882 315
rect 1306 333 1352 345
rect 129 171 157 287
rect 496 283 554 289
rect 1306 299 1312 333
rect 1346 299 1352 333
rect 1306 287 1352 299
rect 592 281 650 287
rect 592 278 604 281
rect 584 247 604 278
rect 638 247 650 281
rect 584 241 650 247
rect 584 214 612 241
rect 351 186 612 214
rect 640 194 698 200
rect 351 184 379 186
rect 240 171 379 184
rect 114 165 172 171
rect 114 131 126 165
rect 160 131 172 165
rect 114 125 172 131
rect 225 165 379 171
rect 225 131 237 165
rect 271 156 379 165
rect 640 160 652 194
rect 686 184 698 194
rect 1067 187 1125 193
rect 1067 184 1079 187
rect 686 160 1079 184
rect 640 156 1079 160
rect 271 131 283 156
rect 225 125 283 131
rect 640 154 698 156
rect 640 134 683 154
rect 1067 153 1079 156
rect 1113 153 1125 187
rect 1315 171 1343 287
rect 1067 147 1125 153
rect 1300 165 1358 171
rect 640 130 675 134
rect 329 119 387 125
rect 329 85 341 119
rect 375 107 387 119
rect 584 107 675 130
rect 1300 131 1312 165
rect 1346 131 1358 165
rect 1300 125 1358 131
rect 375 102 675 107
rect 720 119 778 125
rect 375 85 612 102
rect 329 79 612 85
rect 720 85 732 119
rect 766 116 778 119
rect 888 119 946 125
rect 888 116 900 119
rect 766 88 900 116
rect 766 85 778 88
rect 720 79 778 85
rect 888 85 900 88
rect 934 85 946 119
rect 888 79 946 85
rect 0 17 1472 48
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
rect 1443 -17 1472 17
rect 0 -48 1472 -17
<< labels >>
rlabel metal1 s 29 -17 63 17 4 VGND
port 2 nsew
rlabel metal1 s 29 527 63 561 4 VPWR
port 3 nsew
rlabel pwell s 29 -17 63 17 4 VNB
port 4 nsew
rlabel nwell s 29 527 63 561 4 VPB
port 5 nsew
rlabel locali s 213 221 247 255 4 A_T
port 7 nsew
rlabel locali s 213 289 247 323 4 A_T
port 7 nsew
rlabel locali s 29 153 63 187 4 A_F
port 8 nsew
rlabel locali s 29 221 63 255 4 A_F
port 8 nsew
rlabel locali s 1225 221 1259 255 4 B_T
port 9 nsew
rlabel locali s 1225 289 1259 323 4 B_T
port 9 nsew
rlabel locali s 1409 153 1443 187 4 B_F
port 10 nsew
rlabel locali s 1409 221 1443 255 4 B_F
port 10 nsew
rlabel locali s 949 221 983 255 4 X
port 11 nsew
rlabel locali s 949 289 983 323 4 X
port 11 nsew
rlabel locali s 401 232 401 232 4 m
rlabel locali s 333 146 333 146 4 k
<< properties >>
string FIXED_BBOX 0 0 1472 544
string GENERATOR avlatch/magic/gds2mag.tcl from av_cd2_1.gds; do not edit
string MASKHINTS_HVTP 0 533 1472 544 0 333 64 533 262 377 350 533 932 377 1020 533 262 333 1020 377 0 261 1020 333 1122 333 1210 533 1408 333 1472 533 1122 261 1472 333 0 250 1472 261
string MASKHINTS_NPC 0 195 78 269 248 195 364 269 918 195 1034 269 1108 195 1224 269 1394 195 1472 269
string MASKHINTS_NSDM 0 202 1472 203 0 156 978 202 1256 156 1472 202 0 22 22 156 1450 22 1472 156 0 -38 1472 22
string MASKHINTS_PSDM 0 522 1472 582 0 344 22 522 304 344 978 388 1450 344 1472 522 0 272 978 344 1164 272 1472 344 0 271 1472 272
<< end >>
