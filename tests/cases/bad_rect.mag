magic
tech sky130A
<< metal3 >>
rect 0 0 twelve 2400
