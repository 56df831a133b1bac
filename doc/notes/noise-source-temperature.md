# noise bench: holding the source resistor at 290 K

## Failure

`dtemp={16.85 - temp}` on the source resistor stops with "Undefined parameter [temp]", and
`dtemp={16.85 - temper}` runs but gives a noise density that fits no temperature near 290 K (a
scratch run at -40 C read 6.5 pV/rtHz for 50 ohm instead of 0.89 nV/rtHz). After `.noise` the
current plot is the integrated one, so `wrdata ... inoise_spectrum` also failed.

## Fix

The bench runs `op`, reads the circuit temperature from the resistor itself
(`let source_dtemp = 16.85 - @rsource[temp]`), sets it with `alter rsource dtemp = $&source_dtemp`
and, after `.noise`, goes back to the spectrum with `setplot previous`. The pytest case with a 6 dB
pad at 105 C reads NF = 1 + 3*378.15/290, as it should with only the source at 290 K.
