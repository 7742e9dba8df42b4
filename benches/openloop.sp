openloop: one slice switched at a fixed rate into a held output

* SUPPLIES AND LOAD
* A source holds VOUT at 0.8 V and sinks the slice's output current, so
* the output is as stiff as the slow- and fast-switching impedances
* assume. With a bench capacitor of a few hundred pF in its place the
* output moves at each toggle and the figure no longer is the slice's.
Vin vin 0 {vdd}
Vout vout 0 0.8
.param rate = 250k
Vphase phase 0 PULSE(0 {vdd} 0 0.2n 0.2n {0.5 / rate - 0.2n} {1 / rate})
Xdut phase vin vout 0 slice

.control
* RATES
* The flying capacitor's mean voltage settles within 5 us at every
* corner; the 8 us after that hold whole periods at each rate. Each
* figure is printed in its own plot, so a failed measurement leaves it
* unprinted.
tran 1n 13u 0 5n
meas tran iout avg i(vout) from=5u to=13u
let zout_250k_ohm = (v(vin)[0] / 2 - 0.8) / iout
print zout_250k_ohm

alterparam rate = 1meg
reset
tran 1n 13u 0 5n
meas tran iout avg i(vout) from=5u to=13u
let zout_1m_ohm = (v(vin)[0] / 2 - 0.8) / iout
print zout_1m_ohm

alterparam rate = 4meg
reset
tran 1n 13u 0 2n
meas tran iout avg i(vout) from=5u to=13u
let zout_4m_ohm = (v(vin)[0] / 2 - 0.8) / iout
print zout_4m_ohm
.endc
.end
