magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 380 736 800
<< nmos >>
rect 117 186 147 270
rect 203 186 233 270
rect 445 186 475 270
rect 531 186 561 270
<< pmoshvt >>
rect 117 436 147 604
rect 203 436 233 604
rect 445 436 475 604
rect 531 436 561 604
<< ndiff >>
rect 64 232 117 270
rect 64 198 72 232
rect 106 198 117 232
rect 64 186 117 198
rect 147 232 203 270
rect 147 198 158 232
rect 192 198 203 232
rect 147 186 203 198
rect 233 232 286 270
rect 233 198 244 232
rect 278 198 286 232
rect 233 186 286 198
rect 392 232 445 270
rect 392 198 400 232
rect 434 198 445 232
rect 392 186 445 198
rect 475 232 531 270
rect 475 198 486 232
rect 520 198 531 232
rect 475 186 531 198
rect 561 232 614 270
rect 561 198 572 232
rect 606 198 614 232
rect 561 186 614 198
<< pdiff >>
rect 64 578 117 604
rect 64 544 72 578
rect 106 544 117 578
rect 64 436 117 544
rect 147 578 203 604
rect 147 544 158 578
rect 192 544 203 578
rect 147 436 203 544
rect 233 578 286 604
rect 233 544 244 578
rect 278 544 286 578
rect 233 494 286 544
rect 233 460 244 494
rect 278 460 286 494
rect 233 436 286 460
rect 392 578 445 604
rect 392 544 400 578
rect 434 544 445 578
rect 392 494 445 544
rect 392 460 400 494
rect 434 460 445 494
rect 392 436 445 460
rect 475 578 531 604
rect 475 544 486 578
rect 520 544 531 578
rect 475 494 531 544
rect 475 460 486 494
rect 520 460 531 494
rect 475 436 531 460
rect 561 578 614 604
rect 561 544 572 578
rect 606 544 614 578
rect 561 494 614 544
rect 561 460 572 494
rect 606 460 614 494
rect 561 436 614 460
<< ndiffc >>
rect 72 198 106 232
rect 158 198 192 232
rect 244 198 278 232
rect 400 198 434 232
rect 486 198 520 232
rect 572 198 606 232
<< pdiffc >>
rect 72 544 106 578
rect 158 544 192 578
rect 244 544 278 578
rect 244 460 278 494
rect 400 544 434 578
rect 400 460 434 494
rect 486 544 520 578
rect 486 460 520 494
rect 572 544 606 578
rect 572 460 606 494
<< psubdiff >>
rect 36 57 700 67
rect 36 23 75 57
rect 109 23 167 57
rect 201 23 259 57
rect 293 23 351 57
rect 385 23 443 57
rect 477 23 535 57
rect 569 23 627 57
rect 661 23 700 57
rect 36 13 700 23
<< nsubdiff >>
rect 36 730 75 764
rect 109 730 167 764
rect 201 730 259 764
rect 293 730 351 764
rect 385 730 443 764
rect 477 730 535 764
rect 569 730 627 764
rect 661 730 700 764
<< psubdiffcont >>
rect 75 23 109 57
rect 167 23 201 57
rect 259 23 293 57
rect 351 23 385 57
rect 443 23 477 57
rect 535 23 569 57
rect 627 23 661 57
<< nsubdiffcont >>
rect 75 730 109 764
rect 167 730 201 764
rect 259 730 293 764
rect 351 730 385 764
rect 443 730 477 764
rect 535 730 569 764
rect 627 730 661 764
<< poly >>
rect 519 685 573 701
rect 519 651 529 685
rect 563 651 573 685
rect 519 635 573 651
rect 117 604 147 630
rect 203 604 233 630
rect 445 604 475 630
rect 531 604 561 635
rect 117 405 147 436
rect 105 389 159 405
rect 105 355 115 389
rect 149 355 159 389
rect 105 339 159 355
rect 203 368 233 436
rect 296 370 362 380
rect 296 368 312 370
rect 117 270 147 339
rect 203 338 312 368
rect 203 270 233 338
rect 296 336 312 338
rect 346 368 362 370
rect 445 368 475 436
rect 531 410 561 436
rect 346 338 561 368
rect 346 336 362 338
rect 296 326 362 336
rect 445 270 475 296
rect 531 270 561 338
rect 117 160 147 186
rect 203 160 233 186
rect 445 164 475 186
rect 433 148 487 164
rect 531 160 561 186
rect 433 114 443 148
rect 477 114 487 148
rect 433 98 487 114
<< polycont >>
rect 529 651 563 685
rect 115 355 149 389
rect 312 336 346 370
rect 443 114 477 148
<< locali >>
rect 36 730 75 764
rect 109 730 167 764
rect 201 730 259 764
rect 293 730 351 764
rect 385 730 443 764
rect 477 730 535 764
rect 569 730 627 764
rect 661 730 700 764
rect 34 578 106 594
rect 34 544 72 578
rect 34 528 106 544
rect 158 578 192 730
rect 158 528 192 544
rect 244 651 529 685
rect 563 651 579 685
rect 244 578 278 651
rect 34 305 68 528
rect 244 494 278 544
rect 115 389 149 419
rect 115 339 149 355
rect 34 271 112 305
rect 34 232 106 271
rect 244 232 278 460
rect 400 578 434 594
rect 400 494 434 544
rect 312 370 346 386
rect 312 320 346 336
rect 400 370 434 460
rect 34 198 72 232
rect 142 198 158 232
rect 192 198 208 232
rect 34 182 106 198
rect 158 57 192 198
rect 244 148 278 198
rect 400 232 434 336
rect 400 182 434 198
rect 486 578 520 594
rect 486 494 520 544
rect 486 453 520 460
rect 486 232 520 419
rect 486 182 520 198
rect 572 578 606 594
rect 572 494 606 544
rect 572 370 606 460
rect 572 232 606 336
rect 572 182 606 198
rect 244 114 443 148
rect 477 114 493 148
rect 36 23 75 57
rect 109 23 167 57
rect 201 23 259 57
rect 293 23 351 57
rect 385 23 443 57
rect 477 23 535 57
rect 569 23 627 57
rect 661 23 700 57
<< viali >>
rect 75 730 109 764
rect 167 730 201 764
rect 259 730 293 764
rect 351 730 385 764
rect 443 730 477 764
rect 535 730 569 764
rect 627 730 661 764
rect 115 419 149 453
rect 112 271 146 305
rect 312 336 346 370
rect 400 336 434 370
rect 486 419 520 453
rect 572 336 606 370
rect 75 23 109 57
rect 167 23 201 57
rect 259 23 293 57
rect 351 23 385 57
rect 443 23 477 57
rect 535 23 569 57
rect 627 23 661 57
<< metal1 >>
rect 0 764 736 800
rect 0 730 75 764
rect 109 730 167 764
rect 201 730 259 764
rect 293 730 351 764
rect 385 730 443 764
rect 477 730 535 764
rect 569 730 627 764
rect 661 730 736 764
rect 0 720 736 730
rect 103 453 532 459
rect 103 419 115 453
rect 149 419 486 453
rect 520 419 532 453
rect 103 413 532 419
rect 290 370 354 385
rect 290 336 312 370
rect 346 336 354 370
rect 290 321 354 336
rect 382 370 446 385
rect 382 336 400 370
rect 434 336 446 370
rect 382 321 446 336
rect 566 370 630 385
rect 566 336 572 370
rect 606 336 630 370
rect 566 321 630 336
rect 106 305 170 320
rect 106 271 112 305
rect 146 271 170 305
rect 106 256 170 271
rect 0 57 736 80
rect 0 23 75 57
rect 109 23 167 57
rect 201 23 259 57
rect 293 23 351 57
rect 385 23 443 57
rect 477 23 535 57
rect 569 23 627 57
rect 661 23 736 57
rect 0 0 736 23
<< labels >>
flabel metal1 106 256 170 320 0 FreeSans 80 0 0 0 Y
port 4 nsew signal output
flabel metal1 290 321 354 385 0 FreeSans 80 0 0 0 S
port 3 nsew signal input
flabel metal1 382 321 446 385 0 FreeSans 80 0 0 0 A
port 1 nsew signal input
flabel metal1 566 321 630 385 0 FreeSans 80 0 0 0 B
port 2 nsew signal input
flabel metal1 259 730 293 764 0 FreeSans 80 0 0 0 VDD
port 5 nsew power bidirectional
flabel metal1 259 23 293 57 0 FreeSans 80 0 0 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 736 800
<< end >>
