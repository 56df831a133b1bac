# Small pads in the band block

The first drawing of the band block failed the kit's DRC on two minimum areas. XMh's gate contact
had a Metal1 pad of 0.29 by 0.29 um (0.084 um2 against 0.09 um2, M1.d), and the via stack from XMh's
drain to the fb line left a Metal2 landing of 0.29 by 0.3 um (0.087 um2 against 0.144 um2, M2.d).

Fix: the gate pad's Metal1 reaches 0.115 um further toward the fingers, and the drain's via stack
carries a 0.4 um square of Metal2.
