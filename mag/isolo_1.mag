magic
tech sky130A
magscale 1 2
timestamp 1766000000
<< nwell >>
rect 0 314 480 704
<< pwell >>
rect 0 0 480 314
<< nmos >>
rect 80 62 110 146
rect 166 62 196 146
rect 330 62 360 192
<< pmos >>
rect 80 500 110 584
rect 166 500 196 584
rect 330 384 360 584
<< ndiff >>
rect 27 62 80 146
rect 110 62 166 146
rect 196 62 330 146
rect 280 146 330 192
rect 360 62 413 192
<< pdiff >>
rect 27 500 80 584
rect 110 500 166 584
rect 196 500 330 584
rect 280 384 330 500
rect 360 384 413 584
<< ndiffc >>
rect 35 87 69 121
rect 207 87 241 121
rect 371 104 405 138
<< pdiffc >>
rect 35 525 69 559
rect 121 525 155 559
rect 207 525 241 559
rect 371 400 405 434
rect 371 468 405 502
<< poly >>
rect 80 36 110 62
rect 80 146 110 500
rect 80 584 110 610
rect 166 36 196 62
rect 166 146 196 500
rect 166 584 196 610
rect 330 36 360 62
rect 330 192 360 384
rect 330 584 360 610
rect 43 324 110 390
rect 166 324 233 390
rect 320 224 374 290
<< polycont >>
rect 53 340 87 374
rect 189 340 223 374
rect 330 240 364 274
<< locali >>
rect 0 -48 480 48
rect 0 618 480 714
rect 207 48 241 137
rect 35 509 69 618
rect 207 509 241 618
rect 19 87 85 121
rect 35 121 155 155
rect 121 121 155 575
rect 121 240 380 274
rect 31 316 87 424
rect 189 316 257 424
rect 369 88 449 154
rect 369 384 449 518
rect 415 88 449 518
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
<< metal1 >>
rect 0 -48 480 48
rect 0 618 480 714
<< labels >>
flabel locali s 31 316 87 424 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 189 316 257 424 0 FreeSans 200 0 0 0 SLEEP_B
port 2 nsew signal input
flabel metal1 s 0 -48 480 48 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 0 0 480 314 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 0 314 480 704 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 618 480 714 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 415 154 449 384 0 FreeSans 200 0 0 0 X
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 480 666
string LEFclass CORE
string LEFsite kilmaj
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 480 314
string MASKHINTS_PSDM 0 314 480 704
<< end >>
