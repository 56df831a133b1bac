# Bias lines drawn in the gap under the input stage

When the bias generator moved beside C_in, the core script named the floor of the bias lines' gap
gap_bottom. Further down, the script gives the same name to the bottom of the gap between the input
stage and the range switch, for d2 and g1, and the bias lines, drawn after that, took its value. The vb1 and vcas lines were
drawn just below the input stage's vss strap, vb1's riser ran down through the input stage, DRC found
two M2.b errors against the strap and LVS found vss shorted to g1.

Fix: the floor of the bias lines' gap has its own name, bias_lines.
