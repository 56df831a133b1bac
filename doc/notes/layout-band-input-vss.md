# Input stage's vss strap left on the substrate

The first drawing of the coil boost left out the Metal2 spur from the vss trunk to the input stage's vss
strap, because it would have run under XCl2's bottom plate, which is g1. The band block's risers from
XMres's guard and R_res's far head still reached the strap, but they touch nothing else except through
their substrate ties. The LVS step found the vb1 replica reaching the rest of vss only through the
substrate.

Fix: XMl's guard ring takes vss from the trunk on its left side and passes it on from its right side,
on Metal3 along the gap between XCl1 and XCl2, down into the input stage's strap.
