* dl32 stand-in whose output never leaves VSS
.subckt dl32 IN OUT TAP VDD VSS
Rin IN VSS 1meg
Rout OUT VSS 1k
Rtap TAP VSS 1k
Rleak VDD VSS 1meg
.ends dl32
