magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 380 3588 800
<< nmos >>
rect 215 200 245 284
rect 399 200 429 284
rect 583 200 613 284
rect 951 200 981 284
rect 1135 200 1165 284
rect 1319 200 1349 284
rect 1687 200 1717 284
rect 1871 200 1901 284
rect 2055 200 2085 284
rect 2423 200 2453 284
rect 2607 200 2637 284
rect 2791 200 2821 284
rect 3159 200 3189 284
rect 3343 200 3373 284
<< pmoshvt >>
rect 215 440 245 608
rect 399 440 429 608
rect 583 440 613 608
rect 951 440 981 608
rect 1135 440 1165 608
rect 1319 440 1349 608
rect 1687 440 1717 608
rect 1871 440 1901 608
rect 2055 440 2085 608
rect 2423 440 2453 608
rect 2607 440 2637 608
rect 2791 440 2821 608
rect 3159 440 3189 608
rect 3343 440 3373 608
<< ndiff >>
rect 113 259 215 284
rect 113 225 121 259
rect 155 225 215 259
rect 113 200 215 225
rect 245 259 399 284
rect 245 225 305 259
rect 339 225 399 259
rect 245 200 399 225
rect 429 200 583 284
rect 613 259 715 284
rect 613 225 673 259
rect 707 225 715 259
rect 613 200 715 225
rect 849 259 951 284
rect 849 225 857 259
rect 891 225 951 259
rect 849 200 951 225
rect 981 200 1135 284
rect 1165 259 1319 284
rect 1165 225 1225 259
rect 1259 225 1319 259
rect 1165 200 1319 225
rect 1349 259 1451 284
rect 1349 225 1409 259
rect 1443 225 1451 259
rect 1349 200 1451 225
rect 1585 259 1687 284
rect 1585 225 1593 259
rect 1627 225 1687 259
rect 1585 200 1687 225
rect 1717 259 1871 284
rect 1717 225 1777 259
rect 1811 225 1871 259
rect 1717 200 1871 225
rect 1901 200 2055 284
rect 2085 259 2187 284
rect 2085 225 2145 259
rect 2179 225 2187 259
rect 2085 200 2187 225
rect 2321 259 2423 284
rect 2321 225 2329 259
rect 2363 225 2423 259
rect 2321 200 2423 225
rect 2453 200 2607 284
rect 2637 259 2791 284
rect 2637 225 2697 259
rect 2731 225 2791 259
rect 2637 200 2791 225
rect 2821 259 2923 284
rect 2821 225 2881 259
rect 2915 225 2923 259
rect 2821 200 2923 225
rect 3057 259 3159 284
rect 3057 225 3065 259
rect 3099 225 3159 259
rect 3057 200 3159 225
rect 3189 259 3343 284
rect 3189 225 3249 259
rect 3283 225 3343 259
rect 3189 200 3343 225
rect 3373 259 3475 284
rect 3373 225 3433 259
rect 3467 225 3475 259
rect 3373 200 3475 225
<< pdiff >>
rect 113 582 215 608
rect 113 548 121 582
rect 155 548 215 582
rect 113 500 215 548
rect 113 466 121 500
rect 155 466 215 500
rect 113 440 215 466
rect 245 582 399 608
rect 245 548 305 582
rect 339 548 399 582
rect 245 500 399 548
rect 245 466 305 500
rect 339 466 399 500
rect 245 440 399 466
rect 429 582 583 608
rect 429 548 489 582
rect 523 548 583 582
rect 429 500 583 548
rect 429 466 489 500
rect 523 466 583 500
rect 429 440 583 466
rect 613 582 715 608
rect 613 548 673 582
rect 707 548 715 582
rect 613 500 715 548
rect 613 466 673 500
rect 707 466 715 500
rect 613 440 715 466
rect 849 582 951 608
rect 849 548 857 582
rect 891 548 951 582
rect 849 500 951 548
rect 849 466 857 500
rect 891 466 951 500
rect 849 440 951 466
rect 981 582 1135 608
rect 981 548 1041 582
rect 1075 548 1135 582
rect 981 500 1135 548
rect 981 466 1041 500
rect 1075 466 1135 500
rect 981 440 1135 466
rect 1165 440 1319 608
rect 1349 582 1451 608
rect 1349 548 1409 582
rect 1443 548 1451 582
rect 1349 500 1451 548
rect 1349 466 1409 500
rect 1443 466 1451 500
rect 1349 440 1451 466
rect 1585 582 1687 608
rect 1585 548 1593 582
rect 1627 548 1687 582
rect 1585 500 1687 548
rect 1585 466 1593 500
rect 1627 466 1687 500
rect 1585 440 1687 466
rect 1717 582 1871 608
rect 1717 548 1777 582
rect 1811 548 1871 582
rect 1717 500 1871 548
rect 1717 466 1777 500
rect 1811 466 1871 500
rect 1717 440 1871 466
rect 1901 582 2055 608
rect 1901 548 1961 582
rect 1995 548 2055 582
rect 1901 500 2055 548
rect 1901 466 1961 500
rect 1995 466 2055 500
rect 1901 440 2055 466
rect 2085 582 2187 608
rect 2085 548 2145 582
rect 2179 548 2187 582
rect 2085 500 2187 548
rect 2085 466 2145 500
rect 2179 466 2187 500
rect 2085 440 2187 466
rect 2321 582 2423 608
rect 2321 548 2329 582
rect 2363 548 2423 582
rect 2321 500 2423 548
rect 2321 466 2329 500
rect 2363 466 2423 500
rect 2321 440 2423 466
rect 2453 582 2607 608
rect 2453 548 2513 582
rect 2547 548 2607 582
rect 2453 500 2607 548
rect 2453 466 2513 500
rect 2547 466 2607 500
rect 2453 440 2607 466
rect 2637 440 2791 608
rect 2821 582 2923 608
rect 2821 548 2881 582
rect 2915 548 2923 582
rect 2821 500 2923 548
rect 2821 466 2881 500
rect 2915 466 2923 500
rect 2821 440 2923 466
rect 3057 582 3159 608
rect 3057 548 3065 582
rect 3099 548 3159 582
rect 3057 500 3159 548
rect 3057 466 3065 500
rect 3099 466 3159 500
rect 3057 440 3159 466
rect 3189 582 3343 608
rect 3189 548 3249 582
rect 3283 548 3343 582
rect 3189 500 3343 548
rect 3189 466 3249 500
rect 3283 466 3343 500
rect 3189 440 3343 466
rect 3373 582 3475 608
rect 3373 548 3433 582
rect 3467 548 3475 582
rect 3373 500 3475 548
rect 3373 466 3433 500
rect 3467 466 3475 500
rect 3373 440 3475 466
<< ndiffc >>
rect 121 225 155 259
rect 305 225 339 259
rect 673 225 707 259
rect 857 225 891 259
rect 1225 225 1259 259
rect 1409 225 1443 259
rect 1593 225 1627 259
rect 1777 225 1811 259
rect 2145 225 2179 259
rect 2329 225 2363 259
rect 2697 225 2731 259
rect 2881 225 2915 259
rect 3065 225 3099 259
rect 3249 225 3283 259
rect 3433 225 3467 259
<< pdiffc >>
rect 121 548 155 582
rect 121 466 155 500
rect 305 548 339 582
rect 305 466 339 500
rect 489 548 523 582
rect 489 466 523 500
rect 673 548 707 582
rect 673 466 707 500
rect 857 548 891 582
rect 857 466 891 500
rect 1041 548 1075 582
rect 1041 466 1075 500
rect 1409 548 1443 582
rect 1409 466 1443 500
rect 1593 548 1627 582
rect 1593 466 1627 500
rect 1777 548 1811 582
rect 1777 466 1811 500
rect 1961 548 1995 582
rect 1961 466 1995 500
rect 2145 548 2179 582
rect 2145 466 2179 500
rect 2329 548 2363 582
rect 2329 466 2363 500
rect 2513 548 2547 582
rect 2513 466 2547 500
rect 2881 548 2915 582
rect 2881 466 2915 500
rect 3065 548 3099 582
rect 3065 466 3099 500
rect 3249 548 3283 582
rect 3249 466 3283 500
rect 3433 548 3467 582
rect 3433 466 3467 500
<< psubdiff >>
rect 36 57 3552 67
rect 36 23 75 57
rect 109 23 167 57
rect 201 23 259 57
rect 293 23 351 57
rect 385 23 443 57
rect 477 23 535 57
rect 569 23 627 57
rect 661 23 719 57
rect 753 23 811 57
rect 845 23 903 57
rect 937 23 995 57
rect 1029 23 1087 57
rect 1121 23 1179 57
rect 1213 23 1271 57
rect 1305 23 1363 57
rect 1397 23 1455 57
rect 1489 23 1547 57
rect 1581 23 1639 57
rect 1673 23 1731 57
rect 1765 23 1823 57
rect 1857 23 1915 57
rect 1949 23 2007 57
rect 2041 23 2099 57
rect 2133 23 2191 57
rect 2225 23 2283 57
rect 2317 23 2375 57
rect 2409 23 2467 57
rect 2501 23 2559 57
rect 2593 23 2651 57
rect 2685 23 2743 57
rect 2777 23 2835 57
rect 2869 23 2927 57
rect 2961 23 3019 57
rect 3053 23 3111 57
rect 3145 23 3203 57
rect 3237 23 3295 57
rect 3329 23 3387 57
rect 3421 23 3479 57
rect 3513 23 3552 57
rect 36 13 3552 23
<< nsubdiff >>
rect 36 730 75 764
rect 109 730 167 764
rect 201 730 259 764
rect 293 730 351 764
rect 385 730 443 764
rect 477 730 535 764
rect 569 730 627 764
rect 661 730 719 764
rect 753 730 811 764
rect 845 730 903 764
rect 937 730 995 764
rect 1029 730 1087 764
rect 1121 730 1179 764
rect 1213 730 1271 764
rect 1305 730 1363 764
rect 1397 730 1455 764
rect 1489 730 1547 764
rect 1581 730 1639 764
rect 1673 730 1731 764
rect 1765 730 1823 764
rect 1857 730 1915 764
rect 1949 730 2007 764
rect 2041 730 2099 764
rect 2133 730 2191 764
rect 2225 730 2283 764
rect 2317 730 2375 764
rect 2409 730 2467 764
rect 2501 730 2559 764
rect 2593 730 2651 764
rect 2685 730 2743 764
rect 2777 730 2835 764
rect 2869 730 2927 764
rect 2961 730 3019 764
rect 3053 730 3111 764
rect 3145 730 3203 764
rect 3237 730 3295 764
rect 3329 730 3387 764
rect 3421 730 3479 764
rect 3513 730 3552 764
<< psubdiffcont >>
rect 75 23 109 57
rect 167 23 201 57
rect 259 23 293 57
rect 351 23 385 57
rect 443 23 477 57
rect 535 23 569 57
rect 627 23 661 57
rect 719 23 753 57
rect 811 23 845 57
rect 903 23 937 57
rect 995 23 1029 57
rect 1087 23 1121 57
rect 1179 23 1213 57
rect 1271 23 1305 57
rect 1363 23 1397 57
rect 1455 23 1489 57
rect 1547 23 1581 57
rect 1639 23 1673 57
rect 1731 23 1765 57
rect 1823 23 1857 57
rect 1915 23 1949 57
rect 2007 23 2041 57
rect 2099 23 2133 57
rect 2191 23 2225 57
rect 2283 23 2317 57
rect 2375 23 2409 57
rect 2467 23 2501 57
rect 2559 23 2593 57
rect 2651 23 2685 57
rect 2743 23 2777 57
rect 2835 23 2869 57
rect 2927 23 2961 57
rect 3019 23 3053 57
rect 3111 23 3145 57
rect 3203 23 3237 57
rect 3295 23 3329 57
rect 3387 23 3421 57
rect 3479 23 3513 57
<< nsubdiffcont >>
rect 75 730 109 764
rect 167 730 201 764
rect 259 730 293 764
rect 351 730 385 764
rect 443 730 477 764
rect 535 730 569 764
rect 627 730 661 764
rect 719 730 753 764
rect 811 730 845 764
rect 903 730 937 764
rect 995 730 1029 764
rect 1087 730 1121 764
rect 1179 730 1213 764
rect 1271 730 1305 764
rect 1363 730 1397 764
rect 1455 730 1489 764
rect 1547 730 1581 764
rect 1639 730 1673 764
rect 1731 730 1765 764
rect 1823 730 1857 764
rect 1915 730 1949 764
rect 2007 730 2041 764
rect 2099 730 2133 764
rect 2191 730 2225 764
rect 2283 730 2317 764
rect 2375 730 2409 764
rect 2467 730 2501 764
rect 2559 730 2593 764
rect 2651 730 2685 764
rect 2743 730 2777 764
rect 2835 730 2869 764
rect 2927 730 2961 764
rect 3019 730 3053 764
rect 3111 730 3145 764
rect 3203 730 3237 764
rect 3295 730 3329 764
rect 3387 730 3421 764
rect 3479 730 3513 764
<< poly >>
rect 215 608 245 634
rect 399 608 429 634
rect 583 608 613 634
rect 951 608 981 634
rect 1135 608 1165 634
rect 1319 608 1349 634
rect 1687 608 1717 634
rect 1871 608 1901 634
rect 2055 608 2085 634
rect 2423 608 2453 634
rect 2607 608 2637 634
rect 2791 608 2821 634
rect 3159 608 3189 634
rect 3343 608 3373 634
rect 215 395 245 440
rect 399 395 429 440
rect 583 395 613 440
rect 951 395 981 440
rect 1135 395 1165 440
rect 1319 395 1349 440
rect 1687 395 1717 440
rect 1871 395 1901 440
rect 2055 395 2085 440
rect 2423 395 2453 440
rect 2607 395 2637 440
rect 2791 395 2821 440
rect 3159 395 3189 440
rect 3343 395 3373 440
rect 203 379 257 395
rect 203 345 213 379
rect 247 345 257 379
rect 203 329 257 345
rect 387 379 441 395
rect 387 345 397 379
rect 431 345 441 379
rect 387 329 441 345
rect 571 379 625 395
rect 571 345 581 379
rect 615 345 625 379
rect 571 329 625 345
rect 939 379 993 395
rect 939 345 949 379
rect 983 345 993 379
rect 939 329 993 345
rect 1123 379 1177 395
rect 1123 345 1133 379
rect 1167 345 1177 379
rect 1123 329 1177 345
rect 1307 379 1361 395
rect 1307 345 1317 379
rect 1351 345 1361 379
rect 1307 329 1361 345
rect 1675 379 1729 395
rect 1675 345 1685 379
rect 1719 345 1729 379
rect 1675 329 1729 345
rect 1859 379 1913 395
rect 1859 345 1869 379
rect 1903 345 1913 379
rect 1859 329 1913 345
rect 2043 379 2097 395
rect 2043 345 2053 379
rect 2087 345 2097 379
rect 2043 329 2097 345
rect 2411 379 2465 395
rect 2411 345 2421 379
rect 2455 345 2465 379
rect 2411 329 2465 345
rect 2595 379 2649 395
rect 2595 345 2605 379
rect 2639 345 2649 379
rect 2595 329 2649 345
rect 2779 379 2833 395
rect 2779 345 2789 379
rect 2823 345 2833 379
rect 2779 329 2833 345
rect 3147 379 3201 395
rect 3147 345 3157 379
rect 3191 345 3201 379
rect 3147 329 3201 345
rect 3331 379 3385 395
rect 3331 345 3341 379
rect 3375 345 3385 379
rect 3331 329 3385 345
rect 215 284 245 329
rect 399 284 429 329
rect 583 284 613 329
rect 951 284 981 329
rect 1135 284 1165 329
rect 1319 284 1349 329
rect 1687 284 1717 329
rect 1871 284 1901 329
rect 2055 284 2085 329
rect 2423 284 2453 329
rect 2607 284 2637 329
rect 2791 284 2821 329
rect 3159 284 3189 329
rect 3343 284 3373 329
rect 215 174 245 200
rect 399 174 429 200
rect 583 174 613 200
rect 951 174 981 200
rect 1135 174 1165 200
rect 1319 174 1349 200
rect 1687 174 1717 200
rect 1871 174 1901 200
rect 2055 174 2085 200
rect 2423 174 2453 200
rect 2607 174 2637 200
rect 2791 174 2821 200
rect 3159 174 3189 200
rect 3343 174 3373 200
<< polycont >>
rect 213 345 247 379
rect 397 345 431 379
rect 581 345 615 379
rect 949 345 983 379
rect 1133 345 1167 379
rect 1317 345 1351 379
rect 1685 345 1719 379
rect 1869 345 1903 379
rect 2053 345 2087 379
rect 2421 345 2455 379
rect 2605 345 2639 379
rect 2789 345 2823 379
rect 3157 345 3191 379
rect 3341 345 3375 379
<< locali >>
rect 36 730 75 764
rect 109 730 167 764
rect 201 730 259 764
rect 293 730 351 764
rect 385 730 443 764
rect 477 730 535 764
rect 569 730 627 764
rect 661 730 719 764
rect 753 730 811 764
rect 845 730 903 764
rect 937 730 995 764
rect 1029 730 1087 764
rect 1121 730 1179 764
rect 1213 730 1271 764
rect 1305 730 1363 764
rect 1397 730 1455 764
rect 1489 730 1547 764
rect 1581 730 1639 764
rect 1673 730 1731 764
rect 1765 730 1823 764
rect 1857 730 1915 764
rect 1949 730 2007 764
rect 2041 730 2099 764
rect 2133 730 2191 764
rect 2225 730 2283 764
rect 2317 730 2375 764
rect 2409 730 2467 764
rect 2501 730 2559 764
rect 2593 730 2651 764
rect 2685 730 2743 764
rect 2777 730 2835 764
rect 2869 730 2927 764
rect 2961 730 3019 764
rect 3053 730 3111 764
rect 3145 730 3203 764
rect 3237 730 3295 764
rect 3329 730 3387 764
rect 3421 730 3479 764
rect 3513 730 3552 764
rect 121 582 155 598
rect 121 541 155 548
rect 121 500 155 507
rect 121 450 155 466
rect 305 582 339 730
rect 305 500 339 548
rect 305 450 339 466
rect 489 582 523 598
rect 489 541 523 548
rect 489 500 523 507
rect 489 450 523 466
rect 673 582 707 730
rect 673 500 707 548
rect 673 450 707 466
rect 857 582 891 598
rect 857 541 891 548
rect 857 500 891 507
rect 857 450 891 466
rect 1041 582 1075 598
rect 1041 541 1075 548
rect 1041 500 1075 507
rect 1041 450 1075 466
rect 1409 582 1443 730
rect 1409 500 1443 548
rect 1409 450 1443 466
rect 1593 582 1627 598
rect 1593 541 1627 548
rect 1593 500 1627 507
rect 1593 450 1627 466
rect 1777 582 1811 730
rect 1777 500 1811 548
rect 1777 450 1811 466
rect 1961 582 1995 598
rect 1961 541 1995 548
rect 1961 500 1995 507
rect 1961 450 1995 466
rect 2145 582 2179 730
rect 2145 500 2179 548
rect 2145 450 2179 466
rect 2329 582 2363 598
rect 2329 541 2363 548
rect 2329 500 2363 507
rect 2329 450 2363 466
rect 2513 582 2547 598
rect 2513 541 2547 548
rect 2513 500 2547 507
rect 2513 450 2547 466
rect 2881 582 2915 730
rect 2881 500 2915 548
rect 2881 450 2915 466
rect 3065 582 3099 598
rect 3065 541 3099 548
rect 3065 500 3099 507
rect 3065 450 3099 466
rect 3249 582 3283 730
rect 3249 500 3283 548
rect 3249 450 3283 466
rect 3433 582 3467 598
rect 3433 541 3467 548
rect 3433 500 3467 507
rect 3433 450 3467 466
rect 213 379 247 397
rect 213 327 247 345
rect 397 379 431 397
rect 397 327 431 345
rect 581 379 615 397
rect 581 327 615 345
rect 949 379 983 397
rect 949 327 983 345
rect 1133 379 1167 397
rect 1133 327 1167 345
rect 1317 379 1351 397
rect 1317 327 1351 345
rect 1685 379 1719 397
rect 1685 327 1719 345
rect 1869 379 1903 397
rect 1869 327 1903 345
rect 2053 379 2087 397
rect 2053 327 2087 345
rect 2421 379 2455 397
rect 2421 327 2455 345
rect 2605 379 2639 397
rect 2605 327 2639 345
rect 2789 379 2823 397
rect 2789 327 2823 345
rect 3157 379 3191 397
rect 3157 327 3191 345
rect 3341 379 3375 397
rect 3341 327 3375 345
rect 121 259 155 277
rect 121 207 155 225
rect 305 259 339 277
rect 305 57 339 225
rect 673 259 707 277
rect 673 207 707 225
rect 857 259 891 277
rect 857 57 891 225
rect 1225 259 1259 277
rect 1225 207 1259 225
rect 1409 259 1443 277
rect 1409 207 1443 225
rect 1593 259 1627 277
rect 1593 207 1627 225
rect 1777 259 1811 277
rect 1777 57 1811 225
rect 2145 259 2179 277
rect 2145 207 2179 225
rect 2329 259 2363 277
rect 2329 57 2363 225
rect 2697 259 2731 277
rect 2697 207 2731 225
rect 2881 259 2915 277
rect 2881 207 2915 225
rect 3065 259 3099 277
rect 3065 207 3099 225
rect 3249 259 3283 277
rect 3249 57 3283 225
rect 3433 259 3467 277
rect 3433 207 3467 225
rect 36 23 75 57
rect 109 23 167 57
rect 201 23 259 57
rect 293 23 351 57
rect 385 23 443 57
rect 477 23 535 57
rect 569 23 627 57
rect 661 23 719 57
rect 753 23 811 57
rect 845 23 903 57
rect 937 23 995 57
rect 1029 23 1087 57
rect 1121 23 1179 57
rect 1213 23 1271 57
rect 1305 23 1363 57
rect 1397 23 1455 57
rect 1489 23 1547 57
rect 1581 23 1639 57
rect 1673 23 1731 57
rect 1765 23 1823 57
rect 1857 23 1915 57
rect 1949 23 2007 57
rect 2041 23 2099 57
rect 2133 23 2191 57
rect 2225 23 2283 57
rect 2317 23 2375 57
rect 2409 23 2467 57
rect 2501 23 2559 57
rect 2593 23 2651 57
rect 2685 23 2743 57
rect 2777 23 2835 57
rect 2869 23 2927 57
rect 2961 23 3019 57
rect 3053 23 3111 57
rect 3145 23 3203 57
rect 3237 23 3295 57
rect 3329 23 3387 57
rect 3421 23 3479 57
rect 3513 23 3552 57
<< viali >>
rect 75 730 109 764
rect 167 730 201 764
rect 259 730 293 764
rect 351 730 385 764
rect 443 730 477 764
rect 535 730 569 764
rect 627 730 661 764
rect 719 730 753 764
rect 811 730 845 764
rect 903 730 937 764
rect 995 730 1029 764
rect 1087 730 1121 764
rect 1179 730 1213 764
rect 1271 730 1305 764
rect 1363 730 1397 764
rect 1455 730 1489 764
rect 1547 730 1581 764
rect 1639 730 1673 764
rect 1731 730 1765 764
rect 1823 730 1857 764
rect 1915 730 1949 764
rect 2007 730 2041 764
rect 2099 730 2133 764
rect 2191 730 2225 764
rect 2283 730 2317 764
rect 2375 730 2409 764
rect 2467 730 2501 764
rect 2559 730 2593 764
rect 2651 730 2685 764
rect 2743 730 2777 764
rect 2835 730 2869 764
rect 2927 730 2961 764
rect 3019 730 3053 764
rect 3111 730 3145 764
rect 3203 730 3237 764
rect 3295 730 3329 764
rect 3387 730 3421 764
rect 3479 730 3513 764
rect 121 507 155 541
rect 489 507 523 541
rect 857 507 891 541
rect 1041 507 1075 541
rect 1593 507 1627 541
rect 1961 507 1995 541
rect 2329 507 2363 541
rect 2513 507 2547 541
rect 3065 507 3099 541
rect 3433 507 3467 541
rect 213 345 247 379
rect 397 345 431 379
rect 581 345 615 379
rect 949 345 983 379
rect 1133 345 1167 379
rect 1317 345 1351 379
rect 1685 345 1719 379
rect 1869 345 1903 379
rect 2053 345 2087 379
rect 2421 345 2455 379
rect 2605 345 2639 379
rect 2789 345 2823 379
rect 3157 345 3191 379
rect 3341 345 3375 379
rect 121 225 155 259
rect 673 225 707 259
rect 1225 225 1259 259
rect 1409 225 1443 259
rect 1593 225 1627 259
rect 2145 225 2179 259
rect 2697 225 2731 259
rect 2881 225 2915 259
rect 3065 225 3099 259
rect 3433 225 3467 259
rect 75 23 109 57
rect 167 23 201 57
rect 259 23 293 57
rect 351 23 385 57
rect 443 23 477 57
rect 535 23 569 57
rect 627 23 661 57
rect 719 23 753 57
rect 811 23 845 57
rect 903 23 937 57
rect 995 23 1029 57
rect 1087 23 1121 57
rect 1179 23 1213 57
rect 1271 23 1305 57
rect 1363 23 1397 57
rect 1455 23 1489 57
rect 1547 23 1581 57
rect 1639 23 1673 57
rect 1731 23 1765 57
rect 1823 23 1857 57
rect 1915 23 1949 57
rect 2007 23 2041 57
rect 2099 23 2133 57
rect 2191 23 2225 57
rect 2283 23 2317 57
rect 2375 23 2409 57
rect 2467 23 2501 57
rect 2559 23 2593 57
rect 2651 23 2685 57
rect 2743 23 2777 57
rect 2835 23 2869 57
rect 2927 23 2961 57
rect 3019 23 3053 57
rect 3111 23 3145 57
rect 3203 23 3237 57
rect 3295 23 3329 57
rect 3387 23 3421 57
rect 3479 23 3513 57
<< metal1 >>
rect 0 764 3588 800
rect 0 730 75 764
rect 109 730 167 764
rect 201 730 259 764
rect 293 730 351 764
rect 385 730 443 764
rect 477 730 535 764
rect 569 730 627 764
rect 661 730 719 764
rect 753 730 811 764
rect 845 730 903 764
rect 937 730 995 764
rect 1029 730 1087 764
rect 1121 730 1179 764
rect 1213 730 1271 764
rect 1305 730 1363 764
rect 1397 730 1455 764
rect 1489 730 1547 764
rect 1581 730 1639 764
rect 1673 730 1731 764
rect 1765 730 1823 764
rect 1857 730 1915 764
rect 1949 730 2007 764
rect 2041 730 2099 764
rect 2133 730 2191 764
rect 2225 730 2283 764
rect 2317 730 2375 764
rect 2409 730 2467 764
rect 2501 730 2559 764
rect 2593 730 2651 764
rect 2685 730 2743 764
rect 2777 730 2835 764
rect 2869 730 2927 764
rect 2961 730 3019 764
rect 3053 730 3111 764
rect 3145 730 3203 764
rect 3237 730 3295 764
rect 3329 730 3387 764
rect 3421 730 3479 764
rect 3513 730 3588 764
rect 0 720 3588 730
rect 388 686 440 692
rect 388 628 440 634
rect 1860 686 1912 692
rect 1860 628 1912 634
rect 112 560 164 566
rect 112 507 121 508
rect 155 507 164 508
rect 112 502 164 507
rect 115 495 161 502
rect 118 271 158 495
rect 394 452 434 628
rect 1308 560 1360 566
rect 483 541 529 553
rect 483 507 489 541
rect 523 507 529 541
rect 483 495 529 507
rect 851 541 897 553
rect 851 507 857 541
rect 891 507 897 541
rect 851 495 897 507
rect 1035 541 1081 553
rect 1035 507 1041 541
rect 1075 507 1081 541
rect 1035 495 1081 507
rect 1308 502 1360 508
rect 1587 541 1633 553
rect 1587 507 1593 541
rect 1627 507 1633 541
rect 204 434 256 440
rect 388 388 440 452
rect 204 379 256 382
rect 204 376 213 379
rect 207 345 213 376
rect 247 376 256 379
rect 391 379 437 388
rect 247 345 253 376
rect 207 333 253 345
rect 391 345 397 379
rect 431 345 437 379
rect 391 333 437 345
rect 115 259 161 271
rect 115 225 121 259
rect 155 225 161 259
rect 486 252 526 495
rect 854 452 894 495
rect 575 379 621 391
rect 848 388 900 452
rect 940 434 992 440
rect 575 345 581 379
rect 615 345 621 379
rect 575 333 621 345
rect 115 213 161 225
rect 480 246 532 252
rect 480 188 532 194
rect 578 172 618 333
rect 854 332 894 388
rect 940 379 992 382
rect 940 376 949 379
rect 943 345 949 376
rect 983 376 992 379
rect 983 345 989 376
rect 943 333 989 345
rect 848 326 900 332
rect 667 259 713 271
rect 848 268 900 274
rect 667 252 673 259
rect 664 246 673 252
rect 707 252 713 259
rect 707 246 716 252
rect 664 188 716 194
rect 1038 172 1078 495
rect 1314 391 1354 502
rect 1587 495 1633 507
rect 1127 379 1173 391
rect 1127 345 1133 379
rect 1167 345 1173 379
rect 1127 333 1173 345
rect 1311 379 1357 391
rect 1311 345 1317 379
rect 1351 345 1357 379
rect 1311 333 1357 345
rect 1130 252 1170 333
rect 1400 326 1452 332
rect 1219 259 1265 271
rect 1400 268 1452 274
rect 1590 271 1630 495
rect 1866 391 1906 628
rect 2412 560 2464 566
rect 1955 541 2001 553
rect 1955 507 1961 541
rect 1995 507 2001 541
rect 1955 495 2001 507
rect 2323 541 2369 553
rect 2323 507 2329 541
rect 2363 507 2369 541
rect 2323 495 2369 507
rect 2412 502 2464 508
rect 2507 541 2553 553
rect 2507 507 2513 541
rect 2547 507 2553 541
rect 1679 379 1725 391
rect 1679 345 1685 379
rect 1719 345 1725 379
rect 1679 333 1725 345
rect 1863 379 1909 391
rect 1863 345 1869 379
rect 1903 345 1909 379
rect 1863 333 1909 345
rect 1124 246 1176 252
rect 1219 225 1225 259
rect 1259 225 1265 259
rect 1219 213 1265 225
rect 1403 259 1449 268
rect 1403 225 1409 259
rect 1443 225 1449 259
rect 1403 213 1449 225
rect 1587 259 1633 271
rect 1587 225 1593 259
rect 1627 225 1633 259
rect 1682 252 1722 333
rect 1958 252 1998 495
rect 2044 379 2096 391
rect 2044 345 2053 379
rect 2087 345 2096 379
rect 2044 326 2096 345
rect 2044 268 2096 274
rect 2139 259 2185 271
rect 2139 252 2145 259
rect 1587 213 1633 225
rect 1676 246 1728 252
rect 1124 188 1176 194
rect 1222 172 1262 213
rect 1590 172 1630 213
rect 1676 188 1728 194
rect 1952 246 2004 252
rect 1952 188 2004 194
rect 2136 246 2145 252
rect 2179 252 2185 259
rect 2179 246 2188 252
rect 2136 188 2188 194
rect 2326 172 2366 495
rect 2418 391 2458 502
rect 2507 495 2553 507
rect 3059 541 3105 553
rect 3059 507 3065 541
rect 3099 507 3105 541
rect 3059 495 3105 507
rect 3427 541 3473 553
rect 3427 507 3433 541
rect 3467 507 3473 541
rect 3427 495 3473 507
rect 2415 379 2461 391
rect 2415 345 2421 379
rect 2455 345 2461 379
rect 2415 333 2461 345
rect 2510 332 2550 495
rect 3062 452 3102 495
rect 3430 452 3470 495
rect 2780 434 2832 440
rect 2599 379 2645 391
rect 2599 345 2605 379
rect 2639 345 2645 379
rect 3056 388 3108 452
rect 2780 379 2832 382
rect 2780 376 2789 379
rect 2599 333 2645 345
rect 2783 345 2789 376
rect 2823 376 2832 379
rect 2823 345 2829 376
rect 2783 333 2829 345
rect 2504 326 2556 332
rect 2504 268 2556 274
rect 2602 252 2642 333
rect 3062 332 3102 388
rect 3151 379 3197 391
rect 3151 345 3157 379
rect 3191 345 3197 379
rect 3151 333 3197 345
rect 3332 379 3384 391
rect 3424 388 3476 452
rect 3332 345 3341 379
rect 3375 345 3384 379
rect 2688 326 2740 332
rect 2688 268 2740 274
rect 3056 326 3108 332
rect 2691 259 2737 268
rect 2596 246 2648 252
rect 2691 225 2697 259
rect 2731 225 2737 259
rect 2691 213 2737 225
rect 2875 259 2921 271
rect 3056 268 3108 274
rect 2875 225 2881 259
rect 2915 225 2921 259
rect 2875 213 2921 225
rect 3059 259 3105 268
rect 3059 225 3065 259
rect 3099 225 3105 259
rect 3154 252 3194 333
rect 3332 326 3384 345
rect 3332 268 3384 274
rect 3430 271 3470 388
rect 3427 259 3473 271
rect 3059 213 3105 225
rect 3148 246 3200 252
rect 2596 188 2648 194
rect 2878 172 2918 213
rect 3427 225 3433 259
rect 3467 225 3473 259
rect 3427 213 3473 225
rect 3148 188 3200 194
rect 572 166 624 172
rect 572 108 624 114
rect 1032 166 1084 172
rect 1032 108 1084 114
rect 1216 166 1268 172
rect 1216 108 1268 114
rect 1584 166 1636 172
rect 1584 108 1636 114
rect 2320 166 2372 172
rect 2320 108 2372 114
rect 2872 166 2924 172
rect 2872 108 2924 114
rect 0 57 3588 80
rect 0 23 75 57
rect 109 23 167 57
rect 201 23 259 57
rect 293 23 351 57
rect 385 23 443 57
rect 477 23 535 57
rect 569 23 627 57
rect 661 23 719 57
rect 753 23 811 57
rect 845 23 903 57
rect 937 23 995 57
rect 1029 23 1087 57
rect 1121 23 1179 57
rect 1213 23 1271 57
rect 1305 23 1363 57
rect 1397 23 1455 57
rect 1489 23 1547 57
rect 1581 23 1639 57
rect 1673 23 1731 57
rect 1765 23 1823 57
rect 1857 23 1915 57
rect 1949 23 2007 57
rect 2041 23 2099 57
rect 2133 23 2191 57
rect 2225 23 2283 57
rect 2317 23 2375 57
rect 2409 23 2467 57
rect 2501 23 2559 57
rect 2593 23 2651 57
rect 2685 23 2743 57
rect 2777 23 2835 57
rect 2869 23 2927 57
rect 2961 23 3019 57
rect 3053 23 3111 57
rect 3145 23 3203 57
rect 3237 23 3295 57
rect 3329 23 3387 57
rect 3421 23 3479 57
rect 3513 23 3588 57
rect 0 0 3588 23
<< via1 >>
rect 388 634 440 686
rect 1860 634 1912 686
rect 112 541 164 560
rect 112 508 121 541
rect 121 508 155 541
rect 155 508 164 541
rect 1308 508 1360 560
rect 204 382 256 434
rect 480 194 532 246
rect 940 382 992 434
rect 848 274 900 326
rect 664 225 673 246
rect 673 225 707 246
rect 707 225 716 246
rect 664 194 716 225
rect 1400 274 1452 326
rect 2412 508 2464 560
rect 1124 194 1176 246
rect 2044 274 2096 326
rect 1676 194 1728 246
rect 1952 194 2004 246
rect 2136 225 2145 246
rect 2145 225 2179 246
rect 2179 225 2188 246
rect 2136 194 2188 225
rect 2780 382 2832 434
rect 2504 274 2556 326
rect 2688 274 2740 326
rect 3056 274 3108 326
rect 2596 194 2648 246
rect 3332 274 3384 326
rect 3148 194 3200 246
rect 572 114 624 166
rect 1032 114 1084 166
rect 1216 114 1268 166
rect 1584 114 1636 166
rect 2320 114 2372 166
rect 2872 114 2924 166
<< metal2 >>
rect 386 688 442 697
rect 386 623 442 632
rect 1858 688 1914 697
rect 1858 623 1914 632
rect 110 562 166 571
rect 110 497 166 506
rect 1306 562 1362 571
rect 1306 497 1362 506
rect 2410 562 2466 571
rect 2410 497 2466 506
rect 202 436 258 445
rect 202 371 258 380
rect 938 436 994 445
rect 938 371 994 380
rect 2778 436 2834 445
rect 2778 371 2834 380
rect 842 274 848 326
rect 900 274 1400 326
rect 1452 274 1458 326
rect 2038 274 2044 326
rect 2096 274 2504 326
rect 2556 274 2688 326
rect 2740 274 2746 326
rect 3050 274 3056 326
rect 3108 274 3332 326
rect 3384 274 3390 326
rect 474 194 480 246
rect 532 194 664 246
rect 716 194 1124 246
rect 1176 194 1676 246
rect 1728 194 1734 246
rect 1946 194 1952 246
rect 2004 194 2136 246
rect 2188 194 2596 246
rect 2648 194 3148 246
rect 3200 194 3206 246
rect 566 114 572 166
rect 624 114 1032 166
rect 1084 114 1216 166
rect 1268 114 1274 166
rect 1578 114 1584 166
rect 1636 114 2320 166
rect 2372 114 2872 166
rect 2924 114 2930 166
<< via2 >>
rect 386 686 442 688
rect 386 634 388 686
rect 388 634 440 686
rect 440 634 442 686
rect 386 632 442 634
rect 1858 686 1914 688
rect 1858 634 1860 686
rect 1860 634 1912 686
rect 1912 634 1914 686
rect 1858 632 1914 634
rect 110 560 166 562
rect 110 508 112 560
rect 112 508 164 560
rect 164 508 166 560
rect 110 506 166 508
rect 1306 560 1362 562
rect 1306 508 1308 560
rect 1308 508 1360 560
rect 1360 508 1362 560
rect 1306 506 1362 508
rect 2410 560 2466 562
rect 2410 508 2412 560
rect 2412 508 2464 560
rect 2464 508 2466 560
rect 2410 506 2466 508
rect 202 434 258 436
rect 202 382 204 434
rect 204 382 256 434
rect 256 382 258 434
rect 202 380 258 382
rect 938 434 994 436
rect 938 382 940 434
rect 940 382 992 434
rect 992 382 994 434
rect 938 380 994 382
rect 2778 434 2834 436
rect 2778 382 2780 434
rect 2780 382 2832 434
rect 2832 382 2834 434
rect 2778 380 2834 382
<< metal3 >>
rect 381 688 1919 693
rect 381 632 386 688
rect 442 632 1858 688
rect 1914 632 1919 688
rect 381 627 1919 632
rect 105 562 2471 567
rect 105 506 110 562
rect 166 506 1306 562
rect 1362 506 2410 562
rect 2466 506 2471 562
rect 105 501 2471 506
rect 197 436 2839 441
rect 197 380 202 436
rect 258 380 938 436
rect 994 380 2778 436
rect 2834 380 2839 436
rect 197 375 2839 380
<< labels >>
rlabel metal1 848 388 900 452 0 D
port 1 nsew signal input
rlabel metal1 204 376 256 440 0 CK
port 2 nsew signal input
rlabel metal1 388 388 440 452 0 RB
port 3 nsew signal input
rlabel metal1 3056 388 3108 452 0 Q
port 4 nsew signal output
rlabel metal1 3424 388 3476 452 0 QB
port 5 nsew signal output
rlabel metal1 75 730 109 764 0 VDD
port 6 nsew power bidirectional
rlabel metal1 75 23 109 57 0 VSS
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 3588 800
<< end >>
