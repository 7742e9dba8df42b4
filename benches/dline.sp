dline: race of two dl32 lines at 0.800 V and 0.790 V from one edge

* SUPPLIES
Vhigh vhigh 0 0.800
Vlow vlow 0 0.790
Vss vss 0 0

* EDGES
* rising edge at 20 ns, falling edge at 520 ns, half a 1 MHz period apart
Vin in 0 PWL(0 0 20n 0 20.1n 0.8 520n 0.8 520.1n 0)

* LINES
Xhigh in outhigh taphigh vhigh vss dl32
Xlow in outlow taplow vlow vss dl32

* flip-flop pin loads, equal on both lines
Choutput outhigh 0 2f
Cloutput outlow 0 2f
Chtap taphigh 0 2f
Cltap taplow 0 2f

.control
tran 10p 700n 0 50p

* RACE TIMES
meas tran in_rise when v(in)=0.4 rise=1
meas tran in_fall when v(in)=0.4 fall=1
meas tran high_rise when v(outhigh)=0.400 rise=1
meas tran high_fall when v(outhigh)=0.400 fall=1
meas tran low_rise when v(outlow)=0.395 rise=1
meas tran low_fall when v(outlow)=0.395 fall=1

let race_rise_ns = (high_rise - in_rise) * 1e9
let race_fall_ns = (high_fall - in_fall) * 1e9
let ps_per_mv_rise = (low_rise - high_rise) * 1e12 / 10
let ps_per_mv_fall = (low_fall - high_fall) * 1e12 / 10

* LEAKAGE
* each window opens 100 ns or more after its edge, when even the slowest allowed race is over
meas tran iddq_high avg i(Vhigh) from=420n to=515n
meas tran iddq_low avg i(Vhigh) from=620n to=700n
let leak_ua = -iddq_high * 1e6
print race_rise_ns race_fall_ns ps_per_mv_rise ps_per_mv_fall leak_ua
let leak_ua = -iddq_low * 1e6
print leak_ua
.endc
.end
