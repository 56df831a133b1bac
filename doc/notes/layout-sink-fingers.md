# The widened sink in the buffer layout

The re-centring first widened M4 to 140 fingers of 5 um. The buffer's layout draws M4 as one row
under C_bo, and at 140 fingers the row ran past the vss rail and past C_bo. The fingers beyond the rail
had their sources open, so LVS found 29 NMOS devices against 18 and the extra fingers as nets of their
own, and DRC found Via1 endcap errors where the row passed the rail's end.

Fix: M4 is 70 fingers of 10 um (the same 700 um at 15 uA/um), and the vbn replica M4r is one finger of
10 um at 150 uA. The row keeps its old length, and the block grew only in height.
