* comparator stand-in for the ramp deck: VOP1 asks while VOUT is below
* thr1 and VOP2 while it is below thr2, and neither asks from hole_from
* to hole_to (seconds); the test's header sets all five
.subckt comparator CLK VREF VOUT VIN VSS VOP1 VOP2 RESCUE STROBE
Bv1 VOP1 VSS V = V(VIN) * u(thr1 - V(VOUT)) * (1 - u(time - hole_from) * u(hole_to - time))
Bv2 VOP2 VSS V = V(VIN) * u(thr2 - V(VOUT)) * (1 - u(time - hole_from) * u(hole_to - time))
Rrescue RESCUE VSS 1k
Rstrobe STROBE VSS 1k
.ends comparator
