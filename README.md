# Mobius-Vane

Mobius-Vane is the phase-shifting part of each receive channel of a 60 GHz
phased-array radar chip on IHP SG13G2. It takes the LNA's output at 50 ohm,
sets the channel's insertion phase in 32 steps of 11.25 degrees, and gives
back a gain that does not move with the phase state. A 5-bit passive
switch-type phase shifter sets the phase. A variable-gain amplifier (VGA) on
the kit's SiGe HBTs follows it, and a small table logic gives the VGA a gain
code for each phase state, so the VGA makes up the loss that the state adds.

```
          bit4..bit0                         steer17..steer0
               |                                    ^
rf_in --[ mobius_vane: 5-bit phase shifter ]--[ vga_stage ]-- rf_out
                                                    |
state[4:0] --> [ gain_table: 32 words of 6 bits ] --+
                 clk, cs_n, sdi (serial writes), rst_n
```

In a chip the same state word drives the phase shifter's bits and addresses
the table. The table's reset contents flatten a typical chip. They are made
by `make table` from the phase shifter's and the VGA's two-ports at 60 GHz, in
the signed-off view of the switches, and a chip that follows the other view
gets its own contents through the serial port.

The signed-off figures are in the results below, each with its view and its
run. The phase shifter is drawn and simulated from its extraction. The VGA
is closed over the corners, mismatch and both views of the phase shifter's
switches, and is simulated from its schematics until its core is drawn. The
table logic runs from its gate-level netlist inside ngspice, and the kit's
stock OpenROAD flow takes it to a routed block that meets its timing at the
slow and fast corners. A real-number SystemVerilog model of the whole channel
agrees with the transistors at every corner.

## Results

The receive channel's figures below are from the `.ci/run` of revision
b5a0b68 on a fresh clone with an empty HOME (2026-12-21, 8 cores), which
gave the same figures to the printed digit as the run of 1659933, from
`signoff run` of `signoff/mobius_vane.toml` (the signed-off view of the phase
shifter's switches, on the reset contents) and of
`signoff/mobius_vane_merged.toml` (the merged view, on the merged contents).
The phase shifter is simulated from its extraction with every RF switch on
the RF card. The VGA is simulated from its schematics with estimated wire
loads, at the corner's `vcc` (2.0 V at tt, 1.8 V at ss and ss_hot, 2.2 V at
ff), with every MIM on the kit's RF model. `make table` made the reset
contents (codes 56 to 62) and `make table TABLE_VIEW=merged` the merged
contents (codes 39 to 62), both at tt on revision a49250e. signoff labels
every row of both configurations "met on the schematic", which is listed in
`signoff/pending`.

| row | limit | view | tt | ss | ss_hot | ff |
|---|---|---|---|---|---|---|
| RMS gain error of the 32 states at 60 GHz, channel (dB) | at most 0.15 at tt, 0.3 at every corner | signed off | 0.045 | 0.086 | 0.117 | 0.126 |
| | | merged | 0.056 | 0.108 | 0.292 | 0.141 |
| RMS gain error, phase shifter alone (dB) | | signed off | 0.24 | 0.21 | 0.27 | 0.34 |
| | | merged | 1.66 | 1.74 | 1.90 | 1.71 |
| RMS phase error of the channel less the phase shifter's own (deg) | within 0.5 (plan; a row in the merged view) | signed off | -0.09 | -0.02 | -0.02 | -0.11 |
| | | merged | 0.26 | -0.43 | 0.21 | 0.45 |
| RMS phase error, phase shifter alone (deg) | | signed off | 1.81 | 2.09 | 2.92 | 2.94 |
| | | merged | 0.98 | 2.42 | 2.18 | 2.51 |
| VGA mu, 10 to 200 GHz, every code | at least 1.05 | | 1.056 | 1.058 | 1.060 | 1.054 |
| VGA mu, 1 to 10 GHz, every code | above 1 | | 1.104 | 1.095 | 1.094 | 1.115 |
| VGA start-up after the `vcc` ramp (us) | at most 10 | | 0 | 0 | 0 | 0 |
| words read back wrong through the table and level shifters | 0 | | 0 | 0 | 0 | 0 |
| largest gain difference of any state, channel model against transistors (dB) | at most 0.1 | | 0.000 | 0.000 | 0.000 | 0.000 |

The rows are `flatten_typical` and `flatten_corners` (bench `rx`, in both
configurations), `flatten_phase` (`rx`, merged configuration),
`vga_stability` and `vga_stability_low` (`vga_sparams`), `vga_startup`,
`table_write_read` (`table_rw`) and `model_rx_agreement` (`model`). The table
logic's rows hold at one corner in the same run: no failed check
(`table_bench`), no routing violation (`table_flow_violations`), and a worst
slack over the slow and fast corners of 1.361 ns for setup and 0.129 ns for
hold (`table_setup_slack`, `table_hold_slack`). A start-up of 0 us means that the reference
current is within 10% of its final value before `vcc` reaches 90%. In the
merged view at ss_hot the phase shifter's own loss pattern moves 0.27 dB RMS
from its pattern at tt, where the table is calibrated (the chain beside `rx`
in the same run), so that corner has little margin. Row `vga_monotonic` (bench `vga_steps`, 20 fixed-seed
mismatch samples at tt) is 1 in every sample, and the smallest step over the
samples is 0.098 dB.

The VGA's own budgets from the same run (`vga_sparams`, `vga_startup`), and
from `signoff sim signoff/mobius_vane.toml vga_noise vga_compression --corner
tt` on revision b7221b3, whose circuits are those of the run:

| budget at 60 GHz | plan | tt | ss | ss_hot | ff |
|---|---|---|---|---|---|
| gain at code 63 (dB) | at least 10 at tt, 8 at every corner | **9.34** | **7.69** | **6.36** | 10.74 |
| range from code 63 down to the last step within 0.3 dB (dB), and that code | at least 6.5 | 6.80, 29 | 6.82, 29 | 6.82, 29 | 6.77, 29 |
| largest and smallest step, code 63 to 29 (dB) | 0.05 to 0.3, one sign | 0.283, 0.149 | 0.290, 0.145 | 0.296, 0.143 | 0.295, 0.144 |
| phase change, code 63 to 29 (deg) | at most 1 at every corner | 0.60 | 0.44 | 0.71 | 0.83 |
| input return loss at 60 GHz, and over 57 to 64 GHz, every code (dB) | at least 20 and 12 | 24.6, 17.8 | 20.9, 15.8 | 32.4, 19.2 | 31.7, 21.3 |
| output return loss, 57 to 64 GHz, every code (dB) | at least 10 at tt, 8 at every corner | **7.31** | **7.12** | **7.17** | **7.48** |
| `vcc` current of the stage (mA) | at most 10 at tt | 8.24 | 6.15 | 8.54 | 11.39 |
| noise figure at code 63 (dB) | at most 7 at tt | 4.34 | | | |
| gain drop at -15 dBm input, code 63 (dB) | under 1 at tt | 0.35 | | | |

Figures in bold miss the plan's budget. They are listed in `signoff/pending`
with their attempts. The figures of the phase shifter alone, in both views of
its switches, follow in its own section.

## Receive channel pins

The top cell `mobius_vane_rx` (`circuits/mobius_vane_rx.spice`) holds the
phase shifter and `vga_stage`. The table logic is a separate block
(`rtl/gain_table.sv`) whose steering outputs drive `steer17` to `steer0`.

| pin | direction | function |
|---|---|---|
| `rf_in`, `rf_out` | RF | 50 ohm ports, DC-blocked at `rf_out` |
| `bit4` .. `bit0` | input | phase state word, as in the phase shifter |
| `steer17` .. `steer0` | input | steering lines from the table, at `vdd` levels |
| `vdd` | supply | control supply, 1.08 to 1.32 V |
| `vcc` | supply | VGA supply, 1.8 to 2.2 V |
| `vss` | ground | substrate and RF ground |

## Phase shifter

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

Every stage is drawn, with its switches, gate resistors, caps, bleeds and
bit inverter, by a klayout.db script from the kit's PCells, and every bench of
the sign-off simulates the five leaves from their extracted layout. The
inductors stay lumped models outside the drawn cells.

Every RF switch is simulated with the kit's RF card (`rfmode=1`), which puts
the source and drain junctions behind the substrate resistance. The
extraction keeps that parameter on every switch finger, so the schematic and
the extracted view use the same card.

The sign-off's extraction simulates each multi-finger switch finger by
finger, and the RF card gives every finger the substrate resistance of a whole
device, so a split switch shows far more junction capacitance than the same
switch as one `ng` device. Which of the two the silicon follows is not known,
so the chain is held to the specification's RF rows in both views, the
finger-by-finger one of the sign-off and a merged one made from the same
extraction by `make merged`. The inductors and caps are centred between the
two views at every corner by `make trim`, which cascades the leaves' own
admittances in both views with the wrappers' inductors.

A real-number SystemVerilog model gives the chain's complex S-parameters for
any state and each bit's switching delay, from block runs of the five stage
wrappers at the same corner. The datasheet, `doc/datasheet.md`, is generated
from the sign-off run by `make datasheet`.

### Pins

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

### Results

Every figure below is simulated with all five leaf cells from their
extracted layout (capacitance only) and every RF switch on the RF card. The
signed-off view is the sign-off's own extraction, finger by finger
(`signoff run signoff/mobius_vane.toml`), and the merged view the same
extraction with each switch's fingers merged into one device (`signoff run
signoff/mobius_vane_merged.toml`). Both runs are those of the `.ci/run` of
revision b5a0b68 on a fresh clone, which gave the same figures to the digits
below as the earlier runs of c12297d, e22ebb5 and 1659933. The sign-off's own tables call every row "met on
the schematic", which is a labelling fault listed in `signoff/pending`, so
this table names the view instead.

| row | limit | view | tt | ss | ss_hot | ff |
|---|---|---|---|---|---|---|
| RMS phase error at 60 GHz (deg) | at most 8 | signed off | 1.81 | 2.09 | 2.92 | 2.94 |
| | | merged | 0.98 | 2.42 | 2.18 | 2.51 |
| RMS gain error at 60 GHz (dB) | at most 2.5 | signed off | 0.24 | 0.21 | 0.27 | 0.34 |
| | | merged | 1.66 | 1.74 | 1.90 | 1.71 |
| worst insertion loss at 60 GHz (dB) | at most 27 | signed off | 21.2 | 22.7 | 25.0 | 21.2 |
| | | merged | 18.9 | 20.4 | 21.9 | 18.9 |
| input return loss, 57 to 64 GHz (dB) | at least 8 (stretch 10) | signed off | 14.4 | 13.9 | 13.9 | 14.9 |
| | | merged | 13.4 | 12.2 | 12.5 | 15.8 |
| output return loss, 57 to 64 GHz (dB) | at least 8 (stretch 10) | signed off | 14.4 | 14.7 | 15.3 | 15.0 |
| | | merged | 10.1 | 10.4 | 10.9 | 10.2 |
| ordered phase steps | 32 | signed off | 32 | 32 | 32 | 32 |
| | | merged | 32 | 32 | 32 | 32 |
| smallest phase step (deg) | | signed off | 7.84 | 7.90 | 7.31 | 7.24 |
| | | merged | 7.87 | 4.09 | 6.17 | 7.91 |
| worst RMS phase error, 57 to 64 GHz (deg) | aim 4 | signed off | 3.80 | 4.89 | 4.34 | 4.32 |
| | | merged | 5.56 | 6.57 | 6.67 | 6.46 |

The trim aimed at 3 degrees RMS at 60 GHz and 4 degrees at every frequency
of the band, in both views at every corner. The first aim is met, with 2.94
degrees at worst. The band aim is missed in both views, by up to 0.9 degree
in the signed-off view (64 GHz) and 2.7 degrees in the merged view (57 GHz).
Before the retrim the merged view reached 11.6 degrees over the band and the
signed-off view 5.9 degrees. The merged view's gain error comes mostly from
pi90, whose low-pass state loses about 3 dB more than its high-pass state in
that view (design notes).

The other rows of the same sign-off run, in the signed-off view:

| row | limit | tt | ss | ss_hot | ff |
|---|---|---|---|---|---|
| gate settling to 10% (ns) | at most 5 | 1.68 | 2.02 | 2.09 | 1.45 |
| supply current, worst of 32 states (nA) | at most 50 | 19.2 | | | |
| input P1dB, searched state, schematic (dBm) | stretch, at least 5 | 11.16 | | | |
| model against chain, RMS phase difference (deg) | at most 2 | 0.00 | 0.00 | 0.00 | 0.00 |
| mismatch samples within 8 deg RMS at ss | 36 of 40 | | 40 | | |

The compression row names the schematic at typical, so it is judged in
`signoff/mobius_vane_schematic.toml`, where every leaf is its schematic. Its
search picked state 11000, the top of its ranking by the combined off-switch
swing, at 11.16 dBm. The recorded sweep of the eight states that the search
ranks worst and 11111, on the schematics at tt, found 11000 the worst of them
(compression records).

`make mc VDD=1.08 TEMP=-20` (2026-12-21 03:28 UTC on the design of revision ee4639a, signed-off
view) found all 40 fixed-seed mismatch samples within 8 degrees RMS phase
error, the worst at 2.13 degrees, against 36 of 40 required. `make crossings`
(started 02:56 UTC on the design of revision ee4639a, written on e22ebb5)
found no row missed at any crossing in the signed-off view, apart from
supply current at ff 85 C, which the specification holds at typical alone.
Its worst RMS phase error is 4.48 degrees (fast and hot at 1.08 V) and its
worst loss 23.0 dB (slow and cold with fast passives).

The drawn cells' own rows hold at every corner, DRC clean and LVS matched.
The three T stages in cascade give at least 9.28 dB return loss over 57
to 64 GHz and all 8 of their states (`signoff run signoff/tee_core.toml`),
and each pi stage alone in its wrapper at least 11.23 dB (pi180) and 10.32 dB
(pi90) (`signoff run signoff/pi_core.toml`), against at least 8 dB, in the
same CI run. Both are in the signed-off view.

The corner crossings are recorded in `doc/crossings.md` and the compression
runs in `doc/compression_records.md`. The datasheet, `doc/datasheet.md`,
gives every row at every corner with its run, the schematic figures for
comparison, and RMS phase and gain error from 57 to 71 GHz in both views.

## VGA

The VGA is a common-emitter npn13G2 input device (four one-emitter instances,
6.4 mA at tt in `vga_startup` of the run above) with inductive degeneration,
whose collector current is split among cascodes on a shared line. 14
one-emitter cascodes always send their current to the output load. Above them
hang 17 steering cells of one emitter a side and one cell whose emitters sit
behind resistors that halve its share. Each cell is a pair of cascodes, one to
the load and one (the dump) to `vcc`. Thick-oxide pMOS switches tie one base
of each pair to `cas` and the other to `cas_off`, 0.3 V lower, so every cell
sends all of its current to one side. A unit is half an emitter's current: 28
units always reach the output, and the cells add 2 units each and 1 unit. One
more 1-unit cell is held on beside the fixed group, because at 60 GHz the law
came out half a unit steeper than the count of units. The gain code k (28 to
63) is the number of units that the lines send to the output, and the gain
follows about 20 log10((k + 1) / 64).

Every HBT is its own one-emitter instance, so that each carries its own
mismatch draw and the drawn core will match its schematic device by device.
Every MIM on an RF node or a decoupling node is the kit's RF MIM model,
17 um where it decouples, because that plate resonates with its own feed
inductance near 60 GHz. The shared line always carries the whole current, so
the input match does not move with the code. A 150 pH inductor from the
shared line to a return plate resonates the off devices' capacitance there,
which keeps the phase within 1 deg over the gain range at every corner.

| block | file | contents |
|---|---|---|
| `vga_amp` | `circuits/vga_amp.spice` | input device, the fixed group, the held-on cell and the 18 steering cells with their switches and base caps, the shared line's return plate, DC blocks, output bleed |
| `vga_bias` | `circuits/vga_bias.spice` | PTAT reference with its start-up, the replica that sets the input device's base, `cas` and `cas_off` |
| `vga_shift` | `circuits/vga_shift.spice` | 18 level shifters from `vdd` to `vcc`, true and complement outputs |
| `vga_stage` | `circuits/mobius_vane_rx.spice` | the three blocks with the input match, degeneration, shared-line, load and output inductors (lumped, Q = 10) |

The steering lines are a thermometer code. `steer0` drives the 1-unit cell
and is set for odd codes. `steer1` to `steer17` drive the 2-unit cells in
order, and line i is set when i is at most (k - 28) / 2, rounded down. Every
code below 28 sets no line. A line at 1 sends its cell to the output.

## Gain table

`rtl/gain_table.sv` holds 32 words of 6 bits, one gain code per phase state,
read combinationally by `state` and decoded to the 18 steering lines. Words
are written through a 3-wire serial port, and an asynchronous active-low
`rst_n` loads the reset contents from `rtl/gain_table_reset.mem`, which
`make table` writes.

| port | direction | function |
|---|---|---|
| `clk` | input | serial clock, up to 50 MHz |
| `rst_n` | input | asynchronous reset, loads the reset contents |
| `cs_n` | input | frame select, low for one write, a rising edge writes the word |
| `sdi` | input | serial data, address then data, most significant bit first |
| `state[4:0]` | input | phase state, the word's address for reading |
| `steer[17:0]` | output | steering lines of the addressed word, each driving one level shifter |

A frame is 11 bits shifted in from `sdi` on rising `clk` while `cs_n` is low.
The word is written when `cs_n` rises after exactly 11 rising edges, and a
frame of any other length changes no word.

| bits of the frame | contents |
|---|---|
| 1 to 5 | address, the phase state, most significant bit first |
| 6 to 11 | gain code k, most significant bit first |

The host launches `sdi` on the falling edge of `clk`. `cs_n` falls at least
half a period before the first rising edge of a frame and rises at least half
a period after its last one. The flow's constraints (`flow/gain_table.sdc`)
time the logic to this protocol at the kit's slow and fast corners with a 5%
derate.

| path | constraint |
|---|---|
| `sdi` into the shift register and bit count | `clk` at 20 ns, input delay 5 ns after the falling edge |
| shift register and bit count into the words | `cs_n` a clock of its own, rising and falling halfway between rising edges of `clk` |
| `state` to `steer17` .. `steer0` | within 5 ns, port to port, each line loaded with 20 fF (one level shifter's input) |
| release of `rst_n` | recovery and removal on both clocks, input delay 5 ns after the falling edge of `clk` |

The kit's stock OpenROAD flow takes the table from its RTL to GDS (`make
table-flow`, configuration and scripts in `flow/`), with the flow's settings
for this kit: the slow and fast corners' Liberty, clock-tree clusters of 8,
the cells' own track pitches and fill cells without decaps. The routed block
meets every constraint.

| figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) |
|---|---|---|
| worst setup slack, derated (ns) | 1.361 | 3.502 |
| worst hold slack, derated (ns) | 0.306 | 0.129 |
| `state` to `steer` (ns, limit 5) | 3.639 | 1.499 |

These figures are from the `gain_table_flow` bench in the `.ci/run` of
revision b5a0b68 on a fresh clone (2026-12-21), timed on the routed layout
with the flow's own extraction of its wires, which also found no routing
DRC violation, unrouted net or antenna violation. The routed block has 1024
standard cells, 208 of them flip-flops, and 5620 fill cells, on a die of
234.9 um square at 49% utilisation (`doc/gain_table_layout.png`, the flow's
own picture of that run). The flow and the bench's own checks took 3 min
20 s and about 5 CPU minutes on this machine with two threads (`signoff sim
signoff/mobius_vane.toml gain_table_flow`, revision d20c814). Detailed
routing is most of it.

The table's own checks run in Icarus. `gain_table_tb` is a self-checking
testbench: every word read after reset, patterns written and read at every
address, frames cut short or too long, and clock edges between frames. The
reset test (`gain_table_reset_tb`) starts from power-up with every flip-flop
unknown and asserts `rst_n` before any clock edge. It fails on any unknown or
floating steering line in reset and on any word that does not read back as
its contents file after release. Both run on the RTL and on the gate-level
netlist, each with the reset contents and with a test file of distinct
contents, in the `gain_table` bench (row `table_bench`, the count of failed
checks) and in `make table-check`. `make table-synth` maps the logic on the
kit's standard cells with Yosys and compiles the netlist for ngspice's
`d_cosim`, which the `table_rw` bench uses to write and read the table
through the level shifters at every corner.

### Contents of a chip

The silicon follows one of the two views of the phase shifter's switches,
and we cannot tell which before a chip is measured. The table is therefore
calibrated in both views at tt, and each chip gets the contents of the view
that it follows.

| file | view | written by | reaches the table |
|---|---|---|---|
| `rtl/gain_table_reset.mem` | signed-off | `make table` | at every reset |
| `rtl/gain_table_merged.mem` | merged | `make table TABLE_VIEW=merged` | through the serial port |

Both targets run the chain bench in the view's own configuration and
`vga_sparams` in the signed-off one, because the VGA is the same in both
views. The codes come from the same generator. The merged target makes its
netlists with `make merged` first. Each file's header names its runs and
revision. The `rx` bench holds the channel to the flattening rows on the
reset contents in `signoff/mobius_vane.toml` and on the merged contents in
`signoff/mobius_vane_merged.toml`.

We choose the view from the channel's S21 at 60 GHz in all 32 states,
measured with the reset contents at 1.2 V `vdd`, 2.0 V `vcc` and room
temperature. With those contents the two-port cascade at tt predicts an RMS
gain error of 0.045 dB for a chip that follows the signed-off view and 1.65 dB
for one that follows the merged view, and the merged contents bring the
second to 0.056 dB (the chain bench in both views and `vga_sparams` at tt,
revision a49250e). A chip near the first figure keeps its reset
contents. A chip near the second gets the merged contents.

Each word is written in one frame while `cs_n` is low: the state's 5 address
bits and then its 6-bit code, most significant bit first, shifted in from
`sdi` on rising `clk`. The word is taken at the rise of `cs_n` (state 01110
with code 62 is the frame 01110 111110). The merged contents take 32 frames.
A reset loads the reset contents again, so a chip that follows the merged view
must have its contents written after every reset and power-up.

## Model

`model/mobius_vane.sv` is a real-number model of the whole chain. For the
state on its bit pins and a frequency point of its parameter file it gives the
chain's four S-parameters. Each stage's two-port S-parameters in its state
are turned into a transfer matrix, the five are multiplied in signal order,
and the product is turned back into S. A bit change reaches the cascade after
that bit's switching delay, as a transport delay.

| port | direction | function |
|---|---|---|
| `bits[4:0]` | input | state word, bit4 the 180 degree stage |
| `point` | input | frequency point of the parameter file |
| `frequency_hz` | output | frequency of that point |
| `s11_re` .. `s22_im` | output | real and imaginary parts of S11, S21, S12 and S22 |
| `valid` | output | 1 once the file is read, every bit has arrived and the point exists; the reals are NaN otherwise |

The parameter file is plain text, one item a line, and the model stops with a
message on any line that it cannot read or any item that is missing or given
twice.

| line | meaning |
|---|---|
| `points N` | number of frequency points |
| `frequency K F` | point K is at F Hz, increasing with K |
| `delay B T` | bit B switches after T ps, more than 0 |
| `stage NAME STATE K ...` | S11, S21, S12 and S22 of a stage wrapper in a state at point K, real then imaginary |
| `end` | the file is complete |

The model bench (`model` in `signoff/mobius_vane.toml`) runs at every corner.
It simulates each stage wrapper in both states on its stage bench, takes each
bit's delay from a 42 ns transient of its own wrapper (the slowest gate of
the stage to settle within 10% of the supply), and simulates the whole chain
on the chain bench. It then writes the parameter file, runs the model in
Icarus Verilog for the 32 states, and compares the two at 60 GHz. The row
`model_agreement` holds the RMS over the 32 states of the wrapped phase
difference between model and chain to at most 2 degrees. The top cell is only
the cascade of the wrappers, so the two agree to rounding.

`make model-check` lints the model and its testbenches with Verilator and runs
the self-checking testbench on two parameter files with known answers:
matched lines whose phases and losses must add, with every bit's delay seen to
the picosecond, and mismatched pairs whose cascade is worked out by hand in the
testbench. Seventeen damaged files and a missing one must each stop the model
with its own message. The model bench's own test compares the model with a
scikit-rf cascade of reflective, lossy and non-reciprocal stages.

### Receive channel

`model/mobius_vane_rx.sv` extends the model to the receive channel. It holds
`mobius_vane` for the phase shifter and cascades the VGA stage's two-port
behind it, at the gain code that the table gives the state. The codes are
read from the table's reset contents with `$readmemh`, as the logic reads
them, and a code under 28 runs at 28, as the VGA does. The two models share
their complex arithmetic and their conversions from S to T and back
(`model/two_port.sv`). The code follows the state word at once, because no
bench gives the settling of the level shifters and the cells behind them.

| port | direction | function |
|---|---|---|
| `bits[4:0]` | input | state word, also the table's address |
| `point` | input | frequency point of the parameter files |
| `frequency_hz`, `s11_re` .. `s22_im`, `valid` | output | as in `mobius_vane`, for the whole channel |
| `gain_code` | output | code that the VGA runs at |

The phase shifter's parameter file is given with `+params=`, the VGA's with
`+vga=` and the contents with `+contents=`. The VGA's file has the
`points`, `frequency` and `end` lines of the phase shifter's, on the same
frequencies, and one line for each code and point in place of the stage and
delay lines. The model stops with its own message on any line that it cannot
read, an item that is missing or given twice, a grid that is not the phase
shifter's, a contents file that is not 32 hexadecimal words, or a code that
the contents use and the file lacks.

| line | meaning |
|---|---|
| `code C K ...` | S11, S21, S12 and S22 of the VGA stage at code C and point K, real then imaginary |

The model bench also simulates the VGA stage alone (`benches/vga_codes.sp`)
at the distinct codes of the reset contents on the chain's grid, runs the
channel model for the 32 states, and simulates the receive channel on
transistors at 60 GHz alone, one AC point a state. The row
`model_rx_agreement` holds the largest difference of any state's gain
between model and transistors to at most 0.1 dB.

| figure at 60 GHz | tt | ss | ss_hot | ff |
|---|---|---|---|---|
| largest gain difference of any state, model against transistors (dB) | 0.000000 | 0.000000 | 0.000000 | 0.000001 |
| RMS phase difference (deg) | 0.000001 | 0.000000 | 0.000000 | 0.000006 |
| RMS gain error of the channel, model and transistors alike (dB) | 0.045 | 0.086 | 0.117 | 0.126 |

The figures are from the model bench in the `.ci/run` of revision b5a0b68,
in the signed-off view: the phase shifter's five leaves from the sign-off's
finger-by-finger extraction with every RF switch on the RF card
(`rfmode=1`), and the VGA from its schematics at the corner's `vcc` (2.0 V
at tt, 1.8 V at ss and ss_hot, 2.2 V at ff). The model's two-ports come from
the same netlists. Model and transistors agree to rounding, because the channel on transistors
is the same cascade of linear two-ports. The row still catches a wrong code,
port order or corner in the model's inputs. With bit0 and bit1 crossed in the
top cell (the planted fault of `model_agreement`), the largest gain
difference was 0.116 dB and the RMS phase difference 9.66 deg at tt (the
model bench on a patched copy of revision cc6cdd9).

`make model-check` runs the channel's testbench too: a matched VGA behind
the matched lines and a reflective VGA behind the hand-worked pairs, with a
contents file whose codes differ from state to state and include words under
28. Damaged or missing VGA files and contents files must each stop the
channel model with its own message.

## Array budget

`python3 -m mobius_vane.array_budget FILE` reads S21 of the 32 states at
60 GHz from a model run's `model_sparams.txt` and gives the extra scan loss of
a 16-element lambda/2 uniform linear array. For each scan angle, element n
takes the state whose ideal phase k x 11.25 degrees is nearest its lag of
180 n sin(theta) degrees, modulo 360, and a lag halfway between two states
takes the smaller. The loss at an angle is -10 log10(|AF|^2 / (N sum |w|^2)),
so the common insertion loss does not count and an ideal shifter shows only
its quantisation loss. The scan runs from -60 to +60 degrees in 0.1 degree
steps, and `scan_loss_db` is the mean loss over it.

With `--limits` the same is done for a fixed-seed set of 32 gains at the
specification's limits, 8 degrees RMS phase error and 2.5 dB RMS gain error,
made independent of each other and of how often each state is used over the
scan. That set gives 0.38 dB against the 0.5 dB goal
(`python3 -m mobius_vane.array_budget --limits`), and an ideal 5-bit shifter
gives 0.012 dB (`scan_loss` on exact 11.25 degree steps). The model of the
extracted chain at ss (T stages on the RF card) gives 0.019 dB, 0.037 dB at
worst near broadside
(`make budget CORNER=ss`, 2026-12-20). The Gaussian estimate of about 0.44 to 0.46 dB is
higher because it leaves out the power that random errors still add to the
beam (a 1/N term with 16 elements) and the first element, which always sits
on state 00000.

## Layout

Each stage is its own cell, drawn by `make gds` into `build/gds/`. The
device sizes are read from the leaf's SPICE file. Every switch sits in its own
substrate-tap ring, every series switch is symmetric from one RF terminal to
the other apart from its single gate contact, and the RF rails are bare Metal1
with TopMetal1 pads. DRC has zero errors and LVS matches (`signoff run
signoff/tee_core.toml` and `signoff run signoff/pi_core.toml`).

In a pi cell the two input switches are stacked on the left and the two
output switches on the right, the input pair drawn mirrored so that all four
gates face the gap between them. That gap holds the four gate resistors and
the two control trunks. One TopMetal1 strip joins the facing collectors of
`in`, and one those of `out`. The high-pass cap sits above the gap, each
low-pass cap below its switch, and each bleed beside the outer side of its
column.

| cell | size (um) | area (um2) |
|---|---|---|
| pi180 | 37.90 x 55.87 | 2117.5 |
| tee45 | 27.29 x 41.07 | 1120.8 |
| tee11 | 35.45 x 41.16 | 1459.1 |
| tee22 | 38.51 x 40.66 | 1565.8 |
| pi90 | 35.08 x 61.48 | 2156.7 |

The areas come from `signoff run signoff/pi_core.toml` and `signoff run
signoff/tee_core.toml` in the CI run of revision e22ebb5, and the sizes from
`make gds` on the same design. The cap sizes, and so the cells,
follow the trim.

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
| `make gds` | the five stage cells in `build/gds/` |
| `make merged` | the sign-off's extraction of every drawn cell with each switch's fingers merged into one device, in `build/merged/` |
| `make trim TRIM_ROUNDS=2 SIM_JOBS=6` | outside CI: each round draws and extracts the cells, simulates every leaf's admittance in both views at the four corners (`trim/`, bench `leaf_ports`), centres the inductors and caps and writes them into `circuits/`; then the chain bench in both views |
| `make mc VDD=1.08 TEMP=-20` | the chain's 40 fixed-seed mismatch samples at ss and that supply and temperature; prints how many are within 8 degrees RMS phase error and the worst |
| `make crossings SIM_JOBS=2` | each block's shortest bench at the four corner crossings, and the VGA's start-up, level shifters, noise and steps at those and two crossings of `vcc` alone, outside CI; writes `doc/crossings.md` |
| `make model-check` | Verilator lint, then the self-checking testbenches of the phase shifter's and the channel's models on their known answers and damaged files |
| `make budget CORNER=ss` | the model bench at that corner, then the scan loss of its 32 gains and of the specification's limits |
| `make compression-rank` | the compression bench's small-signal search alone at tt; prints the eight states with the largest combined off swing and their `SWEEP_STATES` list |
| `make compression-sweep SWEEP_JOBS=8` | input P1dB of all 32 states at tt on the extracted core, outside CI, or of a `SWEEP_STATES=31,30,...` list, on the schematics with `VIEW=schematic`; rewrites `doc/compression_records.md` |
| `make compression-ff` | the compression bench with its own state search at ff, outside CI; rewrites `doc/compression_records.md` |
| `make datasheet` | `doc/datasheet.md` and its plots in `doc/datasheet/`, from the sign-off runs of both views of the switches, of the compression configuration and of the T and pi cores (reused when their report.json exists) and its own schematic, idle and band runs |
| `make table` | the chain and `vga_sparams` at tt, then the table's reset contents in `rtl/gain_table_reset.mem` |
| `make table TABLE_VIEW=merged` | the same on the merged view's chain, then the merged contents in `rtl/gain_table_merged.mem` |
| `make table-check` | Verilator lint, then the `gain_table` bench into `build/table/`: the self-checking testbench and the reset test on the RTL and the gate-level netlist, with both contents files |
| `make table-flow` | the kit's stock OpenROAD flow from the RTL to GDS in `build/table_flow/`, the figures of the `gain_table_flow` bench, then the self-checking testbench and the reset test on the routed netlist |
| `make table-synth` | the table's gate-level netlist on the kit's cells and its `d_cosim` object in `build/table/` |
| `make test` | pytest, `make model-check`, `make table-check`, then `signoff run` on every configuration in `signoff/` |

`make sparams`, `make phase-error` and `make stage` take `VIEW=extracted` by
default.

Corners are tt (1.2 V, 27 C), ss (1.08 V, -20 C, passives wcs), ss_hot
(1.08 V, 85 C, wcs) and ff (1.32 V, 85 C, bcs). The VGA's supply `vcc` is
2.0 V at tt, 1.8 V at ss and ss_hot, and 2.2 V at ff.

A whole `.ci/run` took 16 minutes 40 seconds on 8 cores and 80.9 CPU minutes
(user and system time summed over cores), on a fresh clone of revision
3f4e3bc with an empty HOME on 2026-12-21, with nothing else running on the
machine. That is the largest of the two runs of this step. The run of
b5a0b68 took 16 minutes 10 seconds and 74.5 CPU minutes, and both gave the
same figures to the last printed digit in both views. The wall time varies between machines and with their load, and the
CPU time between runs too. The CPU time is what bounds a run on a machine
with fewer cores, about 40 to 50 minutes on 2 cores. The largest parts are
the 40 mismatch samples of the chain, the receive-channel bench in both
views, the 20 mismatch samples of `vga_steps`, the model bench and the
table's write and read.

The table logic and the channel model added about 15 CPU minutes, measured
one corner at a time before they landed:

| addition | CPU time | runs in CI | CPU minutes |
|---|---|---|---|
| `gain_table_flow`, the stock flow and its checks | 298 s | once | 5.0 |
| channel side of the model bench | 71 to 81 s a corner | 4 corners, and 4 more under the crossed-bits fault | about 10 |
| `gain_table`, the testbenches at RTL and gate level | 6 s | once, and once under its fault | 0.2 |

The runs behind these figures are `signoff sim` of each bench at tt, on
revisions d20c814 (flow), cc6cdd9 (model, against the bench before it on
b71e143) and e28656a (logic). The largest CI run seen before this step took
88.6 CPU minutes, on revision a7dc8f2 and on another machine, where the runs
here took 79 to 83. A machine as slow as that one would take about 104 CPU
minutes with these additions, over the 100 minutes that CI is budgeted, so
the step that draws the VGA's core measures the whole run again before it
adds its own benches.

## Sign-off

The project needs the `signoff` tool on the PATH. It runs the benches at every
corner and with mismatch, holds each figure to the specification's limit and
plants the faults listed in the configuration. Only a last line of
SIGNOFF PASS is signed off. There are five configurations:

- `signoff/mobius_vane.toml`, every row of the specification with the model
  bench, the VGA's stability, start-up and steps under mismatch
  (`vga_monotonic`, 20 fixed-seed samples at tt), the receive channel's
  flatness rows on the reset contents, the table's write and read in ngspice,
  the table logic's testbenches (`gain_table`) and its stock OpenROAD flow
  (`gain_table_flow`), the channel model's agreement, and four planted
  faults: pi180's two high-pass switches on one gate net and resistor, in its
  schematic and layout, caught by `function_typical`; bit0 and bit1 crossed
  in the top cell, caught by `model_agreement`; the VGA's start-up device
  with its drain cut, caught by `vga_startup`; and the table's words taken at
  the fall of `cs_n` instead of its rise, caught by `table_bench`.
- `signoff/mobius_vane_schematic.toml`, the compression row with every leaf
  of the phase shifter from its schematic. signoff judges a configuration of
  this kind only with a binding row, so the schematic chain is held there to
  the specification's 27 dB loss limit.
- `signoff/mobius_vane_merged.toml`, the chain's RF rows at the specification's
  limits in the merged view of the switches, and the receive channel on the
  merged contents, held to the same flattening limits and to a change of RMS
  phase error within 0.5 deg. `make test` builds its netlists with
  `make merged` first.
- `signoff/tee_core.toml`, the three T stages with their DRC, LVS,
  return-loss row and planted layout fault.
- `signoff/pi_core.toml`, pi180 and pi90 with their DRC, LVS and each stage's
  own return loss in its wrapper.

CI prints `signoff/pending`. It holds two `tool:` items (how signoff labels
the view of its rows, and the finger-by-finger split of its extraction, for
which the merged view stands in), the VGA's budgets that are still missed,
with their best figures and the attempts made, and the parts of the receive
channel that are not built yet: the VGA's layout and the datasheet of the
whole channel.

## Repository

| folder | contents |
|---|---|
| `circuits/` | one block a file: the five leaf stages, the lumped inductor, the stage wrappers with the phase shifter's top cell, the three VGA blocks, and `vga_stage` with the receive channel's top cell |
| `rtl/` | the gain table in SystemVerilog, its synthesis script, its testbench and reset test, the `d_cosim` top, and the reset and merged contents that `make table` writes |
| `flow/` | the gain table's configuration, constraints and scripts for the kit's stock OpenROAD flow |
| `layout/` | the klayout.db script that draws the five stage cells, and the picture of all five for the datasheet |
| `model/` | the real-number SystemVerilog models of the phase shifter and of the receive channel, their shared two-port package, the sweep for the model bench and the self-checking testbench |
| `crossings/` | the crossing corners and the two configurations that include them |
| `records/` | the configuration of the recorded compression runs |
| `benches/` | ngspice testbenches: chain, the chain from 57 to 71 GHz (`chain_band`, read by no row), switching, idle, compression, one deck per stage, the three-T group, the leaves' port admittances for the trim (`leaf_ports`), the VGA's S-parameters, noise, start-up, compression and steps at 60 GHz (`vga_steps`), the level shifters, the VGA stage at the table's codes for the model (`vga_codes`), the receive channel (`rx`) and the table's write and read (`table_rw`) |
| `mobius_vane/` | measurement code: node voltages to S-parameters, phase and gain error, compression, mismatch count, the model bench, the array budget, the crossing note, the datasheet, the netlist reader, the finger merge of the second view, the trim, the VGA's figures (mu, steps, compression, steps under mismatch), the receive-channel bench, the table's contents and generator, the table bench's stimulus, and the logic's testbench and flow benches |
| `signoff/` | sign-off configurations, the specification's limits and the pending list |
| `trim/` | the two configurations of the trim's leaf runs, one for each view of the switches |
| `tests/` | pytest tests, generated cases and planted faults |
| `doc/` | the datasheet with its plots, design notes, the design review table, the corner crossings and the compression records |

Python packages are pinned in `requirements.txt` (scikit-rf, numpy, scipy,
pandas, matplotlib, Pillow for the datasheet's plots, pytest). ngspice 45, KLayout with its Python module,
Magic, Netgen, Yosys with its built-in `read_slang`, the SG13G2 kit under
`$PDK_ROOT` and `signoff` must already be installed, and ngspice must have
XSPICE with `d_cosim` and Icarus's `ivlng.vpi`. Icarus Verilog and Verilator
are taken from apt by `.ci/run` when they are missing.
