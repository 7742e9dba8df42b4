magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 380 368 800
<< pmoslvt >>
rect 108 469 192 569
<< nmoslvt >>
rect 123 213 153 297
<< ndiff >>
rect 70 272 123 297
rect 70 238 78 272
rect 112 238 123 272
rect 70 213 123 238
rect 153 272 206 297
rect 153 238 164 272
rect 198 238 206 272
rect 153 213 206 238
<< pdiff >>
rect 108 614 192 622
rect 108 580 133 614
rect 167 580 192 614
rect 108 569 192 580
rect 108 458 192 469
rect 108 424 146 458
rect 180 424 192 458
rect 108 416 192 424
<< ndiffc >>
rect 78 238 112 272
rect 164 238 198 272
<< pdiffc >>
rect 133 580 167 614
rect 146 424 180 458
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
rect 50 469 108 569
rect 192 469 218 569
rect 50 385 80 469
rect 50 369 104 385
rect 50 335 60 369
rect 94 351 104 369
rect 94 335 153 351
rect 50 319 153 335
rect 123 297 153 319
rect 123 187 153 213
<< polycont >>
rect 60 335 94 369
<< locali >>
rect 36 730 121 764
rect 155 730 213 764
rect 247 730 332 764
rect 133 614 167 730
rect 133 564 167 580
rect 130 424 146 458
rect 180 369 214 458
rect 44 335 60 369
rect 94 335 112 369
rect 180 335 204 369
rect 180 288 214 335
rect 78 272 112 288
rect 78 57 112 238
rect 164 272 214 288
rect 198 238 214 272
rect 164 222 214 238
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
