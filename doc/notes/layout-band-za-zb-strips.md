# Coil boost switch coupled across Lg by its own strips

## Failure

The first drawing of the coil boost passed DRC and LVS, but Magic put 24.6 fF between za and zb. In the
main band XMl is off, and that capacitance sits across Lg in series with XCl1 and XCl2, so it detunes
the input match and took about 0.07 dB of the drawn core's S21 (10.05 dB at ss_hot).

## Cause

XMl was drawn like Msw1 and Msw2, with the kit's Metal2 along every stripe and a Metal3 strap over each
half of the fingers. Its 8 fingers of 9 um give about 71 um of facing za and zb strips on Metal1 and
Metal2, and each strap also lies over the other node's Metal2.

## Fix

XMl is drawn without the kit's Metal2 (Met2Cont = No). Metal2 lies on each stripe only under its own
strap, with Via1 cuts along it, so each stripe still reaches its strap through about ten Via1 and ten
Via2 cuts, and the far half of a stripe carries its current on Metal1. The gate ring takes bon on its
right side, because a Metal2 bar along its bottom side lay under zb's foot. za to zb falls to 13.9 fF and
zb to bon from 5.4 to 4.3 fF, and S21 at ss_hot is 10.14 dB (commit a06a20d).
