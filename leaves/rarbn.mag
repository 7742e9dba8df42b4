magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 380 736 800
<< pmoslvt >>
rect 117 592 217 676
rect 519 592 619 676
rect 240 416 340 500
rect 396 416 496 500
<< nmoslvt >>
rect 142 129 172 213
rect 240 129 270 213
rect 466 129 496 213
rect 564 129 594 213
<< ndiff >>
rect 89 188 142 213
rect 89 154 97 188
rect 131 154 142 188
rect 89 129 142 154
rect 172 188 240 213
rect 172 154 183 188
rect 217 154 240 188
rect 172 129 240 154
rect 270 188 323 213
rect 270 154 281 188
rect 315 154 323 188
rect 270 129 323 154
rect 413 188 466 213
rect 413 154 421 188
rect 455 154 466 188
rect 413 129 466 154
rect 496 188 564 213
rect 496 154 519 188
rect 553 154 564 188
rect 496 129 564 154
rect 594 188 647 213
rect 594 154 605 188
rect 639 154 647 188
rect 594 129 647 154
<< pdiff >>
rect 64 651 117 676
rect 64 617 72 651
rect 106 617 117 651
rect 64 592 117 617
rect 217 651 270 676
rect 217 617 228 651
rect 262 617 270 651
rect 217 592 270 617
rect 466 651 519 676
rect 466 617 474 651
rect 508 617 519 651
rect 466 592 519 617
rect 619 651 672 676
rect 619 617 630 651
rect 664 617 672 651
rect 619 592 672 617
rect 187 475 240 500
rect 187 441 195 475
rect 229 441 240 475
rect 187 416 240 441
rect 340 475 396 500
rect 340 441 351 475
rect 385 441 396 475
rect 340 416 396 441
rect 496 475 549 500
rect 496 441 507 475
rect 541 441 549 475
rect 496 416 549 441
<< ndiffc >>
rect 97 154 131 188
rect 183 154 217 188
rect 281 154 315 188
rect 421 154 455 188
rect 519 154 553 188
rect 605 154 639 188
<< pdiffc >>
rect 72 617 106 651
rect 228 617 262 651
rect 474 617 508 651
rect 630 617 664 651
rect 195 441 229 475
rect 351 441 385 475
rect 507 441 541 475
<< psubdiff >>
rect 36 57 700 67
rect 36 23 121 57
rect 155 23 213 57
rect 247 23 305 57
rect 339 23 397 57
rect 431 23 489 57
rect 523 23 581 57
rect 615 23 700 57
rect 36 13 700 23
<< nsubdiff >>
rect 36 730 121 764
rect 155 730 213 764
rect 247 730 305 764
rect 339 730 397 764
rect 431 730 489 764
rect 523 730 581 764
rect 615 730 700 764
<< psubdiffcont >>
rect 121 23 155 57
rect 213 23 247 57
rect 305 23 339 57
rect 397 23 431 57
rect 489 23 523 57
rect 581 23 615 57
<< nsubdiffcont >>
rect 121 730 155 764
rect 213 730 247 764
rect 305 730 339 764
rect 397 730 431 764
rect 489 730 523 764
rect 581 730 615 764
<< poly >>
rect 117 676 217 702
rect 519 676 619 702
rect 117 566 217 592
rect 519 566 619 592
rect 142 385 172 566
rect 240 500 340 526
rect 396 500 496 526
rect 240 390 340 416
rect 396 390 496 416
rect 130 369 184 385
rect 130 335 140 369
rect 174 335 184 369
rect 130 319 184 335
rect 240 369 326 390
rect 240 335 282 369
rect 316 335 326 369
rect 240 319 326 335
rect 410 369 496 390
rect 564 385 594 566
rect 410 335 420 369
rect 454 335 496 369
rect 410 319 496 335
rect 552 369 606 385
rect 552 335 562 369
rect 596 335 606 369
rect 552 319 606 335
rect 142 213 172 319
rect 240 213 270 319
rect 466 213 496 319
rect 564 213 594 319
rect 142 103 172 129
rect 240 103 270 129
rect 466 103 496 129
rect 564 103 594 129
<< polycont >>
rect 140 335 174 369
rect 282 335 316 369
rect 420 335 454 369
rect 562 335 596 369
<< locali >>
rect 36 730 121 764
rect 155 730 213 764
rect 247 730 305 764
rect 339 730 397 764
rect 431 730 489 764
rect 523 730 581 764
rect 615 730 700 764
rect 62 651 106 667
rect 62 617 72 651
rect 62 601 106 617
rect 228 651 262 667
rect 62 285 96 601
rect 228 491 262 617
rect 195 475 262 491
rect 229 441 262 475
rect 195 425 262 441
rect 351 475 385 730
rect 351 425 385 441
rect 474 651 508 667
rect 474 491 508 617
rect 630 651 674 667
rect 664 617 674 651
rect 630 601 674 617
rect 474 475 541 491
rect 474 441 507 475
rect 474 425 541 441
rect 130 369 174 385
rect 282 369 316 385
rect 420 369 454 385
rect 562 369 606 385
rect 130 319 174 335
rect 208 285 242 335
rect 386 335 420 369
rect 282 319 316 335
rect 386 319 454 335
rect 386 285 420 319
rect 494 285 528 335
rect 562 319 606 335
rect 640 285 674 601
rect 62 251 420 285
rect 488 251 674 285
rect 97 188 131 204
rect 97 57 131 154
rect 183 188 217 251
rect 183 138 217 154
rect 281 188 315 204
rect 281 57 315 154
rect 421 188 455 204
rect 421 57 455 154
rect 519 188 553 251
rect 519 138 553 154
rect 605 188 639 204
rect 605 57 639 154
rect 36 23 121 57
rect 155 23 213 57
rect 247 23 305 57
rect 339 23 397 57
rect 431 23 489 57
rect 523 23 581 57
rect 615 23 700 57
<< viali >>
rect 121 730 155 764
rect 213 730 247 764
rect 305 730 339 764
rect 397 730 431 764
rect 489 730 523 764
rect 581 730 615 764
rect 130 335 140 369
rect 140 335 164 369
rect 208 335 242 369
rect 316 335 350 369
rect 494 335 528 369
rect 572 335 596 369
rect 596 335 606 369
rect 454 251 488 285
rect 121 23 155 57
rect 213 23 247 57
rect 305 23 339 57
rect 397 23 431 57
rect 489 23 523 57
rect 581 23 615 57
<< metal1 >>
rect 0 764 736 800
rect 0 730 121 764
rect 155 730 213 764
rect 247 730 305 764
rect 339 730 397 764
rect 431 730 489 764
rect 523 730 581 764
rect 615 730 736 764
rect 0 720 736 730
rect 106 369 170 384
rect 106 335 130 369
rect 164 335 170 369
rect 106 320 170 335
rect 198 369 262 384
rect 198 335 208 369
rect 242 335 262 369
rect 198 320 262 335
rect 310 369 356 381
rect 310 335 316 369
rect 350 335 356 369
rect 310 323 356 335
rect 474 369 538 384
rect 474 335 494 369
rect 528 335 538 369
rect 310 273 338 323
rect 474 320 538 335
rect 566 369 630 384
rect 566 335 572 369
rect 606 335 630 369
rect 566 320 630 335
rect 442 285 500 291
rect 442 273 454 285
rect 310 251 454 273
rect 488 251 500 285
rect 310 245 500 251
rect 0 57 736 80
rect 0 23 121 57
rect 155 23 213 57
rect 247 23 305 57
rect 339 23 397 57
rect 431 23 489 57
rect 523 23 581 57
rect 615 23 736 57
rect 0 0 736 23
<< labels >>
flabel metal1 s 106 320 170 384 0 FreeSans 80 0 0 0 A
port 1 nsew signal input
flabel metal1 s 566 320 630 384 0 FreeSans 80 0 0 0 B
port 2 nsew signal input
flabel metal1 s 198 320 262 384 0 FreeSans 80 0 0 0 YA
port 3 nsew signal output
flabel metal1 s 474 320 538 384 0 FreeSans 80 0 0 0 YB
port 4 nsew signal output
flabel metal1 s 121 730 155 764 0 FreeSans 80 0 0 0 VDD
port 5 nsew power bidirectional
flabel metal1 s 121 23 155 57 0 FreeSans 80 0 0 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 736 800
<< end >>
