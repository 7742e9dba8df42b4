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
rect 658 100 742 2300
rect 1158 100 1242 2300
rect 1658 100 1742 2300
rect 100 658 2300 742
rect 100 1158 2300 1242
rect 100 1658 2300 1742
<< via3 >>
rect 668 108 732 172
rect 1168 108 1232 172
rect 1668 108 1732 172
rect 668 2228 732 2292
rect 1168 2228 1232 2292
rect 1668 2228 1732 2292
rect 108 668 172 732
rect 108 1168 172 1232
rect 108 1668 172 1732
rect 2228 668 2292 732
rect 2228 1168 2292 1232
rect 2228 1668 2292 1732
<< labels >>
flabel metal3 s 40 40 160 160 0 FreeSans 160 0 0 0 BOT
port 1 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 2400 2400
<< end >>
