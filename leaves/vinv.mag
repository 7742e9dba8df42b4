magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 380 368 800
<< nmos >>
rect 141 213 171 297
<< pmoshvt >>
rect 141 416 171 584
<< ndiff >>
rect 88 272 141 297
rect 88 238 96 272
rect 130 238 141 272
rect 88 213 141 238
rect 171 272 224 297
rect 171 238 182 272
rect 216 238 224 272
rect 171 213 224 238
<< pdiff >>
rect 88 559 141 584
rect 88 525 96 559
rect 130 525 141 559
rect 88 475 141 525
rect 88 441 96 475
rect 130 441 141 475
rect 88 416 141 441
rect 171 559 224 584
rect 171 525 182 559
rect 216 525 224 559
rect 171 475 224 525
rect 171 441 182 475
rect 216 441 224 475
rect 171 416 224 441
<< ndiffc >>
rect 96 238 130 272
rect 182 238 216 272
<< pdiffc >>
rect 96 525 130 559
rect 96 441 130 475
rect 182 525 216 559
rect 182 441 216 475
<< psubdiff >>
rect 36 57 332 67
rect 36 23 121 57
rect 155 23 213 57
rect 247 23 332 57
rect 36 13 332 23
<< nsubdiff >>
rect 36 730 121 764
rect 155 730 213 764
rect 247 730 332 764
<< psubdiffcont >>
rect 121 23 155 57
rect 213 23 247 57
<< nsubdiffcont >>
rect 121 730 155 764
rect 213 730 247 764
<< poly >>
rect 141 584 171 610
rect 141 385 171 416
rect 50 369 171 385
rect 50 335 60 369
rect 94 335 171 369
rect 50 319 171 335
rect 141 297 171 319
rect 141 187 171 213
<< polycont >>
rect 60 335 94 369
<< locali >>
rect 36 730 121 764
rect 155 730 213 764
rect 247 730 332 764
rect 96 559 130 730
rect 96 475 130 525
rect 96 425 130 441
rect 182 559 216 575
rect 182 475 216 525
rect 182 369 216 441
rect 44 335 60 369
rect 94 335 112 369
rect 182 335 204 369
rect 96 272 130 288
rect 96 57 130 238
rect 182 272 216 335
rect 182 222 216 238
rect 36 23 121 57
rect 155 23 213 57
rect 247 23 332 57
<< viali >>
rect 121 730 155 764
rect 213 730 247 764
rect 112 335 146 369
rect 204 335 238 369
rect 121 23 155 57
rect 213 23 247 57
<< metal1 >>
rect 0 764 368 800
rect 0 730 121 764
rect 155 730 213 764
rect 247 730 368 764
rect 0 720 368 730
rect 106 369 170 384
rect 106 335 112 369
rect 146 335 170 369
rect 106 320 170 335
rect 198 369 262 384
rect 198 335 204 369
rect 238 335 262 369
rect 198 320 262 335
rect 0 57 368 80
rect 0 23 121 57
rect 155 23 213 57
rect 247 23 368 57
rect 0 0 368 23
<< labels >>
flabel metal1 s 106 320 170 384 0 FreeSans 80 0 0 0 A
port 1 nsew signal input
flabel metal1 s 198 320 262 384 0 FreeSans 80 0 0 0 Y
port 2 nsew signal output
flabel metal1 s 121 730 155 764 0 FreeSans 80 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 s 121 23 155 57 0 FreeSans 80 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 368 800
<< end >>
