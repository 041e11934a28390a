magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1298 -1308 2034 1852
<< nwell >>
rect -38 261 774 582
<< pwell >>
rect 34 157 220 203
rect 34 21 702 157
rect 34 17 63 21
rect 29 -17 63 17
<< scnmos >>
rect 113 47 143 177
rect 209 47 239 131
rect 305 47 335 131
rect 401 47 431 131
rect 497 47 527 131
rect 593 47 623 131
<< scpmoshvt >>
rect 113 297 143 497
rect 209 413 239 497
rect 305 413 335 497
rect 401 413 431 497
rect 497 413 527 497
rect 593 413 623 497
<< ndiff >>
rect 60 133 113 177
rect 60 99 68 133
rect 102 99 113 133
rect 60 47 113 99
rect 143 131 194 177
rect 143 93 209 131
rect 143 59 159 93
rect 193 59 209 93
rect 143 47 209 59
rect 239 47 305 131
rect 335 110 401 131
rect 335 76 351 110
rect 385 76 401 110
rect 335 47 401 76
rect 431 110 497 131
rect 431 76 447 110
rect 481 76 497 110
rect 431 47 497 76
rect 527 93 593 131
rect 527 59 543 93
rect 577 59 593 93
rect 527 47 593 59
rect 623 110 676 131
rect 623 76 634 110
rect 668 76 676 110
rect 623 47 676 76
<< pdiff >>
rect 60 444 113 497
rect 60 410 68 444
rect 102 410 113 444
rect 60 376 113 410
rect 60 342 68 376
rect 102 342 113 376
rect 60 297 113 342
rect 143 485 209 497
rect 143 451 159 485
rect 193 451 209 485
rect 143 413 209 451
rect 239 413 305 497
rect 335 468 401 497
rect 335 434 351 468
rect 385 434 401 468
rect 335 413 401 434
rect 431 468 497 497
rect 431 434 447 468
rect 481 434 497 468
rect 431 413 497 434
rect 527 485 593 497
rect 527 451 543 485
rect 577 451 593 485
rect 527 413 593 451
rect 623 468 676 497
rect 623 434 634 468
rect 668 434 676 468
rect 623 413 676 434
rect 143 297 194 413
<< ndiffc >>
rect 68 99 102 133
rect 159 59 193 93
rect 351 76 385 110
rect 447 76 481 110
rect 543 59 577 93
rect 634 76 668 110
<< pdiffc >>
rect 68 410 102 444
rect 68 342 102 376
rect 159 451 193 485
rect 351 434 385 468
rect 447 434 481 468
rect 543 451 577 485
rect 634 434 668 468
<< poly >>
rect 113 497 143 523
rect 209 497 239 523
rect 305 497 335 523
rect 401 497 431 523
rect 497 497 527 523
rect 593 497 623 523
rect 113 265 143 297
rect 209 265 239 413
rect 305 265 335 413
rect 401 265 431 413
rect 497 265 527 413
rect 593 265 623 413
rect 101 249 155 265
rect 101 215 111 249
rect 145 215 155 249
rect 101 199 155 215
rect 197 249 251 265
rect 197 215 207 249
rect 241 215 251 249
rect 197 199 251 215
rect 293 249 347 265
rect 293 215 303 249
rect 337 215 347 249
rect 293 199 347 215
rect 389 249 443 265
rect 389 215 399 249
rect 433 215 443 249
rect 389 199 443 215
rect 485 249 539 265
rect 485 215 495 249
rect 529 215 539 249
rect 485 199 539 215
rect 581 249 635 265
rect 581 215 591 249
rect 625 215 635 249
rect 581 199 635 215
rect 113 177 143 199
rect 209 131 239 199
rect 305 131 335 199
rect 401 131 431 199
rect 497 131 527 199
rect 593 131 623 199
rect 113 21 143 47
rect 209 21 239 47
rect 305 21 335 47
rect 401 21 431 47
rect 497 21 527 47
rect 593 21 623 47
<< polycont >>
rect 111 215 145 249
rect 207 215 241 249
rect 303 215 337 249
rect 399 215 433 249
rect 495 215 529 249
rect 591 215 625 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 736 561
rect 159 485 193 527
rect 543 485 577 527
rect 68 459 102 460
rect 68 444 75 459
rect 143 451 159 485
rect 193 451 209 485
rect 351 468 385 484
rect 351 417 385 434
rect 447 468 481 484
rect 481 434 493 459
rect 527 451 543 485
rect 577 451 593 485
rect 634 468 668 484
rect 447 418 493 434
rect 305 410 385 417
rect 68 384 102 410
rect 243 391 385 410
rect 237 384 385 391
rect 43 376 102 384
rect 43 342 68 376
rect 43 326 102 342
rect 159 383 385 384
rect 459 417 493 418
rect 634 417 668 434
rect 459 383 668 417
rect 159 376 339 383
rect 159 357 277 376
rect 159 350 271 357
rect 159 333 193 350
rect 43 187 77 326
rect 139 299 193 333
rect 331 323 529 333
rect 305 299 529 323
rect 139 265 173 299
rect 305 289 365 299
rect 305 265 339 289
rect 111 249 173 265
rect 145 215 173 249
rect 111 199 173 215
rect 207 249 241 265
rect 303 249 339 265
rect 399 255 433 265
rect 337 221 339 249
rect 431 249 433 255
rect 207 199 241 215
rect 303 199 337 215
rect 399 199 433 215
rect 495 249 529 299
rect 581 265 615 323
rect 581 249 625 265
rect 581 221 591 249
rect 495 199 529 215
rect 625 215 673 249
rect 591 199 625 215
rect 29 149 77 187
rect 139 165 173 199
rect 29 133 102 149
rect 29 99 68 133
rect 139 131 339 165
rect 29 85 102 99
rect 305 126 339 131
rect 459 127 668 161
rect 459 126 493 127
rect 305 110 385 126
rect 68 83 102 85
rect 143 59 159 93
rect 193 59 209 93
rect 305 85 351 110
rect 351 60 385 76
rect 447 110 493 126
rect 481 85 493 110
rect 634 110 668 127
rect 447 60 481 76
rect 527 59 543 93
rect 577 59 593 93
rect 634 60 668 76
rect 159 17 193 59
rect 543 17 577 59
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 75 444 109 459
rect 75 425 102 444
rect 102 425 109 444
rect 213 215 241 249
rect 241 215 247 249
rect 397 249 431 255
rect 397 221 399 249
rect 399 221 431 249
rect 673 215 707 249
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
<< metal1 >>
rect 0 561 736 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 736 561
rect 0 496 736 527
rect 63 459 121 465
rect 63 425 75 459
rect 109 456 121 459
rect 109 428 410 456
rect 109 425 121 428
rect 63 419 121 425
rect 382 320 410 428
rect 382 292 428 320
rect 400 261 428 292
rect 207 249 253 261
rect 207 215 213 249
rect 247 215 253 249
rect 385 255 443 261
rect 385 221 397 255
rect 431 221 443 255
rect 385 215 443 221
rect 661 249 719 255
rect 661 215 673 249
rect 707 215 719 249
rect 207 203 253 215
rect 661 209 719 215
rect 216 130 244 203
rect 661 191 704 209
rect 658 163 704 191
rect 658 162 686 163
rect 569 134 686 162
rect 569 130 597 134
rect 216 102 597 130
rect 0 17 736 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
rect 0 -48 736 -17
<< labels >>
rlabel metal1 s 29 -17 63 17 4 VGND
port 2 nsew
rlabel metal1 s 29 527 63 561 4 VPWR
port 3 nsew
rlabel pwell s 29 -17 63 17 4 VNB
port 4 nsew
rlabel nwell s 29 527 63 561 4 VPB
port 5 nsew
rlabel locali s 305 221 339 255 4 A
port 7 nsew
rlabel locali s 305 289 339 323 4 A
port 7 nsew
rlabel locali s 581 221 615 255 4 B
port 8 nsew
rlabel locali s 581 289 615 323 4 B
port 8 nsew
rlabel locali s 29 85 63 119 4 X
port 9 nsew
rlabel locali s 29 153 63 187 4 X
port 9 nsew
rlabel locali s 128 232 128 232 4 st
<< properties >>
string FIXED_BBOX 0 0 736 544
string GENERATOR avlatch/magic/gds2mag.tcl from av_c2_1.gds; do not edit
string MASKHINTS_HVTP 0 533 736 544 0 261 77 533 659 377 736 533 179 261 736 377 0 250 736 261
string MASKHINTS_NPC 0 195 91 269 645 195 736 269
string MASKHINTS_NSDM 0 202 736 203 0 22 35 202 219 156 736 202 701 22 736 156 0 -38 736 22
string MASKHINTS_PSDM 0 522 736 582 0 272 35 522 701 388 736 522 219 272 736 388 0 271 736 272
<< end >>
