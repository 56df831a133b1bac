# Via arrays larger than 3 by 3

The first drawings of every block failed the kit's DRC in thousands of places on V1.b1 to V4.b1. The
via helper in layout/devices.py spaced every cut array 0.22 um both ways, while an array of more than
three rows and three columns needs 0.29 um in one direction.

Fix: `devices.cuts` spaces the rows 0.29 um apart once an array passes 3 by 3. The range switch and
buffer modules had kept their arrays to three rows instead, which still holds.
