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
rect 410 0 10000 10000
rect 0 630 410 10000
rect 90 90 326 540
<< via3 >>
rect 100 100 316 260
<< via4 >>
rect 90 300 326 536
rect 332 4882 568 5118
<< mimcap2 >>
rect 600 200 9800 9800
<< mimcap2contact >>
rect 2125 300 2525 9700
rect 4425 300 4825 9700
rect 6725 300 7125 9700
rect 9025 300 9425 9700
<< metal5 >>
rect 2085 260 2565 9740
rect 4385 260 4865 9740
rect 6685 260 7165 9740
rect 8985 260 9465 9740
rect 50 260 9465 580
rect 0 4800 600 5200
<< labels >>
flabel metal5 s 0 4800 600 5200 0 FreeSans 160 0 0 0 TOP
port 1 nsew signal bidirectional
flabel metal3 s 9880 40 9960 120 0 FreeSans 160 0 0 0 BOT
port 2 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 10000 10000
<< end >>
