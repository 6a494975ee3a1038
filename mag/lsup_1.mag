magic
tech sky130A
magscale 1 2
timestamp 1766000000
<< nwell >>
rect 0 314 1632 704
<< pwell >>
rect 0 0 1632 314
<< nmos >>
rect 80 74 110 204
rect 1135 74 1165 158
rect 1265 74 1295 158
rect 1351 74 1381 158
rect 1423 74 1453 158
<< nfetlvt >>
rect 270 74 300 244
rect 356 74 386 244
rect 768 74 798 244
<< pmos >>
rect 80 384 110 584
rect 270 500 300 584
rect 342 500 372 584
rect 428 500 458 584
rect 514 500 544 584
rect 600 500 630 584
rect 854 500 884 584
rect 963 360 993 584
rect 1049 360 1079 584
rect 1135 360 1165 584
rect 1233 500 1263 584
rect 1423 500 1453 584
<< ndiff >>
rect 27 74 80 204
rect 110 74 163 204
rect 217 74 270 244
rect 300 74 356 244
rect 386 74 439 244
rect 711 74 768 244
rect 798 74 851 244
rect 1082 74 1135 158
rect 1165 74 1265 158
rect 1295 74 1351 158
rect 1381 74 1423 158
rect 1453 74 1506 158
<< pdiff >>
rect 27 384 80 584
rect 110 384 163 584
rect 217 500 270 584
rect 300 500 342 584
rect 372 500 428 584
rect 458 500 514 584
rect 544 500 600 584
rect 630 500 683 584
rect 801 500 854 584
rect 884 500 899 584
rect 899 360 963 584
rect 993 360 1049 584
rect 1079 360 1135 584
rect 1165 360 1218 584
rect 1218 500 1233 584
rect 1263 500 1316 584
rect 1370 500 1423 584
rect 1453 500 1506 584
<< ndiffc >>
rect 35 98 69 132
rect 121 98 155 132
rect 225 98 259 132
rect 397 98 431 132
rect 311 98 345 132
rect 311 166 345 200
rect 719 98 753 132
rect 809 98 843 132
rect 719 166 753 200
rect 809 166 843 200
rect 1090 98 1124 132
rect 1306 98 1340 132
rect 1464 98 1498 132
<< pdiffc >>
rect 35 536 69 570
rect 121 468 155 502
rect 121 536 155 570
rect 225 525 259 559
rect 383 525 417 559
rect 469 525 503 559
rect 555 525 589 559
rect 641 525 675 559
rect 809 525 843 559
rect 1274 525 1308 559
rect 918 514 952 548
rect 1090 514 1124 548
rect 1004 378 1038 412
rect 1004 446 1038 480
rect 1004 514 1038 548
rect 1176 378 1210 412
rect 1176 446 1210 480
rect 1176 514 1210 548
rect 1378 525 1412 559
rect 1464 525 1498 559
<< poly >>
rect 80 48 110 74
rect 80 204 110 384
rect 80 584 110 610
rect 43 266 80 332
rect 80 266 97 332
rect 270 584 300 610
rect 342 584 372 610
rect 428 584 458 610
rect 514 584 544 610
rect 600 584 630 610
rect 270 48 300 74
rect 270 244 300 500
rect 356 48 386 74
rect 356 244 386 300
rect 342 330 372 500
rect 226 300 386 330
rect 226 276 270 300
rect 226 330 270 342
rect 428 296 458 500
rect 514 296 544 500
rect 428 266 544 296
rect 458 296 514 332
rect 600 332 630 500
rect 590 266 644 332
rect 963 334 993 360
rect 963 584 993 610
rect 1049 334 1079 360
rect 1049 584 1079 610
rect 1135 334 1165 360
rect 1135 584 1165 610
rect 1233 584 1263 610
rect 963 610 1263 640
rect 854 584 884 610
rect 854 328 884 500
rect 854 262 921 328
rect 768 48 798 74
rect 768 244 798 276
rect 731 276 798 342
rect 1233 450 1263 500
rect 1233 384 1309 450
rect 1135 48 1165 74
rect 1135 158 1165 180
rect 1135 180 1202 246
rect 1265 48 1295 74
rect 1265 158 1295 180
rect 1351 48 1381 74
rect 1351 158 1381 180
rect 1265 180 1381 210
rect 1296 190 1350 256
rect 1423 48 1453 74
rect 1423 158 1453 180
rect 1423 180 1508 246
rect 1423 584 1453 610
rect 1423 450 1453 500
rect 1423 384 1576 450
<< polycont >>
rect 53 282 87 316
rect 236 292 270 326
rect 469 282 503 316
rect 600 282 634 316
rect 877 278 911 312
rect 741 292 775 326
rect 1265 400 1299 434
rect 1158 196 1192 230
rect 1306 206 1340 240
rect 1464 196 1498 230
rect 1532 400 1566 434
<< locali >>
rect 0 -48 1632 48
rect 0 618 1632 714
rect 35 520 69 618
rect 35 48 69 148
rect 121 98 161 570
rect 105 98 171 132
rect 105 468 171 570
rect 53 266 87 428
rect 225 509 259 618
rect 383 509 417 578
rect 641 509 675 578
rect 469 458 503 575
rect 555 384 589 575
rect 225 48 259 148
rect 397 48 431 148
rect 311 82 345 440
rect 223 200 270 350
rect 469 266 503 350
rect 600 124 634 332
rect 1004 362 1038 618
rect 1176 362 1210 618
rect 918 498 952 578
rect 1090 498 1124 578
rect 877 262 911 440
rect 719 82 753 240
rect 809 82 843 575
rect 741 276 775 360
rect 1265 384 1308 450
rect 1274 384 1308 575
rect 1090 82 1124 442
rect 1158 180 1192 322
rect 1306 48 1340 148
rect 1306 190 1340 256
rect 1464 82 1498 575
rect 1378 509 1412 618
rect 1532 124 1566 450
<< viali >>
rect 31 -17 65 17
rect 31 649 65 683
rect 127 -17 161 17
rect 127 649 161 683
rect 223 -17 257 17
rect 223 649 257 683
rect 319 -17 353 17
rect 319 649 353 683
rect 415 -17 449 17
rect 415 649 449 683
rect 511 -17 545 17
rect 511 649 545 683
rect 607 -17 641 17
rect 607 649 641 683
rect 703 -17 737 17
rect 703 649 737 683
rect 799 -17 833 17
rect 799 649 833 683
rect 895 -17 929 17
rect 895 649 929 683
rect 991 -17 1025 17
rect 991 649 1025 683
rect 1087 -17 1121 17
rect 1087 649 1121 683
rect 1183 -17 1217 17
rect 1183 649 1217 683
rect 1279 -17 1313 17
rect 1279 649 1313 683
rect 121 304 155 338
rect 53 390 87 424
rect 383 538 417 572
rect 641 538 675 572
rect 469 464 503 498
rect 555 390 589 424
rect 311 390 345 424
rect 223 206 257 240
rect 469 304 503 338
rect 600 124 634 158
rect 918 538 952 572
rect 1090 538 1124 572
rect 1274 464 1308 498
rect 877 390 911 424
rect 719 206 753 240
rect 809 124 843 158
rect 741 316 775 350
rect 1375 -17 1409 17
rect 1375 649 1409 683
rect 1471 -17 1505 17
rect 1471 649 1505 683
rect 1567 -17 1601 17
rect 1567 649 1601 683
rect 1090 400 1124 434
rect 1158 282 1192 316
rect 1464 282 1498 316
rect 1306 206 1340 240
rect 1532 124 1566 158
<< metal1 >>
rect 0 -48 1632 48
rect 0 618 1632 714
rect 723 290 793 356
rect 109 298 515 344
rect 41 384 923 430
rect 457 458 1320 504
rect 371 532 687 578
rect 906 532 1136 578
rect 588 118 1578 164
rect 211 200 1352 246
rect 1078 392 1136 504
rect 1146 276 1510 322
<< metal2 >>
rect 0 300 1632 366
<< via >>
rect 732 304 784 356
<< labels >>
rlabel locali 809 300 843 340 0 o
rlabel locali 1464 400 1498 420 0 r
rlabel locali 1274 400 1308 420 0 d
rlabel locali 311 300 345 340 0 e
flabel locali s 223 200 270 350 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel metal2 s 0 300 1632 366 0 FreeSans 200 0 0 0 VDDL
port 2 nsew power bidirectional
flabel metal1 s 0 -48 1632 48 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 0 0 1632 314 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 0 314 1632 704 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 618 1632 714 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 121 98 161 570 0 FreeSans 200 0 0 0 X
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1632 666
string LEFclass CORE
string LEFsite kilmaj
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 1632 314
string MASKHINTS_PSDM 0 314 1632 704
<< end >>
