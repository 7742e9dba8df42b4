* pdrv stand-in whose G3 never turns S3 off: the stub of pdrv_stub.spice with G3 held at VIN
.subckt pdrv PHASE G1 G2 G3 G4 VIN VSS
Bphase sharp VSS V = V(VIN) * 0.5 * (1 + tanh((V(PHASE) - 0.9) * 200))
Rdelay sharp slow 10k
Cdelay slow VSS 1p
Bg1 G1 VSS V = V(VIN) * 0.5 * (1 - tanh((V(slow) - 1.2) * 200))
Bg2 G2 VSS V = V(VIN) * 0.5 * (1 + tanh((V(slow) - 1.4) * 200))
Bg3 G3 VSS V = V(VIN)
Bg4 G4 VSS V = V(VIN) * 0.5 * (1 - tanh((V(slow) - 0.4) * 200))
Rleak VIN VSS 100meg
Bleak VIN VSS I = 5n * V(sharp) / V(VIN)
.ends pdrv
