# R_L shorted to d2 through C_f's plate

The load resistor R_L sits in the free corner of the input stage, under C_f. The first placement read
C_f's plate as the TopMetal1 shape under the d2 pin, but that pin is a short tab beside the plate, so
R_L landed 15 um too high. Its ld bar then lay on C_f's top plate, and LVS found ld carrying four MIM
top plates, that is ld shorted to d2.

Fix: the plate is the largest TopMetal1 shape within 2 um of the pin. R_L now sits below C_f with
at least 1 um between its cell and C_f's Metal5 bottom plate, and a TopMetal1 strap joins its d2 bar to
the plate.
