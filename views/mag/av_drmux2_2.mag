magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1298 -1308 3046 1852
<< nwell >>
rect -38 261 1786 582
<< pwell >>
rect 16 157 392 203
rect 1356 157 1732 203
rect 16 21 1732 157
rect 29 -17 63 21
<< scnmos >>
rect 95 47 125 177
rect 191 47 221 177
rect 381 47 411 131
rect 477 47 507 131
rect 573 47 603 131
rect 669 47 699 131
rect 859 47 889 131
rect 1049 47 1079 131
rect 1145 47 1175 131
rect 1241 47 1271 131
rect 1337 47 1367 131
rect 1527 47 1557 177
rect 1623 47 1653 177
<< scpmoshvt >>
rect 95 297 125 497
rect 191 297 221 497
rect 381 369 411 497
rect 477 369 507 497
rect 573 369 603 497
rect 669 369 699 497
rect 859 369 889 497
rect 1049 369 1079 497
rect 1145 369 1175 497
rect 1241 369 1271 497
rect 1337 369 1367 497
rect 1527 297 1557 497
rect 1623 297 1653 497
<< ndiff >>
rect 42 161 95 177
rect 42 127 50 161
rect 84 127 95 161
rect 42 93 95 127
rect 42 59 50 93
rect 84 59 95 93
rect 42 47 95 59
rect 125 133 191 177
rect 125 99 141 133
rect 175 99 191 133
rect 125 47 191 99
rect 221 131 366 177
rect 1382 131 1527 177
rect 221 93 381 131
rect 221 59 284 93
rect 318 59 381 93
rect 221 47 381 59
rect 411 47 477 131
rect 507 110 573 131
rect 507 76 523 110
rect 557 76 573 110
rect 507 47 573 76
rect 603 47 669 131
rect 699 93 752 131
rect 699 59 710 93
rect 744 59 752 93
rect 699 47 752 59
rect 806 110 859 131
rect 806 76 814 110
rect 848 76 859 110
rect 806 47 859 76
rect 889 93 1049 131
rect 889 59 952 93
rect 986 59 1049 93
rect 889 47 1049 59
rect 1079 47 1145 131
rect 1175 110 1241 131
rect 1175 76 1191 110
rect 1225 76 1241 110
rect 1175 47 1241 76
rect 1271 47 1337 131
rect 1367 93 1527 131
rect 1367 59 1430 93
rect 1464 59 1527 93
rect 1367 47 1527 59
rect 1557 133 1623 177
rect 1557 99 1573 133
rect 1607 99 1623 133
rect 1557 47 1623 99
rect 1653 161 1706 177
rect 1653 127 1664 161
rect 1698 127 1706 161
rect 1653 93 1706 127
rect 1653 59 1664 93
rect 1698 59 1706 93
rect 1653 47 1706 59
<< pdiff >>
rect 42 444 95 497
rect 42 410 50 444
rect 84 410 95 444
rect 42 376 95 410
rect 42 342 50 376
rect 84 342 95 376
rect 42 297 95 342
rect 125 485 191 497
rect 125 451 141 485
rect 175 451 191 485
rect 125 417 191 451
rect 125 383 141 417
rect 175 383 191 417
rect 125 349 191 383
rect 125 315 141 349
rect 175 315 191 349
rect 125 297 191 315
rect 221 444 274 497
rect 221 410 232 444
rect 266 410 274 444
rect 221 376 274 410
rect 221 342 232 376
rect 266 342 274 376
rect 328 446 381 497
rect 328 412 336 446
rect 370 412 381 446
rect 328 369 381 412
rect 411 485 477 497
rect 411 451 427 485
rect 461 451 477 485
rect 411 417 477 451
rect 411 383 427 417
rect 461 383 477 417
rect 411 369 477 383
rect 507 446 573 497
rect 507 412 523 446
rect 557 412 573 446
rect 507 369 573 412
rect 603 446 669 497
rect 603 412 619 446
rect 653 412 669 446
rect 603 369 669 412
rect 699 446 752 497
rect 699 412 710 446
rect 744 412 752 446
rect 699 369 752 412
rect 806 446 859 497
rect 806 412 814 446
rect 848 412 859 446
rect 806 369 859 412
rect 889 485 942 497
rect 889 451 900 485
rect 934 451 942 485
rect 889 417 942 451
rect 889 383 900 417
rect 934 383 942 417
rect 889 369 942 383
rect 996 446 1049 497
rect 996 412 1004 446
rect 1038 412 1049 446
rect 996 369 1049 412
rect 1079 485 1145 497
rect 1079 451 1095 485
rect 1129 451 1145 485
rect 1079 417 1145 451
rect 1079 383 1095 417
rect 1129 383 1145 417
rect 1079 369 1145 383
rect 1175 446 1241 497
rect 1175 412 1191 446
rect 1225 412 1241 446
rect 1175 369 1241 412
rect 1271 446 1337 497
rect 1271 412 1287 446
rect 1321 412 1337 446
rect 1271 369 1337 412
rect 1367 446 1420 497
rect 1367 412 1378 446
rect 1412 412 1420 446
rect 1367 369 1420 412
rect 1474 444 1527 497
rect 1474 410 1482 444
rect 1516 410 1527 444
rect 1474 376 1527 410
rect 221 297 274 342
rect 1474 342 1482 376
rect 1516 342 1527 376
rect 1474 297 1527 342
rect 1557 485 1623 497
rect 1557 451 1573 485
rect 1607 451 1623 485
rect 1557 417 1623 451
rect 1557 383 1573 417
rect 1607 383 1623 417
rect 1557 349 1623 383
rect 1557 315 1573 349
rect 1607 315 1623 349
rect 1557 297 1623 315
rect 1653 444 1706 497
rect 1653 410 1664 444
rect 1698 410 1706 444
rect 1653 376 1706 410
rect 1653 342 1664 376
rect 1698 342 1706 376
rect 1653 297 1706 342
<< ndiffc >>
rect 50 127 84 161
rect 50 59 84 93
rect 141 99 175 133
rect 284 59 318 93
rect 523 76 557 110
rect 710 59 744 93
rect 814 76 848 110
rect 952 59 986 93
rect 1191 76 1225 110
rect 1430 59 1464 93
rect 1573 99 1607 133
rect 1664 127 1698 161
rect 1664 59 1698 93
<< pdiffc >>
rect 50 410 84 444
rect 50 342 84 376
rect 141 451 175 485
rect 141 383 175 417
rect 141 315 175 349
rect 232 410 266 444
rect 232 342 266 376
rect 336 412 370 446
rect 427 451 461 485
rect 427 383 461 417
rect 523 412 557 446
rect 619 412 653 446
rect 710 412 744 446
rect 814 412 848 446
rect 900 451 934 485
rect 900 383 934 417
rect 1004 412 1038 446
rect 1095 451 1129 485
rect 1095 383 1129 417
rect 1191 412 1225 446
rect 1287 412 1321 446
rect 1378 412 1412 446
rect 1482 410 1516 444
rect 1482 342 1516 376
rect 1573 451 1607 485
rect 1573 383 1607 417
rect 1573 315 1607 349
rect 1664 410 1698 444
rect 1664 342 1698 376
<< poly >>
rect 95 497 125 523
rect 191 497 221 523
rect 381 497 411 523
rect 477 497 507 523
rect 573 497 603 523
rect 669 497 699 523
rect 859 497 889 523
rect 1049 497 1079 523
rect 1145 497 1175 523
rect 1241 497 1271 523
rect 1337 497 1367 523
rect 1527 497 1557 523
rect 1623 497 1653 523
rect 95 265 125 297
rect 191 265 221 297
rect 381 265 411 369
rect 477 265 507 369
rect 573 265 603 369
rect 669 265 699 369
rect 859 265 889 369
rect 1049 265 1079 369
rect 1145 265 1175 369
rect 1241 265 1271 369
rect 1337 265 1367 369
rect 1527 265 1557 297
rect 1623 265 1653 297
rect 83 249 137 265
rect 83 215 93 249
rect 127 215 137 249
rect 83 199 137 215
rect 179 249 233 265
rect 179 215 189 249
rect 223 215 233 249
rect 179 199 233 215
rect 369 249 423 265
rect 369 215 379 249
rect 413 215 423 249
rect 369 199 423 215
rect 465 249 519 265
rect 465 215 475 249
rect 509 215 519 249
rect 465 199 519 215
rect 561 249 615 265
rect 561 215 571 249
rect 605 215 615 249
rect 561 199 615 215
rect 657 249 711 265
rect 657 215 667 249
rect 701 215 711 249
rect 657 199 711 215
rect 847 249 901 265
rect 847 215 857 249
rect 891 215 901 249
rect 847 199 901 215
rect 1037 249 1091 265
rect 1037 215 1047 249
rect 1081 215 1091 249
rect 1037 199 1091 215
rect 1133 249 1187 265
rect 1133 215 1143 249
rect 1177 215 1187 249
rect 1133 199 1187 215
rect 1229 249 1283 265
rect 1229 215 1239 249
rect 1273 215 1283 249
rect 1229 199 1283 215
rect 1325 249 1379 265
rect 1325 215 1335 249
rect 1369 215 1379 249
rect 1325 199 1379 215
rect 1515 249 1569 265
rect 1515 215 1525 249
rect 1559 215 1569 249
rect 1515 199 1569 215
rect 1611 249 1665 265
rect 1611 215 1621 249
rect 1655 215 1665 249
rect 1611 199 1665 215
rect 95 177 125 199
rect 191 177 221 199
rect 381 131 411 199
rect 477 131 507 199
rect 573 131 603 199
rect 669 131 699 199
rect 859 131 889 199
rect 1049 131 1079 199
rect 1145 131 1175 199
rect 1241 131 1271 199
rect 1337 131 1367 199
rect 1527 177 1557 199
rect 1623 177 1653 199
rect 95 21 125 47
rect 191 21 221 47
rect 381 21 411 47
rect 477 21 507 47
rect 573 21 603 47
rect 669 21 699 47
rect 859 21 889 47
rect 1049 21 1079 47
rect 1145 21 1175 47
rect 1241 21 1271 47
rect 1337 21 1367 47
rect 1527 21 1557 47
rect 1623 21 1653 47
<< polycont >>
rect 93 215 127 249
rect 189 215 223 249
rect 379 215 413 249
rect 475 215 509 249
rect 571 215 605 249
rect 667 215 701 249
rect 857 215 891 249
rect 1047 215 1081 249
rect 1143 215 1177 249
rect 1239 215 1273 249
rect 1335 215 1369 249
rect 1525 215 1559 249
rect 1621 215 1655 249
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
rect 134 485 168 527
rect 427 485 461 527
rect 900 485 934 527
rect 1095 485 1129 527
rect 1573 485 1607 527
rect 50 459 84 460
rect 29 444 84 459
rect 29 410 50 444
rect 29 376 84 410
rect 29 362 50 376
rect 25 342 50 362
rect 25 326 84 342
rect 125 451 141 485
rect 175 451 191 485
rect 125 417 191 451
rect 125 383 141 417
rect 175 383 191 417
rect 125 349 191 383
rect 25 229 59 326
rect 125 315 141 349
rect 175 315 191 349
rect 232 444 266 460
rect 232 376 266 410
rect 336 446 370 462
rect 411 451 427 485
rect 461 451 477 485
rect 411 417 477 451
rect 523 446 557 462
rect 336 396 370 412
rect 411 383 427 417
rect 461 383 477 417
rect 619 446 653 462
rect 710 459 744 462
rect 523 396 557 412
rect 605 412 619 417
rect 721 446 744 459
rect 605 391 653 412
rect 710 396 744 412
rect 814 446 848 462
rect 814 410 848 412
rect 884 451 900 485
rect 934 451 950 485
rect 884 417 950 451
rect 591 383 653 391
rect 591 362 639 383
rect 814 376 816 410
rect 884 383 900 417
rect 934 383 950 417
rect 1004 446 1038 462
rect 1079 451 1095 485
rect 1129 451 1145 485
rect 1079 417 1145 451
rect 1191 446 1225 462
rect 1004 396 1038 412
rect 1079 383 1095 417
rect 1129 383 1145 417
rect 1191 396 1225 412
rect 1287 446 1321 462
rect 1378 446 1412 462
rect 266 342 291 362
rect 523 357 639 362
rect 1287 362 1321 412
rect 1378 396 1412 412
rect 1482 444 1516 460
rect 1482 376 1516 410
rect 523 349 625 357
rect 232 326 291 342
rect 489 333 625 349
rect 1287 333 1341 362
rect 1482 333 1516 342
rect 93 249 127 265
rect 127 215 189 249
rect 93 199 127 215
rect 189 199 223 215
rect 257 165 291 326
rect 363 328 625 333
rect 363 315 557 328
rect 979 323 1143 333
rect 363 299 523 315
rect 857 292 891 323
rect 799 289 891 292
rect 379 255 413 265
rect 379 249 431 255
rect 413 215 431 249
rect 379 199 431 215
rect 34 127 50 161
rect 84 127 100 161
rect 168 133 291 165
rect 397 153 431 199
rect 475 249 509 265
rect 509 215 523 217
rect 475 194 523 215
rect 571 199 605 215
rect 667 255 701 265
rect 765 258 891 289
rect 857 255 891 258
rect 973 299 1143 323
rect 1287 328 1385 333
rect 973 289 1013 299
rect 1307 299 1385 328
rect 1457 299 1516 333
rect 1557 451 1573 485
rect 1607 451 1623 485
rect 1557 417 1623 451
rect 1557 383 1573 417
rect 1607 383 1623 417
rect 1557 349 1623 383
rect 1557 315 1573 349
rect 1607 315 1623 349
rect 1664 459 1698 460
rect 1664 444 1719 459
rect 1698 410 1719 444
rect 1664 376 1719 410
rect 1698 342 1719 376
rect 1664 333 1719 342
rect 1664 326 1723 333
rect 1685 299 1723 326
rect 1253 289 1259 292
rect 973 255 1007 289
rect 1219 281 1259 289
rect 1047 255 1081 265
rect 667 249 707 255
rect 701 215 707 249
rect 667 199 707 215
rect 857 249 1007 255
rect 891 221 1007 249
rect 1041 249 1081 255
rect 857 199 891 215
rect 1041 215 1047 249
rect 1041 199 1081 215
rect 1143 249 1177 265
rect 1219 258 1273 281
rect 1225 249 1273 258
rect 1335 255 1369 265
rect 1225 247 1239 249
rect 475 183 503 194
rect 489 160 503 183
rect 673 153 707 199
rect 868 133 952 161
rect 175 131 291 133
rect 134 127 141 131
rect 34 93 100 127
rect 34 59 50 93
rect 84 59 100 93
rect 816 127 952 133
rect 1041 153 1075 199
rect 1143 194 1177 215
rect 1239 199 1273 215
rect 1317 249 1369 255
rect 1317 215 1335 249
rect 1317 199 1369 215
rect 1167 160 1177 194
rect 1317 153 1351 199
rect 1457 161 1491 299
rect 1525 249 1559 265
rect 1621 249 1655 265
rect 1559 215 1621 249
rect 1525 199 1559 215
rect 1621 199 1655 215
rect 1689 229 1723 299
rect 1573 161 1580 165
rect 1457 133 1580 161
rect 1457 127 1573 133
rect 816 126 902 127
rect 141 83 175 99
rect 268 59 284 93
rect 318 59 334 93
rect 523 110 557 126
rect 814 119 902 126
rect 828 110 902 119
rect 523 60 557 76
rect 694 59 710 93
rect 744 59 760 93
rect 848 99 902 110
rect 1191 110 1225 126
rect 848 85 850 99
rect 814 60 848 76
rect 936 59 952 93
rect 986 59 1002 93
rect 1191 60 1225 76
rect 1414 59 1430 93
rect 1464 59 1480 93
rect 1573 83 1607 99
rect 1648 127 1664 161
rect 1698 127 1714 161
rect 1648 93 1714 127
rect 1648 59 1664 93
rect 1698 59 1714 93
rect 50 17 84 59
rect 268 17 302 59
rect 710 17 744 59
rect 936 17 970 59
rect 1414 17 1448 59
rect 1657 17 1691 59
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
rect 343 412 370 446
rect 370 412 377 446
rect 511 412 523 446
rect 523 412 545 446
rect 687 446 721 459
rect 687 425 710 446
rect 710 425 721 446
rect 816 376 850 410
rect 1011 412 1038 446
rect 1038 412 1045 446
rect 1179 412 1191 446
rect 1191 412 1213 446
rect 1355 412 1378 446
rect 1378 412 1389 446
rect 25 195 59 229
rect 189 249 223 281
rect 189 247 223 249
rect 329 299 363 333
rect 765 289 799 323
rect 134 133 168 165
rect 571 249 605 281
rect 571 247 605 249
rect 1143 299 1177 333
rect 1219 289 1253 323
rect 1385 299 1419 333
rect 503 160 537 194
rect 134 131 141 133
rect 141 131 168 133
rect 952 127 986 161
rect 1133 160 1167 194
rect 1525 215 1559 249
rect 1689 195 1723 229
rect 1580 133 1614 165
rect 1580 131 1607 133
rect 1607 131 1614 133
rect 489 85 523 119
rect 794 110 828 119
rect 794 85 814 110
rect 814 85 828 110
rect 1225 85 1259 119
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
rect 526 465 704 468
rect 526 459 733 465
rect 526 456 687 459
rect 514 452 687 456
rect 331 446 389 452
rect 331 412 343 446
rect 377 443 389 446
rect 499 446 687 452
rect 499 443 511 446
rect 377 415 511 443
rect 377 412 389 415
rect 331 406 389 412
rect 499 412 511 415
rect 545 440 687 446
rect 545 412 557 440
rect 675 425 687 440
rect 721 425 733 459
rect 675 419 733 425
rect 999 446 1057 452
rect 499 406 557 412
rect 804 410 862 416
rect 804 376 816 410
rect 850 407 862 410
rect 999 412 1011 446
rect 1045 443 1057 446
rect 1167 446 1225 452
rect 1167 443 1179 446
rect 1045 415 1179 443
rect 1045 412 1057 415
rect 850 388 888 407
rect 999 406 1057 412
rect 1167 412 1179 415
rect 1213 443 1225 446
rect 1343 446 1401 452
rect 1343 443 1355 446
rect 1213 415 1355 443
rect 1213 412 1225 415
rect 1167 406 1225 412
rect 1343 412 1355 415
rect 1389 412 1401 446
rect 1343 406 1401 412
rect 850 376 967 388
rect 804 370 967 376
rect 860 360 967 370
rect 939 359 967 360
rect 317 333 375 339
rect 317 299 329 333
rect 363 299 375 333
rect 317 293 375 299
rect 554 331 704 359
rect 939 331 998 359
rect 554 293 582 331
rect 676 320 704 331
rect 753 323 811 329
rect 753 320 765 323
rect 317 292 360 293
rect 317 289 354 292
rect 177 281 235 287
rect 177 247 189 281
rect 223 278 235 281
rect 314 278 354 289
rect 223 250 354 278
rect 554 281 611 293
rect 676 292 765 320
rect 753 289 765 292
rect 799 289 811 323
rect 753 283 811 289
rect 554 250 571 281
rect 223 247 235 250
rect 177 241 235 247
rect 19 229 65 241
rect 19 195 25 229
rect 59 226 65 229
rect 59 195 88 226
rect 19 184 88 195
rect 19 183 165 184
rect 60 171 165 183
rect 60 165 180 171
rect 60 156 134 165
rect 122 131 134 156
rect 168 131 180 165
rect 122 125 180 131
rect 326 116 354 250
rect 565 247 571 250
rect 605 247 611 281
rect 565 235 611 247
rect 491 194 549 200
rect 491 160 503 194
rect 537 184 549 194
rect 970 191 998 331
rect 1131 333 1189 339
rect 1131 299 1143 333
rect 1177 330 1189 333
rect 1373 333 1431 339
rect 1177 329 1250 330
rect 1177 323 1265 329
rect 1177 299 1219 323
rect 1131 293 1219 299
rect 1207 289 1219 293
rect 1253 289 1265 323
rect 1373 299 1385 333
rect 1419 299 1431 333
rect 1373 293 1431 299
rect 1388 292 1431 293
rect 1207 283 1265 289
rect 1394 289 1431 292
rect 1394 261 1434 289
rect 1406 252 1434 261
rect 1406 246 1440 252
rect 1513 249 1571 255
rect 1513 246 1525 249
rect 1406 224 1525 246
rect 1412 218 1525 224
rect 1508 215 1525 218
rect 1559 215 1571 249
rect 1508 209 1571 215
rect 1683 229 1729 241
rect 1121 194 1179 200
rect 1121 191 1133 194
rect 537 160 630 184
rect 955 167 998 191
rect 491 156 630 160
rect 491 154 549 156
rect 477 119 535 125
rect 477 116 489 119
rect 326 88 489 116
rect 477 85 489 88
rect 523 85 535 119
rect 477 79 535 85
rect 602 107 630 156
rect 940 161 998 167
rect 940 127 952 161
rect 986 127 998 161
rect 782 119 840 125
rect 940 121 998 127
rect 782 107 794 119
rect 602 85 794 107
rect 828 85 840 119
rect 955 116 998 121
rect 1118 160 1133 191
rect 1167 160 1179 194
rect 1118 154 1179 160
rect 1118 116 1146 154
rect 955 88 1146 116
rect 1213 119 1271 125
rect 602 79 840 85
rect 1213 85 1225 119
rect 1259 116 1271 119
rect 1508 116 1536 209
rect 1683 195 1689 229
rect 1723 195 1729 229
rect 1683 183 1729 195
rect 1568 165 1626 171
rect 1568 131 1580 165
rect 1614 162 1626 165
rect 1683 162 1720 183
rect 1614 134 1720 162
rect 1614 131 1626 134
rect 1568 125 1626 131
rect 1259 88 1536 116
rect 1259 85 1271 88
rect 1213 79 1271 85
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
rlabel locali s 397 153 431 187 4 A0_T
port 7 nsew
rlabel locali s 397 221 431 255 4 A0_T
port 7 nsew
rlabel locali s 1041 153 1075 187 4 A0_F
port 8 nsew
rlabel locali s 1041 221 1075 255 4 A0_F
port 8 nsew
rlabel locali s 673 153 707 187 4 A1_T
port 9 nsew
rlabel locali s 673 221 707 255 4 A1_T
port 9 nsew
rlabel locali s 1317 153 1351 187 4 A1_F
port 10 nsew
rlabel locali s 1317 221 1351 255 4 A1_F
port 10 nsew
rlabel locali s 857 221 891 255 4 S
port 11 nsew
rlabel locali s 857 289 891 323 4 S
port 11 nsew
rlabel locali s 29 357 63 391 4 X_T
port 12 nsew
rlabel locali s 29 425 63 459 4 X_T
port 12 nsew
rlabel locali s 1685 357 1719 391 4 X_F
port 13 nsew
rlabel locali s 1685 425 1719 459 4 X_F
port 13 nsew
<< properties >>
string FIXED_BBOX 0 0 1748 544
string GENERATOR avlatch/magic/gds2mag.tcl from av_drmux2_2.gds; do not edit
string MASKHINTS_HVTP 0 533 1748 544 0 261 59 533 257 333 345 533 735 333 823 533 925 333 1013 533 1403 333 1491 533 257 261 1491 333 1689 261 1748 533 0 250 1748 261
string MASKHINTS_NPC 0 195 73 269 243 195 359 269 721 195 837 269 911 195 1027 269 1389 195 1505 269 1675 195 1748 269
string MASKHINTS_NSDM 0 202 1748 203 0 22 17 202 391 156 1357 202 1731 22 1748 202 0 -38 1748 22
string MASKHINTS_PSDM 0 522 1748 582 0 272 17 522 299 272 1449 344 1731 272 1748 522 0 271 1748 272
<< end >>
