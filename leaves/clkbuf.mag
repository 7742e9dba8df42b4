magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 380 460 800
<< nmos >>
rect 117 213 147 297
rect 227 129 257 297
<< pmoshvt >>
rect 117 416 147 584
rect 227 416 257 584
rect 313 416 343 584
<< ndiff >>
rect 64 272 117 297
rect 64 238 72 272
rect 106 238 117 272
rect 64 213 117 238
rect 147 255 227 297
rect 147 221 170 255
rect 204 221 227 255
rect 147 213 227 221
rect 162 175 227 213
rect 162 141 170 175
rect 204 141 227 175
rect 162 129 227 141
rect 257 255 310 297
rect 257 221 268 255
rect 302 221 310 255
rect 257 175 310 221
rect 257 141 268 175
rect 302 141 310 175
rect 257 129 310 141
<< pdiff >>
rect 64 555 117 584
rect 64 521 72 555
rect 106 521 117 555
rect 64 471 117 521
rect 64 437 72 471
rect 106 437 117 471
rect 64 416 117 437
rect 147 555 227 584
rect 147 521 170 555
rect 204 521 227 555
rect 147 471 227 521
rect 147 437 170 471
rect 204 437 227 471
rect 147 416 227 437
rect 257 555 313 584
rect 257 521 268 555
rect 302 521 313 555
rect 257 471 313 521
rect 257 437 268 471
rect 302 437 313 471
rect 257 416 313 437
rect 343 555 396 584
rect 343 521 354 555
rect 388 521 396 555
rect 343 471 396 521
rect 343 437 354 471
rect 388 437 396 471
rect 343 416 396 437
<< ndiffc >>
rect 72 238 106 272
rect 170 221 204 255
rect 170 141 204 175
rect 268 221 302 255
rect 268 141 302 175
<< pdiffc >>
rect 72 521 106 555
rect 72 437 106 471
rect 170 521 204 555
rect 170 437 204 471
rect 268 521 302 555
rect 268 437 302 471
rect 354 521 388 555
rect 354 437 388 471
<< psubdiff >>
rect 36 57 424 67
rect 36 23 75 57
rect 109 23 167 57
rect 201 23 259 57
rect 293 23 351 57
rect 385 23 424 57
rect 36 13 424 23
<< nsubdiff >>
rect 36 730 75 764
rect 109 730 167 764
rect 201 730 259 764
rect 293 730 351 764
rect 385 730 424 764
<< psubdiffcont >>
rect 75 23 109 57
rect 167 23 201 57
rect 259 23 293 57
rect 351 23 385 57
<< nsubdiffcont >>
rect 75 730 109 764
rect 167 730 201 764
rect 259 730 293 764
rect 351 730 385 764
<< poly >>
rect 227 665 343 681
rect 227 631 268 665
rect 302 631 343 665
rect 227 621 343 631
rect 117 584 147 610
rect 227 584 257 621
rect 313 584 343 621
rect 117 385 147 416
rect 105 369 159 385
rect 105 335 115 369
rect 149 335 159 369
rect 105 319 159 335
rect 117 297 147 319
rect 227 297 257 416
rect 313 390 343 416
rect 117 187 147 213
rect 227 103 257 129
<< polycont >>
rect 268 631 302 665
rect 115 335 149 369
<< locali >>
rect 36 730 75 764
rect 109 730 167 764
rect 201 730 259 764
rect 293 730 351 764
rect 385 730 424 764
rect 34 631 268 665
rect 302 631 318 665
rect 34 571 68 631
rect 34 555 106 571
rect 34 521 72 555
rect 34 471 106 521
rect 34 437 72 471
rect 34 421 106 437
rect 170 555 204 571
rect 170 471 204 521
rect 170 421 204 437
rect 268 555 302 571
rect 268 471 302 521
rect 34 272 68 421
rect 115 369 149 385
rect 268 369 302 437
rect 354 555 388 730
rect 354 471 388 521
rect 354 421 388 437
rect 256 335 302 369
rect 115 319 149 335
rect 34 238 72 272
rect 106 238 122 272
rect 170 255 204 271
rect 34 222 68 238
rect 170 175 204 221
rect 170 57 204 141
rect 268 255 302 335
rect 268 175 302 221
rect 268 125 302 141
rect 36 23 75 57
rect 109 23 167 57
rect 201 23 259 57
rect 293 23 351 57
rect 385 23 424 57
<< viali >>
rect 75 730 109 764
rect 167 730 201 764
rect 259 730 293 764
rect 351 730 385 764
rect 170 521 204 555
rect 170 437 204 471
rect 115 335 149 369
rect 222 335 256 369
rect 75 23 109 57
rect 167 23 201 57
rect 259 23 293 57
rect 351 23 385 57
<< metal1 >>
rect 0 764 460 800
rect 0 730 75 764
rect 109 730 167 764
rect 201 730 259 764
rect 293 730 351 764
rect 385 730 460 764
rect 0 720 460 730
rect 164 555 210 720
rect 164 521 170 555
rect 204 521 210 555
rect 164 471 210 521
rect 164 437 170 471
rect 204 437 210 471
rect 164 425 210 437
rect 106 369 170 384
rect 106 335 115 369
rect 149 335 170 369
rect 106 320 170 335
rect 198 369 262 384
rect 198 335 222 369
rect 256 335 262 369
rect 198 320 262 335
rect 0 57 460 80
rect 0 23 75 57
rect 109 23 167 57
rect 201 23 259 57
rect 293 23 351 57
rect 385 23 460 57
rect 0 0 460 23
<< labels >>
flabel metal1 106 320 170 384 0 FreeSans 80 0 0 0 A
port 1 nsew signal input
flabel metal1 198 320 262 384 0 FreeSans 80 0 0 0 Y
port 2 nsew signal output
flabel metal1 259 730 293 764 0 FreeSans 80 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 259 23 293 57 0 FreeSans 80 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 460 800
<< end >>
