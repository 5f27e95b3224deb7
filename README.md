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

The drawn core is the three T stages with their switches, gate resistors,
shunt caps and bit inverters. It is drawn by a klayout.db script from the
kit's PCells, and every bench of the sign-off simulates it from its extracted
layout. The pi stages and the inductors stay schematic.

Every RF switch is simulated with the kit's RF card (`rfmode=1`), which puts
the source and drain junctions behind the substrate resistance. The
extraction keeps that parameter on every switch finger, so the schematic and
the extracted view use the same card.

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

The figures below come from `signoff run signoff/mobius_vane.toml` of
2026-12-20 on the revision that added this table, with the T stages simulated
from their extracted layout (capacitance only, RF card) and the pi stages,
the inductors and the bit buffers of the benches from their schematics. The
sign-off's own table says "met on the schematic" for every row, although its
summary line names only the pi stages and the buffers as schematic, so this
table names the view instead.

| row | limit | tt | ss | ss_hot | ff |
|---|---|---|---|---|---|
| RMS phase error at 60 GHz (deg) | at most 8 | 0.85 | 0.80 | 1.06 | 0.95 |
| RMS gain error at 60 GHz (dB) | at most 2.5 | 0.31 | 0.32 | 0.34 | 0.38 |
| worst insertion loss at 60 GHz (dB) | at most 27 | 19.0 | 20.2 | 22.0 | 19.1 |
| input return loss, 57 to 64 GHz (dB) | at least 8 (stretch 10) | 15.0 | 15.1 | 15.6 | 14.8 |
| output return loss, 57 to 64 GHz (dB) | at least 8 (stretch 10) | 14.9 | 15.9 | 16.5 | 15.0 |
| ordered phase steps | 32 | 32 | 32 | 32 | 32 |
| gate settling to 10% (ns) | at most 5 | 1.72 | 2.09 | 2.15 | 1.47 |
| supply current, worst of 32 states (nA) | at most 50 | 19.4 | | | |
| input P1dB, worst state (dBm) | stretch, at least 5 | 10.5 | | | |

In the same run all 40 fixed-seed mismatch samples at ss were within 8
degrees RMS phase error, against a limit of 36 of 40. `make mc VDD=1.08
TEMP=-20` on the same revision gave 40 of 40 with the worst sample at 0.86
degree. The stretch row on compression names the schematic at typical, and
the figure above is the extracted core's, because the configuration
simulates every bench with the drawn T stages. The row that compares the
model with the whole chain is open, because the model is not written yet.
The drawn core's own row, the least return loss of the three T stages in
cascade over 57 to 64 GHz and all 8 of their states, is 10.28, 10.12, 9.76
and 10.40 dB at tt, ss, ss_hot and ff against at least 8 dB
(`signoff run signoff/tee_core.toml`, same day).

The same chain with the schematic T stages (`make phase-error VIEW=schematic`,
RF card, no wire estimate in the T leaves):

| row | tt | ss | ss_hot | ff |
|---|---|---|---|---|
| RMS phase error at 60 GHz (deg) | 9.99 | 11.78 | 12.45 | 9.39 |
| RMS gain error at 60 GHz (dB) | 0.59 | 0.61 | 0.63 | 0.63 |
| worst insertion loss at 60 GHz (dB) | 17.1 | 18.3 | 19.4 | 17.2 |
| least return loss, either port (dB) | 13.4 | 13.9 | 14.5 | 13.5 |
| ordered phase steps | 29 | 28 | 30 | 30 |

The inductors and pi caps are trimmed against the extracted T stages. The
extraction splits each switch into single-finger devices and adds 6 to 18 fF
across each bypass switch, which moves every T stage, so the schematic view
of the T stages misses the phase rows and is kept only for comparison.

Each stage on its own 50 ohm bench at tt (`make stage STAGE=NAME`, T stages
extracted, same day):

| stage | step (deg) | loss, state 0 / 1 (dB) | least return loss (dB) |
|---|---|---|---|
| pi180 | 179.28 | 4.40 / 4.43 | 20.3 |
| tee45 | 43.80 | 2.54 / 2.45 | 15.6 |
| tee11 | 9.28 | 3.66 / 3.15 | 7.3 |
| tee22 | 19.98 | 4.46 / 4.22 | 6.8 |
| pi90 | 89.36 | 5.28 / 5.41 | 13.9 |

The stages are trimmed in the cascade with their real neighbours, not on a
bare 50 ohm bench, so the small T stages read short and poorly matched there.
The corner crossings are recorded in `doc/crossings.md`.

## Layout

Each T stage is its own cell, drawn by `make gds` into `build/gds/`. The
device sizes are read from the leaf's SPICE file. Every switch sits in its own
substrate-tap ring, the bypass switch is symmetric from `in` to `out` apart
from its single gate contact, and the RF rails are bare Metal1 with TopMetal1
pads. DRC has zero errors and LVS matches (`signoff run
signoff/tee_core.toml`).

| cell | area (um2) |
|---|---|
| tee45 | 1126.5 |
| tee11 | 1434.0 |
| tee22 | 1565.0 |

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
| `make phase-error VIEW=extracted CORNER=tt` | 32-state table of phase and gain error at a corner (`VIEW=schematic` for the schematic T stages) |
| `make stage STAGE=tee45 CORNER=tt` | one stage wrapper between 50 ohm ports, both states |
| `make gds` | the three T cells in `build/gds/` |
| `make mc VDD=1.08 TEMP=-20` | the chain's 40 fixed-seed mismatch samples at ss and that supply and temperature; prints how many are within 8 degrees RMS phase error and the worst |
| `make crossings SIM_JOBS=2` | each block's shortest bench at the four corner crossings, outside CI; writes `doc/crossings.md` |
| `make test` | pytest, then `signoff run` on every configuration in `signoff/` |

`make sparams`, `make phase-error` and `make stage` take `VIEW=extracted` by
default.

Corners are tt (1.2 V, 27 C), ss (1.08 V, -20 C, passives wcs), ss_hot
(1.08 V, 85 C, wcs) and ff (1.32 V, 85 C, bcs). A whole `.ci/run` took
20 minutes 17 seconds on 8 cores (62 CPU minutes), on a fresh clone with an
empty HOME on 2026-12-20. The compression bench on the extracted core is most
of it.

## Sign-off

The project needs the `signoff` tool on the PATH. It runs the benches at every
corner and with mismatch, holds each figure to the specification's limit and
plants the faults listed in the configuration. Only a last line of
SIGNOFF PASS is signed off. Today `signoff/tee_core.toml`, the drawn core
with its DRC, LVS, return-loss row and planted layout fault, ends SIGNOFF
PASS. `signoff/mobius_vane.toml` ends SIGNOFF OPEN, because the model and the
other items in `signoff/pending` are not built yet. CI prints that list.

## Repository

| folder | contents |
|---|---|
| `circuits/` | one block a file: the five leaf stages, the lumped inductor, and the stage wrappers with the top cell |
| `layout/` | the klayout.db script that draws the T core |
| `crossings/` | the crossing corners and the two configurations that include them |
| `benches/` | ngspice testbenches: chain, switching, idle, compression, one deck per stage and the three-T group |
| `mobius_vane/` | measurement code: node voltages to S-parameters, phase and gain error, compression, mismatch count, the crossing note and the netlist reader |
| `signoff/` | sign-off configuration, the specification's limits and the pending list |
| `tests/` | pytest tests, generated cases and planted faults |
| `doc/` | design notes, the design review table and the corner crossings |

Python packages are pinned in `requirements.txt` (scikit-rf, numpy, scipy,
pandas, matplotlib, pytest). ngspice 45, KLayout with its Python module,
Magic, Netgen, the SG13G2 kit under `$PDK_ROOT` and `signoff` must already be
installed.
