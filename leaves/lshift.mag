magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 380 1012 800
<< nmos >>
rect 849 116 879 200
<< pmoshvt >>
rect 137 460 337 544
rect 583 460 783 544
rect 849 460 879 628
<< nmoslvt >>
rect 307 112 337 312
rect 399 112 429 312
rect 491 112 521 312
rect 583 112 613 312
<< ndiff >>
rect 251 294 307 312
rect 251 260 259 294
rect 293 260 307 294
rect 251 226 307 260
rect 251 192 259 226
rect 293 192 307 226
rect 251 158 307 192
rect 251 124 259 158
rect 293 124 307 158
rect 251 112 307 124
rect 337 294 399 312
rect 337 260 351 294
rect 385 260 399 294
rect 337 226 399 260
rect 337 192 351 226
rect 385 192 399 226
rect 337 158 399 192
rect 337 124 351 158
rect 385 124 399 158
rect 337 112 399 124
rect 429 294 491 312
rect 429 260 443 294
rect 477 260 491 294
rect 429 226 491 260
rect 429 192 443 226
rect 477 192 491 226
rect 429 158 491 192
rect 429 124 443 158
rect 477 124 491 158
rect 429 112 491 124
rect 521 294 583 312
rect 521 260 535 294
rect 569 260 583 294
rect 521 226 583 260
rect 521 192 535 226
rect 569 192 583 226
rect 521 158 583 192
rect 521 124 535 158
rect 569 124 583 158
rect 521 112 583 124
rect 613 294 669 312
rect 613 260 627 294
rect 661 260 669 294
rect 613 226 669 260
rect 613 192 627 226
rect 661 192 669 226
rect 613 158 669 192
rect 613 124 627 158
rect 661 124 669 158
rect 613 112 669 124
rect 793 175 849 200
rect 793 141 801 175
rect 835 141 849 175
rect 793 116 849 141
rect 879 175 935 200
rect 879 141 893 175
rect 927 141 935 175
rect 879 116 935 141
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
rect 259 260 293 294
rect 259 192 293 226
rect 259 124 293 158
rect 351 260 385 294
rect 351 192 385 226
rect 351 124 385 158
rect 443 260 477 294
rect 443 192 477 226
rect 443 124 477 158
rect 535 260 569 294
rect 535 192 569 226
rect 535 124 569 158
rect 627 260 661 294
rect 627 192 661 226
rect 627 124 661 158
rect 801 141 835 175
rect 893 141 927 175
<< pdiffc >>
rect 87 485 121 519
rect 351 485 385 519
rect 535 485 569 519
rect 799 485 833 519
rect 893 573 927 607
rect 893 485 927 519
<< psubdiff >>
rect 36 51 976 58
rect 36 17 121 51
rect 155 17 213 51
rect 247 17 305 51
rect 339 17 397 51
rect 431 17 489 51
rect 523 17 581 51
rect 615 17 673 51
rect 707 17 765 51
rect 799 17 857 51
rect 891 17 976 51
rect 36 0 976 17
<< nsubdiff >>
rect 36 756 976 764
rect 36 722 121 756
rect 155 722 213 756
rect 247 722 305 756
rect 339 722 397 756
rect 431 722 489 756
rect 523 722 581 756
rect 615 722 673 756
rect 707 722 765 756
rect 799 722 857 756
rect 891 722 976 756
rect 36 714 976 722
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
rect 163 368 229 377
rect 691 368 757 377
rect 163 367 429 368
rect 163 333 179 367
rect 213 338 429 367
rect 213 333 229 338
rect 163 323 229 333
rect 307 312 337 338
rect 399 312 429 338
rect 491 367 757 368
rect 491 338 707 367
rect 491 312 521 338
rect 583 312 613 338
rect 691 333 707 338
rect 741 333 757 367
rect 691 323 757 333
rect 849 200 879 460
rect 307 86 337 112
rect 399 86 429 112
rect 491 86 521 112
rect 583 86 613 112
rect 849 90 879 116
<< polycont >>
rect 443 641 477 675
rect 443 539 477 573
rect 179 333 213 367
rect 707 333 741 367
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
rect 891 722 968 760
rect 87 519 121 722
rect 87 469 121 485
rect 351 641 443 675
rect 477 641 493 675
rect 351 519 385 641
rect 427 539 443 573
rect 477 539 569 573
rect 171 367 221 383
rect 171 333 179 367
rect 213 333 221 367
rect 171 317 221 333
rect 259 294 293 310
rect 259 226 293 260
rect 259 158 293 192
rect 259 53 293 124
rect 351 294 385 485
rect 535 519 569 539
rect 351 226 385 260
rect 351 158 385 192
rect 351 108 385 124
rect 443 294 477 310
rect 443 226 477 260
rect 443 158 477 192
rect 443 53 477 124
rect 535 294 569 485
rect 799 519 833 722
rect 799 469 833 485
rect 893 607 927 623
rect 893 519 927 573
rect 699 367 749 383
rect 699 333 707 367
rect 741 333 749 367
rect 699 317 749 333
rect 893 367 927 485
rect 535 226 569 260
rect 535 158 569 192
rect 535 108 569 124
rect 627 294 661 310
rect 627 226 661 260
rect 627 158 661 192
rect 627 53 661 124
rect 801 175 835 191
rect 801 53 835 141
rect 893 175 927 333
rect 893 125 927 141
rect 44 17 121 53
rect 155 17 213 53
rect 247 17 305 53
rect 339 17 397 53
rect 431 17 489 53
rect 523 17 581 53
rect 615 17 673 53
rect 707 17 765 53
rect 799 17 857 53
rect 891 17 968 53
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
rect 179 333 213 367
rect 707 333 741 367
rect 893 333 927 367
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
<< metal1 >>
rect 0 760 1012 800
rect 0 726 121 760
rect 155 726 213 760
rect 247 726 305 760
rect 339 726 397 760
rect 431 726 489 760
rect 523 726 581 760
rect 615 726 673 760
rect 707 726 765 760
rect 799 726 857 760
rect 891 726 1012 760
rect 0 720 1012 726
rect 173 367 287 382
rect 173 333 179 367
rect 213 333 287 367
rect 173 318 287 333
rect 633 367 747 382
rect 633 333 707 367
rect 741 333 747 367
rect 633 318 747 333
rect 815 367 933 382
rect 815 333 893 367
rect 927 333 933 367
rect 815 318 933 333
rect 0 53 1012 80
rect 0 19 121 53
rect 155 19 213 53
rect 247 19 305 53
rect 339 19 397 53
rect 431 19 489 53
rect 523 19 581 53
rect 615 19 673 53
rect 707 19 765 53
rect 799 19 857 53
rect 891 19 1012 53
rect 0 0 1012 19
<< labels >>
flabel metal1 s 173 318 287 382 0 FreeSans 80 0 0 0 A
port 1 nsew signal input
flabel metal1 s 633 318 747 382 0 FreeSans 80 0 0 0 AB
port 2 nsew signal input
flabel metal1 s 815 318 933 382 0 FreeSans 80 0 0 0 Y
port 3 nsew signal output
flabel metal1 s 0 720 1012 800 0 FreeSans 80 0 0 0 VDD
port 4 nsew power bidirectional
flabel metal1 s 0 0 1012 80 0 FreeSans 80 0 0 0 VSS
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1012 800
<< end >>
