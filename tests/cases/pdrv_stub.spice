* pdrv stand-in with dead times known by hand: an RC of 10 ns driven from PHASE, each gate switching at its own level
* G3, G4, G1 and G2 cross VIN/2 where the RC passes 0.3, 0.4, 1.2 and 1.4 V
.subckt pdrv PHASE G1 G2 G3 G4 VIN VSS
Bphase sharp VSS V = V(VIN) * 0.5 * (1 + tanh((V(PHASE) - 0.9) * 200))
Rdelay sharp slow 10k
Cdelay slow VSS 1p
Bg1 G1 VSS V = V(VIN) * 0.5 * (1 - tanh((V(slow) - 1.2) * 200))
Bg2 G2 VSS V = V(VIN) * 0.5 * (1 + tanh((V(slow) - 1.4) * 200))
Bg3 G3 VSS V = V(VIN) * 0.5 * (1 - tanh((V(slow) - 0.3) * 200))
Bg4 G4 VSS V = V(VIN) * 0.5 * (1 - tanh((V(slow) - 0.4) * 200))
Rleak VIN VSS 100meg
Bleak VIN VSS I = 5n * V(sharp) / V(VIN)
.ends pdrv
