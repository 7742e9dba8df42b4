magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 380 736 800
<< nmos >>
rect 129 170 159 254
rect 215 170 245 254
rect 301 170 331 254
rect 491 144 521 312
rect 586 186 616 270
<< pmoshvt >>
rect 129 436 159 604
rect 215 436 245 604
rect 301 436 331 604
rect 396 436 426 604
rect 491 436 521 604
rect 586 436 616 604
<< ndiff >>
rect 438 300 491 312
rect 438 266 446 300
rect 480 266 491 300
rect 76 216 129 254
rect 76 182 84 216
rect 118 182 129 216
rect 76 170 129 182
rect 159 170 215 254
rect 245 216 301 254
rect 245 182 256 216
rect 290 182 301 216
rect 245 170 301 182
rect 331 232 384 254
rect 331 198 342 232
rect 376 198 384 232
rect 331 170 384 198
rect 438 232 491 266
rect 438 198 446 232
rect 480 198 491 232
rect 438 144 491 198
rect 521 270 571 312
rect 521 232 586 270
rect 521 198 532 232
rect 566 198 586 232
rect 521 186 586 198
rect 616 232 669 270
rect 616 198 627 232
rect 661 198 669 232
rect 616 186 669 198
rect 521 144 571 186
<< pdiff >>
rect 76 578 129 604
rect 76 544 84 578
rect 118 544 129 578
rect 76 494 129 544
rect 76 460 84 494
rect 118 460 129 494
rect 76 436 129 460
rect 159 578 215 604
rect 159 544 170 578
rect 204 544 215 578
rect 159 494 215 544
rect 159 460 170 494
rect 204 460 215 494
rect 159 436 215 460
rect 245 436 301 604
rect 331 578 396 604
rect 331 544 342 578
rect 376 544 396 578
rect 331 494 396 544
rect 331 460 342 494
rect 376 460 396 494
rect 331 436 396 460
rect 426 578 491 604
rect 426 544 446 578
rect 480 544 491 578
rect 426 494 491 544
rect 426 460 446 494
rect 480 460 491 494
rect 426 436 491 460
rect 521 578 586 604
rect 521 544 532 578
rect 566 544 586 578
rect 521 494 586 544
rect 521 460 532 494
rect 566 460 586 494
rect 521 436 586 460
rect 616 578 669 604
rect 616 544 627 578
rect 661 544 669 578
rect 616 494 669 544
rect 616 460 627 494
rect 661 460 669 494
rect 616 436 669 460
<< ndiffc >>
rect 446 266 480 300
rect 84 182 118 216
rect 256 182 290 216
rect 342 198 376 232
rect 446 198 480 232
rect 532 198 566 232
rect 627 198 661 232
<< pdiffc >>
rect 84 544 118 578
rect 84 460 118 494
rect 170 544 204 578
rect 170 460 204 494
rect 342 544 376 578
rect 342 460 376 494
rect 446 544 480 578
rect 446 460 480 494
rect 532 544 566 578
rect 532 460 566 494
rect 627 544 661 578
rect 627 460 661 494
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
rect 203 685 257 701
rect 203 651 213 685
rect 247 651 257 685
rect 203 635 257 651
rect 396 685 521 701
rect 396 651 446 685
rect 480 651 521 685
rect 396 641 521 651
rect 129 604 159 630
rect 215 604 245 635
rect 301 604 331 630
rect 396 604 426 641
rect 491 604 521 641
rect 586 604 616 630
rect 129 405 159 436
rect 117 389 171 405
rect 117 355 127 389
rect 161 355 171 389
rect 117 339 171 355
rect 129 254 159 339
rect 215 254 245 436
rect 301 405 331 436
rect 396 410 426 436
rect 289 389 343 405
rect 289 355 299 389
rect 333 355 343 389
rect 289 339 343 355
rect 301 254 331 339
rect 491 312 521 436
rect 129 144 159 170
rect 215 144 245 170
rect 301 144 331 170
rect 586 270 616 436
rect 586 164 616 186
rect 586 148 671 164
rect 491 118 521 144
rect 586 114 627 148
rect 661 114 671 148
rect 586 98 671 114
<< polycont >>
rect 213 651 247 685
rect 446 651 480 685
rect 127 355 161 389
rect 299 355 333 389
rect 627 114 661 148
<< locali >>
rect 36 730 75 764
rect 109 730 167 764
rect 201 730 259 764
rect 293 730 351 764
rect 385 730 443 764
rect 477 730 535 764
rect 569 730 627 764
rect 661 730 700 764
rect 197 651 213 685
rect 247 651 446 685
rect 480 651 702 685
rect 668 594 702 651
rect 34 578 118 594
rect 34 544 84 578
rect 34 494 118 544
rect 34 460 84 494
rect 34 444 118 460
rect 170 578 204 594
rect 170 494 204 544
rect 342 578 376 594
rect 342 494 376 544
rect 204 460 213 494
rect 170 444 204 460
rect 342 444 376 460
rect 446 578 480 594
rect 446 494 480 544
rect 34 284 68 444
rect 446 389 480 460
rect 532 578 566 594
rect 532 494 566 544
rect 532 444 566 460
rect 627 578 702 594
rect 661 544 702 578
rect 627 494 702 544
rect 661 460 702 494
rect 627 444 702 460
rect 111 355 127 389
rect 161 355 177 389
rect 283 355 299 389
rect 333 355 349 389
rect 446 355 572 389
rect 446 300 480 355
rect 34 250 378 284
rect 342 232 376 250
rect 68 182 84 216
rect 118 182 134 216
rect 247 182 256 216
rect 290 182 306 216
rect 342 182 376 198
rect 446 232 480 266
rect 446 182 480 198
rect 532 232 566 248
rect 668 232 702 444
rect 611 198 627 232
rect 661 198 702 232
rect 532 182 566 198
rect 84 57 118 182
rect 256 148 290 182
rect 256 114 627 148
rect 661 114 677 148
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
rect 342 544 376 578
rect 213 460 247 494
rect 342 460 376 494
rect 532 544 566 578
rect 532 460 566 494
rect 127 355 161 389
rect 299 355 333 389
rect 572 355 606 389
rect 378 250 412 284
rect 213 182 247 216
rect 532 198 566 232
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
rect 336 578 382 720
rect 336 544 342 578
rect 376 544 382 578
rect 207 494 253 506
rect 207 460 213 494
rect 247 460 253 494
rect 106 389 170 404
rect 106 355 127 389
rect 161 355 170 389
rect 106 340 170 355
rect 207 216 253 460
rect 336 494 382 544
rect 336 460 342 494
rect 376 460 382 494
rect 336 448 382 460
rect 526 578 572 720
rect 526 544 532 578
rect 566 544 572 578
rect 526 494 572 544
rect 526 460 532 494
rect 566 460 572 494
rect 526 448 572 460
rect 290 389 354 404
rect 290 355 299 389
rect 333 355 354 389
rect 290 340 354 355
rect 566 389 630 404
rect 566 355 572 389
rect 606 355 630 389
rect 566 340 630 355
rect 372 284 456 302
rect 372 250 378 284
rect 412 250 456 284
rect 372 238 456 250
rect 207 182 213 216
rect 247 182 253 216
rect 207 170 253 182
rect 526 232 572 244
rect 526 198 532 232
rect 566 198 572 232
rect 526 80 572 198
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
flabel metal1 106 340 170 404 0 FreeSans 80 0 0 0 GB
port 3 nsew signal input
flabel metal1 290 340 354 404 0 FreeSans 80 0 0 0 G
port 2 nsew signal input
flabel metal1 372 238 456 302 0 FreeSans 80 0 0 0 D
port 1 nsew signal input
flabel metal1 566 340 630 404 0 FreeSans 80 0 0 0 Q
port 4 nsew signal output
flabel metal1 627 730 661 764 0 FreeSans 80 0 0 0 VDD
port 5 nsew power bidirectional
flabel metal1 627 23 661 57 0 FreeSans 80 0 0 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 736 800
<< end >>
