* comparator stand-in for the ladder deck: every pin output falls 50 ns
* after the first clock edge at 100 ns, and VOP1 sits at ask times VIN, so
* with ask=0 no level asks for charge; the test's header sets ask, and
* low, the level of pout_r1 before the clock's first edge (0.8 V for a
* line at rest, less for an operating point that did not settle)
.subckt comparator CLK VREF VOUT VIN VSS VOP1 VOP2 RESCUE STROBE
Bpin pin VSS V = 0.8 * (time < 150n)
Bstart start VSS V = time < 100n ? low : V(pin)
Rpin start pout_r1 100
Cpin pout_r1 VSS 1p
Rref pin pref_r1 100
Cref pref_r1 VSS 1p
Rres pin pout_r3 100
Cres pout_r3 VSS 1p
Rf1 pin pout_f1 100
Rr2 pin pout_r2 100
Rf2 pin pout_f2 100
Rf3 pin pout_f3 100
Bask VOP1 VSS V = ask * V(VIN)
Rvop2 VOP2 VSS 1k
Rrescue RESCUE VSS 1k
Rstrobe STROBE VSS 1k
.ends comparator
