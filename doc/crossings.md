# Crossings

The four locked corners pair slow with cold or hot at 1.08 V and fast with cold at 1.32 V. We ran
the shortest benches once more, outside CI, where the specification's ranges cross the other way.
Every figure below is from the schematic. No row missed at any crossing.

## Supply and temperature against process

These ran through signoff with the corner's models and the supply or temperature moved, for
example `signoff sim signoff/dewal.toml sp noise startup --corner ff_cold --at vdd=1.08 --at temp=105 --samples 0`.

| crossing | S21 high, lowest (dB) | S11 high / low (dB) | step at 4 GHz (dB) | Mu lowest | NF high (dB) | settle (us) | idd (mA) |
|---|---|---|---|---|---|---|---|
| slow, cold, 1.32 V | 12.33 | -12.7 / -12.8 | 10.09 | 1.040 | 2.93 | 0.455 | 12.5 |
| slow, hot, 1.32 V | 11.69 | -11.9 / -12.3 | 9.39 | 1.042 | 4.16 | 0.396 | 15.7 |
| fast, hot, 1.08 V | 12.46 | -14.5 / -14.0 | 10.01 | 1.023 | 4.05 | 0.253 | 19.5 |
| fast, hot, 1.32 V | 13.71 | -12.9 / -14.8 | 10.34 | 1.022 | 3.86 | 0.170 | 22.6 |

The supply current is bounded at tt only. The fast and hot crossing at 1.32 V draws 22.6 mA
because the constant-gm bias raises every branch's current when hot.

## Passives against transistors

signoff sets the resistor and capacitor corners with the process corner, so these four ran from
scratch copies of the sp and noise decks with the kit's libraries chosen by hand (20 points from
3.1 to 5 GHz, high range for NF). These decks are not in the project, and Mu, the startup bench and the
function bench were not run at these four. The function bench was not run at the crossings above
either.

| crossing | S21 high, lowest (dB) | S11 high / low (dB) | step at 4 GHz (dB) | NF high (dB) | idd (mA) |
|---|---|---|---|---|---|
| slow MOS, low-value passives, -40 C, 1.08 V | 13.47 | -13.1 / -14.1 | 10.90 | 2.83 | 14.1 |
| slow MOS, low-value passives, 105 C, 1.08 V | 12.04 | -13.7 / -13.5 | 10.12 | 4.12 | 17.4 |
| fast MOS, high-value passives, -40 C, 1.32 V | 12.39 | -13.5 / -13.4 | 9.81 | 2.90 | 14.6 |
| fast MOS, high-value passives, 105 C, 1.08 V | 10.79 | -11.9 / -12.5 | 8.79 | 4.28 | 15.6 |
