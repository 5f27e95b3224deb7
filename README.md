# Mobius-Vane

Mobius-Vane is a 5-bit passive switch-type phase shifter for one receive
channel of a 60 GHz phased-array radar chip on IHP SG13G2. It sits between
the LNA and the VGA, takes 50 ohm in and out, and sets the insertion phase in
steps of 11.25 degrees from five static CMOS control bits. It draws no DC
current beyond the leakage of its bit drivers.

```
rf_in ──[ pi180 ]─Lk─[ tee45 ]─Lk─[ tee11 ]─Lk─[ tee22 ]─Lk─[ pi90 ]── rf_out
            │              │            │            │           │
          bit4           bit2         bit0         bit1        bit3
```

The 180 and 90 degree stages switch between a high-pass and a low-pass pi
network through series switches. The three T stages switch between a bypass
and a low-pass T. In the bypass state the off shunt switch resonates with a
tank inductor at 60 GHz, so the shunt branch is open. The small stages sit
between the large ones, and series link inductors (Lk) turn the bypassed T
stages into an artificial 50 ohm line. Switches are sg13_lv_nmos with rppd
gate resistors, each bit has its own CMOS inverter, and the inductors are
lumped models with a Q of 10 at 60 GHz.

Every RF switch is simulated with the kit's RF card (`rfmode=1`), which puts
the source and drain junctions behind the substrate resistance. With the body
on `vss`, that resistance sets most of the loss. The chain was also trimmed to
meet every RF row on the quasi-static card, which an extracted layout may
fall back to.

## Pins

| pin | direction | function |
|---|---|---|
| `rf_in`, `rf_out` | RF | 50 ohm ports, at 0 V DC |
| `bit4` .. `bit0` | input | state word, written bit4 first; a 1 selects the lagging state of its stage |
| `vdd` | supply | control supply, 1.08 to 1.32 V |
| `vss` | ground | substrate and RF ground |

State 10110 is 180 + 45 + 22.5 = 247.5 degrees behind state 00000.

| bit | stage | state 0 | state 1 |
|---|---|---|---|
| bit4 | pi180 | high-pass pi | low-pass pi |
| bit3 | pi90 | high-pass pi | low-pass pi |
| bit2 | tee45 | bypass | low-pass T |
| bit1 | tee22 | bypass | low-pass T |
| bit0 | tee11 | bypass | low-pass T |

## Results

Every figure below is from the schematic with estimated wire loads, in
`signoff run signoff/mobius_vane.toml` of 2026-12-20 on this revision. No part
is drawn yet, so nothing here is extracted, although the specification holds
the RF rows on the extracted core. The wire estimate is 2 fF on every RF net
of a leaf cell and 2.5 fF at each wrapper port (5 fF for each interface
between stages).

| row | limit | tt | ss | ss_hot | ff |
|---|---|---|---|---|---|
| RMS phase error at 60 GHz (deg) | at most 8 | 0.84 | 1.69 | 1.71 | 2.66 |
| RMS gain error at 60 GHz (dB) | at most 2.5 | 0.65 | 0.70 | 0.80 | 0.70 |
| worst insertion loss at 60 GHz (dB) | at most 27 | 19.3 | 20.7 | 22.2 | 19.6 |
| input return loss, 57 to 64 GHz (dB) | at least 8 (stretch 10) | 15.1 | 13.5 | 14.2 | 13.3 |
| output return loss, 57 to 64 GHz (dB) | at least 8 (stretch 10) | 13.6 | 14.0 | 13.6 | 12.6 |
| ordered phase steps | 32 | 32 | 32 | 32 | 32 |
| gate settling to 10% (ns) | at most 5 | 1.72 | 2.02 | 2.08 | 1.51 |
| supply current, worst of 32 states (nA) | at most 50 | 18.1 | | | |
| input P1dB, worst state (dBm) | stretch, at least 5 | 11.3 | | | |

In the same run, all 40 fixed-seed mismatch samples at ss stayed within 8
degrees RMS phase error (the worst was 1.79 degrees), against a limit of 36
of 40. The row that compares the model with the whole chain is open, because
the model is not written yet. The worst loss is above the plan's 18 dB
budget, because the RF card loses more in each switch junction than the plan
assumed.

Each stage on its own 50 ohm bench at tt (`make stage STAGE=NAME`, schematic):

| stage | step (deg) | loss, state 0 / 1 (dB) | least return loss (dB) |
|---|---|---|---|
| pi180 | 179.50 | 4.81 / 4.44 | 16.6 |
| tee45 | 45.44 | 2.29 / 1.99 | 14.9 |
| tee11 | 11.66 | 1.38 / 1.22 | 15.2 |
| tee22 | 26.12 | 1.54 / 1.85 | 11.6 |
| pi90 | 86.94 | 7.11 / 8.12 | 6.7 |

The stages were trimmed in the cascade with their real neighbours, not on a
bare 50 ohm bench. tee22 reads long there, and pi90 matches its neighbours
rather than 50 ohm, so its input return loss on its own bench is low.

## Use

Two commands do all the set-up on a fresh machine. The first writes the
S-parameters of one state at typical and prints S21 at 60 GHz. The second
runs the tests and the sign-off.

```
make sparams STATE=10110
make test
```

| target | what it does |
|---|---|
| `make sparams STATE=10110 CORNER=ss` | Touchstone file of that state in `build/sparams/`, S21 at 60 GHz printed |
| `make phase-error VIEW=schematic CORNER=tt` | 32-state table of phase and gain error at a corner |
| `make stage STAGE=tee45 CORNER=tt` | one stage wrapper between 50 ohm ports, both states |
| `make test` | pytest on the measurement code, then `signoff run` on every configuration in `signoff/` |

Corners are tt (1.2 V, 27 C), ss (1.08 V, -20 C, passives wcs), ss_hot
(1.08 V, 85 C, wcs) and ff (1.32 V, 85 C, bcs). A whole `make test` took
3 minutes 16 seconds on 8 cores, in a run of `.ci/run` on a fresh clone.

## Sign-off

The project needs the `signoff` tool on the PATH. It runs the benches at every
corner and with mismatch, holds each figure to the specification's limit and
plants the faults listed in the configuration. Only a last line of
SIGNOFF PASS is signed off. Today the last line is SIGNOFF OPEN, because the
items in `signoff/pending` are not built yet. CI prints that list.

## Repository

| folder | contents |
|---|---|
| `circuits/` | one block a file: the five leaf stages, the lumped inductor, and the stage wrappers with the top cell |
| `benches/` | ngspice testbenches: chain, switching, idle, compression, one deck per stage and the three-T group |
| `mobius_vane/` | measurement code: node voltages to S-parameters, phase and gain error, compression |
| `signoff/` | sign-off configuration, the specification's limits and the pending list |
| `tests/` | pytest tests, generated cases and planted faults |
| `doc/` | design notes and the design review table |

Python packages are pinned in `requirements.txt` (scikit-rf, numpy, scipy,
pandas, matplotlib, pytest). ngspice 45, the SG13G2 kit under `$PDK_ROOT` and
`signoff` must already be installed.
