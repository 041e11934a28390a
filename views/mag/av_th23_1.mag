magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1298 -1308 3046 1852
<< nwell >>
rect -38 261 1786 582
<< pwell >>
rect 1366 183 1609 203
rect 40 157 1609 183
rect 40 21 1707 157
rect 40 17 63 21
rect 29 -17 63 17
<< scnmos >>
rect 119 47 149 157
rect 273 47 303 157
rect 427 47 457 157
rect 581 47 611 157
rect 735 47 765 157
rect 889 47 919 157
rect 1043 47 1073 157
rect 1197 47 1227 157
rect 1445 47 1475 177
rect 1598 47 1628 131
<< scpmoshvt >>
rect 119 329 149 497
rect 273 329 303 497
rect 427 329 457 497
rect 581 329 611 497
rect 735 329 765 497
rect 889 329 919 497
rect 1043 329 1073 497
rect 1197 329 1227 497
rect 1445 297 1475 497
rect 1598 413 1628 497
<< ndiff >>
rect 66 93 119 157
rect 66 59 74 93
rect 108 59 119 93
rect 66 47 119 59
rect 149 47 273 157
rect 303 123 427 157
rect 303 89 348 123
rect 382 89 427 123
rect 303 47 427 89
rect 457 123 581 157
rect 457 89 502 123
rect 536 89 581 123
rect 457 47 581 89
rect 611 123 735 157
rect 611 89 656 123
rect 690 89 735 123
rect 611 47 735 89
rect 765 47 889 157
rect 919 93 1043 157
rect 919 59 964 93
rect 998 59 1043 93
rect 919 47 1043 59
rect 1073 123 1197 157
rect 1073 89 1118 123
rect 1152 89 1197 123
rect 1073 47 1197 89
rect 1227 93 1280 157
rect 1227 59 1238 93
rect 1272 59 1280 93
rect 1227 47 1280 59
rect 1392 133 1445 177
rect 1392 99 1400 133
rect 1434 99 1445 133
rect 1392 47 1445 99
rect 1475 131 1583 177
rect 1475 93 1598 131
rect 1475 59 1519 93
rect 1553 59 1598 93
rect 1475 47 1598 59
rect 1628 110 1681 131
rect 1628 76 1639 110
rect 1673 76 1681 110
rect 1628 47 1681 76
<< pdiff >>
rect 66 460 119 497
rect 66 426 74 460
rect 108 426 119 460
rect 66 392 119 426
rect 66 358 74 392
rect 108 358 119 392
rect 66 329 119 358
rect 149 485 273 497
rect 149 451 194 485
rect 228 451 273 485
rect 149 417 273 451
rect 149 383 194 417
rect 228 383 273 417
rect 149 329 273 383
rect 303 460 427 497
rect 303 426 348 460
rect 382 426 427 460
rect 303 392 427 426
rect 303 358 348 392
rect 382 358 427 392
rect 303 329 427 358
rect 457 329 581 497
rect 611 460 735 497
rect 611 426 656 460
rect 690 426 735 460
rect 611 392 735 426
rect 611 358 656 392
rect 690 358 735 392
rect 611 329 735 358
rect 765 460 889 497
rect 765 426 810 460
rect 844 426 889 460
rect 765 392 889 426
rect 765 358 810 392
rect 844 358 889 392
rect 765 329 889 358
rect 919 460 1043 497
rect 919 426 964 460
rect 998 426 1043 460
rect 919 392 1043 426
rect 919 358 964 392
rect 998 358 1043 392
rect 919 329 1043 358
rect 1073 329 1197 497
rect 1227 460 1280 497
rect 1227 426 1238 460
rect 1272 426 1280 460
rect 1227 392 1280 426
rect 1227 358 1238 392
rect 1272 358 1280 392
rect 1227 329 1280 358
rect 1392 444 1445 497
rect 1392 410 1400 444
rect 1434 410 1445 444
rect 1392 376 1445 410
rect 1392 342 1400 376
rect 1434 342 1445 376
rect 1392 297 1445 342
rect 1475 485 1598 497
rect 1475 451 1519 485
rect 1553 451 1598 485
rect 1475 413 1598 451
rect 1628 468 1681 497
rect 1628 434 1639 468
rect 1673 434 1681 468
rect 1628 413 1681 434
rect 1475 297 1583 413
<< ndiffc >>
rect 74 59 108 93
rect 348 89 382 123
rect 502 89 536 123
rect 656 89 690 123
rect 964 59 998 93
rect 1118 89 1152 123
rect 1238 59 1272 93
rect 1400 99 1434 133
rect 1519 59 1553 93
rect 1639 76 1673 110
<< pdiffc >>
rect 74 426 108 460
rect 74 358 108 392
rect 194 451 228 485
rect 194 383 228 417
rect 348 426 382 460
rect 348 358 382 392
rect 656 426 690 460
rect 656 358 690 392
rect 810 426 844 460
rect 810 358 844 392
rect 964 426 998 460
rect 964 358 998 392
rect 1238 426 1272 460
rect 1238 358 1272 392
rect 1400 410 1434 444
rect 1400 342 1434 376
rect 1519 451 1553 485
rect 1639 434 1673 468
<< poly >>
rect 119 497 149 523
rect 273 497 303 523
rect 427 497 457 523
rect 581 497 611 523
rect 735 497 765 523
rect 889 497 919 523
rect 1043 497 1073 523
rect 1197 497 1227 523
rect 1445 497 1475 523
rect 1598 497 1628 523
rect 119 265 149 329
rect 273 265 303 329
rect 427 265 457 329
rect 581 265 611 329
rect 735 265 765 329
rect 889 265 919 329
rect 1043 265 1073 329
rect 1197 265 1227 329
rect 1445 265 1475 297
rect 1598 265 1628 413
rect 107 249 161 265
rect 107 215 117 249
rect 151 215 161 249
rect 107 199 161 215
rect 261 249 315 265
rect 261 215 271 249
rect 305 215 315 249
rect 261 199 315 215
rect 415 249 469 265
rect 415 215 425 249
rect 459 215 469 249
rect 415 199 469 215
rect 569 249 623 265
rect 569 215 579 249
rect 613 215 623 249
rect 569 199 623 215
rect 723 249 777 265
rect 723 215 733 249
rect 767 215 777 249
rect 723 199 777 215
rect 877 249 931 265
rect 877 215 887 249
rect 921 215 931 249
rect 877 199 931 215
rect 1031 249 1085 265
rect 1031 215 1041 249
rect 1075 215 1085 249
rect 1031 199 1085 215
rect 1185 249 1239 265
rect 1185 215 1195 249
rect 1229 215 1239 249
rect 1185 199 1239 215
rect 1433 249 1628 265
rect 1433 215 1443 249
rect 1477 215 1628 249
rect 1433 199 1628 215
rect 119 157 149 199
rect 273 157 303 199
rect 427 157 457 199
rect 581 157 611 199
rect 735 157 765 199
rect 889 157 919 199
rect 1043 157 1073 199
rect 1197 157 1227 199
rect 1445 177 1475 199
rect 1598 131 1628 199
rect 119 21 149 47
rect 273 21 303 47
rect 427 21 457 47
rect 581 21 611 47
rect 735 21 765 47
rect 889 21 919 47
rect 1043 21 1073 47
rect 1197 21 1227 47
rect 1445 21 1475 47
rect 1598 21 1628 47
<< polycont >>
rect 117 215 151 249
rect 271 215 305 249
rect 425 215 459 249
rect 579 215 613 249
rect 733 215 767 249
rect 887 215 921 249
rect 1041 215 1075 249
rect 1195 215 1229 249
rect 1443 215 1477 249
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
rect 1627 527 1685 561
rect 1719 527 1748 561
rect 185 485 219 527
rect 1511 485 1545 527
rect 74 460 108 476
rect 74 392 108 426
rect 178 451 194 485
rect 228 451 244 485
rect 178 417 244 451
rect 178 383 194 417
rect 228 383 244 417
rect 348 468 615 485
rect 348 460 622 468
rect 382 459 622 460
rect 382 451 588 459
rect 581 434 588 451
rect 348 392 382 426
rect 656 460 690 476
rect 74 349 108 358
rect 280 358 348 384
rect 280 349 382 358
rect 656 392 690 426
rect 450 384 541 391
rect 450 383 613 384
rect 416 357 613 383
rect 507 350 613 357
rect 74 342 382 349
rect 74 315 314 342
rect 348 274 357 292
rect 117 255 151 265
rect 271 255 305 265
rect 117 249 155 255
rect 151 215 155 249
rect 117 199 155 215
rect 271 199 305 215
rect 348 258 391 274
rect 121 187 155 199
rect 121 165 237 187
rect 121 153 280 165
rect 203 131 280 153
rect 348 123 382 258
rect 425 249 459 265
rect 425 194 459 215
rect 579 255 613 350
rect 810 460 844 476
rect 810 392 844 426
rect 690 358 776 384
rect 656 350 776 358
rect 656 342 690 350
rect 742 349 776 350
rect 579 249 615 255
rect 613 215 615 249
rect 579 199 615 215
rect 416 187 459 194
rect 450 160 459 187
rect 527 131 536 165
rect 581 153 615 199
rect 665 165 699 274
rect 733 255 767 265
rect 733 249 742 255
rect 733 199 767 215
rect 810 165 844 358
rect 964 460 998 476
rect 1238 460 1272 476
rect 964 392 998 426
rect 1066 426 1238 459
rect 1066 425 1272 426
rect 964 349 998 358
rect 912 315 998 349
rect 1238 392 1272 425
rect 1400 459 1434 460
rect 1400 444 1443 459
rect 1503 451 1519 485
rect 1553 451 1569 485
rect 1639 468 1673 484
rect 1434 410 1443 444
rect 1238 342 1272 358
rect 1050 289 1127 308
rect 1306 308 1340 357
rect 1400 376 1443 410
rect 1434 357 1443 376
rect 1603 434 1639 459
rect 1603 418 1673 434
rect 1400 333 1434 342
rect 1050 274 1161 289
rect 1225 274 1340 308
rect 1375 299 1434 333
rect 1603 323 1637 418
rect 1050 265 1084 274
rect 1225 265 1259 274
rect 887 249 921 265
rect 1041 249 1084 265
rect 921 215 1041 249
rect 1075 221 1084 249
rect 1195 249 1259 265
rect 887 199 921 215
rect 1041 199 1075 215
rect 1229 215 1259 249
rect 1195 199 1259 215
rect 665 161 1084 165
rect 58 59 74 93
rect 108 59 124 93
rect 348 73 382 89
rect 502 123 536 131
rect 502 73 536 89
rect 656 131 1084 161
rect 656 127 699 131
rect 656 123 690 127
rect 1050 119 1084 131
rect 656 73 690 89
rect 948 59 964 93
rect 998 59 1014 93
rect 1118 123 1152 160
rect 1225 153 1259 199
rect 1375 161 1409 299
rect 1545 289 1637 323
rect 1443 249 1477 265
rect 1477 215 1502 249
rect 1443 199 1502 215
rect 1468 161 1502 199
rect 1375 133 1434 161
rect 1375 127 1400 133
rect 1118 73 1152 89
rect 1222 59 1238 93
rect 1272 59 1288 93
rect 1400 83 1434 99
rect 1603 126 1637 289
rect 1603 110 1673 126
rect 1503 59 1519 93
rect 1553 59 1569 93
rect 1603 89 1639 110
rect 1639 60 1673 76
rect 74 17 108 59
rect 949 17 983 59
rect 1225 17 1259 59
rect 1511 17 1545 59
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
rect 1627 -17 1685 17
rect 1719 -17 1748 17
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
rect 1685 527 1719 561
rect 588 425 622 459
rect 416 383 450 417
rect 357 274 391 308
rect 271 249 305 255
rect 271 221 305 249
rect 280 131 314 165
rect 742 315 776 349
rect 665 274 699 308
rect 416 153 450 187
rect 493 131 527 165
rect 742 249 776 255
rect 742 221 767 249
rect 767 221 776 249
rect 1032 425 1066 459
rect 878 315 912 349
rect 1306 357 1340 391
rect 1127 289 1161 323
rect 1050 85 1084 119
rect 1118 160 1152 194
rect 1511 289 1545 323
rect 1468 127 1502 161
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
rect 1685 -17 1719 17
<< metal1 >>
rect 0 561 1748 592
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
rect 1627 527 1685 561
rect 1719 527 1748 561
rect 0 496 1748 527
rect 576 459 634 465
rect 576 425 588 459
rect 622 456 634 459
rect 1020 459 1078 465
rect 1020 456 1032 459
rect 622 428 1032 456
rect 622 425 634 428
rect 283 417 462 423
rect 576 419 634 425
rect 1020 425 1032 428
rect 1066 425 1078 459
rect 1020 419 1078 425
rect 283 395 416 417
rect 283 261 311 395
rect 404 383 416 395
rect 450 383 462 417
rect 1294 391 1352 397
rect 1294 388 1306 391
rect 404 377 462 383
rect 492 353 696 381
rect 492 346 520 353
rect 437 318 520 346
rect 668 320 696 353
rect 736 349 782 361
rect 1053 360 1306 388
rect 345 308 403 314
rect 345 274 357 308
rect 391 305 403 308
rect 437 305 465 318
rect 391 277 465 305
rect 659 308 705 320
rect 391 274 403 277
rect 345 268 403 274
rect 659 274 665 308
rect 699 274 705 308
rect 736 315 742 349
rect 776 346 782 349
rect 866 349 924 355
rect 866 346 878 349
rect 776 318 878 346
rect 776 315 782 318
rect 736 303 782 315
rect 866 315 878 318
rect 912 315 924 349
rect 866 309 924 315
rect 1053 305 1081 360
rect 1294 357 1306 360
rect 1340 357 1352 391
rect 1294 351 1352 357
rect 659 262 705 274
rect 952 277 1081 305
rect 1115 323 1173 329
rect 1115 289 1127 323
rect 1161 320 1173 323
rect 1499 323 1557 329
rect 1499 320 1511 323
rect 1161 292 1511 320
rect 1161 289 1173 292
rect 1115 283 1173 289
rect 1499 289 1511 292
rect 1545 289 1557 323
rect 1499 283 1557 289
rect 259 255 317 261
rect 259 221 271 255
rect 305 221 317 255
rect 259 215 317 221
rect 736 255 782 267
rect 736 221 742 255
rect 776 252 782 255
rect 952 252 980 277
rect 776 224 980 252
rect 776 221 782 224
rect 736 209 782 221
rect 410 187 456 199
rect 1106 194 1164 200
rect 1106 191 1118 194
rect 410 184 416 187
rect 351 171 416 184
rect 268 165 416 171
rect 268 131 280 165
rect 314 156 416 165
rect 314 134 379 156
rect 410 153 416 156
rect 450 153 456 187
rect 1051 184 1118 191
rect 410 141 456 153
rect 487 165 533 177
rect 314 131 326 134
rect 268 125 326 131
rect 487 131 493 165
rect 527 158 533 165
rect 976 162 1118 184
rect 883 160 1118 162
rect 1152 160 1164 194
rect 883 158 1164 160
rect 527 131 538 158
rect 487 119 538 131
rect 510 116 538 119
rect 658 156 1164 158
rect 658 134 1004 156
rect 1106 154 1164 156
rect 1456 161 1514 167
rect 658 130 911 134
rect 1456 130 1468 161
rect 658 116 686 130
rect 1446 127 1468 130
rect 1502 127 1514 161
rect 510 88 686 116
rect 1038 119 1096 125
rect 1446 121 1514 127
rect 1446 120 1499 121
rect 1038 85 1050 119
rect 1084 116 1096 119
rect 1338 116 1499 120
rect 1084 102 1499 116
rect 1084 92 1474 102
rect 1084 88 1366 92
rect 1084 85 1096 88
rect 1038 79 1096 85
rect 0 17 1748 48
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
rect 1627 -17 1685 17
rect 1719 -17 1748 17
rect 0 -48 1748 -17
<< labels >>
rlabel metal1 s 29 -17 63 17 4 VGND
port 2 nsew
rlabel metal1 s 29 527 63 561 4 VPWR
port 3 nsew
rlabel pwell s 29 -17 63 17 4 VNB
port 4 nsew
rlabel nwell s 29 527 63 561 4 VPB
port 5 nsew
rlabel locali s 581 153 615 187 4 A
port 7 nsew
rlabel locali s 581 221 615 255 4 A
port 7 nsew
rlabel locali s 121 153 155 187 4 B
port 8 nsew
rlabel locali s 121 221 155 255 4 B
port 8 nsew
rlabel locali s 1225 153 1259 187 4 C
port 9 nsew
rlabel locali s 1225 221 1259 255 4 C
port 9 nsew
rlabel locali s 1409 357 1443 391 4 X
port 10 nsew
rlabel locali s 1409 425 1443 459 4 X
port 10 nsew
rlabel locali s 365 106 365 106 4 st
rlabel locali s 904 232 904 232 4 k
<< properties >>
string FIXED_BBOX 0 0 1748 544
string GENERATOR avlatch/magic/gds2mag.tcl from av_th23_1.gds; do not edit
string MASKHINTS_HVTP 0 533 1748 544 0 293 83 533 1263 293 1409 533 1664 377 1748 533 0 261 1409 293 1511 261 1748 377 0 250 1748 261
string MASKHINTS_NPC 0 195 97 269 171 195 251 269 325 195 405 269 479 195 559 269 633 195 713 269 787 195 867 269 941 195 1021 269 1095 195 1175 269 1249 195 1423 269 1497 195 1748 269
string MASKHINTS_NSDM 0 202 1748 203 0 182 1367 202 0 22 41 182 1608 156 1748 202 1706 22 1748 156 0 -38 1748 22
string MASKHINTS_PSDM 0 522 1748 582 0 304 41 522 1706 388 1748 522 0 272 1367 304 1608 272 1748 388 0 271 1748 272
<< end >>
