# Dewal

Dewal is a low-noise amplifier hard macro for the 3.1 to 5 GHz band of an ultra-wideband receiver,
built in IHP SG13G2 from sg13_lv MOS devices, rsil and rppd resistors and cap_cmim capacitors. It
runs from 1.08 to 1.32 V over -40 to 105 C and has two gain ranges selected by the LOWG pin.

The core is an inductively degenerated cascode with a large feedback resistor Rf behind a
coupling capacitor Cf from the cascode drain to the input gate. The Miller equivalent of Rf lowers
the Q of the series-resonant input enough to cover the band, while omega_T*Ls still sets the real
part of the match. LOWG brings in a smaller feedback resistor Rf_lo and an AC-coupled shunt R_sh at
the drain, so the gain drops by about 10 dB and the match holds. A source follower drives the
50 ohm output. Lg, Ls and Lload are off-core coils with a Q of 10, and both pads are 150 fF.

## Block diagram

```
 VDD ─────────┬──────────────────────────────┬──────────────────────────┐
              │                          Lload (5 nH)                   │
        dewal_bias                           │ ld                  dewal_buffer
  beta multiplier, start-up            dewal_load  R_L                 M3 follower
  vb1  vcas  vbn  vsf                        │ d2 ── C_bg ── M3 ── C_bo ── pad ── RFOUT
   │    │                         M2 ────────┤                       │
   R_G  └──────── gate of M2      M1         ├── Cf ── Rf ──┐        M4 sink (vbn)
   │                               │         │              │
 RFIN ─ pad ─ C_in ─ Lg (2.46 nH) ─┴── g1 ───┼──────────────┘
                          M1 source s1 ── Ls (0.33 nH) ── VSS_RF
 LOWG ── inverter pair ── switch gates       ├── C_s1 ── Rf_lo ── Msw1 ── C_s2 ── g1   (dewal_range)
                                             └── C_s3 ── R_sh ── Msw2 ── VSS
```

## Results

Every figure is from the schematic: transistors with junction areas, estimated wire loads and
estimated MIM bottom plates, simulated in ngspice through `signoff run signoff/dewal.toml`. The
core is not drawn yet, so no figure is from an extracted layout, and the model is not built, so
no figure is from the model. Each figure is the worst over the four locked corners unless a
corner is named.

| row | limit | result | worst corner |
|---|---|---|---|
| high-range S21, 3.1 to 5 GHz | at least 9 dB | 10.5 dB (12.8 dB at tt) | ss_hot |
| S11, high range | at most -8 dB | -11.2 dB | ss_hot |
| S11, low range | at most -8 dB | -12.0 dB | ss_hot |
| high-range noise figure | at most 4.5 dB | 4.34 dB (3.44 dB at tt) | ss_hot |
| low-range step at 4 GHz | 8 to 12 dB | 8.94 to 11.14 dB | ss_hot, ff_cold |
| Mu, 0.1 to 20 GHz, both ranges | above 1 | 1.021 | ff_cold |
| start-up to 3% of final drain current | at most 1 us | 0.51 us | ss_cold |
| start-up under mismatch (10 samples, tt) | at most 1 us | 0.38 us | tt |
| final input-stage current of the start-up run | at least 1 mA | 3.89 mA | ss_cold |
| supply current | under 20 mA at tt | 15.6 mA | tt |
| whole circuit, 4 GHz tone at -30 dBm, high range | at least 9 dB | 14.0 dB (16.0 dB at tt) | ss_hot |
| the same under mismatch (10 samples, tt) | at least 9 dB | 15.6 dB | tt |
| low-range IIP3 (model) | at least -5 dBm | not built | |
| model against transistors, S21 at 4 GHz | within 1 dB | not built | |

The stretch rows are met as well: 3.44 dB noise figure at tt against 3.5 dB, and S11 below
-10 dB in both ranges at every corner. The low range's single-tone sweep on transistors is
recorded in [doc/low-range-linearity.md](doc/low-range-linearity.md).

## Running it

Two commands set up and run everything on a fresh machine of this project's kind (ngspice 45,
the IHP SG13G2 kit under `$PDK_ROOT` and `signoff` installed):

```
python3 -m pip install -r requirements.txt
make test
```

`make test` builds the gm/ID tables (`make gmid`), runs the pytest cases of the RF measurement code
(`make pytest`) and then `signoff run signoff/dewal.toml`, whole. `.ci/run` does the same on CI and
also installs `make` and `rsync` through apt where they are missing, prints `signoff/pending` and
prints each bench's run time.

`signoff` is the project's sign-off tool and is needed to run the benches against the locked
limits. Its last line decides: only SIGNOFF PASS is signed off. While rows or parts stand in
`signoff/pending`, the verdict is not a pass, and that list says what is open and why.

While designing, one bench runs at one corner with
`signoff sim signoff/dewal.toml BENCH --corner tt` (BENCH is sp, noise, startup or function).
`make tone` runs the low range's 4 GHz single-tone sweep at tt, and `make tone-corners` at every
corner. Neither runs in CI.

## Files

| path | contents |
|---|---|
| ip/ | one subcircuit a block: dewal_input, dewal_load, dewal_buffer, dewal_bias, dewal_range; dewal_core wires them, dewal adds the coils and pads, ind_q10 is the coil model |
| benches/ | ngspice decks: sp, noise, startup, function |
| dewal/ | RF measurement code: Touchstone reading, K, Mu and Mu', band worst cases, noise figure, complex single-tone fit |
| design/ | gm/ID tables, the single-tone sweep, bench run times |
| signoff/ | dewal.toml, the locked limits and the pending list |
| tests/ | pytest cases; inputs we wrote are in tests/cases |
| doc/ | the design review record, the linearity record and one note per design failure |

The RF measurement code uses numpy and scikit-rf; the tests use pytest, and the sweep's plot uses
matplotlib.
