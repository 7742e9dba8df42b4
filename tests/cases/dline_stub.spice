* dl32 stand-in with a delay known by hand: an RC of 10 ns driven to VDD, sensed at 0.4 V
.subckt dl32 IN OUT TAP VDD VSS
Bdrive drive VSS V = V(VDD) * 0.5 * (1 + tanh((V(IN) - 0.4) * 200))
Rdelay drive slow 10k
Cdelay slow VSS 1p
Bout OUT VSS V = V(VDD) * 0.5 * (1 + tanh((V(slow) - 0.4) * 25))
Rtap OUT TAP 1
Rleak VDD VSS 1meg
.ends dl32
