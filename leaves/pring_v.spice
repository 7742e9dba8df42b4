* pring_v: p+ guard-ring vertical piece, 1.6 um long, layout in leaves/pring_v.mag
.subckt pring_v VSS
.ends pring_v
