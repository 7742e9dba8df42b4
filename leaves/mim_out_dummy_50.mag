magic
tech sky130A
magscale 1 2
timestamp 1
<< metal3 >>
rect 0 0 10000 10000
<< mimcap >>
rect 600 600 9400 9400
<< mimcapcontact >>
rect 950 700 1350 9300
rect 3150 700 3550 9300
rect 5350 700 5750 9300
rect 7550 700 7950 9300
<< metal4 >>
rect 250 250 9750 9750
<< via3 >>
rect 300 4500 364 5500
rect 9636 4500 9700 5500
<< labels >>
flabel metal3 s 40 40 160 160 0 FreeSans 160 0 0 0 BOT
port 1 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 10000 10000
<< end >>
