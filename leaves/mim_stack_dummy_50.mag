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
<< via4 >>
rect 2132 292 2368 528
rect 4332 292 4568 528
rect 6532 292 6768 528
rect 8732 292 8968 528
rect 2132 9472 2368 9708
rect 4332 9472 4568 9708
rect 6532 9472 6768 9708
rect 8732 9472 8968 9708
<< mimcap2 >>
rect 600 600 9400 9400
<< mimcap2contact >>
rect 2050 700 2450 4300
rect 4250 700 4650 4300
rect 6450 700 6850 4300
rect 8650 700 9050 4300
rect 2050 5700 2450 9300
rect 4250 5700 4650 9300
rect 6450 5700 6850 9300
rect 8650 5700 9050 9300
<< metal5 >>
rect 2010 250 2490 4340
rect 4210 250 4690 4340
rect 6410 250 6890 4340
rect 8610 250 9090 4340
rect 2010 5660 2490 9750
rect 4210 5660 4690 9750
rect 6410 5660 6890 9750
rect 8610 5660 9090 9750
rect 2010 250 9090 570
rect 2010 9430 9090 9750
<< labels >>
flabel metal3 s 40 40 160 160 0 FreeSans 160 0 0 0 BOT
port 1 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 10000 10000
<< end >>
