magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 380 3588 800
<< nmos >>
rect 245 112 445 196
rect 507 112 707 196
rect 883 112 1083 196
rect 1145 112 1345 196
rect 1521 112 1721 196
rect 1783 112 1983 196
rect 2159 112 2359 196
rect 2421 112 2621 196
rect 2787 112 2817 196
rect 2917 112 2947 196
rect 3013 112 3043 196
rect 3143 112 3173 196
rect 3339 112 3369 280
<< pmoshvt >>
rect 245 452 445 536
rect 507 452 707 536
rect 883 452 1083 536
rect 1145 452 1345 536
rect 1521 452 1721 536
rect 1783 452 1983 536
rect 2159 452 2359 536
rect 2421 452 2621 536
rect 2787 491 2817 659
rect 2917 491 2947 659
rect 3013 491 3043 659
rect 3143 491 3173 659
rect 3339 491 3369 659
rect 3431 491 3461 659
<< ndiff >>
rect 3283 255 3339 280
rect 3283 221 3291 255
rect 3325 221 3339 255
rect 189 171 245 196
rect 189 137 197 171
rect 231 137 245 171
rect 189 112 245 137
rect 445 171 507 196
rect 445 137 459 171
rect 493 137 507 171
rect 445 112 507 137
rect 707 171 763 196
rect 707 137 721 171
rect 755 137 763 171
rect 707 112 763 137
rect 827 171 883 196
rect 827 137 835 171
rect 869 137 883 171
rect 827 112 883 137
rect 1083 171 1145 196
rect 1083 137 1097 171
rect 1131 137 1145 171
rect 1083 112 1145 137
rect 1345 171 1401 196
rect 1345 137 1359 171
rect 1393 137 1401 171
rect 1345 112 1401 137
rect 1465 171 1521 196
rect 1465 137 1473 171
rect 1507 137 1521 171
rect 1465 112 1521 137
rect 1721 171 1783 196
rect 1721 137 1735 171
rect 1769 137 1783 171
rect 1721 112 1783 137
rect 1983 171 2039 196
rect 1983 137 1997 171
rect 2031 137 2039 171
rect 1983 112 2039 137
rect 2103 171 2159 196
rect 2103 137 2111 171
rect 2145 137 2159 171
rect 2103 112 2159 137
rect 2359 171 2421 196
rect 2359 137 2373 171
rect 2407 137 2421 171
rect 2359 112 2421 137
rect 2621 171 2677 196
rect 2621 137 2635 171
rect 2669 137 2677 171
rect 2621 112 2677 137
rect 2731 171 2787 196
rect 2731 137 2739 171
rect 2773 137 2787 171
rect 2731 112 2787 137
rect 2817 112 2917 196
rect 2947 171 3013 196
rect 2947 137 2963 171
rect 2997 137 3013 171
rect 2947 112 3013 137
rect 3043 112 3143 196
rect 3173 171 3229 196
rect 3173 137 3187 171
rect 3221 137 3229 171
rect 3173 112 3229 137
rect 3283 167 3339 221
rect 3283 133 3291 167
rect 3325 133 3339 167
rect 3283 112 3339 133
rect 3369 255 3425 280
rect 3369 221 3383 255
rect 3417 221 3425 255
rect 3369 167 3425 221
rect 3369 133 3383 167
rect 3417 133 3425 167
rect 3369 112 3425 133
<< pdiff >>
rect 2731 634 2787 659
rect 2731 600 2739 634
rect 2773 600 2787 634
rect 2731 546 2787 600
rect 189 511 245 536
rect 189 477 197 511
rect 231 477 245 511
rect 189 452 245 477
rect 445 511 507 536
rect 445 477 459 511
rect 493 477 507 511
rect 445 452 507 477
rect 707 511 763 536
rect 707 477 721 511
rect 755 477 763 511
rect 707 452 763 477
rect 827 511 883 536
rect 827 477 835 511
rect 869 477 883 511
rect 827 452 883 477
rect 1083 511 1145 536
rect 1083 477 1097 511
rect 1131 477 1145 511
rect 1083 452 1145 477
rect 1345 511 1401 536
rect 1345 477 1359 511
rect 1393 477 1401 511
rect 1345 452 1401 477
rect 1465 511 1521 536
rect 1465 477 1473 511
rect 1507 477 1521 511
rect 1465 452 1521 477
rect 1721 511 1783 536
rect 1721 477 1735 511
rect 1769 477 1783 511
rect 1721 452 1783 477
rect 1983 511 2039 536
rect 1983 477 1997 511
rect 2031 477 2039 511
rect 1983 452 2039 477
rect 2103 511 2159 536
rect 2103 477 2111 511
rect 2145 477 2159 511
rect 2103 452 2159 477
rect 2359 511 2421 536
rect 2359 477 2373 511
rect 2407 477 2421 511
rect 2359 452 2421 477
rect 2621 511 2677 536
rect 2621 477 2635 511
rect 2669 477 2677 511
rect 2731 512 2739 546
rect 2773 512 2787 546
rect 2731 491 2787 512
rect 2817 491 2917 659
rect 2947 634 3013 659
rect 2947 600 2963 634
rect 2997 600 3013 634
rect 2947 546 3013 600
rect 2947 512 2963 546
rect 2997 512 3013 546
rect 2947 491 3013 512
rect 3043 491 3143 659
rect 3173 634 3229 659
rect 3173 600 3187 634
rect 3221 600 3229 634
rect 3173 546 3229 600
rect 3173 512 3187 546
rect 3221 512 3229 546
rect 3173 491 3229 512
rect 3283 634 3339 659
rect 3283 600 3291 634
rect 3325 600 3339 634
rect 3283 546 3339 600
rect 3283 512 3291 546
rect 3325 512 3339 546
rect 3283 491 3339 512
rect 3369 634 3431 659
rect 3369 600 3383 634
rect 3417 600 3431 634
rect 3369 546 3431 600
rect 3369 512 3383 546
rect 3417 512 3431 546
rect 3369 491 3431 512
rect 3461 634 3517 659
rect 3461 600 3475 634
rect 3509 600 3517 634
rect 3461 546 3517 600
rect 3461 512 3475 546
rect 3509 512 3517 546
rect 3461 491 3517 512
rect 2621 452 2677 477
<< ndiffc >>
rect 3291 221 3325 255
rect 197 137 231 171
rect 459 137 493 171
rect 721 137 755 171
rect 835 137 869 171
rect 1097 137 1131 171
rect 1359 137 1393 171
rect 1473 137 1507 171
rect 1735 137 1769 171
rect 1997 137 2031 171
rect 2111 137 2145 171
rect 2373 137 2407 171
rect 2635 137 2669 171
rect 2739 137 2773 171
rect 2963 137 2997 171
rect 3187 137 3221 171
rect 3291 133 3325 167
rect 3383 221 3417 255
rect 3383 133 3417 167
<< pdiffc >>
rect 2739 600 2773 634
rect 197 477 231 511
rect 459 477 493 511
rect 721 477 755 511
rect 835 477 869 511
rect 1097 477 1131 511
rect 1359 477 1393 511
rect 1473 477 1507 511
rect 1735 477 1769 511
rect 1997 477 2031 511
rect 2111 477 2145 511
rect 2373 477 2407 511
rect 2635 477 2669 511
rect 2739 512 2773 546
rect 2963 600 2997 634
rect 2963 512 2997 546
rect 3187 600 3221 634
rect 3187 512 3221 546
rect 3291 600 3325 634
rect 3291 512 3325 546
rect 3383 600 3417 634
rect 3383 512 3417 546
rect 3475 600 3509 634
rect 3475 512 3509 546
<< psubdiff >>
rect 36 51 3552 58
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
rect 1075 17 1133 51
rect 1167 17 1225 51
rect 1259 17 1317 51
rect 1351 17 1409 51
rect 1443 17 1501 51
rect 1535 17 1593 51
rect 1627 17 1685 51
rect 1719 17 1777 51
rect 1811 17 1869 51
rect 1903 17 1961 51
rect 1995 17 2053 51
rect 2087 17 2145 51
rect 2179 17 2237 51
rect 2271 17 2329 51
rect 2363 17 2421 51
rect 2455 17 2513 51
rect 2547 17 2605 51
rect 2639 17 2697 51
rect 2731 17 2789 51
rect 2823 17 2881 51
rect 2915 17 2973 51
rect 3007 17 3065 51
rect 3099 17 3157 51
rect 3191 17 3249 51
rect 3283 17 3341 51
rect 3375 17 3433 51
rect 3467 17 3552 51
rect 36 0 3552 17
<< nsubdiff >>
rect 36 756 3552 764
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
rect 1075 722 1133 756
rect 1167 722 1225 756
rect 1259 722 1317 756
rect 1351 722 1409 756
rect 1443 722 1501 756
rect 1535 722 1593 756
rect 1627 722 1685 756
rect 1719 722 1777 756
rect 1811 722 1869 756
rect 1903 722 1961 756
rect 1995 722 2053 756
rect 2087 722 2145 756
rect 2179 722 2237 756
rect 2271 722 2329 756
rect 2363 722 2421 756
rect 2455 722 2513 756
rect 2547 722 2605 756
rect 2639 722 2697 756
rect 2731 722 2789 756
rect 2823 722 2881 756
rect 2915 722 2973 756
rect 3007 722 3065 756
rect 3099 722 3157 756
rect 3191 722 3249 756
rect 3283 722 3341 756
rect 3375 722 3433 756
rect 3467 722 3552 756
rect 36 714 3552 722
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
rect 1133 17 1167 51
rect 1225 17 1259 51
rect 1317 17 1351 51
rect 1409 17 1443 51
rect 1501 17 1535 51
rect 1593 17 1627 51
rect 1685 17 1719 51
rect 1777 17 1811 51
rect 1869 17 1903 51
rect 1961 17 1995 51
rect 2053 17 2087 51
rect 2145 17 2179 51
rect 2237 17 2271 51
rect 2329 17 2363 51
rect 2421 17 2455 51
rect 2513 17 2547 51
rect 2605 17 2639 51
rect 2697 17 2731 51
rect 2789 17 2823 51
rect 2881 17 2915 51
rect 2973 17 3007 51
rect 3065 17 3099 51
rect 3157 17 3191 51
rect 3249 17 3283 51
rect 3341 17 3375 51
rect 3433 17 3467 51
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
rect 1133 722 1167 756
rect 1225 722 1259 756
rect 1317 722 1351 756
rect 1409 722 1443 756
rect 1501 722 1535 756
rect 1593 722 1627 756
rect 1685 722 1719 756
rect 1777 722 1811 756
rect 1869 722 1903 756
rect 1961 722 1995 756
rect 2053 722 2087 756
rect 2145 722 2179 756
rect 2237 722 2271 756
rect 2329 722 2363 756
rect 2421 722 2455 756
rect 2513 722 2547 756
rect 2605 722 2639 756
rect 2697 722 2731 756
rect 2789 722 2823 756
rect 2881 722 2915 756
rect 2973 722 3007 756
rect 3065 722 3099 756
rect 3157 722 3191 756
rect 3249 722 3283 756
rect 3341 722 3375 756
rect 3433 722 3467 756
<< poly >>
rect 2787 659 2817 685
rect 2917 659 2947 685
rect 3013 659 3043 685
rect 3143 659 3173 685
rect 3339 659 3369 685
rect 3431 659 3461 685
rect 245 536 445 562
rect 507 536 707 562
rect 883 536 1083 562
rect 1145 536 1345 562
rect 1521 536 1721 562
rect 1783 536 1983 562
rect 2159 536 2359 562
rect 2421 536 2621 562
rect 111 277 165 293
rect 111 243 121 277
rect 155 275 165 277
rect 245 275 445 452
rect 155 245 445 275
rect 155 243 165 245
rect 111 227 165 243
rect 245 196 445 245
rect 507 277 707 452
rect 507 243 517 277
rect 551 243 707 277
rect 507 196 707 243
rect 749 277 803 293
rect 749 243 759 277
rect 793 275 803 277
rect 883 275 1083 452
rect 793 245 1083 275
rect 793 243 803 245
rect 749 227 803 243
rect 883 196 1083 245
rect 1145 277 1345 452
rect 1145 243 1155 277
rect 1189 243 1345 277
rect 1145 196 1345 243
rect 1387 277 1441 293
rect 1387 243 1397 277
rect 1431 275 1441 277
rect 1521 275 1721 452
rect 1431 245 1721 275
rect 1431 243 1441 245
rect 1387 227 1441 243
rect 1521 196 1721 245
rect 1783 277 1983 452
rect 1783 243 1793 277
rect 1827 243 1983 277
rect 1783 196 1983 243
rect 2025 277 2079 293
rect 2025 243 2035 277
rect 2069 275 2079 277
rect 2159 275 2359 452
rect 2069 245 2359 275
rect 2069 243 2079 245
rect 2025 227 2079 243
rect 2159 196 2359 245
rect 2421 277 2621 452
rect 2421 243 2431 277
rect 2465 243 2621 277
rect 2421 196 2621 243
rect 2787 360 2817 491
rect 2917 454 2947 491
rect 2899 444 2965 454
rect 2899 410 2915 444
rect 2949 410 2965 444
rect 2899 400 2965 410
rect 2787 344 2851 360
rect 3013 358 3043 491
rect 3143 428 3173 491
rect 3103 418 3173 428
rect 3103 384 3119 418
rect 3153 384 3173 418
rect 3103 374 3173 384
rect 2787 310 2807 344
rect 2841 310 2851 344
rect 2787 294 2851 310
rect 2917 328 3043 358
rect 2787 196 2817 294
rect 2917 286 2947 328
rect 2905 270 2959 286
rect 2905 236 2915 270
rect 2949 236 2959 270
rect 2905 220 2959 236
rect 3001 270 3055 286
rect 3001 236 3011 270
rect 3045 236 3055 270
rect 3001 220 3055 236
rect 2917 196 2947 220
rect 3013 196 3043 220
rect 3143 196 3173 374
rect 3339 466 3369 491
rect 3431 466 3461 491
rect 3339 436 3461 466
rect 3339 372 3369 436
rect 3290 356 3369 372
rect 3290 322 3300 356
rect 3334 322 3369 356
rect 3290 306 3369 322
rect 3339 280 3369 306
rect 245 86 445 112
rect 507 86 707 112
rect 883 86 1083 112
rect 1145 86 1345 112
rect 1521 86 1721 112
rect 1783 86 1983 112
rect 2159 86 2359 112
rect 2421 86 2621 112
rect 2787 86 2817 112
rect 2917 86 2947 112
rect 3013 86 3043 112
rect 3143 86 3173 112
rect 3339 86 3369 112
<< polycont >>
rect 121 243 155 277
rect 517 243 551 277
rect 759 243 793 277
rect 1155 243 1189 277
rect 1397 243 1431 277
rect 1793 243 1827 277
rect 2035 243 2069 277
rect 2431 243 2465 277
rect 2915 410 2949 444
rect 3119 384 3153 418
rect 2807 310 2841 344
rect 2915 236 2949 270
rect 3011 236 3045 270
rect 3300 322 3334 356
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
rect 1075 722 1133 760
rect 1167 722 1225 760
rect 1259 722 1317 760
rect 1351 722 1409 760
rect 1443 722 1501 760
rect 1535 722 1593 760
rect 1627 722 1685 760
rect 1719 722 1777 760
rect 1811 722 1869 760
rect 1903 722 1961 760
rect 1995 722 2053 760
rect 2087 722 2145 760
rect 2179 722 2237 760
rect 2271 722 2329 760
rect 2363 722 2421 760
rect 2455 722 2513 760
rect 2547 722 2605 760
rect 2639 722 2697 760
rect 2731 722 2789 760
rect 2823 722 2881 760
rect 2915 722 2973 760
rect 3007 722 3065 760
rect 3099 722 3157 760
rect 3191 722 3249 760
rect 3283 722 3341 760
rect 3375 722 3433 760
rect 3467 722 3544 760
rect 197 511 231 527
rect 197 418 231 477
rect 459 511 493 722
rect 459 461 493 477
rect 721 511 755 527
rect 121 277 155 294
rect 121 226 155 243
rect 197 277 231 384
rect 721 294 755 458
rect 835 511 869 527
rect 721 277 793 294
rect 197 243 517 277
rect 551 243 567 277
rect 721 243 759 277
rect 197 171 231 243
rect 721 226 793 243
rect 835 277 869 477
rect 1097 511 1131 722
rect 1097 461 1131 477
rect 1359 511 1393 527
rect 1359 294 1393 477
rect 1473 511 1507 527
rect 1359 277 1431 294
rect 835 243 1155 277
rect 1189 243 1205 277
rect 1359 243 1397 277
rect 197 121 231 137
rect 459 171 493 187
rect 459 53 493 137
rect 721 171 755 226
rect 721 121 755 137
rect 835 171 869 243
rect 1359 226 1431 243
rect 1473 277 1507 477
rect 1735 511 1769 722
rect 1735 461 1769 477
rect 1997 511 2031 527
rect 1997 294 2031 477
rect 2111 511 2145 527
rect 1997 277 2069 294
rect 1473 243 1793 277
rect 1827 243 1843 277
rect 1997 243 2035 277
rect 835 121 869 137
rect 1097 171 1131 187
rect 1097 53 1131 137
rect 1359 171 1393 226
rect 1359 121 1393 137
rect 1473 171 1507 243
rect 1997 226 2069 243
rect 2111 277 2145 477
rect 2373 511 2407 722
rect 2739 634 2773 650
rect 2739 566 2773 600
rect 2373 461 2407 477
rect 2635 511 2669 527
rect 2635 344 2669 477
rect 2111 270 2431 277
rect 2145 243 2431 270
rect 2465 243 2481 277
rect 1473 121 1507 137
rect 1735 171 1769 187
rect 1735 53 1769 137
rect 1997 171 2031 226
rect 1997 121 2031 137
rect 2111 171 2145 236
rect 2111 121 2145 137
rect 2373 171 2407 187
rect 2373 53 2407 137
rect 2635 171 2669 310
rect 2635 121 2669 137
rect 2739 171 2773 512
rect 2963 634 2997 722
rect 2963 546 2997 600
rect 2963 496 2997 512
rect 3187 634 3221 650
rect 3187 566 3221 600
rect 2807 344 2841 458
rect 2899 410 2915 444
rect 2949 410 3045 444
rect 2807 294 2841 310
rect 3011 344 3045 410
rect 3119 418 3153 434
rect 3119 368 3153 384
rect 2915 270 2949 286
rect 2915 220 2949 236
rect 3011 270 3045 310
rect 3011 220 3045 236
rect 3187 356 3221 512
rect 3291 634 3325 722
rect 3291 546 3325 600
rect 3291 496 3325 512
rect 3383 634 3417 650
rect 3383 546 3417 600
rect 3300 356 3334 372
rect 3187 322 3249 356
rect 3283 322 3300 356
rect 2739 121 2773 137
rect 2963 171 2997 187
rect 2963 53 2997 137
rect 3187 171 3221 322
rect 3300 306 3334 322
rect 3383 355 3417 512
rect 3475 634 3509 722
rect 3475 546 3509 600
rect 3475 496 3509 512
rect 3383 321 3433 355
rect 3187 121 3221 137
rect 3291 255 3325 271
rect 3291 167 3325 221
rect 3291 53 3325 133
rect 3383 255 3417 321
rect 3383 167 3417 221
rect 3383 117 3417 133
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
rect 1075 17 1133 53
rect 1167 17 1225 53
rect 1259 17 1317 53
rect 1351 17 1409 53
rect 1443 17 1501 53
rect 1535 17 1593 53
rect 1627 17 1685 53
rect 1719 17 1777 53
rect 1811 17 1869 53
rect 1903 17 1961 53
rect 1995 17 2053 53
rect 2087 17 2145 53
rect 2179 17 2237 53
rect 2271 17 2329 53
rect 2363 17 2421 53
rect 2455 17 2513 53
rect 2547 17 2605 53
rect 2639 17 2697 53
rect 2731 17 2789 53
rect 2823 17 2881 53
rect 2915 17 2973 53
rect 3007 17 3065 53
rect 3099 17 3157 53
rect 3191 17 3249 53
rect 3283 17 3341 53
rect 3375 17 3433 53
rect 3467 17 3544 53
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
rect 1133 756 1167 760
rect 1133 726 1167 756
rect 1225 756 1259 760
rect 1225 726 1259 756
rect 1317 756 1351 760
rect 1317 726 1351 756
rect 1409 756 1443 760
rect 1409 726 1443 756
rect 1501 756 1535 760
rect 1501 726 1535 756
rect 1593 756 1627 760
rect 1593 726 1627 756
rect 1685 756 1719 760
rect 1685 726 1719 756
rect 1777 756 1811 760
rect 1777 726 1811 756
rect 1869 756 1903 760
rect 1869 726 1903 756
rect 1961 756 1995 760
rect 1961 726 1995 756
rect 2053 756 2087 760
rect 2053 726 2087 756
rect 2145 756 2179 760
rect 2145 726 2179 756
rect 2237 756 2271 760
rect 2237 726 2271 756
rect 2329 756 2363 760
rect 2329 726 2363 756
rect 2421 756 2455 760
rect 2421 726 2455 756
rect 2513 756 2547 760
rect 2513 726 2547 756
rect 2605 756 2639 760
rect 2605 726 2639 756
rect 2697 756 2731 760
rect 2697 726 2731 756
rect 2789 756 2823 760
rect 2789 726 2823 756
rect 2881 756 2915 760
rect 2881 726 2915 756
rect 2973 756 3007 760
rect 2973 726 3007 756
rect 3065 756 3099 760
rect 3065 726 3099 756
rect 3157 756 3191 760
rect 3157 726 3191 756
rect 3249 756 3283 760
rect 3249 726 3283 756
rect 3341 756 3375 760
rect 3341 726 3375 756
rect 3433 756 3467 760
rect 3433 726 3467 756
rect 721 477 755 492
rect 197 384 231 418
rect 121 243 155 277
rect 721 458 755 477
rect 2739 546 2773 566
rect 2739 532 2773 546
rect 2635 310 2669 344
rect 2111 236 2145 270
rect 3187 546 3221 566
rect 3187 532 3221 546
rect 2807 458 2841 492
rect 3119 384 3153 418
rect 3011 310 3045 344
rect 2915 236 2949 270
rect 3249 322 3283 356
rect 3433 321 3467 355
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
rect 1133 51 1167 53
rect 1133 19 1167 51
rect 1225 51 1259 53
rect 1225 19 1259 51
rect 1317 51 1351 53
rect 1317 19 1351 51
rect 1409 51 1443 53
rect 1409 19 1443 51
rect 1501 51 1535 53
rect 1501 19 1535 51
rect 1593 51 1627 53
rect 1593 19 1627 51
rect 1685 51 1719 53
rect 1685 19 1719 51
rect 1777 51 1811 53
rect 1777 19 1811 51
rect 1869 51 1903 53
rect 1869 19 1903 51
rect 1961 51 1995 53
rect 1961 19 1995 51
rect 2053 51 2087 53
rect 2053 19 2087 51
rect 2145 51 2179 53
rect 2145 19 2179 51
rect 2237 51 2271 53
rect 2237 19 2271 51
rect 2329 51 2363 53
rect 2329 19 2363 51
rect 2421 51 2455 53
rect 2421 19 2455 51
rect 2513 51 2547 53
rect 2513 19 2547 51
rect 2605 51 2639 53
rect 2605 19 2639 51
rect 2697 51 2731 53
rect 2697 19 2731 51
rect 2789 51 2823 53
rect 2789 19 2823 51
rect 2881 51 2915 53
rect 2881 19 2915 51
rect 2973 51 3007 53
rect 2973 19 3007 51
rect 3065 51 3099 53
rect 3065 19 3099 51
rect 3157 51 3191 53
rect 3157 19 3191 51
rect 3249 51 3283 53
rect 3249 19 3283 51
rect 3341 51 3375 53
rect 3341 19 3375 51
rect 3433 51 3467 53
rect 3433 19 3467 51
<< metal1 >>
rect 0 760 3588 800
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
rect 1075 726 1133 760
rect 1167 726 1225 760
rect 1259 726 1317 760
rect 1351 726 1409 760
rect 1443 726 1501 760
rect 1535 726 1593 760
rect 1627 726 1685 760
rect 1719 726 1777 760
rect 1811 726 1869 760
rect 1903 726 1961 760
rect 1995 726 2053 760
rect 2087 726 2145 760
rect 2179 726 2237 760
rect 2271 726 2329 760
rect 2363 726 2421 760
rect 2455 726 2513 760
rect 2547 726 2605 760
rect 2639 726 2697 760
rect 2731 726 2789 760
rect 2823 726 2881 760
rect 2915 726 2973 760
rect 3007 726 3065 760
rect 3099 726 3157 760
rect 3191 726 3249 760
rect 3283 726 3341 760
rect 3375 726 3433 760
rect 3467 726 3588 760
rect 0 720 3588 726
rect 2727 566 3233 572
rect 2727 532 2739 566
rect 2773 532 3187 566
rect 3221 532 3233 566
rect 2727 526 3233 532
rect 709 492 2853 498
rect 709 458 721 492
rect 755 458 2807 492
rect 2841 458 2853 492
rect 709 452 2853 458
rect 185 418 3165 424
rect 185 384 197 418
rect 231 384 3119 418
rect 3153 384 3165 418
rect 185 378 3165 384
rect 3234 356 3298 371
rect 2623 344 3057 350
rect 2623 310 2635 344
rect 2669 310 3011 344
rect 3045 310 3057 344
rect 2623 304 3057 310
rect 3234 322 3249 356
rect 3283 322 3298 356
rect 3234 307 3298 322
rect 3418 355 3482 370
rect 3418 321 3433 355
rect 3467 321 3482 355
rect 3418 306 3482 321
rect 106 277 170 292
rect 106 243 121 277
rect 155 243 170 277
rect 106 228 170 243
rect 2099 270 2961 276
rect 2099 236 2111 270
rect 2145 236 2915 270
rect 2949 236 2961 270
rect 2099 230 2961 236
rect 0 53 3588 80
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
rect 1075 19 1133 53
rect 1167 19 1225 53
rect 1259 19 1317 53
rect 1351 19 1409 53
rect 1443 19 1501 53
rect 1535 19 1593 53
rect 1627 19 1685 53
rect 1719 19 1777 53
rect 1811 19 1869 53
rect 1903 19 1961 53
rect 1995 19 2053 53
rect 2087 19 2145 53
rect 2179 19 2237 53
rect 2271 19 2329 53
rect 2363 19 2421 53
rect 2455 19 2513 53
rect 2547 19 2605 53
rect 2639 19 2697 53
rect 2731 19 2789 53
rect 2823 19 2881 53
rect 2915 19 2973 53
rect 3007 19 3065 53
rect 3099 19 3157 53
rect 3191 19 3249 53
rect 3283 19 3341 53
rect 3375 19 3433 53
rect 3467 19 3588 53
rect 0 0 3588 19
<< labels >>
flabel metal1 s 106 228 170 292 0 FreeSans 80 0 0 0 A
port 1 nsew signal input
flabel metal1 s 3418 306 3482 370 0 FreeSans 80 0 0 0 P
port 2 nsew signal output
flabel metal1 s 3234 307 3298 371 0 FreeSans 80 0 0 0 PB
port 3 nsew signal output
flabel metal1 s 0 720 3588 800 0 FreeSans 80 0 0 0 VDD
port 4 nsew power bidirectional
flabel metal1 s 0 0 3588 80 0 FreeSans 80 0 0 0 VSS
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 3588 800
<< end >>
