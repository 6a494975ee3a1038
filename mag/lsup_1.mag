magic
tech sky130A
magscale 1 2
timestamp 1766000000
<< nwell >>
rect 0 314 960 704
<< pwell >>
rect 0 0 960 314
<< nmos >>
rect 80 62 110 192
<< nfetlvt >>
rect 340 74 370 244
rect 564 74 594 244
rect 650 74 680 244
rect 736 74 766 244
rect 822 74 852 244
<< pmos >>
rect 80 384 110 584
rect 306 500 336 584
rect 378 500 408 584
rect 450 500 480 584
rect 536 500 566 584
rect 608 500 638 584
rect 680 500 710 584
rect 752 500 782 584
<< ndiff >>
rect 27 62 80 192
rect 110 62 163 192
rect 253 74 340 244
rect 370 74 457 244
rect 511 74 564 244
rect 594 74 650 244
rect 680 74 736 244
rect 766 74 822 244
rect 852 74 905 244
<< pdiff >>
rect 27 384 80 584
rect 110 384 163 584
rect 253 500 306 584
rect 336 500 378 584
rect 408 500 450 584
rect 480 500 536 584
rect 566 500 608 584
rect 638 500 680 584
rect 710 500 752 584
rect 782 500 835 584
<< ndiffc >>
rect 35 74 69 108
rect 121 110 155 144
rect 261 98 295 132
rect 415 98 449 132
rect 261 166 295 200
rect 415 166 449 200
rect 519 98 553 132
rect 691 98 725 132
rect 863 98 897 132
rect 605 98 639 132
rect 605 166 639 200
rect 777 98 811 132
rect 777 166 811 200
<< pdiffc >>
rect 35 400 69 434
rect 35 468 69 502
rect 35 536 69 570
rect 121 400 155 434
rect 121 468 155 502
rect 261 525 295 559
rect 491 525 525 559
rect 793 525 827 559
<< poly >>
rect 80 36 110 62
rect 80 192 110 384
rect 80 584 110 640
rect 340 48 370 74
rect 564 48 594 74
rect 650 48 680 74
rect 736 48 766 74
rect 822 48 852 74
rect 306 474 336 500
rect 306 584 336 640
rect 378 474 408 500
rect 378 584 408 640
rect 450 474 480 500
rect 450 584 480 640
rect 536 474 566 500
rect 536 584 566 640
rect 608 474 638 500
rect 608 584 638 640
rect 680 474 710 500
rect 680 584 710 640
rect 752 474 782 500
rect 752 584 782 640
rect 80 610 408 640
rect 536 610 782 640
rect 564 244 594 298
rect 650 244 680 298
rect 736 244 766 298
rect 822 244 852 298
rect 460 268 852 298
rect 466 266 520 332
rect 340 244 370 284
rect 324 284 390 350
rect 43 266 110 332
rect 450 440 480 474
rect 440 374 494 440
rect 608 440 638 474
rect 598 374 652 440
<< polycont >>
rect 476 282 510 316
rect 340 300 374 334
rect 53 282 87 316
rect 450 390 484 424
rect 608 390 642 424
<< locali >>
rect 0 -48 960 48
rect 0 618 960 714
rect 35 48 69 124
rect 519 48 553 148
rect 691 48 725 148
rect 863 48 897 148
rect 35 384 69 618
rect 491 509 525 618
rect 121 82 161 518
rect 261 82 295 575
rect 415 82 449 316
rect 415 282 526 316
rect 605 82 639 276
rect 777 82 811 276
rect 777 242 827 575
rect 53 168 87 332
rect 340 284 374 350
rect 450 374 484 440
rect 608 374 642 498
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
rect 53 168 87 202
rect 605 168 639 202
rect 777 168 811 202
rect 121 390 155 424
rect 450 390 484 424
rect 261 464 295 498
rect 608 464 642 498
rect 340 316 374 350
<< metal1 >>
rect 0 -48 960 48
rect 0 618 960 714
rect 41 162 823 208
rect 109 384 496 430
rect 249 458 654 504
rect 322 290 392 356
<< metal2 >>
rect 0 300 960 366
<< via >>
rect 331 304 383 356
<< labels >>
flabel locali s 415 82 449 316 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel metal2 s 0 300 960 366 0 FreeSans 200 0 0 0 VDDL
port 2 nsew power bidirectional
flabel metal1 s 0 -48 960 48 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 0 0 960 314 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 0 314 960 704 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 618 960 714 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 121 82 161 518 0 FreeSans 200 0 0 0 X
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 960 666
string LEFclass CORE
string LEFsite kilmaj
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 960 314
string MASKHINTS_PSDM 0 314 960 704
<< end >>
