magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< psubdiff >>
rect 26 94 94 120
rect 0 77 120 94
rect 0 43 43 77
rect 77 43 120 77
rect 0 26 120 43
rect 26 0 94 26
<< psubdiffcont >>
rect 43 43 77 77
<< locali >>
rect 26 94 94 120
rect 0 77 120 94
rect 0 43 43 77
rect 77 43 120 77
rect 0 26 120 43
rect 26 0 94 26
<< labels >>
rlabel locali 43 43 77 77 0 VSS
port 1 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 120 120
<< end >>
