magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1298 -1308 2770 1852
<< nwell >>
rect -38 261 1510 582
<< pwell >>
rect 19 157 205 203
rect 1265 157 1453 203
rect 19 21 1453 157
rect 29 -17 63 21
<< scnmos >>
rect 98 47 128 177
rect 194 47 224 131
rect 290 47 320 131
rect 386 47 416 131
rect 482 47 512 131
rect 768 47 798 131
rect 864 47 894 131
rect 960 47 990 131
rect 1056 47 1086 131
rect 1152 47 1182 131
rect 1344 47 1374 177
<< scpmoshvt >>
rect 98 297 128 497
rect 194 413 224 497
rect 386 413 416 497
rect 482 413 512 497
rect 578 413 608 497
rect 768 413 798 497
rect 960 413 990 497
rect 1056 413 1086 497
rect 1152 413 1182 497
rect 1248 413 1278 497
rect 1344 297 1374 497
<< ndiff >>
rect 45 133 98 177
rect 45 99 53 133
rect 87 99 98 133
rect 45 47 98 99
rect 128 131 179 177
rect 1291 161 1344 177
rect 128 93 194 131
rect 128 59 144 93
rect 178 59 194 93
rect 128 47 194 59
rect 224 47 290 131
rect 320 110 386 131
rect 320 76 336 110
rect 370 76 386 110
rect 320 47 386 76
rect 416 47 482 131
rect 512 93 565 131
rect 512 59 523 93
rect 557 59 565 93
rect 512 47 565 59
rect 715 110 768 131
rect 715 76 723 110
rect 757 76 768 110
rect 715 47 768 76
rect 798 93 864 131
rect 798 59 814 93
rect 848 59 864 93
rect 798 47 864 59
rect 894 47 960 131
rect 990 110 1056 131
rect 990 76 1006 110
rect 1040 76 1056 110
rect 990 47 1056 76
rect 1086 47 1152 131
rect 1182 93 1235 131
rect 1182 59 1193 93
rect 1227 59 1235 93
rect 1182 47 1235 59
rect 1291 127 1299 161
rect 1333 127 1344 161
rect 1291 93 1344 127
rect 1291 59 1299 93
rect 1333 59 1344 93
rect 1291 47 1344 59
rect 1374 133 1427 177
rect 1374 99 1385 133
rect 1419 99 1427 133
rect 1374 47 1427 99
<< pdiff >>
rect 45 444 98 497
rect 45 410 53 444
rect 87 410 98 444
rect 45 376 98 410
rect 45 342 53 376
rect 87 342 98 376
rect 45 297 98 342
rect 128 485 194 497
rect 128 451 144 485
rect 178 451 194 485
rect 128 413 194 451
rect 224 468 277 497
rect 224 434 235 468
rect 269 434 277 468
rect 224 413 277 434
rect 333 468 386 497
rect 333 434 341 468
rect 375 434 386 468
rect 333 413 386 434
rect 416 468 482 497
rect 416 434 432 468
rect 466 434 482 468
rect 416 413 482 434
rect 512 468 578 497
rect 512 434 528 468
rect 562 434 578 468
rect 512 413 578 434
rect 608 485 661 497
rect 608 451 619 485
rect 653 451 661 485
rect 608 413 661 451
rect 715 468 768 497
rect 715 434 723 468
rect 757 434 768 468
rect 715 413 768 434
rect 798 485 851 497
rect 798 451 809 485
rect 843 451 851 485
rect 798 413 851 451
rect 907 485 960 497
rect 907 451 915 485
rect 949 451 960 485
rect 907 413 960 451
rect 990 468 1056 497
rect 990 434 1006 468
rect 1040 434 1056 468
rect 990 413 1056 434
rect 1086 468 1152 497
rect 1086 434 1102 468
rect 1136 434 1152 468
rect 1086 413 1152 434
rect 1182 468 1248 497
rect 1182 434 1198 468
rect 1232 434 1248 468
rect 1182 413 1248 434
rect 1278 485 1344 497
rect 1278 451 1294 485
rect 1328 451 1344 485
rect 1278 413 1344 451
rect 128 297 179 413
rect 1293 297 1344 413
rect 1374 444 1427 497
rect 1374 410 1385 444
rect 1419 410 1427 444
rect 1374 376 1427 410
rect 1374 342 1385 376
rect 1419 342 1427 376
rect 1374 297 1427 342
<< ndiffc >>
rect 53 99 87 133
rect 144 59 178 93
rect 336 76 370 110
rect 523 59 557 93
rect 723 76 757 110
rect 814 59 848 93
rect 1006 76 1040 110
rect 1193 59 1227 93
rect 1299 127 1333 161
rect 1299 59 1333 93
rect 1385 99 1419 133
<< pdiffc >>
rect 53 410 87 444
rect 53 342 87 376
rect 144 451 178 485
rect 235 434 269 468
rect 341 434 375 468
rect 432 434 466 468
rect 528 434 562 468
rect 619 451 653 485
rect 723 434 757 468
rect 809 451 843 485
rect 915 451 949 485
rect 1006 434 1040 468
rect 1102 434 1136 468
rect 1198 434 1232 468
rect 1294 451 1328 485
rect 1385 410 1419 444
rect 1385 342 1419 376
<< poly >>
rect 98 497 128 523
rect 194 497 224 523
rect 386 497 416 523
rect 482 497 512 523
rect 578 497 608 523
rect 768 497 798 523
rect 960 497 990 523
rect 1056 497 1086 523
rect 1152 497 1182 523
rect 1248 497 1278 523
rect 1344 497 1374 523
rect 98 265 128 297
rect 194 265 224 413
rect 386 265 416 413
rect 482 265 512 413
rect 578 265 608 413
rect 768 265 798 413
rect 960 265 990 413
rect 1056 265 1086 413
rect 1152 265 1182 413
rect 1248 265 1278 413
rect 1344 265 1374 297
rect 86 249 140 265
rect 86 215 96 249
rect 130 215 140 249
rect 86 199 140 215
rect 182 249 236 265
rect 182 215 192 249
rect 226 215 236 249
rect 182 199 236 215
rect 278 249 332 265
rect 278 215 288 249
rect 322 215 332 249
rect 278 199 332 215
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
rect 756 249 810 265
rect 756 215 766 249
rect 800 215 810 249
rect 756 199 810 215
rect 852 249 906 265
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
rect 1140 249 1194 265
rect 1140 215 1150 249
rect 1184 215 1194 249
rect 1140 199 1194 215
rect 1236 249 1290 265
rect 1236 215 1246 249
rect 1280 215 1290 249
rect 1236 199 1290 215
rect 1332 249 1386 265
rect 1332 215 1342 249
rect 1376 215 1386 249
rect 1332 199 1386 215
rect 98 177 128 199
rect 194 131 224 199
rect 290 131 320 199
rect 386 131 416 199
rect 482 131 512 199
rect 768 131 798 199
rect 864 131 894 199
rect 960 131 990 199
rect 1056 131 1086 199
rect 1152 131 1182 199
rect 1344 177 1374 199
rect 98 21 128 47
rect 194 21 224 47
rect 290 21 320 47
rect 386 21 416 47
rect 482 21 512 47
rect 768 21 798 47
rect 864 21 894 47
rect 960 21 990 47
rect 1056 21 1086 47
rect 1152 21 1182 47
rect 1344 21 1374 47
<< polycont >>
rect 96 215 130 249
rect 192 215 226 249
rect 288 215 322 249
rect 384 215 418 249
rect 480 215 514 249
rect 576 215 610 249
rect 766 215 800 249
rect 862 215 896 249
rect 958 215 992 249
rect 1054 215 1088 249
rect 1150 215 1184 249
rect 1246 215 1280 249
rect 1342 215 1376 249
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
rect 139 485 173 527
rect 605 485 639 527
rect 794 485 828 527
rect 915 485 949 527
rect 1294 485 1328 527
rect 53 459 87 460
rect 29 444 87 459
rect 128 451 144 485
rect 178 451 194 485
rect 235 468 269 484
rect 29 410 53 444
rect 341 468 375 484
rect 269 434 341 459
rect 432 468 466 484
rect 235 425 375 434
rect 443 425 466 434
rect 235 418 269 425
rect 29 391 87 410
rect 28 376 87 391
rect 341 384 375 425
rect 432 418 466 425
rect 528 468 562 484
rect 603 451 619 485
rect 653 451 669 485
rect 723 468 757 484
rect 528 391 562 434
rect 793 451 809 485
rect 843 451 859 485
rect 899 451 915 485
rect 949 451 965 485
rect 1006 468 1040 484
rect 1102 468 1136 484
rect 723 417 757 434
rect 1006 425 1034 434
rect 1198 468 1232 484
rect 1006 418 1040 425
rect 703 391 972 417
rect 28 342 53 376
rect 28 326 87 342
rect 341 350 418 384
rect 273 333 307 350
rect 28 165 62 326
rect 124 299 307 333
rect 384 333 418 350
rect 500 357 562 391
rect 605 384 972 391
rect 1102 391 1136 434
rect 1278 451 1294 485
rect 1328 451 1344 485
rect 1385 459 1419 460
rect 1204 425 1232 434
rect 1198 418 1232 425
rect 1385 444 1443 459
rect 1419 410 1443 444
rect 1385 391 1443 410
rect 605 383 992 384
rect 605 357 737 383
rect 500 333 534 357
rect 384 299 534 333
rect 605 323 639 357
rect 938 350 992 383
rect 1102 357 1164 391
rect 124 265 158 299
rect 610 289 639 323
rect 96 249 158 265
rect 130 215 158 249
rect 96 199 158 215
rect 192 255 226 265
rect 288 255 322 265
rect 192 249 247 255
rect 226 215 247 249
rect 192 199 247 215
rect 288 249 316 255
rect 384 249 418 265
rect 480 255 514 265
rect 480 249 523 255
rect 288 199 322 215
rect 418 215 438 249
rect 384 199 438 215
rect 514 215 523 249
rect 480 199 523 215
rect 576 249 610 289
rect 673 255 707 323
rect 766 255 800 265
rect 862 255 896 299
rect 673 249 800 255
rect 610 215 639 249
rect 673 229 766 249
rect 673 221 765 229
rect 576 199 639 215
rect 28 161 63 165
rect 124 161 158 199
rect 28 133 87 161
rect 28 131 53 133
rect 29 127 53 131
rect 213 153 247 199
rect 404 127 438 199
rect 489 153 523 199
rect 605 187 639 199
rect 799 195 800 215
rect 857 249 896 255
rect 857 215 862 249
rect 857 199 896 215
rect 958 249 992 350
rect 1130 333 1164 357
rect 1385 376 1444 391
rect 1419 342 1444 376
rect 1130 299 1348 333
rect 1385 326 1444 342
rect 1314 265 1348 299
rect 1054 249 1088 265
rect 1150 255 1184 265
rect 1246 255 1280 265
rect 958 199 992 215
rect 1041 215 1054 229
rect 605 161 641 187
rect 605 153 737 161
rect 857 153 891 199
rect 1041 195 1088 215
rect 1133 249 1184 255
rect 1133 215 1150 249
rect 1252 249 1280 255
rect 1133 199 1184 215
rect 1246 199 1280 215
rect 1314 249 1376 265
rect 1314 229 1342 249
rect 1041 194 1075 195
rect 1060 160 1075 194
rect 1133 153 1167 199
rect 1348 199 1376 215
rect 1348 195 1375 199
rect 1410 165 1444 326
rect 1409 161 1444 165
rect 607 127 737 153
rect 336 119 370 126
rect 53 83 87 99
rect 337 110 370 119
rect 128 59 144 93
rect 178 59 194 93
rect 703 126 737 127
rect 1283 127 1299 161
rect 1333 127 1349 161
rect 703 110 757 126
rect 336 60 370 76
rect 507 59 523 93
rect 557 59 573 93
rect 703 85 723 110
rect 1006 119 1040 126
rect 1006 110 1041 119
rect 723 60 757 76
rect 798 59 814 93
rect 848 59 864 93
rect 1040 85 1041 110
rect 1283 93 1349 127
rect 1006 60 1040 76
rect 1177 59 1193 93
rect 1227 59 1243 93
rect 1283 59 1299 93
rect 1333 59 1349 93
rect 1385 133 1444 161
rect 1419 131 1444 133
rect 1419 127 1443 131
rect 1385 83 1419 99
rect 139 17 173 59
rect 508 17 542 59
rect 809 17 843 59
rect 1178 17 1212 59
rect 1294 17 1328 59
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
rect 409 434 432 459
rect 432 434 443 459
rect 409 425 443 434
rect 1034 434 1040 459
rect 1040 434 1068 459
rect 1034 425 1068 434
rect 273 350 307 384
rect 1170 434 1198 459
rect 1198 434 1204 459
rect 1170 425 1204 434
rect 576 289 610 323
rect 316 249 350 255
rect 316 221 322 249
rect 322 221 350 249
rect 862 299 896 333
rect 124 127 158 161
rect 765 215 766 229
rect 766 215 799 229
rect 765 195 799 215
rect 1218 249 1252 255
rect 1218 221 1246 249
rect 1246 221 1252 249
rect 1314 215 1342 229
rect 1342 215 1348 229
rect 1026 160 1060 194
rect 1314 195 1348 215
rect 303 110 337 119
rect 303 85 336 110
rect 336 85 337 110
rect 404 93 438 127
rect 1041 85 1075 119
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
rect 397 459 455 465
rect 397 425 409 459
rect 443 425 455 459
rect 397 419 455 425
rect 1022 459 1080 465
rect 1022 425 1034 459
rect 1068 456 1080 459
rect 1158 459 1216 465
rect 1158 456 1170 459
rect 1068 428 1170 456
rect 1068 425 1080 428
rect 1022 419 1080 425
rect 1158 425 1170 428
rect 1204 425 1216 459
rect 1158 419 1216 425
rect 397 414 440 419
rect 267 384 313 396
rect 267 350 273 384
rect 307 381 313 384
rect 344 386 440 414
rect 344 381 372 386
rect 307 353 372 381
rect 961 353 1249 381
rect 307 350 313 353
rect 267 338 313 350
rect 570 323 616 335
rect 570 320 576 323
rect 418 292 576 320
rect 304 255 362 261
rect 304 221 316 255
rect 350 252 362 255
rect 418 252 446 292
rect 570 289 576 292
rect 610 289 616 323
rect 850 333 908 339
rect 850 299 862 333
rect 896 330 908 333
rect 961 330 989 353
rect 896 302 989 330
rect 896 299 908 302
rect 850 293 908 299
rect 570 277 616 289
rect 1221 267 1249 353
rect 350 224 446 252
rect 1212 255 1258 267
rect 753 229 811 235
rect 753 226 765 229
rect 350 221 362 224
rect 304 215 362 221
rect 750 195 765 226
rect 799 195 811 229
rect 1212 221 1218 255
rect 1252 221 1258 255
rect 1212 209 1258 221
rect 1302 229 1360 235
rect 750 189 811 195
rect 1014 194 1072 200
rect 1014 191 1026 194
rect 112 161 170 167
rect 750 162 778 189
rect 1009 184 1026 191
rect 961 162 1026 184
rect 112 127 124 161
rect 158 127 170 161
rect 112 121 170 127
rect 398 127 444 139
rect 127 116 170 121
rect 291 119 349 125
rect 291 116 303 119
rect 127 88 303 116
rect 291 85 303 88
rect 337 85 349 119
rect 291 79 349 85
rect 398 93 404 127
rect 438 124 444 127
rect 438 116 446 124
rect 728 116 778 162
rect 934 160 1026 162
rect 1060 160 1072 194
rect 1302 195 1314 229
rect 1348 195 1360 229
rect 1302 189 1360 195
rect 1302 162 1330 189
rect 934 154 1072 160
rect 934 134 989 154
rect 1221 134 1330 162
rect 934 116 962 134
rect 438 93 962 116
rect 398 88 962 93
rect 1029 119 1087 125
rect 398 81 444 88
rect 1029 85 1041 119
rect 1075 116 1087 119
rect 1221 116 1249 134
rect 1075 88 1249 116
rect 1075 85 1087 88
rect 1029 79 1087 85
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
rlabel locali s 213 153 247 187 4 A0_T
port 7 nsew
rlabel locali s 213 221 247 255 4 A0_T
port 7 nsew
rlabel locali s 857 153 891 187 4 A0_F
port 8 nsew
rlabel locali s 857 221 891 255 4 A0_F
port 8 nsew
rlabel locali s 489 153 523 187 4 A1_T
port 9 nsew
rlabel locali s 489 221 523 255 4 A1_T
port 9 nsew
rlabel locali s 1133 153 1167 187 4 A1_F
port 10 nsew
rlabel locali s 1133 221 1167 255 4 A1_F
port 10 nsew
rlabel locali s 673 221 707 255 4 S
port 11 nsew
rlabel locali s 673 289 707 323 4 S
port 11 nsew
rlabel locali s 29 357 63 391 4 X_T
port 12 nsew
rlabel locali s 29 425 63 459 4 X_T
port 12 nsew
rlabel locali s 1409 357 1443 391 4 X_F
port 13 nsew
rlabel locali s 1409 425 1443 459 4 X_F
port 13 nsew
<< properties >>
string FIXED_BBOX 0 0 1472 544
string GENERATOR avlatch/magic/gds2mag.tcl from av_drmux2_1.gds; do not edit
string MASKHINTS_HVTP 0 533 1472 544 0 261 62 533 260 377 350 533 644 377 732 533 834 377 924 533 164 261 1308 377 1410 261 1472 533 0 250 1472 261
string MASKHINTS_NPC 0 195 76 269 630 195 746 269 1396 195 1472 269
string MASKHINTS_NSDM 0 202 1472 203 0 22 20 202 204 156 1266 202 590 22 690 156 1452 22 1472 202 0 -38 1472 22
string MASKHINTS_PSDM 0 522 1472 582 0 272 20 522 204 272 1268 388 1452 272 1472 522 0 271 1472 272
<< end >>
