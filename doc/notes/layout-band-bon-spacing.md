# bon beside Msw1's guard

When bon was moved out of the feedback elements' corner, its line up to XMres first ran 0.55 um left
of C_s3's plate. That left it 0.15 um from the Metal2 that lifts Msw1's guard ring, and DRC found one
M2.b error (0.21 um).

Fix: the line runs 0.45 um from C_s3's plate, and the layout script stops if it comes within 0.25 um
of Msw1's cell.
