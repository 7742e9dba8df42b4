cost: the extracted converter for 10 us at 100 uA from near its operating point, for the CPU time that a converter bench takes

* SUPPLIES AND LOAD
Vin vin 0 {vdd}
Vref vref 0 0.8
Vclk clk 0 PULSE(0 {vdd} 250n 0.2n 0.2n 499.8n 1u)
Ven en 0 {vdd}
Iload vout 0 100u

Xdut vin vref clk en vout 0 sc2to1

* NEAR THE OPERATING POINT
* VOUT at 0.8 V, and the start-up counter at 6, so that no decision is
* forced. Each flying capacitor starts at the voltage of the phase that
* the operating point gives its slice.
.ic v(vout)=0.8
.ic v(xdut.xseq_xc0_s)=0 v(xdut.xseq_xc0_sb)={vdd}
.ic v(xdut.xseq_xc1_s)={vdd} v(xdut.xseq_xc1_sb)=0
.ic v(xdut.xseq_xc2_s)={vdd} v(xdut.xseq_xc2_sb)=0

.control
tran 1n 10u
meas tran vout_mean avg v(vout) from=2u to=10u
meas tran vout_min min v(vout) from=2u to=10u
meas tran vout_max max v(vout) from=2u to=10u
let simulated_us = 10
print simulated_us
rusage all
.endc
.end
