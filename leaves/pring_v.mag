magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< psubdiff >>
rect 26 277 94 320
rect 26 243 43 277
rect 77 243 94 277
rect 26 177 94 243
rect 26 143 43 177
rect 77 143 94 177
rect 26 77 94 143
rect 26 43 43 77
rect 77 43 94 77
rect 26 0 94 43
<< psubdiffcont >>
rect 43 243 77 277
rect 43 143 77 177
rect 43 43 77 77
<< locali >>
rect 26 277 94 320
rect 26 243 43 277
rect 77 243 94 277
rect 26 177 94 243
rect 26 143 43 177
rect 77 143 94 177
rect 26 77 94 143
rect 26 43 43 77
rect 77 43 94 77
rect 26 0 94 43
<< labels >>
rlabel locali 43 143 77 177 0 VSS
port 1 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 120 320
<< end >>
