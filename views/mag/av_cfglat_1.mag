magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1298 -1308 2310 1852
<< nwell >>
rect -38 261 1050 582
<< pwell >>
rect 29 157 215 203
rect 29 21 983 157
rect 29 -17 63 21
<< scnmos >>
rect 108 47 138 177
rect 204 47 234 131
rect 394 47 424 131
rect 586 47 616 131
rect 682 47 712 131
rect 778 47 808 131
rect 874 47 904 131
<< scpmoshvt >>
rect 108 297 138 497
rect 204 413 234 497
rect 394 413 424 497
rect 490 413 520 497
rect 586 413 616 497
rect 778 413 808 497
rect 874 413 904 497
<< ndiff >>
rect 55 133 108 177
rect 55 99 63 133
rect 97 99 108 133
rect 55 47 108 99
rect 138 131 189 177
rect 138 93 204 131
rect 138 59 154 93
rect 188 59 204 93
rect 138 47 204 59
rect 234 110 287 131
rect 234 76 245 110
rect 279 76 287 110
rect 234 47 287 76
rect 341 93 394 131
rect 341 59 349 93
rect 383 59 394 93
rect 341 47 394 59
rect 424 110 477 131
rect 424 76 435 110
rect 469 76 477 110
rect 424 47 477 76
rect 533 110 586 131
rect 533 76 541 110
rect 575 76 586 110
rect 533 47 586 76
rect 616 110 682 131
rect 616 76 632 110
rect 666 76 682 110
rect 616 47 682 76
rect 712 47 778 131
rect 808 93 874 131
rect 808 59 824 93
rect 858 59 874 93
rect 808 47 874 59
rect 904 110 957 131
rect 904 76 915 110
rect 949 76 957 110
rect 904 47 957 76
<< pdiff >>
rect 55 444 108 497
rect 55 410 63 444
rect 97 410 108 444
rect 55 376 108 410
rect 55 342 63 376
rect 97 342 108 376
rect 55 297 108 342
rect 138 485 204 497
rect 138 451 154 485
rect 188 451 204 485
rect 138 413 204 451
rect 234 468 287 497
rect 234 434 245 468
rect 279 434 287 468
rect 234 413 287 434
rect 341 485 394 497
rect 341 451 349 485
rect 383 451 394 485
rect 341 413 394 451
rect 424 413 490 497
rect 520 468 586 497
rect 520 434 536 468
rect 570 434 586 468
rect 520 413 586 434
rect 616 468 669 497
rect 616 434 627 468
rect 661 434 669 468
rect 616 413 669 434
rect 725 468 778 497
rect 725 434 733 468
rect 767 434 778 468
rect 725 413 778 434
rect 808 485 874 497
rect 808 451 824 485
rect 858 451 874 485
rect 808 413 874 451
rect 904 468 957 497
rect 904 434 915 468
rect 949 434 957 468
rect 904 413 957 434
rect 138 297 189 413
<< ndiffc >>
rect 63 99 97 133
rect 154 59 188 93
rect 245 76 279 110
rect 349 59 383 93
rect 435 76 469 110
rect 541 76 575 110
rect 632 76 666 110
rect 824 59 858 93
rect 915 76 949 110
<< pdiffc >>
rect 63 410 97 444
rect 63 342 97 376
rect 154 451 188 485
rect 245 434 279 468
rect 349 451 383 485
rect 536 434 570 468
rect 627 434 661 468
rect 733 434 767 468
rect 824 451 858 485
rect 915 434 949 468
<< poly >>
rect 108 497 138 523
rect 204 497 234 523
rect 394 497 424 523
rect 490 497 520 523
rect 586 497 616 523
rect 778 497 808 523
rect 874 497 904 523
rect 108 265 138 297
rect 204 265 234 413
rect 394 265 424 413
rect 490 265 520 413
rect 586 265 616 413
rect 778 265 808 413
rect 874 265 904 413
rect 96 249 150 265
rect 96 215 106 249
rect 140 215 150 249
rect 96 199 150 215
rect 192 249 246 265
rect 192 215 202 249
rect 236 215 246 249
rect 192 199 246 215
rect 382 249 436 265
rect 382 215 392 249
rect 426 215 436 249
rect 382 199 436 215
rect 478 249 532 265
rect 478 215 488 249
rect 522 215 532 249
rect 478 199 532 215
rect 574 249 628 265
rect 574 215 584 249
rect 618 215 628 249
rect 574 199 628 215
rect 670 249 724 265
rect 670 215 680 249
rect 714 215 724 249
rect 670 199 724 215
rect 766 249 820 265
rect 766 215 776 249
rect 810 215 820 249
rect 766 199 820 215
rect 862 249 916 265
rect 862 215 872 249
rect 906 215 916 249
rect 862 199 916 215
rect 108 177 138 199
rect 204 131 234 199
rect 394 131 424 199
rect 586 131 616 199
rect 682 131 712 199
rect 778 131 808 199
rect 874 131 904 199
rect 108 21 138 47
rect 204 21 234 47
rect 394 21 424 47
rect 586 21 616 47
rect 682 21 712 47
rect 778 21 808 47
rect 874 21 904 47
<< polycont >>
rect 106 215 140 249
rect 202 215 236 249
rect 392 215 426 249
rect 488 215 522 249
rect 584 215 618 249
rect 680 215 714 249
rect 776 215 810 249
rect 872 215 906 249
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
rect 983 527 1012 561
rect 154 485 188 527
rect 349 485 383 527
rect 824 485 858 527
rect 63 444 97 460
rect 138 451 154 485
rect 188 451 204 485
rect 245 468 279 484
rect 279 434 299 459
rect 333 451 349 485
rect 383 451 399 485
rect 536 468 570 484
rect 627 468 661 484
rect 245 418 299 434
rect 467 434 536 459
rect 467 425 559 434
rect 733 468 767 484
rect 661 434 733 459
rect 808 451 824 485
rect 858 451 874 485
rect 915 468 949 484
rect 627 425 767 434
rect 536 418 570 425
rect 627 418 661 425
rect 733 418 767 425
rect 265 417 299 418
rect 915 417 949 434
rect 63 384 97 410
rect 38 376 97 384
rect 38 342 63 376
rect 38 326 97 342
rect 134 383 177 417
rect 265 391 363 417
rect 265 384 502 391
rect 265 383 489 384
rect 38 187 72 326
rect 134 265 168 383
rect 305 357 489 383
rect 305 350 357 357
rect 468 350 489 357
rect 699 350 782 384
rect 858 383 881 417
rect 915 383 974 417
rect 305 333 339 350
rect 748 323 782 350
rect 847 333 881 383
rect 847 323 891 333
rect 397 265 431 323
rect 581 265 615 323
rect 748 289 810 323
rect 847 299 906 323
rect 857 289 906 299
rect 106 249 168 265
rect 140 221 168 249
rect 202 249 236 265
rect 392 249 431 265
rect 106 199 140 215
rect 236 215 347 249
rect 202 199 236 215
rect 29 149 72 187
rect 313 194 347 215
rect 426 221 431 249
rect 488 249 522 265
rect 581 249 618 265
rect 392 194 426 215
rect 522 215 523 249
rect 581 221 584 249
rect 488 199 523 215
rect 680 249 714 265
rect 776 249 810 289
rect 872 249 906 289
rect 584 199 618 215
rect 714 215 734 217
rect 29 133 97 149
rect 29 99 63 133
rect 168 131 279 161
rect 313 160 426 194
rect 489 194 523 199
rect 699 187 734 215
rect 776 199 810 215
rect 872 199 906 215
rect 699 183 742 187
rect 700 165 742 183
rect 940 165 974 383
rect 700 161 838 165
rect 915 161 974 165
rect 700 153 974 161
rect 708 131 974 153
rect 134 127 279 131
rect 804 127 949 131
rect 29 85 97 99
rect 245 110 279 127
rect 63 83 97 85
rect 138 59 154 93
rect 188 59 204 93
rect 435 110 469 126
rect 245 60 279 76
rect 333 59 349 93
rect 383 59 399 93
rect 541 110 575 126
rect 469 76 541 107
rect 435 73 575 76
rect 435 60 469 73
rect 541 60 575 73
rect 632 119 666 126
rect 915 110 949 127
rect 632 60 666 76
rect 808 59 824 93
rect 858 59 874 93
rect 915 60 949 76
rect 154 17 188 59
rect 349 17 383 59
rect 824 17 858 59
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
rect 983 -17 1012 17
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
rect 433 425 467 459
rect 559 434 570 459
rect 570 434 593 459
rect 559 425 593 434
rect 177 383 211 417
rect 489 350 523 384
rect 665 350 699 384
rect 824 383 858 417
rect 305 299 339 333
rect 665 215 680 217
rect 680 215 699 217
rect 134 131 168 165
rect 489 160 523 194
rect 665 183 699 215
rect 844 215 872 249
rect 872 215 878 249
rect 632 110 666 119
rect 632 85 666 110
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
<< metal1 >>
rect 0 561 1012 592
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
rect 983 527 1012 561
rect 0 496 1012 527
rect 421 459 479 465
rect 421 456 433 459
rect 400 425 433 456
rect 467 425 479 459
rect 165 417 223 423
rect 165 383 177 417
rect 211 414 223 417
rect 400 419 479 425
rect 547 459 605 465
rect 547 425 559 459
rect 593 456 605 459
rect 593 428 855 456
rect 593 425 605 428
rect 547 419 605 425
rect 812 423 855 428
rect 400 414 428 419
rect 211 386 428 414
rect 812 417 870 423
rect 477 388 535 390
rect 659 388 705 396
rect 211 383 223 386
rect 165 377 223 383
rect 477 384 705 388
rect 477 350 489 384
rect 523 360 665 384
rect 523 353 538 360
rect 658 353 665 360
rect 523 350 535 353
rect 477 344 535 350
rect 659 350 665 353
rect 699 350 705 384
rect 812 383 824 417
rect 858 383 870 417
rect 812 377 870 383
rect 293 333 351 339
rect 659 338 705 350
rect 293 330 305 333
rect 241 320 305 330
rect 137 299 305 320
rect 339 299 351 333
rect 137 293 351 299
rect 137 292 269 293
rect 137 171 165 292
rect 832 249 890 255
rect 659 217 705 229
rect 477 194 535 200
rect 122 165 180 171
rect 122 131 134 165
rect 168 131 180 165
rect 477 160 489 194
rect 523 191 535 194
rect 659 191 665 217
rect 523 184 538 191
rect 658 184 665 191
rect 523 183 665 184
rect 699 183 705 217
rect 832 215 844 249
rect 878 215 890 249
rect 832 209 890 215
rect 523 171 705 183
rect 523 163 696 171
rect 523 160 686 163
rect 477 156 686 160
rect 847 158 875 209
rect 477 154 535 156
rect 122 125 180 131
rect 736 130 875 158
rect 620 119 678 125
rect 620 85 632 119
rect 666 116 678 119
rect 736 116 764 130
rect 666 88 764 116
rect 666 85 678 88
rect 620 79 678 85
rect 0 17 1012 48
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
rect 983 -17 1012 17
rect 0 -48 1012 -17
<< labels >>
rlabel metal1 s 29 -17 63 17 4 VGND
port 2 nsew
rlabel metal1 s 29 527 63 561 4 VPWR
port 3 nsew
rlabel pwell s 29 -17 63 17 4 VNB
port 4 nsew
rlabel nwell s 29 527 63 561 4 VPB
port 5 nsew
rlabel locali s 581 221 615 255 4 D
port 7 nsew
rlabel locali s 581 289 615 323 4 D
port 7 nsew
rlabel locali s 397 221 431 255 4 WE
port 8 nsew
rlabel locali s 397 289 431 323 4 WE
port 8 nsew
rlabel locali s 29 85 63 119 4 Q
port 9 nsew
rlabel locali s 29 153 63 187 4 Q
port 9 nsew
rlabel locali s 123 232 123 232 4 st
rlabel locali s 505 232 505 232 4 fb
<< properties >>
string FIXED_BBOX 0 0 1012 544
string GENERATOR avlatch/magic/gds2mag.tcl from av_cfglat_1.gds; do not edit
string MASKHINTS_HVTP 0 533 1012 544 0 261 72 533 270 377 358 533 652 377 742 533 940 377 1012 533 174 261 1012 377 0 250 1012 261
string MASKHINTS_NPC 0 195 86 269 256 195 372 269 926 195 1012 269
string MASKHINTS_NSDM 0 202 1012 203 0 22 30 202 214 156 1012 202 982 22 1012 156 0 -38 1012 22
string MASKHINTS_PSDM 0 522 1012 582 0 272 30 522 982 388 1012 522 214 272 1012 388 0 271 1012 272
<< end >>
