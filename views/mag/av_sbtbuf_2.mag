magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1298 -1308 2402 1852
<< nwell >>
rect -38 261 1142 582
<< pwell >>
rect 314 157 790 203
rect 26 21 790 157
rect 29 -17 63 21
<< scnmos >>
rect 105 47 135 131
rect 201 47 231 131
rect 393 47 423 177
rect 489 47 519 177
rect 585 47 615 177
rect 681 47 711 177
<< scpmoshvt >>
rect 105 369 135 497
rect 201 369 231 497
rect 393 357 423 497
rect 489 357 519 497
rect 585 357 615 497
rect 681 357 711 497
rect 873 357 903 497
rect 969 357 999 497
<< ndiff >>
rect 340 161 393 177
rect 52 110 105 131
rect 52 76 60 110
rect 94 76 105 110
rect 52 47 105 76
rect 135 93 201 131
rect 135 59 151 93
rect 185 59 201 93
rect 135 47 201 59
rect 231 110 284 131
rect 231 76 242 110
rect 276 76 284 110
rect 231 47 284 76
rect 340 127 348 161
rect 382 127 393 161
rect 340 93 393 127
rect 340 59 348 93
rect 382 59 393 93
rect 340 47 393 59
rect 423 47 489 177
rect 519 133 585 177
rect 519 99 535 133
rect 569 99 585 133
rect 519 47 585 99
rect 615 47 681 177
rect 711 161 764 177
rect 711 127 722 161
rect 756 127 764 161
rect 711 93 764 127
rect 711 59 722 93
rect 756 59 764 93
rect 711 47 764 59
<< pdiff >>
rect 52 446 105 497
rect 52 412 60 446
rect 94 412 105 446
rect 52 369 105 412
rect 135 485 201 497
rect 135 451 151 485
rect 185 451 201 485
rect 135 417 201 451
rect 135 383 151 417
rect 185 383 201 417
rect 135 369 201 383
rect 231 446 284 497
rect 231 412 242 446
rect 276 412 284 446
rect 231 369 284 412
rect 340 485 393 497
rect 340 451 348 485
rect 382 451 393 485
rect 340 417 393 451
rect 340 383 348 417
rect 382 383 393 417
rect 340 357 393 383
rect 423 357 489 497
rect 519 474 585 497
rect 519 440 535 474
rect 569 440 585 474
rect 519 406 585 440
rect 519 372 535 406
rect 569 372 585 406
rect 519 357 585 372
rect 615 357 681 497
rect 711 485 873 497
rect 711 451 775 485
rect 809 451 873 485
rect 711 417 873 451
rect 711 383 775 417
rect 809 383 873 417
rect 711 357 873 383
rect 903 357 969 497
rect 999 474 1052 497
rect 999 440 1010 474
rect 1044 440 1052 474
rect 999 406 1052 440
rect 999 372 1010 406
rect 1044 372 1052 406
rect 999 357 1052 372
<< ndiffc >>
rect 60 76 94 110
rect 151 59 185 93
rect 242 76 276 110
rect 348 127 382 161
rect 348 59 382 93
rect 535 99 569 133
rect 722 127 756 161
rect 722 59 756 93
<< pdiffc >>
rect 60 412 94 446
rect 151 451 185 485
rect 151 383 185 417
rect 242 412 276 446
rect 348 451 382 485
rect 348 383 382 417
rect 535 440 569 474
rect 535 372 569 406
rect 775 451 809 485
rect 775 383 809 417
rect 1010 440 1044 474
rect 1010 372 1044 406
<< poly >>
rect 105 497 135 523
rect 201 497 231 523
rect 393 497 423 523
rect 489 497 519 523
rect 585 497 615 523
rect 681 497 711 523
rect 873 497 903 523
rect 969 497 999 523
rect 105 265 135 369
rect 201 265 231 369
rect 393 337 423 357
rect 285 307 423 337
rect 93 249 147 265
rect 93 215 103 249
rect 137 215 147 249
rect 93 199 147 215
rect 189 249 243 265
rect 189 215 199 249
rect 233 215 243 249
rect 189 199 243 215
rect 285 249 339 307
rect 489 265 519 357
rect 585 265 615 357
rect 681 337 711 357
rect 681 307 819 337
rect 285 215 295 249
rect 329 215 339 249
rect 285 199 339 215
rect 381 249 435 265
rect 381 215 391 249
rect 425 215 435 249
rect 381 199 435 215
rect 477 249 531 265
rect 477 215 487 249
rect 521 215 531 249
rect 477 199 531 215
rect 573 249 627 265
rect 573 215 583 249
rect 617 215 627 249
rect 573 199 627 215
rect 669 249 723 265
rect 669 215 679 249
rect 713 215 723 249
rect 669 199 723 215
rect 765 249 819 307
rect 873 265 903 357
rect 969 265 999 357
rect 765 215 775 249
rect 809 215 819 249
rect 765 199 819 215
rect 861 249 915 265
rect 861 215 871 249
rect 905 215 915 249
rect 861 199 915 215
rect 957 249 1011 265
rect 957 215 967 249
rect 1001 215 1011 249
rect 957 199 1011 215
rect 105 131 135 199
rect 201 131 231 199
rect 393 177 423 199
rect 489 177 519 199
rect 585 177 615 199
rect 681 177 711 199
rect 105 21 135 47
rect 201 21 231 47
rect 393 21 423 47
rect 489 21 519 47
rect 585 21 615 47
rect 681 21 711 47
<< polycont >>
rect 103 215 137 249
rect 199 215 233 249
rect 295 215 329 249
rect 391 215 425 249
rect 487 215 521 249
rect 583 215 617 249
rect 679 215 713 249
rect 775 215 809 249
rect 871 215 905 249
rect 967 215 1001 249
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
rect 1075 527 1104 561
rect 139 485 173 527
rect 348 485 382 527
rect 60 446 94 462
rect 60 333 94 412
rect 135 451 151 485
rect 185 451 201 485
rect 135 417 201 451
rect 135 383 151 417
rect 185 383 201 417
rect 242 459 276 462
rect 242 446 264 459
rect 332 451 348 485
rect 382 451 398 485
rect 535 474 569 490
rect 765 485 799 527
rect 242 396 276 412
rect 332 417 398 451
rect 332 383 348 417
rect 382 383 398 417
rect 466 425 499 446
rect 432 412 499 425
rect 35 299 94 333
rect 35 165 69 299
rect 128 265 162 315
rect 213 265 247 323
rect 339 315 431 349
rect 397 265 431 315
rect 465 322 499 412
rect 759 451 775 485
rect 809 451 825 485
rect 535 406 691 440
rect 759 417 825 451
rect 1010 474 1044 490
rect 1044 440 1075 459
rect 759 383 775 417
rect 809 383 825 417
rect 893 406 1075 440
rect 535 356 569 372
rect 1044 372 1075 406
rect 611 349 725 362
rect 1010 357 1075 372
rect 1010 356 1069 357
rect 611 333 905 349
rect 611 328 973 333
rect 611 323 645 328
rect 465 288 521 322
rect 103 249 162 265
rect 137 221 162 249
rect 199 249 247 265
rect 103 199 137 215
rect 233 221 247 249
rect 295 249 329 265
rect 391 249 431 265
rect 487 249 521 288
rect 603 289 645 323
rect 691 322 973 328
rect 691 315 1001 322
rect 871 299 1001 315
rect 603 265 637 289
rect 939 288 1001 299
rect 583 249 637 265
rect 679 255 713 265
rect 199 199 233 215
rect 295 195 305 215
rect 425 221 431 249
rect 391 199 425 215
rect 465 215 487 249
rect 521 215 583 249
rect 617 221 637 249
rect 707 249 713 255
rect 775 249 809 265
rect 871 249 905 265
rect 465 199 521 215
rect 583 199 617 215
rect 679 199 713 215
rect 809 215 871 249
rect 35 131 174 165
rect 35 110 94 131
rect 332 127 348 161
rect 382 127 398 161
rect 465 127 499 199
rect 799 195 809 215
rect 871 199 905 215
rect 967 249 1001 288
rect 967 199 1001 215
rect 1035 165 1069 356
rect 35 85 60 110
rect 242 119 276 126
rect 242 110 264 119
rect 60 60 94 76
rect 135 59 151 93
rect 185 59 201 93
rect 332 93 398 127
rect 459 119 499 127
rect 242 60 276 76
rect 332 59 348 93
rect 382 59 398 93
rect 466 93 499 119
rect 535 133 569 149
rect 706 127 722 161
rect 756 127 772 161
rect 569 99 638 119
rect 466 85 493 93
rect 535 85 638 99
rect 706 93 772 127
rect 857 131 1069 165
rect 857 119 891 131
rect 535 83 569 85
rect 706 59 722 93
rect 756 59 772 93
rect 840 85 891 119
rect 139 17 173 59
rect 348 17 382 59
rect 707 17 741 59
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
rect 1075 -17 1104 17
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
rect 264 446 298 459
rect 264 425 276 446
rect 276 425 298 446
rect 432 425 466 459
rect 128 315 162 349
rect 305 315 339 349
rect 691 406 725 440
rect 859 406 893 440
rect 305 215 329 229
rect 329 215 339 229
rect 305 195 339 215
rect 673 249 707 255
rect 673 221 679 249
rect 679 221 707 249
rect 765 215 775 229
rect 775 215 799 229
rect 174 131 208 165
rect 765 195 799 215
rect 264 110 298 119
rect 264 85 276 110
rect 276 85 298 110
rect 432 85 466 119
rect 638 85 672 119
rect 806 85 840 119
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
<< metal1 >>
rect 0 561 1104 592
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
rect 1075 527 1104 561
rect 0 496 1104 527
rect 252 459 310 465
rect 252 425 264 459
rect 298 456 310 459
rect 420 459 478 465
rect 420 456 432 459
rect 298 428 432 456
rect 298 425 310 428
rect 252 419 310 425
rect 420 425 432 428
rect 466 425 478 459
rect 420 419 478 425
rect 679 440 737 446
rect 679 406 691 440
rect 725 437 737 440
rect 847 440 905 446
rect 847 437 859 440
rect 725 409 859 437
rect 725 406 737 409
rect 679 400 737 406
rect 847 406 859 409
rect 893 406 905 440
rect 847 400 905 406
rect 142 361 502 388
rect 122 360 502 361
rect 122 349 170 360
rect 122 315 128 349
rect 162 318 170 349
rect 290 349 354 360
rect 290 331 305 349
rect 162 315 168 318
rect 122 303 168 315
rect 293 315 305 331
rect 339 331 354 349
rect 339 315 351 331
rect 293 309 351 315
rect 474 319 502 360
rect 474 291 704 319
rect 676 261 704 291
rect 661 255 719 261
rect 293 229 351 235
rect 293 195 305 229
rect 339 195 351 229
rect 661 221 673 255
rect 707 221 719 255
rect 753 229 811 235
rect 753 226 765 229
rect 661 215 719 221
rect 293 191 351 195
rect 290 184 351 191
rect 750 195 765 226
rect 799 195 811 229
rect 750 189 811 195
rect 750 184 778 189
rect 177 171 778 184
rect 162 165 778 171
rect 162 131 174 165
rect 208 156 778 165
rect 208 131 220 156
rect 162 125 220 131
rect 252 119 310 125
rect 252 85 264 119
rect 298 116 310 119
rect 420 119 478 125
rect 420 116 432 119
rect 298 88 432 116
rect 298 85 310 88
rect 252 79 310 85
rect 420 85 432 88
rect 466 85 478 119
rect 420 79 478 85
rect 626 119 684 125
rect 626 85 638 119
rect 672 116 684 119
rect 794 119 852 125
rect 794 116 806 119
rect 672 88 806 116
rect 672 85 684 88
rect 626 79 684 85
rect 794 85 806 88
rect 840 85 852 119
rect 794 79 852 85
rect 0 17 1104 48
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
rect 1075 -17 1104 17
rect 0 -48 1104 -17
<< labels >>
rlabel metal1 s 29 -17 63 17 4 VGND
port 2 nsew
rlabel metal1 s 29 527 63 561 4 VPWR
port 3 nsew
rlabel pwell s 29 -17 63 17 4 VNB
port 4 nsew
rlabel nwell s 29 527 63 561 4 VPB
port 5 nsew
rlabel locali s 213 221 247 255 4 A
port 7 nsew
rlabel locali s 213 289 247 323 4 A
port 7 nsew
rlabel locali s 121 221 155 255 4 TE
port 8 nsew
rlabel locali s 397 221 431 255 4 TE
port 8 nsew
rlabel locali s 397 289 431 323 4 TE
port 8 nsew
rlabel locali s 1041 357 1075 391 4 Z
port 9 nsew
rlabel locali s 1041 425 1075 459 4 Z
port 9 nsew
<< properties >>
string FIXED_BBOX 0 0 1104 544
string GENERATOR avlatch/magic/gds2mag.tcl from av_sbtbuf_2.gds; do not edit
string MASKHINTS_HVTP 0 533 1104 544 0 333 69 533 267 333 357 533 0 321 357 333 747 321 837 533 1035 321 1104 533 0 250 1104 321
string MASKHINTS_NPC 0 195 83 269 1021 195 1104 269
string MASKHINTS_NSDM 0 202 1104 203 0 156 315 202 0 22 27 156 789 22 1104 202 0 -38 1104 22
string MASKHINTS_PSDM 0 522 1104 582 0 344 27 522 0 332 315 344 1077 332 1104 522 0 271 1104 332
<< end >>
