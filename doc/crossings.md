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
| slow, cold, 1.32 V | 14.68 | -13.8 / -13.8 | 10.39 | 1.037 | 2.12 | 0.498 | 14.1 |
| slow, hot, 1.32 V | 13.73 | -13.3 / -13.1 | 9.63 | 1.039 | 3.16 | 0.432 | 17.7 |
| fast, hot, 1.08 V | 13.67 | -14.0 / -14.2 | 9.87 | 1.022 | 3.12 | 0.287 | 21.7 |
| fast, hot, 1.32 V | 14.70 | -11.7 / -15.0 | 10.03 | 1.020 | 2.95 | 0.245 | 25.6 |

The supply current is bounded at tt only.

## Passives against transistors

signoff sets the resistor and capacitor corners with the process corner, so these use the corners of
design/crossings.toml, where slow MOS meets low-value passives and fast MOS high-value ones, for example
`signoff sim design/crossings.toml sp noise startup --corner ss_lowrc_cold --samples 0`.

| crossing | S21 high, lowest (dB) | S11 high / low (dB) | step at 4 GHz (dB) | Mu lowest | NF high (dB) | settle (us) | idd (mA) |
|---|---|---|---|---|---|---|---|
| slow MOS, low-value passives, -40 C, 1.08 V | 14.87 | -12.3 / -14.6 | 10.95 | 1.024 | 2.13 | 0.441 | 15.5 |
| slow MOS, low-value passives, 105 C, 1.08 V | 13.27 | -13.2 / -13.2 | 10.18 | 1.024 | 3.28 | 0.356 | 19.1 |
| fast MOS, high-value passives, -40 C, 1.32 V | 14.92 | -14.3 / -14.5 | 10.11 | 1.032 | 2.08 | 0.437 | 16.6 |
| fast MOS, high-value passives, 105 C, 1.08 V | 12.87 | -12.8 / -13.0 | 9.00 | 1.036 | 3.23 | 0.377 | 17.4 |
