magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1298 -1308 2218 1852
<< nwell >>
rect -38 261 958 582
<< pwell >>
rect 619 157 906 203
rect 13 21 906 157
rect 29 -17 63 21
<< scnmos >>
rect 92 47 122 131
rect 191 47 221 131
rect 290 47 320 131
rect 386 47 416 131
rect 495 47 525 131
rect 698 47 728 177
rect 797 47 827 177
<< scpmoshvt >>
rect 92 369 122 497
rect 191 369 221 497
rect 290 369 320 497
rect 386 369 416 497
rect 495 369 525 497
rect 698 297 728 497
rect 797 297 827 497
<< ndiff >>
rect 645 133 698 177
rect 39 93 92 131
rect 39 59 47 93
rect 81 59 92 93
rect 39 47 92 59
rect 122 110 191 131
rect 122 76 139 110
rect 173 76 191 110
rect 122 47 191 76
rect 221 93 290 131
rect 221 59 238 93
rect 272 59 290 93
rect 221 47 290 59
rect 320 47 386 131
rect 416 110 495 131
rect 416 76 438 110
rect 472 76 495 110
rect 416 47 495 76
rect 525 110 578 131
rect 525 76 536 110
rect 570 76 578 110
rect 525 47 578 76
rect 645 99 653 133
rect 687 99 698 133
rect 645 47 698 99
rect 728 161 797 177
rect 728 127 745 161
rect 779 127 797 161
rect 728 93 797 127
rect 728 59 745 93
rect 779 59 797 93
rect 728 47 797 59
rect 827 133 880 177
rect 827 99 838 133
rect 872 99 880 133
rect 827 47 880 99
<< pdiff >>
rect 39 485 92 497
rect 39 451 47 485
rect 81 451 92 485
rect 39 417 92 451
rect 39 383 47 417
rect 81 383 92 417
rect 39 369 92 383
rect 122 446 191 497
rect 122 412 139 446
rect 173 412 191 446
rect 122 369 191 412
rect 221 485 290 497
rect 221 451 238 485
rect 272 451 290 485
rect 221 417 290 451
rect 221 383 238 417
rect 272 383 290 417
rect 221 369 290 383
rect 320 369 386 497
rect 416 446 495 497
rect 416 412 438 446
rect 472 412 495 446
rect 416 369 495 412
rect 525 446 578 497
rect 525 412 536 446
rect 570 412 578 446
rect 525 369 578 412
rect 645 444 698 497
rect 645 410 653 444
rect 687 410 698 444
rect 645 376 698 410
rect 645 342 653 376
rect 687 342 698 376
rect 645 297 698 342
rect 728 485 797 497
rect 728 451 745 485
rect 779 451 797 485
rect 728 417 797 451
rect 728 383 745 417
rect 779 383 797 417
rect 728 349 797 383
rect 728 315 745 349
rect 779 315 797 349
rect 728 297 797 315
rect 827 444 880 497
rect 827 410 838 444
rect 872 410 880 444
rect 827 376 880 410
rect 827 342 838 376
rect 872 342 880 376
rect 827 297 880 342
<< ndiffc >>
rect 47 59 81 93
rect 139 76 173 110
rect 238 59 272 93
rect 438 76 472 110
rect 536 76 570 110
rect 653 99 687 133
rect 745 127 779 161
rect 745 59 779 93
rect 838 99 872 133
<< pdiffc >>
rect 47 451 81 485
rect 47 383 81 417
rect 139 412 173 446
rect 238 451 272 485
rect 238 383 272 417
rect 438 412 472 446
rect 536 412 570 446
rect 653 410 687 444
rect 653 342 687 376
rect 745 451 779 485
rect 745 383 779 417
rect 745 315 779 349
rect 838 410 872 444
rect 838 342 872 376
<< poly >>
rect 92 497 122 523
rect 191 497 221 523
rect 290 497 320 523
rect 386 497 416 523
rect 495 497 525 523
rect 698 497 728 523
rect 797 497 827 523
rect 92 265 122 369
rect 191 265 221 369
rect 290 265 320 369
rect 386 265 416 369
rect 495 265 525 369
rect 698 265 728 297
rect 797 265 827 297
rect 80 249 134 265
rect 80 215 90 249
rect 124 215 134 249
rect 80 199 134 215
rect 191 249 332 265
rect 191 215 288 249
rect 322 215 332 249
rect 191 199 332 215
rect 374 249 428 265
rect 374 215 384 249
rect 418 215 428 249
rect 374 199 428 215
rect 483 249 537 265
rect 483 215 493 249
rect 527 215 537 249
rect 483 199 537 215
rect 698 249 827 265
rect 698 215 745 249
rect 779 215 827 249
rect 698 199 827 215
rect 92 131 122 199
rect 191 131 221 199
rect 290 131 320 199
rect 386 131 416 199
rect 495 131 525 199
rect 698 177 728 199
rect 797 177 827 199
rect 92 21 122 47
rect 191 21 221 47
rect 290 21 320 47
rect 386 21 416 47
rect 495 21 525 47
rect 698 21 728 47
rect 797 21 827 47
<< polycont >>
rect 90 215 124 249
rect 288 215 322 249
rect 384 215 418 249
rect 493 215 527 249
rect 745 215 779 249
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
rect 891 527 920 561
rect 47 485 81 527
rect 238 485 272 527
rect 745 485 779 527
rect 31 451 47 485
rect 81 451 97 485
rect 31 417 97 451
rect 31 383 47 417
rect 81 383 97 417
rect 139 459 173 462
rect 139 446 154 459
rect 222 451 238 485
rect 272 451 288 485
rect 139 396 173 412
rect 222 417 288 451
rect 438 446 472 462
rect 536 459 570 462
rect 222 383 238 417
rect 272 383 288 417
rect 322 412 438 446
rect 540 446 570 459
rect 322 349 356 412
rect 438 396 472 412
rect 536 396 570 412
rect 653 444 687 460
rect 653 376 687 410
rect 729 451 745 485
rect 779 451 795 485
rect 729 417 795 451
rect 729 383 745 417
rect 779 383 795 417
rect 29 333 90 349
rect 22 315 90 333
rect 305 333 356 349
rect 506 342 653 362
rect 506 333 661 342
rect 22 299 63 315
rect 339 315 356 333
rect 493 328 661 333
rect 729 349 795 383
rect 838 444 872 460
rect 838 376 872 410
rect 22 165 56 299
rect 397 265 431 323
rect 90 249 124 265
rect 288 255 322 265
rect 213 249 322 255
rect 384 249 431 265
rect 213 221 288 249
rect 90 199 124 215
rect 22 131 173 165
rect 213 153 247 221
rect 288 199 322 215
rect 356 215 384 249
rect 418 221 431 249
rect 493 299 540 328
rect 493 249 527 299
rect 356 199 418 215
rect 493 199 527 215
rect 139 110 173 131
rect 356 119 390 199
rect 31 59 47 93
rect 81 59 97 93
rect 139 60 173 76
rect 222 59 238 93
rect 272 59 288 93
rect 357 85 390 119
rect 425 126 459 131
rect 581 126 615 258
rect 425 110 472 126
rect 425 85 438 110
rect 438 60 472 76
rect 536 110 615 126
rect 570 85 615 110
rect 653 133 687 328
rect 729 315 745 349
rect 779 315 795 349
rect 863 328 872 342
rect 745 249 779 265
rect 721 229 745 249
rect 755 199 779 215
rect 838 187 872 328
rect 653 83 687 99
rect 729 127 745 161
rect 779 127 795 161
rect 729 93 795 127
rect 536 60 570 76
rect 729 59 745 93
rect 779 59 795 93
rect 838 133 891 187
rect 872 99 891 133
rect 838 85 891 99
rect 838 83 872 85
rect 47 17 81 59
rect 238 17 272 59
rect 745 17 779 59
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
rect 891 -17 920 17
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
rect 154 446 188 459
rect 154 425 173 446
rect 173 425 188 446
rect 506 446 540 459
rect 506 425 536 446
rect 536 425 540 446
rect 90 315 124 349
rect 661 342 687 362
rect 687 342 695 362
rect 305 299 339 333
rect 661 328 695 342
rect 121 215 124 249
rect 124 215 155 249
rect 581 258 615 292
rect 323 85 357 119
rect 425 131 459 165
rect 829 342 838 362
rect 838 342 863 362
rect 829 328 863 342
rect 721 215 745 229
rect 745 215 755 229
rect 721 195 755 215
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
<< metal1 >>
rect 0 561 920 592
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
rect 891 527 920 561
rect 0 496 920 527
rect 161 465 524 468
rect 142 459 552 465
rect 142 425 154 459
rect 188 440 506 459
rect 188 425 200 440
rect 142 419 200 425
rect 494 425 506 440
rect 540 425 552 459
rect 494 419 552 425
rect 241 388 428 407
rect 241 379 524 388
rect 241 359 269 379
rect 400 360 524 379
rect 78 349 136 355
rect 78 315 90 349
rect 124 346 136 349
rect 223 346 269 359
rect 124 331 269 346
rect 299 333 345 345
rect 124 318 251 331
rect 124 315 136 318
rect 78 309 136 315
rect 299 299 305 333
rect 339 299 345 333
rect 299 289 345 299
rect 496 320 524 360
rect 649 362 707 368
rect 649 328 661 362
rect 695 359 707 362
rect 817 362 875 368
rect 817 359 829 362
rect 695 331 829 359
rect 695 328 707 331
rect 649 322 707 328
rect 817 328 829 331
rect 863 328 875 362
rect 817 322 875 328
rect 496 304 612 320
rect 496 292 621 304
rect 299 287 354 289
rect 308 261 354 287
rect 109 249 167 255
rect 109 215 121 249
rect 155 215 167 249
rect 109 209 167 215
rect 124 124 152 209
rect 326 184 354 261
rect 575 258 581 292
rect 615 258 621 292
rect 575 246 621 258
rect 709 229 767 235
rect 709 226 721 229
rect 676 195 721 226
rect 755 195 767 229
rect 676 191 767 195
rect 588 189 767 191
rect 326 171 428 184
rect 326 165 471 171
rect 326 156 425 165
rect 400 134 425 156
rect 413 131 425 134
rect 459 162 471 165
rect 588 163 704 189
rect 588 162 616 163
rect 459 134 616 162
rect 459 131 471 134
rect 413 125 471 131
rect 124 116 170 124
rect 311 119 369 125
rect 124 107 251 116
rect 311 107 323 119
rect 124 96 323 107
rect 142 88 323 96
rect 223 85 323 88
rect 357 85 369 119
rect 223 79 369 85
rect 0 17 920 48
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
rect 891 -17 920 17
rect 0 -48 920 -17
<< labels >>
rlabel metal1 s 29 -17 63 17 4 VGND
port 2 nsew
rlabel metal1 s 29 527 63 561 4 VPWR
port 3 nsew
rlabel pwell s 29 -17 63 17 4 VNB
port 4 nsew
rlabel nwell s 29 527 63 561 4 VPB
port 5 nsew
rlabel locali s 397 221 431 255 4 A
port 7 nsew
rlabel locali s 397 289 431 323 4 A
port 7 nsew
rlabel locali s 213 153 247 187 4 B
port 8 nsew
rlabel locali s 213 221 247 255 4 B
port 8 nsew
rlabel locali s 857 85 891 119 4 X
port 9 nsew
rlabel locali s 857 153 891 187 4 X
port 9 nsew
rlabel locali s 322 316 322 316 4 st
<< properties >>
string FIXED_BBOX 0 0 920 544
string GENERATOR avlatch/magic/gds2mag.tcl from av_c2_2.gds; do not edit
string MASKHINTS_HVTP 0 533 920 544 0 333 56 533 561 333 662 533 0 261 662 333 863 261 920 533 0 250 920 261
string MASKHINTS_NPC 0 195 70 269 144 195 268 269 547 195 725 269 799 195 920 269
string MASKHINTS_NSDM 0 202 920 203 0 156 620 202 0 22 14 156 905 22 920 202 0 -38 920 22
string MASKHINTS_PSDM 0 522 920 582 0 344 14 522 0 272 620 344 905 272 920 522 0 271 920 272
<< end >>
