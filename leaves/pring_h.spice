* pring_h: p+ guard-ring horizontal piece, 1.8 um long, layout in leaves/pring_h.mag
.subckt pring_h VSS
.ends pring_h
