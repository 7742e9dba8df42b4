magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 272 360 640
<< nmoslvt >>
rect 169 118 199 202
rect 241 118 271 202
<< pmoslvt >>
rect 89 322 159 490
rect 201 322 271 490
<< ndiff >>
rect 116 118 169 130
rect 199 118 241 202
rect 271 118 324 156
rect 116 130 124 164
rect 158 130 169 164
rect 271 156 282 190
rect 316 156 324 190
rect 116 164 169 202
rect 271 190 324 202
<< pdiff >>
rect 36 322 89 444
rect 159 322 201 490
rect 271 322 324 334
rect 271 334 282 368
rect 316 334 324 368
rect 271 368 324 490
rect 36 444 44 478
rect 78 444 89 478
rect 36 478 89 490
<< psubdiff >>
rect 36 10 324 20
rect 36 20 124 54
rect 158 20 264 54
rect 298 20 324 54
rect 36 54 324 64
<< nsubdiff >>
rect 36 550 324 560
rect 36 560 62 594
rect 96 560 264 594
rect 298 560 324 594
rect 36 594 324 604
<< ndiffc >>
rect 124 130 158 164
rect 282 156 316 190
<< pdiffc >>
rect 282 334 316 368
rect 44 444 78 478
<< psubdiffcont >>
rect 124 20 158 54
rect 264 20 298 54
<< nsubdiffcont >>
rect 62 560 96 594
rect 264 560 298 594
<< poly >>
rect 169 92 199 118
rect 241 92 271 118
rect 169 202 199 217
rect 241 202 271 217
rect 89 217 271 240
rect 89 240 99 274
rect 133 240 271 274
rect 89 274 271 307
rect 89 307 159 322
rect 201 307 271 322
rect 89 490 159 516
rect 201 490 271 516
<< polycont >>
rect 99 240 133 274
<< locali >>
rect 108 20 124 54
rect 158 20 174 54
rect 248 20 264 54
rect 298 20 314 54
rect 124 54 158 180
rect 282 140 316 156
rect 282 156 360 206
rect 316 206 360 240
rect 99 224 133 240
rect 316 240 320 274
rect 354 240 360 274
rect 99 274 133 290
rect 316 274 360 318
rect 282 318 360 368
rect 282 368 316 384
rect 44 428 78 560
rect 44 560 62 594
rect 96 560 112 594
rect 248 560 264 594
rect 298 560 314 594
<< viali >>
rect 124 20 158 54
rect 264 20 298 54
rect 99 240 133 274
rect 320 240 354 274
rect 62 560 96 594
rect 264 560 298 594
<< metal1 >>
rect 0 0 360 60
rect 314 220 360 294
rect 87 234 145 243
rect 0 243 145 271
rect 87 271 145 280
rect 0 554 360 640
<< labels >>
flabel metal1 s 0 243 34 271 0 FreeSans 80 0 0 0 IN
port 1 nsew signal input
flabel metal1 s 326 243 360 271 0 FreeSans 80 0 0 0 OUT
port 2 nsew signal output
flabel metal1 s 264 560 298 594 0 FreeSans 80 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 s 124 20 158 54 0 FreeSans 80 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 360 640
<< end >>
