magic
tech sky130A
magscale 1 2
timestamp 1766000000
<< nwell >>
rect 0 314 96 704
<< locali >>
rect 0 -48 96 48
rect 0 618 96 714
<< viali >>
rect 31 -17 65 17
rect 31 649 65 683
<< metal1 >>
rect 0 -48 96 48
rect 0 618 96 714
<< labels >>
flabel metal1 s 0 -48 96 48 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 0 618 96 714 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 96 666
string LEFclass CORE SPACER
string LEFsite kilmaj
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 96 314
string MASKHINTS_PSDM 0 314 96 704
<< end >>
