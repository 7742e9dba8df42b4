magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nmos >>
rect 94 224 124 424
rect 182 224 212 424
<< ndiff >>
rect 36 224 48 424
rect 82 224 94 424
rect 48 224 82 235
rect 48 269 82 307
rect 48 341 82 379
rect 48 413 82 424
rect 124 224 136 424
rect 170 224 182 424
rect 136 224 170 235
rect 136 269 170 307
rect 136 341 170 379
rect 136 413 170 424
rect 212 224 224 424
rect 258 224 270 424
rect 224 224 258 235
rect 224 269 258 307
rect 224 341 258 379
rect 224 413 258 424
<< ndiffc >>
rect 48 235 82 269
rect 48 307 82 341
rect 48 379 82 413
rect 136 235 170 269
rect 136 307 170 341
rect 136 379 170 413
rect 224 235 258 269
rect 224 307 258 341
rect 224 379 258 413
<< psubdiff >>
rect 36 40 270 50
rect 36 84 270 94
rect 36 50 60 84
rect 94 50 136 84
rect 170 50 212 84
rect 246 50 270 84
<< psubdiffcont >>
rect 60 50 94 84
rect 136 50 170 84
rect 212 50 246 84
<< poly >>
rect 94 424 124 450
rect 182 424 212 450
rect 94 202 124 224
rect 182 202 212 224
rect 94 131 212 141
rect 94 175 212 202
rect 94 141 136 175
rect 170 141 212 175
<< polycont >>
rect 136 141 170 175
<< locali >>
rect 44 50 60 84
rect 94 50 136 84
rect 170 50 212 84
rect 246 50 262 84
rect 116 141 136 175
rect 170 141 190 175
rect 48 219 82 235
rect 48 269 82 307
rect 48 341 82 379
rect 48 413 82 429
rect 136 219 170 235
rect 136 269 170 307
rect 136 341 170 379
rect 136 413 170 429
rect 224 219 258 235
rect 224 269 258 307
rect 224 341 258 379
rect 224 413 258 429
<< viali >>
rect 48 235 82 269
rect 48 307 82 341
rect 48 379 82 413
rect 136 235 170 269
rect 136 307 170 341
rect 136 379 170 413
rect 224 235 258 269
rect 224 307 258 341
rect 224 379 258 413
rect 60 50 94 84
rect 136 50 170 84
rect 212 50 246 84
rect 136 141 170 175
<< metal1 >>
rect 0 0 306 50
rect 0 84 306 100
rect 0 50 60 84
rect 94 50 136 84
rect 170 50 212 84
rect 246 50 306 84
rect 108 128 198 141
rect 108 175 198 194
rect 108 141 136 175
rect 170 141 198 175
rect 127 223 179 235
rect 127 235 136 269
rect 170 235 179 269
rect 127 269 179 307
rect 127 307 136 341
rect 170 307 179 341
rect 127 341 179 379
rect 127 379 136 413
rect 170 379 179 413
rect 127 413 179 425
rect 42 223 88 235
rect 42 235 48 269
rect 82 235 88 269
rect 42 269 88 307
rect 42 307 48 341
rect 82 307 88 341
rect 42 341 88 379
rect 42 379 48 413
rect 82 379 88 413
rect 42 413 88 460
rect 218 223 264 235
rect 218 235 224 269
rect 258 235 264 269
rect 218 269 264 307
rect 218 307 224 341
rect 258 307 264 341
rect 218 341 264 379
rect 218 379 224 413
rect 258 379 264 413
rect 218 413 264 460
rect 0 460 306 620
<< labels >>
flabel metal1 s 127 223 179 425 0 FreeSans 80 0 0 0 D
port 1 nsew signal bidirectional
flabel metal1 s 108 128 198 194 0 FreeSans 80 0 0 0 G
port 2 nsew signal input
flabel metal1 s 0 460 306 620 0 FreeSans 80 0 0 0 S
port 3 nsew signal bidirectional
flabel metal1 s 0 0 306 100 0 FreeSans 80 0 0 0 B
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 306 620
<< end >>
