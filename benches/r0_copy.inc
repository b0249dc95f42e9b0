* r0_copy.inc: I1 as the clamp carries it, for the decks that print peak/I1 (tran, pk, pkvar). A
* copy of the clamp's R0 (circuits/empas_clamp.spice, XR0) at 1 V, so -i(vr0b) is 1/R0 at the
* corner and I1 = (v(xdut.xclamp.nr) - v(xdut.vi)) * -i(vr0b)
VR0B r0b 0 1
XR0B r0b 0 0 rppd w=0.5u l=17.68u b=7
