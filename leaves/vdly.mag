magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 380 1012 800
<< nmos >>
rect 190 213 550 297
rect 606 213 846 297
<< pmoshvt >>
rect 190 416 550 500
rect 606 416 846 500
<< ndiff >>
rect 137 272 190 297
rect 137 238 145 272
rect 179 238 190 272
rect 137 213 190 238
rect 550 272 606 297
rect 550 238 561 272
rect 595 238 606 272
rect 550 213 606 238
rect 846 272 899 297
rect 846 238 857 272
rect 891 238 899 272
rect 846 213 899 238
<< pdiff >>
rect 137 475 190 500
rect 137 441 145 475
rect 179 441 190 475
rect 137 416 190 441
rect 550 475 606 500
rect 550 441 561 475
rect 595 441 606 475
rect 550 416 606 441
rect 846 475 899 500
rect 846 441 857 475
rect 891 441 899 475
rect 846 416 899 441
<< ndiffc >>
rect 145 238 179 272
rect 561 238 595 272
rect 857 238 891 272
<< pdiffc >>
rect 145 441 179 475
rect 561 441 595 475
rect 857 441 891 475
<< psubdiff >>
rect 36 57 976 67
rect 36 23 121 57
rect 155 23 213 57
rect 247 23 305 57
rect 339 23 397 57
rect 431 23 489 57
rect 523 23 581 57
rect 615 23 673 57
rect 707 23 765 57
rect 799 23 857 57
rect 891 23 976 57
rect 36 13 976 23
<< nsubdiff >>
rect 36 730 121 764
rect 155 730 213 764
rect 247 730 305 764
rect 339 730 397 764
rect 431 730 489 764
rect 523 730 581 764
rect 615 730 673 764
rect 707 730 765 764
rect 799 730 857 764
rect 891 730 976 764
<< psubdiffcont >>
rect 121 23 155 57
rect 213 23 247 57
rect 305 23 339 57
rect 397 23 431 57
rect 489 23 523 57
rect 581 23 615 57
rect 673 23 707 57
rect 765 23 799 57
rect 857 23 891 57
<< nsubdiffcont >>
rect 121 730 155 764
rect 213 730 247 764
rect 305 730 339 764
rect 397 730 431 764
rect 489 730 523 764
rect 581 730 615 764
rect 673 730 707 764
rect 765 730 799 764
rect 857 730 891 764
<< poly >>
rect 190 500 550 526
rect 606 500 846 526
rect 190 369 550 416
rect 190 335 305 369
rect 339 335 550 369
rect 190 297 550 335
rect 606 369 846 416
rect 606 335 700 369
rect 734 335 846 369
rect 606 297 846 335
rect 190 187 550 213
rect 606 187 846 213
<< polycont >>
rect 305 335 339 369
rect 700 335 734 369
<< locali >>
rect 36 730 121 764
rect 155 730 213 764
rect 247 730 305 764
rect 339 730 397 764
rect 431 730 489 764
rect 523 730 581 764
rect 615 730 673 764
rect 707 730 765 764
rect 799 730 857 764
rect 891 730 976 764
rect 561 475 595 730
rect 561 425 595 441
rect 145 554 179 570
rect 145 475 179 520
rect 145 272 179 441
rect 145 222 179 238
rect 700 554 734 570
rect 700 369 734 520
rect 700 319 734 335
rect 289 335 305 369
rect 339 335 355 369
rect 857 475 891 491
rect 857 369 891 441
rect 857 272 891 335
rect 857 222 891 238
rect 561 272 595 288
rect 561 57 595 238
rect 36 23 121 57
rect 155 23 213 57
rect 247 23 305 57
rect 339 23 397 57
rect 431 23 489 57
rect 523 23 581 57
rect 615 23 673 57
rect 707 23 765 57
rect 799 23 857 57
rect 891 23 976 57
<< viali >>
rect 121 730 155 764
rect 213 730 247 764
rect 305 730 339 764
rect 397 730 431 764
rect 489 730 523 764
rect 581 730 615 764
rect 673 730 707 764
rect 765 730 799 764
rect 857 730 891 764
rect 145 520 179 554
rect 700 520 734 554
rect 305 335 339 369
rect 857 335 891 369
rect 121 23 155 57
rect 213 23 247 57
rect 305 23 339 57
rect 397 23 431 57
rect 489 23 523 57
rect 581 23 615 57
rect 673 23 707 57
rect 765 23 799 57
rect 857 23 891 57
<< metal1 >>
rect 0 764 1012 800
rect 0 730 121 764
rect 155 730 213 764
rect 247 730 305 764
rect 339 730 397 764
rect 431 730 489 764
rect 523 730 581 764
rect 615 730 673 764
rect 707 730 765 764
rect 799 730 857 764
rect 891 730 1012 764
rect 0 720 1012 730
rect 133 554 746 566
rect 133 520 145 554
rect 179 520 700 554
rect 734 520 746 554
rect 133 508 746 520
rect 290 369 354 384
rect 290 335 305 369
rect 339 335 354 369
rect 290 320 354 335
rect 842 369 906 384
rect 842 335 857 369
rect 891 335 906 369
rect 842 320 906 335
rect 0 57 1012 80
rect 0 23 121 57
rect 155 23 213 57
rect 247 23 305 57
rect 339 23 397 57
rect 431 23 489 57
rect 523 23 581 57
rect 615 23 673 57
rect 707 23 765 57
rect 799 23 857 57
rect 891 23 1012 57
rect 0 0 1012 23
<< labels >>
flabel metal1 s 290 320 354 384 0 FreeSans 80 0 0 0 A
port 1 nsew signal input
flabel metal1 s 842 320 906 384 0 FreeSans 80 0 0 0 Y
port 2 nsew signal output
flabel metal1 s 121 730 155 764 0 FreeSans 80 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 s 121 23 155 57 0 FreeSans 80 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1012 800
<< end >>
