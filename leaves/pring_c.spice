* pring_c: p+ guard-ring corner, joins any two neighbouring pieces, layout in leaves/pring_c.mag
.subckt pring_c VSS
.ends pring_c
