* startup_study: the frame of a bench startup deck
.include cells.spice
Vref vref 0 0.8
Ven en 0 PWL(0 0 200n 0 201n {vdd})
Xdut vin vref clk en vout 0 sc2to1
.control
tran 1n 6u
meas tran vout_peak max v(vout) from=0.2u to=6u
.endc
.param vdd=1.8
.end
