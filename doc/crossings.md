# Crossings

This page is written by `make crossings` (design/crossings.py) and is remade whenever that runs.
The four locked corners pair slow with cold or hot at 1.08 V and fast with cold at 1.32 V. The sp,
noise and startup benches ran once more, outside CI, where the specification's ranges cross the other
way. Every figure below is from the extracted core (capacitance only) inside the macro's coils and
pads, simulated through `signoff sim` with no mismatch.

No row missed at any crossing.
The function bench was not run at these crossings.

## Supply and temperature against process

These move a locked corner's supply or temperature, for example
`signoff sim signoff/dewal.toml sp noise startup --corner ff_cold --at vdd=1.08 --at temp=105 --samples 0`.

| crossing | S21 high, lowest (dB) | S11 high / low (dB) | step at 4 GHz (dB) | Mu lowest | NF high (dB) | settle (us) | idd (mA) |
|---|---|---|---|---|---|---|---|
| slow, cold, 1.32 V | 12.64 | -15.5 / -12.2 | 10.90 | 1.101 | 2.40 | 0.728 | 14.1 |
| slow, hot, 1.32 V | 11.77 | -15.0 / -12.8 | 10.13 | 1.102 | 3.51 | 0.651 | 17.7 |
| fast, hot, 1.08 V | 12.03 | -15.2 / -12.2 | 9.66 | 1.058 | 3.51 | 0.445 | 21.6 |
| fast, hot, 1.32 V | 13.26 | -13.9 / -12.6 | 9.70 | 1.057 | 3.30 | 0.414 | 25.9 |

The supply current is bounded at tt only.

## Passives against transistors

signoff sets the resistor and capacitor corners with the process corner, so these use the corners of
design/crossings.toml, where slow MOS meets low-value passives and fast MOS high-value ones, for example
`signoff sim design/crossings.toml sp noise startup --corner ss_lowrc_cold --samples 0`.

| crossing | S21 high, lowest (dB) | S11 high / low (dB) | step at 4 GHz (dB) | Mu lowest | NF high (dB) | settle (us) | idd (mA) |
|---|---|---|---|---|---|---|---|
| slow MOS, low-value passives, -40 C, 1.08 V | 13.06 | -15.5 / -12.2 | 10.64 | 1.061 | 2.42 | 0.606 | 15.5 |
| slow MOS, low-value passives, 105 C, 1.08 V | 11.60 | -15.4 / -12.4 | 10.00 | 1.062 | 3.64 | 0.507 | 19.0 |
| fast MOS, high-value passives, -40 C, 1.32 V | 12.90 | -15.5 / -11.8 | 10.54 | 1.096 | 2.35 | 0.648 | 16.8 |
| fast MOS, high-value passives, 105 C, 1.08 V | 10.86 | -14.1 / -11.9 | 9.49 | 1.100 | 3.63 | 0.608 | 17.4 |
