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
| slow, cold, 1.32 V | 14.74 | -12.6 / -14.4 | 10.26 | 1.037 | 2.17 | 0.497 | 14.1 |
| slow, hot, 1.32 V | 13.76 | -13.3 / -13.7 | 9.53 | 1.039 | 3.22 | 0.433 | 17.7 |
| fast, hot, 1.08 V | 13.68 | -12.6 / -14.8 | 9.72 | 1.022 | 3.20 | 0.289 | 21.7 |
| fast, hot, 1.32 V | 14.71 | -10.6 / -14.4 | 9.87 | 1.020 | 3.02 | 0.246 | 25.6 |

The supply current is bounded at tt only.

## Passives against transistors

signoff sets the resistor and capacitor corners with the process corner, so these use the corners of
design/crossings.toml, where slow MOS meets low-value passives and fast MOS high-value ones, for example
`signoff sim design/crossings.toml sp noise startup --corner ss_lowrc_cold --samples 0`.

| crossing | S21 high, lowest (dB) | S11 high / low (dB) | step at 4 GHz (dB) | Mu lowest | NF high (dB) | settle (us) | idd (mA) |
|---|---|---|---|---|---|---|---|
| slow MOS, low-value passives, -40 C, 1.08 V | 14.91 | -11.1 / -15.3 | 10.74 | 1.024 | 2.18 | 0.440 | 15.5 |
| slow MOS, low-value passives, 105 C, 1.08 V | 13.29 | -13.0 / -13.8 | 10.01 | 1.024 | 3.36 | 0.357 | 19.1 |
| fast MOS, high-value passives, -40 C, 1.32 V | 14.97 | -12.9 / -15.1 | 9.99 | 1.032 | 2.12 | 0.439 | 16.6 |
| fast MOS, high-value passives, 105 C, 1.08 V | 12.89 | -14.1 / -13.5 | 8.92 | 1.036 | 3.29 | 0.379 | 17.4 |
