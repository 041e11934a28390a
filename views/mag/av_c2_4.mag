magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1298 -1308 2494 1852
<< nwell >>
rect -38 261 1234 582
<< pwell >>
rect 602 157 1166 203
rect 30 21 1166 157
rect 30 17 63 21
rect 29 -17 63 17
<< scnmos >>
rect 109 47 139 131
rect 235 47 265 131
rect 361 47 391 131
rect 487 47 517 131
rect 583 47 613 131
rect 709 47 739 177
rect 825 47 855 177
rect 941 47 971 177
rect 1057 47 1087 177
<< scpmoshvt >>
rect 109 369 139 497
rect 235 369 265 497
rect 361 369 391 497
rect 487 369 517 497
rect 583 369 613 497
rect 709 297 739 497
rect 825 297 855 497
rect 941 297 971 497
rect 1057 297 1087 497
<< ndiff >>
rect 628 131 709 177
rect 56 110 109 131
rect 56 76 64 110
rect 98 76 109 110
rect 56 47 109 76
rect 139 93 235 131
rect 139 59 170 93
rect 204 59 235 93
rect 139 47 235 59
rect 265 110 361 131
rect 265 76 296 110
rect 330 76 361 110
rect 265 47 361 76
rect 391 110 487 131
rect 391 76 422 110
rect 456 76 487 110
rect 391 47 487 76
rect 517 47 583 131
rect 613 93 709 131
rect 613 59 644 93
rect 678 59 709 93
rect 613 47 709 59
rect 739 133 825 177
rect 739 99 765 133
rect 799 99 825 133
rect 739 47 825 99
rect 855 161 941 177
rect 855 127 881 161
rect 915 127 941 161
rect 855 93 941 127
rect 855 59 881 93
rect 915 59 941 93
rect 855 47 941 59
rect 971 133 1057 177
rect 971 99 997 133
rect 1031 99 1057 133
rect 971 47 1057 99
rect 1087 161 1140 177
rect 1087 127 1098 161
rect 1132 127 1140 161
rect 1087 93 1140 127
rect 1087 59 1098 93
rect 1132 59 1140 93
rect 1087 47 1140 59
<< pdiff >>
rect 56 446 109 497
rect 56 412 64 446
rect 98 412 109 446
rect 56 369 109 412
rect 139 485 235 497
rect 139 451 170 485
rect 204 451 235 485
rect 139 417 235 451
rect 139 383 170 417
rect 204 383 235 417
rect 139 369 235 383
rect 265 446 361 497
rect 265 412 296 446
rect 330 412 361 446
rect 265 369 361 412
rect 391 446 487 497
rect 391 412 422 446
rect 456 412 487 446
rect 391 369 487 412
rect 517 369 583 497
rect 613 485 709 497
rect 613 451 644 485
rect 678 451 709 485
rect 613 417 709 451
rect 613 383 644 417
rect 678 383 709 417
rect 613 369 709 383
rect 628 297 709 369
rect 739 444 825 497
rect 739 410 765 444
rect 799 410 825 444
rect 739 376 825 410
rect 739 342 765 376
rect 799 342 825 376
rect 739 297 825 342
rect 855 485 941 497
rect 855 451 881 485
rect 915 451 941 485
rect 855 417 941 451
rect 855 383 881 417
rect 915 383 941 417
rect 855 349 941 383
rect 855 315 881 349
rect 915 315 941 349
rect 855 297 941 315
rect 971 444 1057 497
rect 971 410 997 444
rect 1031 410 1057 444
rect 971 376 1057 410
rect 971 342 997 376
rect 1031 342 1057 376
rect 971 297 1057 342
rect 1087 485 1140 497
rect 1087 451 1098 485
rect 1132 451 1140 485
rect 1087 417 1140 451
rect 1087 383 1098 417
rect 1132 383 1140 417
rect 1087 349 1140 383
rect 1087 315 1098 349
rect 1132 315 1140 349
rect 1087 297 1140 315
<< ndiffc >>
rect 64 76 98 110
rect 170 59 204 93
rect 296 76 330 110
rect 422 76 456 110
rect 644 59 678 93
rect 765 99 799 133
rect 881 127 915 161
rect 881 59 915 93
rect 997 99 1031 133
rect 1098 127 1132 161
rect 1098 59 1132 93
<< pdiffc >>
rect 64 412 98 446
rect 170 451 204 485
rect 170 383 204 417
rect 296 412 330 446
rect 422 412 456 446
rect 644 451 678 485
rect 644 383 678 417
rect 765 410 799 444
rect 765 342 799 376
rect 881 451 915 485
rect 881 383 915 417
rect 881 315 915 349
rect 997 410 1031 444
rect 997 342 1031 376
rect 1098 451 1132 485
rect 1098 383 1132 417
rect 1098 315 1132 349
<< poly >>
rect 109 497 139 523
rect 235 497 265 523
rect 361 497 391 523
rect 487 497 517 523
rect 583 497 613 523
rect 709 497 739 523
rect 825 497 855 523
rect 941 497 971 523
rect 1057 497 1087 523
rect 109 265 139 369
rect 235 265 265 369
rect 361 265 391 369
rect 487 265 517 369
rect 583 265 613 369
rect 709 265 739 297
rect 825 265 855 297
rect 941 265 971 297
rect 1057 265 1087 297
rect 97 249 151 265
rect 97 215 107 249
rect 141 215 151 249
rect 97 199 151 215
rect 223 249 277 265
rect 223 215 233 249
rect 267 215 277 249
rect 223 199 277 215
rect 349 249 403 265
rect 349 215 359 249
rect 393 215 403 249
rect 349 199 403 215
rect 475 249 529 265
rect 475 215 485 249
rect 519 215 529 249
rect 475 199 529 215
rect 571 249 625 265
rect 571 215 581 249
rect 615 215 625 249
rect 571 199 625 215
rect 697 249 751 265
rect 697 215 707 249
rect 741 215 751 249
rect 697 199 751 215
rect 825 249 971 265
rect 825 215 881 249
rect 915 215 971 249
rect 825 199 971 215
rect 1045 249 1099 265
rect 1045 215 1055 249
rect 1089 215 1099 249
rect 1045 199 1099 215
rect 109 131 139 199
rect 235 131 265 199
rect 361 131 391 199
rect 487 131 517 199
rect 583 131 613 199
rect 709 177 739 199
rect 825 177 855 199
rect 941 177 971 199
rect 1057 177 1087 199
rect 109 21 139 47
rect 235 21 265 47
rect 361 21 391 47
rect 487 21 517 47
rect 583 21 613 47
rect 709 21 739 47
rect 825 21 855 47
rect 941 21 971 47
rect 1057 21 1087 47
<< polycont >>
rect 107 215 141 249
rect 233 215 267 249
rect 359 215 393 249
rect 485 215 519 249
rect 581 215 615 249
rect 707 215 741 249
rect 881 215 915 249
rect 1055 215 1089 249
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
rect 1167 527 1196 561
rect 165 485 199 527
rect 64 446 98 462
rect 154 451 170 485
rect 204 451 220 485
rect 427 462 594 493
rect 639 485 673 527
rect 881 485 915 527
rect 1098 485 1132 527
rect 154 417 220 451
rect 296 446 330 462
rect 64 396 98 412
rect 154 383 170 417
rect 204 383 220 417
rect 288 412 296 446
rect 296 396 330 412
rect 422 459 594 462
rect 422 446 461 459
rect 456 425 461 446
rect 422 396 456 412
rect 291 328 523 362
rect 121 265 155 323
rect 291 292 325 328
rect 107 249 155 265
rect 29 229 107 249
rect 63 215 107 229
rect 141 221 155 249
rect 233 258 325 292
rect 364 265 397 281
rect 233 249 267 258
rect 107 199 141 215
rect 233 199 267 215
rect 359 249 397 265
rect 393 247 397 249
rect 489 265 523 328
rect 560 349 594 459
rect 628 451 644 485
rect 678 451 694 485
rect 628 417 694 451
rect 628 383 644 417
rect 678 383 694 417
rect 765 444 799 460
rect 765 376 799 410
rect 560 315 731 349
rect 697 265 731 315
rect 765 333 799 342
rect 865 451 881 485
rect 915 451 931 485
rect 865 417 931 451
rect 865 383 881 417
rect 915 383 931 417
rect 865 349 931 383
rect 765 299 809 333
rect 865 315 881 349
rect 915 315 931 349
rect 997 444 1031 460
rect 997 376 1031 410
rect 997 333 1031 342
rect 965 323 1031 333
rect 775 281 809 299
rect 999 299 1031 323
rect 1082 451 1098 485
rect 1132 451 1148 485
rect 1082 417 1148 451
rect 1082 383 1098 417
rect 1132 383 1148 417
rect 1082 349 1148 383
rect 1082 315 1098 349
rect 1132 315 1148 349
rect 999 289 1021 299
rect 485 249 523 265
rect 393 221 398 247
rect 359 199 393 215
rect 519 221 523 249
rect 581 249 615 265
rect 697 249 741 265
rect 485 199 519 215
rect 581 199 615 215
rect 691 215 707 249
rect 881 249 915 265
rect 691 199 741 215
rect 691 194 731 199
rect 691 187 697 194
rect 673 165 697 187
rect 489 161 697 165
rect 86 133 330 161
rect 64 127 330 133
rect 64 110 120 127
rect 98 99 120 110
rect 296 110 330 127
rect 64 60 98 76
rect 154 59 170 93
rect 204 59 220 93
rect 296 60 330 76
rect 422 160 697 161
rect 987 161 1021 289
rect 1055 249 1089 265
rect 422 153 725 160
rect 422 131 707 153
rect 765 133 799 149
rect 422 127 523 131
rect 422 110 456 127
rect 865 127 881 161
rect 915 127 931 161
rect 422 60 456 76
rect 628 59 644 93
rect 678 59 694 93
rect 765 85 797 99
rect 865 93 931 127
rect 987 133 1031 161
rect 987 119 997 133
rect 765 83 799 85
rect 865 59 881 93
rect 915 59 931 93
rect 999 85 1031 99
rect 997 83 1031 85
rect 1082 127 1098 161
rect 1132 127 1148 161
rect 1082 93 1148 127
rect 1082 59 1098 93
rect 1132 59 1148 93
rect 165 17 199 59
rect 639 17 673 59
rect 881 17 915 59
rect 1098 17 1132 59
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
rect 1167 -17 1196 17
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
rect 86 412 98 446
rect 98 412 120 446
rect 254 412 288 446
rect 29 195 63 229
rect 397 247 431 281
rect 965 289 999 323
rect 581 215 615 249
rect 775 247 809 281
rect 881 215 915 229
rect 881 195 915 215
rect 697 160 731 194
rect 1055 215 1089 229
rect 1055 195 1089 215
rect 797 99 799 119
rect 799 99 831 119
rect 797 85 831 99
rect 965 99 997 119
rect 997 99 999 119
rect 965 85 999 99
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
<< metal1 >>
rect 0 561 1196 592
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
rect 1167 527 1196 561
rect 0 496 1196 527
rect 74 446 132 452
rect 74 412 86 446
rect 120 443 132 446
rect 248 446 294 458
rect 248 443 254 446
rect 120 415 254 443
rect 120 412 132 415
rect 74 406 132 412
rect 248 412 254 415
rect 288 412 294 446
rect 248 400 294 412
rect 418 386 680 414
rect 418 287 446 386
rect 652 320 680 386
rect 953 323 1011 329
rect 953 320 965 323
rect 652 292 965 320
rect 385 281 446 287
rect 385 247 397 281
rect 431 250 446 281
rect 763 281 821 292
rect 953 289 965 292
rect 999 289 1011 323
rect 953 283 1011 289
rect 431 247 443 250
rect 385 241 443 247
rect 569 249 627 255
rect 17 229 75 235
rect 17 195 29 229
rect 63 195 75 229
rect 569 226 581 249
rect 17 189 75 195
rect 32 184 75 189
rect 566 215 581 226
rect 615 215 627 249
rect 763 247 775 281
rect 809 247 821 281
rect 763 241 821 247
rect 566 209 627 215
rect 875 229 921 241
rect 566 198 612 209
rect 32 156 336 184
rect 308 130 336 156
rect 566 130 594 198
rect 685 194 743 200
rect 685 160 697 194
rect 731 191 743 194
rect 875 195 881 229
rect 915 226 921 229
rect 1043 229 1101 235
rect 1043 226 1055 229
rect 915 198 1055 226
rect 915 195 921 198
rect 875 191 921 195
rect 731 183 921 191
rect 1043 195 1055 198
rect 1089 195 1101 229
rect 1043 189 1101 195
rect 731 163 912 183
rect 731 160 743 163
rect 685 154 743 160
rect 308 102 594 130
rect 785 119 843 125
rect 785 85 797 119
rect 831 116 843 119
rect 953 119 1011 125
rect 953 116 965 119
rect 831 88 965 116
rect 831 85 843 88
rect 785 79 843 85
rect 953 85 965 88
rect 999 85 1011 119
rect 953 79 1011 85
rect 0 17 1196 48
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
rect 1167 -17 1196 17
rect 0 -48 1196 -17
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
rlabel locali s 121 221 155 255 4 B
port 8 nsew
rlabel locali s 121 289 155 323 4 B
port 8 nsew
rlabel locali s 765 357 799 391 4 X
port 9 nsew
rlabel locali s 765 425 799 459 4 X
port 9 nsew
rlabel locali s 439 93 439 93 4 st
<< properties >>
string FIXED_BBOX 0 0 1196 544
string GENERATOR avlatch/magic/gds2mag.tcl from av_c2_4.gds; do not edit
string MASKHINTS_HVTP 0 533 1196 544 0 333 73 533 0 261 673 333 1123 261 1196 533 0 250 1196 261
string MASKHINTS_NPC 0 195 87 269 761 195 861 269 935 195 1035 269 1109 195 1196 269
string MASKHINTS_NSDM 0 202 1196 203 0 156 603 202 0 22 31 156 1165 22 1196 202 0 -38 1196 22
string MASKHINTS_PSDM 0 522 1196 582 0 344 31 522 0 272 603 344 1165 272 1196 522 0 271 1196 272
<< end >>
