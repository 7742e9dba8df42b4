magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 280 360 640
<< nmoslvt >>
rect 109 118 139 202
rect 221 118 251 202
<< pmoslvt >>
rect 89 322 159 490
rect 201 322 271 490
<< ndiff >>
rect 36 118 44 202
rect 44 118 78 143
rect 44 177 78 202
rect 78 118 109 202
rect 139 118 221 202
rect 251 118 282 202
rect 282 118 316 143
rect 282 177 316 202
rect 316 118 324 202
<< pdiff >>
rect 36 322 44 490
rect 44 322 78 355
rect 44 389 78 423
rect 44 457 78 490
rect 78 322 89 490
rect 159 322 201 490
rect 271 322 282 490
rect 282 322 316 355
rect 282 389 316 423
rect 282 457 316 490
rect 316 322 324 490
<< psubdiff >>
rect 36 10 324 20
rect 36 20 62 54
rect 96 20 163 54
rect 197 20 264 54
rect 298 20 324 54
rect 36 54 324 64
<< nsubdiff >>
rect 36 544 324 554
rect 36 554 62 588
rect 96 554 163 588
rect 197 554 264 588
rect 298 554 324 588
rect 36 588 324 598
<< ndiffc >>
rect 44 143 78 177
rect 282 143 316 177
<< pdiffc >>
rect 44 355 78 389
rect 44 423 78 457
rect 282 355 316 389
rect 282 423 316 457
<< psubdiffcont >>
rect 62 20 96 54
rect 163 20 197 54
rect 264 20 298 54
<< nsubdiffcont >>
rect 62 554 96 588
rect 163 554 197 588
rect 264 554 298 588
<< poly >>
rect 109 92 139 118
rect 221 92 251 118
rect 109 202 139 230
rect 221 202 251 230
rect 89 230 271 240
rect 89 240 163 274
rect 197 240 271 274
rect 89 274 271 284
rect 89 284 159 322
rect 201 284 271 322
rect 89 490 159 516
rect 201 490 271 516
<< polycont >>
rect 163 240 197 274
<< locali >>
rect 0 20 62 54
rect 96 20 112 54
rect 146 20 163 54
rect 197 20 214 54
rect 248 20 264 54
rect 298 20 360 54
rect 44 54 78 143
rect 44 177 78 193
rect 282 127 316 143
rect 282 177 316 240
rect 282 274 316 355
rect 282 389 316 423
rect 282 457 316 473
rect 153 240 163 274
rect 197 240 213 274
rect 44 339 78 355
rect 44 389 78 423
rect 44 457 78 554
rect 0 554 62 588
rect 96 554 112 588
rect 146 554 163 588
rect 197 554 214 588
rect 248 554 264 588
rect 298 554 360 588
<< viali >>
rect 112 20 146 54
rect 214 20 248 54
rect 119 240 153 274
rect 282 240 316 274
rect 112 554 146 588
rect 214 554 248 588
<< metal1 >>
rect 0 0 360 74
rect 0 234 165 280
rect 270 234 360 280
rect 0 534 360 608
<< labels >>
flabel metal1 s 4 240 38 274 0 FreeSans 80 0 0 0 IN
port 1 nsew signal input
flabel metal1 s 322 240 356 274 0 FreeSans 80 0 0 0 OUT
port 2 nsew signal output
flabel metal1 s 163 560 197 594 0 FreeSans 80 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 s 163 14 197 48 0 FreeSans 80 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 360 640
<< end >>
