magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 380 460 800
<< nmos >>
rect 172 213 202 297
rect 258 213 288 297
<< pmoshvt >>
rect 172 416 202 668
rect 258 416 288 668
<< ndiff >>
rect 119 272 172 297
rect 119 238 127 272
rect 161 238 172 272
rect 119 213 172 238
rect 202 272 258 297
rect 202 238 213 272
rect 247 238 258 272
rect 202 213 258 238
rect 288 272 341 297
rect 288 238 299 272
rect 333 238 341 272
rect 288 213 341 238
<< pdiff >>
rect 119 643 172 668
rect 119 609 127 643
rect 161 609 172 643
rect 119 559 172 609
rect 119 525 127 559
rect 161 525 172 559
rect 119 475 172 525
rect 119 441 127 475
rect 161 441 172 475
rect 119 416 172 441
rect 202 416 258 668
rect 288 643 341 668
rect 288 609 299 643
rect 333 609 341 643
rect 288 559 341 609
rect 288 525 299 559
rect 333 525 341 559
rect 288 475 341 525
rect 288 441 299 475
rect 333 441 341 475
rect 288 416 341 441
<< ndiffc >>
rect 127 238 161 272
rect 213 238 247 272
rect 299 238 333 272
<< pdiffc >>
rect 127 609 161 643
rect 127 525 161 559
rect 127 441 161 475
rect 299 609 333 643
rect 299 525 333 559
rect 299 441 333 475
<< psubdiff >>
rect 36 57 424 67
rect 36 23 121 57
rect 155 23 213 57
rect 247 23 305 57
rect 339 23 424 57
rect 36 13 424 23
<< nsubdiff >>
rect 36 730 121 764
rect 155 730 213 764
rect 247 730 305 764
rect 339 730 424 764
<< psubdiffcont >>
rect 121 23 155 57
rect 213 23 247 57
rect 305 23 339 57
<< nsubdiffcont >>
rect 121 730 155 764
rect 213 730 247 764
rect 305 730 339 764
<< poly >>
rect 172 668 202 694
rect 258 668 288 694
rect 172 385 202 416
rect 258 385 288 416
rect 118 369 202 385
rect 118 335 128 369
rect 162 335 202 369
rect 118 319 202 335
rect 258 369 354 385
rect 258 335 300 369
rect 334 335 354 369
rect 258 319 354 335
rect 172 297 202 319
rect 258 297 288 319
rect 172 187 202 213
rect 258 187 288 213
<< polycont >>
rect 128 335 162 369
rect 300 335 334 369
<< locali >>
rect 36 730 121 764
rect 155 730 213 764
rect 247 730 305 764
rect 339 730 424 764
rect 127 643 161 730
rect 127 559 161 609
rect 127 475 161 525
rect 127 425 161 441
rect 299 643 333 659
rect 299 559 333 609
rect 299 475 333 525
rect 213 441 299 475
rect 299 425 333 441
rect 213 369 247 441
rect 112 335 128 369
rect 162 335 178 369
rect 284 335 300 369
rect 334 335 350 369
rect 213 272 247 335
rect 213 222 247 238
rect 127 272 161 288
rect 127 57 161 238
rect 299 272 333 288
rect 299 57 333 238
rect 36 23 121 57
rect 155 23 213 57
rect 247 23 305 57
rect 339 23 424 57
<< viali >>
rect 121 730 155 764
rect 213 730 247 764
rect 305 730 339 764
rect 128 335 162 369
rect 213 335 247 369
rect 300 335 334 369
rect 121 23 155 57
rect 213 23 247 57
rect 305 23 339 57
<< metal1 >>
rect 0 764 460 800
rect 0 730 121 764
rect 155 730 213 764
rect 247 730 305 764
rect 339 730 460 764
rect 0 720 460 730
rect 106 369 170 384
rect 106 335 128 369
rect 162 335 170 369
rect 106 320 170 335
rect 198 369 262 384
rect 198 335 213 369
rect 247 335 262 369
rect 198 320 262 335
rect 290 369 354 384
rect 290 335 300 369
rect 334 335 354 369
rect 290 320 354 335
rect 0 57 460 80
rect 0 23 121 57
rect 155 23 213 57
rect 247 23 305 57
rect 339 23 460 57
rect 0 0 460 23
<< labels >>
flabel metal1 s 106 320 170 384 0 FreeSans 80 0 0 0 A
port 1 nsew signal input
flabel metal1 s 290 320 354 384 0 FreeSans 80 0 0 0 B
port 2 nsew signal input
flabel metal1 s 198 320 262 384 0 FreeSans 80 0 0 0 Y
port 3 nsew signal output
flabel metal1 s 121 730 155 764 0 FreeSans 80 0 0 0 VDD
port 4 nsew power bidirectional
flabel metal1 s 121 23 155 57 0 FreeSans 80 0 0 0 VSS
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 460 800
<< end >>
