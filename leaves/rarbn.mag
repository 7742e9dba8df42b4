magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 380 736 800
<< pmoslvt >>
rect 98 480 198 648
rect 240 480 340 648
rect 396 480 496 648
rect 538 480 638 648
<< nmoslvt >>
rect 198 129 228 213
rect 284 129 314 213
rect 422 129 452 213
rect 508 129 538 213
<< ndiff >>
rect 145 188 198 213
rect 145 154 153 188
rect 187 154 198 188
rect 145 129 198 154
rect 228 188 284 213
rect 228 154 239 188
rect 273 154 284 188
rect 228 129 284 154
rect 314 188 422 213
rect 314 154 351 188
rect 385 154 422 188
rect 314 129 422 154
rect 452 188 508 213
rect 452 154 463 188
rect 497 154 508 188
rect 452 129 508 154
rect 538 188 591 213
rect 538 154 549 188
rect 583 154 591 188
rect 538 129 591 154
<< pdiff >>
rect 45 634 98 648
rect 45 494 53 634
rect 87 494 98 634
rect 45 480 98 494
rect 198 480 240 648
rect 340 634 396 648
rect 340 494 351 634
rect 385 494 396 634
rect 340 480 396 494
rect 496 480 538 648
rect 638 634 691 648
rect 638 494 649 634
rect 683 494 691 634
rect 638 480 691 494
<< ndiffc >>
rect 153 154 187 188
rect 239 154 273 188
rect 351 154 385 188
rect 463 154 497 188
rect 549 154 583 188
<< pdiffc >>
rect 53 494 87 634
rect 351 494 385 634
rect 649 494 683 634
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
rect 98 648 198 674
rect 240 648 340 674
rect 396 648 496 674
rect 538 648 638 674
rect 98 385 198 480
rect 240 454 340 480
rect 98 369 228 385
rect 98 335 140 369
rect 174 335 228 369
rect 98 319 228 335
rect 270 369 340 454
rect 270 335 296 369
rect 330 335 340 369
rect 270 319 340 335
rect 396 454 496 480
rect 396 369 466 454
rect 538 385 638 480
rect 396 335 406 369
rect 440 335 466 369
rect 396 319 466 335
rect 508 369 638 385
rect 508 335 562 369
rect 596 335 638 369
rect 508 319 638 335
rect 198 213 228 319
rect 284 213 314 319
rect 422 213 452 319
rect 508 213 538 319
rect 198 103 228 129
rect 284 103 314 129
rect 422 103 452 129
rect 508 103 538 129
<< polycont >>
rect 140 335 174 369
rect 296 335 330 369
rect 406 335 440 369
rect 562 335 596 369
<< locali >>
rect 36 730 121 764
rect 155 730 213 764
rect 247 730 305 764
rect 339 730 397 764
rect 431 730 489 764
rect 523 730 581 764
rect 615 730 700 764
rect 53 634 96 650
rect 351 634 385 730
rect 640 634 683 650
rect 87 494 96 634
rect 335 494 351 634
rect 385 494 401 634
rect 640 494 649 634
rect 53 272 96 494
rect 296 454 330 460
rect 130 369 174 385
rect 130 319 174 335
rect 296 369 330 420
rect 296 319 330 335
rect 406 369 440 385
rect 406 319 440 335
rect 562 369 606 385
rect 562 319 606 335
rect 640 272 683 494
rect 53 238 213 272
rect 247 238 273 272
rect 153 188 187 204
rect 153 57 187 154
rect 239 188 273 238
rect 463 238 489 272
rect 523 238 683 272
rect 239 138 273 154
rect 351 188 385 204
rect 351 57 385 154
rect 463 188 497 238
rect 463 138 497 154
rect 549 188 583 204
rect 549 57 583 154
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
rect 296 420 330 454
rect 130 335 140 369
rect 140 335 164 369
rect 406 335 440 369
rect 572 335 596 369
rect 596 335 606 369
rect 213 238 247 272
rect 489 238 523 272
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
rect 284 454 538 460
rect 284 420 296 454
rect 330 420 538 454
rect 284 414 538 420
rect 106 369 170 384
rect 106 335 130 369
rect 164 335 170 369
rect 106 320 170 335
rect 198 369 446 384
rect 198 335 406 369
rect 440 335 446 369
rect 198 320 446 335
rect 198 272 262 320
rect 198 238 213 272
rect 247 238 262 272
rect 198 226 262 238
rect 474 272 538 414
rect 566 369 630 384
rect 566 335 572 369
rect 606 335 630 369
rect 566 320 630 335
rect 474 238 489 272
rect 523 238 538 272
rect 474 226 538 238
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
