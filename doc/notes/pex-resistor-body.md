# Poly resistor bodies in the extracted core

In the netlist that signoff's Magic extraction gives (capacitance only), each rppd or rsil body is a net
of its own. It is tied to ground through 1e15 ohm and couples to the resistor's two ends and to vss
through capacitors. For R_sh the body had about 10 fF to vss and about 2 fF to each end (fd and fe), so
the ends see roughly 2 fF in series with 10 fF instead of about 5 fF each.

The extracted benches therefore under-count the load of a resistor body by a few femtofarads on each
end. On d2, the node that binds S21 at 5 GHz, that is R_L's end and, with the switch off, R_sh's
branch behind C_s3. At the sensitivity of doc/recentring.md (about 1.5 dB per 50 fF on d2 at ss_hot),
5 fF is about 0.15 dB. We leave the extraction as it is and keep that much margin on s21_high.
