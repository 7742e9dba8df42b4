magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 380 368 800
<< nmos >>
rect 141 129 171 297
rect 227 129 257 297
<< pmoshvt >>
rect 141 416 171 668
rect 227 416 257 668
<< ndiff >>
rect 88 272 141 297
rect 88 238 96 272
rect 130 238 141 272
rect 88 188 141 238
rect 88 154 96 188
rect 130 154 141 188
rect 88 129 141 154
rect 171 272 227 297
rect 171 238 182 272
rect 216 238 227 272
rect 171 188 227 238
rect 171 154 182 188
rect 216 154 227 188
rect 171 129 227 154
rect 257 272 310 297
rect 257 238 268 272
rect 302 238 310 272
rect 257 188 310 238
rect 257 154 268 188
rect 302 154 310 188
rect 257 129 310 154
<< pdiff >>
rect 88 643 141 668
rect 88 609 96 643
rect 130 609 141 643
rect 88 559 141 609
rect 88 525 96 559
rect 130 525 141 559
rect 88 475 141 525
rect 88 441 96 475
rect 130 441 141 475
rect 88 416 141 441
rect 171 643 227 668
rect 171 609 182 643
rect 216 609 227 643
rect 171 559 227 609
rect 171 525 182 559
rect 216 525 227 559
rect 171 475 227 525
rect 171 441 182 475
rect 216 441 227 475
rect 171 416 227 441
rect 257 643 310 668
rect 257 609 268 643
rect 302 609 310 643
rect 257 559 310 609
rect 257 525 268 559
rect 302 525 310 559
rect 257 475 310 525
rect 257 441 268 475
rect 302 441 310 475
rect 257 416 310 441
<< ndiffc >>
rect 96 238 130 272
rect 96 154 130 188
rect 182 238 216 272
rect 182 154 216 188
rect 268 238 302 272
rect 268 154 302 188
<< pdiffc >>
rect 96 609 130 643
rect 96 525 130 559
rect 96 441 130 475
rect 182 609 216 643
rect 182 525 216 559
rect 182 441 216 475
rect 268 609 302 643
rect 268 525 302 559
rect 268 441 302 475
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
rect 141 668 171 694
rect 227 668 257 694
rect 141 385 171 416
rect 227 385 257 416
rect 50 369 257 385
rect 50 335 60 369
rect 94 335 257 369
rect 50 319 257 335
rect 141 297 171 319
rect 227 297 257 319
rect 141 103 171 129
rect 227 103 257 129
<< polycont >>
rect 60 335 94 369
<< locali >>
rect 36 730 121 764
rect 155 730 213 764
rect 247 730 332 764
rect 96 643 130 730
rect 96 559 130 609
rect 96 475 130 525
rect 96 425 130 441
rect 268 643 302 730
rect 268 559 302 609
rect 268 475 302 525
rect 268 425 302 441
rect 182 643 216 659
rect 182 559 216 609
rect 182 475 216 525
rect 182 369 216 441
rect 44 335 60 369
rect 94 335 112 369
rect 182 335 204 369
rect 182 272 216 335
rect 182 188 216 238
rect 182 138 216 154
rect 96 272 130 288
rect 96 188 130 238
rect 96 57 130 154
rect 268 272 302 288
rect 268 188 302 238
rect 268 57 302 154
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
