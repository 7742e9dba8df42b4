magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< psubdiff >>
rect 0 77 360 94
rect 0 43 43 77
rect 77 43 163 77
rect 197 43 283 77
rect 317 43 360 77
rect 0 26 360 43
<< psubdiffcont >>
rect 43 43 77 77
rect 163 43 197 77
rect 283 43 317 77
<< locali >>
rect 0 77 360 94
rect 0 43 43 77
rect 77 43 163 77
rect 197 43 283 77
rect 317 43 360 77
rect 0 26 360 43
<< labels >>
rlabel locali 163 43 197 77 0 VSS
port 1 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 360 120
<< end >>
