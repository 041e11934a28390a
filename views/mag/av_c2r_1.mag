magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1298 -1308 2218 1852
<< nwell >>
rect -38 261 958 582
<< pwell >>
rect 31 183 217 203
rect 31 21 889 183
rect 31 17 63 21
rect 29 -17 63 17
<< scnmos >>
rect 110 47 140 177
rect 206 47 236 157
rect 302 47 332 157
rect 398 47 428 157
rect 494 47 524 157
rect 590 47 620 157
rect 780 47 810 157
<< scpmoshvt >>
rect 110 297 140 497
rect 206 387 236 497
rect 302 387 332 497
rect 398 387 428 497
rect 494 387 524 497
rect 590 387 620 497
rect 780 387 810 497
<< ndiff >>
rect 57 133 110 177
rect 57 99 65 133
rect 99 99 110 133
rect 57 47 110 99
rect 140 157 191 177
rect 140 93 206 157
rect 140 59 156 93
rect 190 59 206 93
rect 140 47 206 59
rect 236 47 302 157
rect 332 123 398 157
rect 332 89 348 123
rect 382 89 398 123
rect 332 47 398 89
rect 428 123 494 157
rect 428 89 444 123
rect 478 89 494 123
rect 428 47 494 89
rect 524 93 590 157
rect 524 59 540 93
rect 574 59 590 93
rect 524 47 590 59
rect 620 123 673 157
rect 620 89 631 123
rect 665 89 673 123
rect 620 47 673 89
rect 727 123 780 157
rect 727 89 735 123
rect 769 89 780 123
rect 727 47 780 89
rect 810 123 863 157
rect 810 89 821 123
rect 855 89 863 123
rect 810 47 863 89
<< pdiff >>
rect 57 444 110 497
rect 57 410 65 444
rect 99 410 110 444
rect 57 376 110 410
rect 57 342 65 376
rect 99 342 110 376
rect 57 297 110 342
rect 140 485 206 497
rect 140 451 156 485
rect 190 451 206 485
rect 140 387 206 451
rect 236 387 302 497
rect 332 455 398 497
rect 332 421 348 455
rect 382 421 398 455
rect 332 387 398 421
rect 428 455 494 497
rect 428 421 444 455
rect 478 421 494 455
rect 428 387 494 421
rect 524 485 590 497
rect 524 451 540 485
rect 574 451 590 485
rect 524 387 590 451
rect 620 455 673 497
rect 620 421 631 455
rect 665 421 673 455
rect 620 387 673 421
rect 727 485 780 497
rect 727 451 735 485
rect 769 451 780 485
rect 727 387 780 451
rect 810 455 863 497
rect 810 421 821 455
rect 855 421 863 455
rect 810 387 863 421
rect 140 297 191 387
<< ndiffc >>
rect 65 99 99 133
rect 156 59 190 93
rect 348 89 382 123
rect 444 89 478 123
rect 540 59 574 93
rect 631 89 665 123
rect 735 89 769 123
rect 821 89 855 123
<< pdiffc >>
rect 65 410 99 444
rect 65 342 99 376
rect 156 451 190 485
rect 348 421 382 455
rect 444 421 478 455
rect 540 451 574 485
rect 631 421 665 455
rect 735 451 769 485
rect 821 421 855 455
<< poly >>
rect 110 497 140 523
rect 206 497 236 523
rect 302 497 332 523
rect 398 497 428 523
rect 494 497 524 523
rect 590 497 620 523
rect 780 497 810 523
rect 110 265 140 297
rect 206 265 236 387
rect 302 265 332 387
rect 398 265 428 387
rect 494 265 524 387
rect 590 265 620 387
rect 780 265 810 387
rect 98 249 152 265
rect 98 215 108 249
rect 142 215 152 249
rect 98 199 152 215
rect 194 249 248 265
rect 194 215 204 249
rect 238 215 248 249
rect 194 199 248 215
rect 290 249 344 265
rect 290 215 300 249
rect 334 215 344 249
rect 290 199 344 215
rect 386 249 440 265
rect 386 215 396 249
rect 430 215 440 249
rect 386 199 440 215
rect 482 249 536 265
rect 482 215 492 249
rect 526 215 536 249
rect 482 199 536 215
rect 578 249 632 265
rect 578 215 588 249
rect 622 215 632 249
rect 578 199 632 215
rect 768 249 822 265
rect 768 215 778 249
rect 812 215 822 249
rect 768 199 822 215
rect 110 177 140 199
rect 206 157 236 199
rect 302 157 332 199
rect 398 157 428 199
rect 494 157 524 199
rect 590 157 620 199
rect 780 157 810 199
rect 110 21 140 47
rect 206 21 236 47
rect 302 21 332 47
rect 398 21 428 47
rect 494 21 524 47
rect 590 21 620 47
rect 780 21 810 47
<< polycont >>
rect 108 215 142 249
rect 204 215 238 249
rect 300 215 334 249
rect 396 215 430 249
rect 492 215 526 249
rect 588 215 622 249
rect 778 215 812 249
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
rect 145 485 179 527
rect 540 485 574 527
rect 735 485 769 527
rect 65 444 99 460
rect 140 451 156 485
rect 190 451 206 485
rect 348 459 382 471
rect 348 455 376 459
rect 272 421 348 455
rect 444 455 478 471
rect 272 417 306 421
rect 65 376 99 410
rect 145 391 306 417
rect 348 405 382 421
rect 478 421 490 455
rect 524 451 540 485
rect 574 451 590 485
rect 631 455 665 471
rect 444 417 490 421
rect 719 451 735 485
rect 769 451 785 485
rect 821 455 855 471
rect 631 417 665 421
rect 821 417 855 421
rect 444 405 665 417
rect 40 342 65 371
rect 167 383 306 391
rect 456 383 665 405
rect 733 383 880 417
rect 167 357 179 383
rect 40 326 99 342
rect 40 249 74 326
rect 232 265 266 299
rect 29 215 74 249
rect 108 255 142 265
rect 108 249 121 255
rect 204 249 266 265
rect 29 161 63 215
rect 108 199 142 215
rect 238 221 266 249
rect 300 323 498 333
rect 300 299 523 323
rect 615 299 622 333
rect 300 249 334 299
rect 464 289 523 299
rect 489 265 523 289
rect 396 249 430 265
rect 238 215 247 221
rect 204 199 247 215
rect 300 199 334 215
rect 376 215 396 249
rect 489 249 526 265
rect 489 221 492 249
rect 376 207 430 215
rect 29 133 121 161
rect 29 99 65 133
rect 99 127 121 133
rect 213 153 247 199
rect 402 199 430 207
rect 492 199 526 215
rect 588 249 622 299
rect 765 265 799 323
rect 765 249 812 265
rect 765 221 778 249
rect 588 199 622 215
rect 778 199 812 215
rect 402 173 410 199
rect 846 161 880 383
rect 456 139 665 161
rect 99 99 106 127
rect 348 123 382 139
rect 444 127 665 139
rect 444 123 490 127
rect 29 85 99 99
rect 65 83 99 85
rect 140 59 156 93
rect 190 59 206 93
rect 348 85 376 89
rect 478 99 490 123
rect 631 123 665 127
rect 348 73 382 85
rect 444 73 478 89
rect 524 59 540 93
rect 574 59 590 93
rect 735 123 769 139
rect 631 73 665 89
rect 733 89 735 119
rect 733 85 769 89
rect 735 73 769 85
rect 821 127 880 161
rect 821 123 855 127
rect 821 73 855 89
rect 145 17 179 59
rect 540 17 574 59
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
rect 376 455 410 459
rect 376 425 382 455
rect 382 425 410 455
rect 133 357 167 391
rect 699 383 733 417
rect 232 299 266 333
rect 121 249 155 255
rect 121 221 142 249
rect 142 221 155 249
rect 581 299 615 333
rect 121 127 155 161
rect 368 173 402 207
rect 376 89 382 119
rect 382 89 410 119
rect 376 85 410 89
rect 699 85 733 119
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
rect 364 459 422 465
rect 364 425 376 459
rect 410 456 422 459
rect 410 428 730 456
rect 410 425 422 428
rect 364 419 422 425
rect 687 423 730 428
rect 687 417 745 423
rect 121 391 179 397
rect 121 357 133 391
rect 167 357 179 391
rect 121 351 179 357
rect 418 360 612 388
rect 687 383 699 417
rect 733 383 745 417
rect 687 377 745 383
rect 124 302 164 351
rect 220 333 278 339
rect 124 261 152 302
rect 220 299 232 333
rect 266 330 278 333
rect 418 330 446 360
rect 266 302 446 330
rect 569 339 612 360
rect 569 333 627 339
rect 266 299 278 302
rect 220 293 278 299
rect 569 299 581 333
rect 615 299 627 333
rect 569 293 627 299
rect 109 255 167 261
rect 109 221 121 255
rect 155 221 167 255
rect 109 215 167 221
rect 362 207 408 219
rect 362 184 368 207
rect 308 173 368 184
rect 402 173 408 207
rect 109 161 167 167
rect 308 162 408 173
rect 109 127 121 161
rect 155 158 167 161
rect 290 161 408 162
rect 155 127 170 158
rect 109 121 170 127
rect 142 116 170 121
rect 290 156 399 161
rect 290 134 336 156
rect 290 116 318 134
rect 142 88 318 116
rect 364 119 422 125
rect 364 85 376 119
rect 410 116 422 119
rect 687 119 745 125
rect 687 116 699 119
rect 410 88 699 116
rect 410 85 422 88
rect 364 79 422 85
rect 687 85 699 88
rect 733 85 745 119
rect 687 79 745 85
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
rlabel locali s 489 221 523 255 4 A
port 7 nsew
rlabel locali s 489 289 523 323 4 A
port 7 nsew
rlabel locali s 213 153 247 187 4 B
port 8 nsew
rlabel locali s 213 221 247 255 4 B
port 8 nsew
rlabel locali s 765 221 799 255 4 RESET_B
port 9 nsew
rlabel locali s 765 289 799 323 4 RESET_B
port 9 nsew
rlabel locali s 29 85 63 119 4 X
port 10 nsew
rlabel locali s 29 153 63 187 4 X
port 10 nsew
rlabel locali s 125 232 125 232 4 st
<< properties >>
string FIXED_BBOX 0 0 920 544
string GENERATOR avlatch/magic/gds2mag.tcl from av_c2r_1.gds; do not edit
string MASKHINTS_HVTP 0 533 920 544 0 261 74 533 656 351 744 533 846 351 920 533 176 261 920 351 0 250 920 261
string MASKHINTS_NPC 0 195 88 269 642 195 758 269 832 195 920 269
string MASKHINTS_NSDM 0 202 920 203 0 22 32 202 216 182 920 202 888 22 920 182 0 -38 920 22
string MASKHINTS_PSDM 0 522 920 582 0 272 32 522 888 362 920 522 216 272 920 362 0 271 920 272
<< end >>
