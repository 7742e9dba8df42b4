magic
tech sky130A
magscale 1 2
timestamp 1
<< metal3 >>
rect 0 0 10000 10000
<< mimcap >>
rect 600 200 9800 9800
<< mimcapcontact >>
rect 975 300 1375 9700
rect 3275 300 3675 9700
rect 5575 300 5975 9700
rect 7875 300 8275 9700
<< metal4 >>
rect 0 0 10000 10000
<< via4 >>
rect 332 4882 568 5118
<< metal5 >>
rect 0 4800 600 5200
<< labels >>
flabel metal5 s 0 4800 600 5200 0 FreeSans 160 0 0 0 TOP
port 1 nsew signal bidirectional
flabel metal3 s 9880 40 9960 120 0 FreeSans 160 0 0 0 BOT
port 2 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 10000 10000
<< end >>
