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
| slow, cold, 1.32 V | 13.12 | -12.5 / -11.8 | 10.92 | 1.101 | 2.10 | 0.482 | 14.0 |
| slow, hot, 1.32 V | 12.19 | -11.7 / -11.4 | 10.15 | 1.102 | 3.12 | 0.422 | 17.6 |
| fast, hot, 1.08 V | 12.34 | -12.0 / -13.2 | 9.73 | 1.058 | 3.08 | 0.290 | 21.6 |
| fast, hot, 1.32 V | 13.36 | -13.2 / -14.6 | 9.73 | 1.057 | 2.90 | 0.255 | 25.8 |

The supply current is bounded at tt only.

## Passives against transistors

signoff sets the resistor and capacitor corners with the process corner, so these use the corners of
design/crossings.toml, where slow MOS meets low-value passives and fast MOS high-value ones, for example
`signoff sim design/crossings.toml sp noise startup --corner ss_lowrc_cold --samples 0`.

| crossing | S21 high, lowest (dB) | S11 high / low (dB) | step at 4 GHz (dB) | Mu lowest | NF high (dB) | settle (us) | idd (mA) |
|---|---|---|---|---|---|---|---|
| slow MOS, low-value passives, -40 C, 1.08 V | 13.59 | -12.7 / -13.5 | 10.80 | 1.061 | 2.09 | 0.435 | 15.4 |
| slow MOS, low-value passives, 105 C, 1.08 V | 12.09 | -11.6 / -12.4 | 10.13 | 1.062 | 3.21 | 0.350 | 18.9 |
| fast MOS, high-value passives, -40 C, 1.32 V | 13.31 | -12.9 / -12.5 | 10.56 | 1.096 | 2.05 | 0.423 | 16.7 |
| fast MOS, high-value passives, 105 C, 1.08 V | 11.24 | -11.3 / -11.3 | 9.48 | 1.100 | 3.22 | 0.384 | 17.4 |
