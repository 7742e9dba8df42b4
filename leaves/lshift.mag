magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 380 1196 800
<< nmos >>
rect 89 112 289 196
rect 821 112 1021 196
rect 1077 112 1107 196
<< pmoshvt >>
rect 137 460 337 544
rect 583 460 783 544
rect 849 460 879 628
<< nmoslvt >>
rect 373 112 403 312
rect 459 112 489 312
rect 545 112 575 312
rect 631 112 661 312
<< ndiff >>
rect 309 294 373 312
rect 309 260 328 294
rect 362 260 373 294
rect 309 226 373 260
rect 309 196 328 226
rect 36 171 89 196
rect 36 137 44 171
rect 78 137 89 171
rect 36 112 89 137
rect 289 192 328 196
rect 362 192 373 226
rect 289 158 373 192
rect 289 124 328 158
rect 362 124 373 158
rect 289 112 373 124
rect 403 294 459 312
rect 403 260 414 294
rect 448 260 459 294
rect 403 226 459 260
rect 403 192 414 226
rect 448 192 459 226
rect 403 158 459 192
rect 403 124 414 158
rect 448 124 459 158
rect 403 112 459 124
rect 489 294 545 312
rect 489 260 500 294
rect 534 260 545 294
rect 489 226 545 260
rect 489 192 500 226
rect 534 192 545 226
rect 489 158 545 192
rect 489 124 500 158
rect 534 124 545 158
rect 489 112 545 124
rect 575 294 631 312
rect 575 260 586 294
rect 620 260 631 294
rect 575 226 631 260
rect 575 192 586 226
rect 620 192 631 226
rect 575 158 631 192
rect 575 124 586 158
rect 620 124 631 158
rect 575 112 631 124
rect 661 226 714 312
rect 661 192 672 226
rect 706 192 714 226
rect 661 158 714 192
rect 661 124 672 158
rect 706 124 714 158
rect 661 112 714 124
rect 768 171 821 196
rect 768 137 776 171
rect 810 137 821 171
rect 768 112 821 137
rect 1021 171 1077 196
rect 1021 137 1032 171
rect 1066 137 1077 171
rect 1021 112 1077 137
rect 1107 171 1160 196
rect 1107 137 1118 171
rect 1152 137 1160 171
rect 1107 112 1160 137
<< pdiff >>
rect 79 519 137 544
rect 79 485 87 519
rect 121 485 137 519
rect 79 460 137 485
rect 337 519 393 544
rect 799 544 849 628
rect 337 485 351 519
rect 385 485 393 519
rect 337 460 393 485
rect 527 519 583 544
rect 527 485 535 519
rect 569 485 583 519
rect 527 460 583 485
rect 783 519 849 544
rect 783 485 799 519
rect 833 485 849 519
rect 783 460 849 485
rect 879 607 935 628
rect 879 573 893 607
rect 927 573 935 607
rect 879 519 935 573
rect 879 485 893 519
rect 927 485 935 519
rect 879 460 935 485
<< ndiffc >>
rect 328 260 362 294
rect 44 137 78 171
rect 328 192 362 226
rect 328 124 362 158
rect 414 260 448 294
rect 414 192 448 226
rect 414 124 448 158
rect 500 260 534 294
rect 500 192 534 226
rect 500 124 534 158
rect 586 260 620 294
rect 586 192 620 226
rect 586 124 620 158
rect 672 192 706 226
rect 672 124 706 158
rect 776 137 810 171
rect 1032 137 1066 171
rect 1118 137 1152 171
<< pdiffc >>
rect 87 485 121 519
rect 351 485 385 519
rect 535 485 569 519
rect 799 485 833 519
rect 893 573 927 607
rect 893 485 927 519
<< psubdiff >>
rect 36 51 1160 58
rect 36 17 121 51
rect 155 17 213 51
rect 247 17 305 51
rect 339 17 397 51
rect 431 17 489 51
rect 523 17 581 51
rect 615 17 673 51
rect 707 17 765 51
rect 799 17 857 51
rect 891 17 949 51
rect 983 17 1041 51
rect 1075 17 1160 51
rect 36 0 1160 17
<< nsubdiff >>
rect 36 756 1160 764
rect 36 722 121 756
rect 155 722 213 756
rect 247 722 305 756
rect 339 722 397 756
rect 431 722 489 756
rect 523 722 581 756
rect 615 722 673 756
rect 707 722 765 756
rect 799 722 857 756
rect 891 722 949 756
rect 983 722 1041 756
rect 1075 722 1160 756
rect 36 714 1160 722
<< psubdiffcont >>
rect 121 17 155 51
rect 213 17 247 51
rect 305 17 339 51
rect 397 17 431 51
rect 489 17 523 51
rect 581 17 615 51
rect 673 17 707 51
rect 765 17 799 51
rect 857 17 891 51
rect 949 17 983 51
rect 1041 17 1075 51
<< nsubdiffcont >>
rect 121 722 155 756
rect 213 722 247 756
rect 305 722 339 756
rect 397 722 431 756
rect 489 722 523 756
rect 581 722 615 756
rect 673 722 707 756
rect 765 722 799 756
rect 857 722 891 756
rect 949 722 983 756
rect 1041 722 1075 756
<< poly >>
rect 427 683 493 685
rect 427 675 879 683
rect 427 641 443 675
rect 477 653 879 675
rect 477 641 493 653
rect 427 631 493 641
rect 307 573 493 589
rect 307 570 443 573
rect 137 559 443 570
rect 137 544 337 559
rect 427 539 443 559
rect 477 539 493 573
rect 583 570 613 653
rect 849 628 879 653
rect 583 544 783 570
rect 427 529 493 539
rect 137 434 337 460
rect 583 434 783 460
rect 137 222 179 434
rect 221 368 287 377
rect 736 368 802 377
rect 221 367 489 368
rect 221 333 237 367
rect 271 338 489 367
rect 271 333 287 338
rect 221 323 287 333
rect 373 312 403 338
rect 459 312 489 338
rect 545 367 802 368
rect 545 338 752 367
rect 545 312 575 338
rect 631 312 661 338
rect 736 333 752 338
rect 786 333 802 367
rect 736 323 802 333
rect 89 196 289 222
rect 849 260 879 460
rect 821 230 1107 260
rect 821 196 1021 230
rect 1077 196 1107 230
rect 89 86 289 112
rect 373 86 403 112
rect 459 86 489 112
rect 545 86 575 112
rect 631 86 661 112
rect 821 86 1021 112
rect 1077 86 1107 112
<< polycont >>
rect 443 641 477 675
rect 443 539 477 573
rect 237 333 271 367
rect 752 333 786 367
<< locali >>
rect 44 722 121 760
rect 155 722 213 760
rect 247 722 305 760
rect 339 722 397 760
rect 431 722 489 760
rect 523 722 581 760
rect 615 722 673 760
rect 707 722 765 760
rect 799 722 857 760
rect 891 722 949 760
rect 983 722 1041 760
rect 1075 722 1152 760
rect 87 519 121 722
rect 87 469 121 485
rect 351 641 443 675
rect 477 641 493 675
rect 351 519 385 641
rect 427 539 443 573
rect 477 539 569 573
rect 351 435 385 485
rect 535 519 569 539
rect 535 435 569 485
rect 799 519 833 722
rect 799 469 833 485
rect 893 607 927 623
rect 893 519 927 573
rect 351 401 448 435
rect 535 401 620 435
rect 237 367 271 383
rect 237 317 271 333
rect 328 294 362 310
rect 44 262 78 274
rect 44 171 78 228
rect 44 121 78 137
rect 328 226 362 260
rect 328 158 362 192
rect 328 53 362 124
rect 414 294 448 401
rect 414 226 448 228
rect 414 158 448 192
rect 414 108 448 124
rect 500 294 534 310
rect 500 226 534 260
rect 500 158 534 192
rect 500 53 534 124
rect 586 294 620 401
rect 893 367 927 485
rect 741 333 752 367
rect 786 333 802 367
rect 893 314 927 333
rect 893 280 1152 314
rect 776 262 810 274
rect 586 226 620 228
rect 586 158 620 192
rect 586 108 620 124
rect 672 226 706 242
rect 672 158 706 192
rect 672 53 706 124
rect 776 171 810 228
rect 776 121 810 137
rect 1032 171 1066 187
rect 1032 53 1066 137
rect 1118 171 1152 280
rect 1118 121 1152 137
rect 44 17 121 53
rect 155 17 213 53
rect 247 17 305 53
rect 339 17 397 53
rect 431 17 489 53
rect 523 17 581 53
rect 615 17 673 53
rect 707 17 765 53
rect 799 17 857 53
rect 891 17 949 53
rect 983 17 1041 53
rect 1075 17 1152 53
<< viali >>
rect 121 756 155 760
rect 121 726 155 756
rect 213 756 247 760
rect 213 726 247 756
rect 305 756 339 760
rect 305 726 339 756
rect 397 756 431 760
rect 397 726 431 756
rect 489 756 523 760
rect 489 726 523 756
rect 581 756 615 760
rect 581 726 615 756
rect 673 756 707 760
rect 673 726 707 756
rect 765 756 799 760
rect 765 726 799 756
rect 857 756 891 760
rect 857 726 891 756
rect 949 756 983 760
rect 949 726 983 756
rect 1041 756 1075 760
rect 1041 726 1075 756
rect 237 333 271 367
rect 44 228 78 262
rect 414 260 448 262
rect 414 228 448 260
rect 707 333 741 367
rect 893 333 927 367
rect 586 260 620 262
rect 586 228 620 260
rect 776 228 810 262
rect 121 51 155 53
rect 121 19 155 51
rect 213 51 247 53
rect 213 19 247 51
rect 305 51 339 53
rect 305 19 339 51
rect 397 51 431 53
rect 397 19 431 51
rect 489 51 523 53
rect 489 19 523 51
rect 581 51 615 53
rect 581 19 615 51
rect 673 51 707 53
rect 673 19 707 51
rect 765 51 799 53
rect 765 19 799 51
rect 857 51 891 53
rect 857 19 891 51
rect 949 51 983 53
rect 949 19 983 51
rect 1041 51 1075 53
rect 1041 19 1075 51
<< metal1 >>
rect 0 760 1196 800
rect 0 726 121 760
rect 155 726 213 760
rect 247 726 305 760
rect 339 726 397 760
rect 431 726 489 760
rect 523 726 581 760
rect 615 726 673 760
rect 707 726 765 760
rect 799 726 857 760
rect 891 726 949 760
rect 983 726 1041 760
rect 1075 726 1196 760
rect 0 720 1196 726
rect 173 367 287 382
rect 173 333 237 367
rect 271 333 287 367
rect 173 318 287 333
rect 633 367 747 382
rect 633 333 707 367
rect 741 333 747 367
rect 633 318 747 333
rect 815 367 933 382
rect 815 333 893 367
rect 927 333 933 367
rect 815 318 933 333
rect 36 262 454 274
rect 36 228 44 262
rect 78 228 414 262
rect 448 228 454 262
rect 36 216 454 228
rect 580 262 816 274
rect 580 228 586 262
rect 620 228 776 262
rect 810 228 816 262
rect 580 216 816 228
rect 0 53 1196 80
rect 0 19 121 53
rect 155 19 213 53
rect 247 19 305 53
rect 339 19 397 53
rect 431 19 489 53
rect 523 19 581 53
rect 615 19 673 53
rect 707 19 765 53
rect 799 19 857 53
rect 891 19 949 53
rect 983 19 1041 53
rect 1075 19 1196 53
rect 0 0 1196 19
<< labels >>
flabel metal1 s 173 318 287 382 0 FreeSans 80 0 0 0 A
port 1 nsew signal input
flabel metal1 s 633 318 747 382 0 FreeSans 80 0 0 0 AB
port 2 nsew signal input
flabel metal1 s 815 318 933 382 0 FreeSans 80 0 0 0 Y
port 3 nsew signal output
flabel metal1 s 0 720 1196 800 0 FreeSans 80 0 0 0 VDD
port 4 nsew power bidirectional
flabel metal1 s 0 0 1196 80 0 FreeSans 80 0 0 0 VSS
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1196 800
<< end >>
