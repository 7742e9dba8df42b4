magic
tech sky130A
magscale 1 2
timestamp 1
<< metal3 >>
rect 0 0 2400 2400
<< mimcap >>
rect 200 200 2200 2200
<< mimcapcontact >>
rect 668 240 732 2160
rect 1168 240 1232 2160
rect 1668 240 1732 2160
<< metal4 >>
rect 658 0 742 2400
rect 1158 0 1242 2400
rect 1658 0 1742 2400
rect 0 658 2400 742
rect 0 1158 2400 1242
rect 0 1658 2400 1742
<< labels >>
flabel metal4 s 1158 1158 1242 1242 0 FreeSans 160 0 0 0 TOP
port 1 nsew signal bidirectional
flabel metal3 s 40 40 160 160 0 FreeSans 160 0 0 0 BOT
port 2 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 2400 2400
<< end >>
