# Design notes

Each entry is a design failure met while building the chain, with its cause and
the fix that went in. Figures are schematic, from the bench named in the entry.

## Shared gate net bridged the pi stages

With the first cut of pi180 at the architecture's starting values, the
low-pass state lost 37 dB at 60 GHz on its stage bench (`stage_pi180`, tt),
and pi90 lost 13 dB. Narrower switches made it better, which pointed at the
off path rather than the on path.

- Cause: the two series switches of each path shared one gate net behind one
  rppd resistor. At 60 GHz that resistor isolates the net, so the gate-source
  and gate-drain capacitances of the two off switches formed a capacitive
  bridge from `in` to `out`. Its leading phase cancelled the lagging
  low-pass path.
- Fix: each switch got its own gate resistor to the driver node, which is a
  low impedance at RF. The low-pass state of pi180 came back to 3.8 dB loss.
  The same slip is kept as the planted fault `pi180_shared_gate`.

## Starting element values missed every stage

The architecture's element values are ideal 50 ohm networks. With the
switches in place the stages came out wrong on their own benches (scratch
runs of the stage benches at tt): tee45
11 dB input return loss in the bypass state, tee22 16.6 degrees for 22.5,
tee11 9.2 degrees for 11.25, pi90 76.8 to 100.7 degrees depending on switch
width.

- Cause: the off capacitance and on resistance of the switches and the junction
  inductors move every element, as the plan expected.
- Fix: each stage was first trimmed alone on its stage bench, by least squares
  on its step error, return loss in both states and loss difference. The five
  stages were then trimmed together on the chain bench, on all 32 phase and
  gain errors, the return loss and the worst loss (see the next entries for the
  corners and models). The trims ran as scratch scripts outside the
  repository. Their result is what the circuit files hold.

## Gate settling over its budget

With 8 kohm rppd gate resistors (l = 15 um) the worst gate settled to 10%
in 3.05 ns at tt and 3.46 ns at ss (`switching` bench). That met the
specification's 5 ns but not the plan's 2.3 ns at ss.

- Cause: the gate time constant came out near 1.3 ns rather than 1 ns,
  because the widest low-pass switches of pi90 (76 um) carry about 170 fF of
  gate capacitance each.
- Fix: the gate resistors were shortened to l = 10 um (about 5 kohm), still
  more than 50 times the reactance of the smallest gate at 60 GHz. The worst
  gate then settled in 2.89 ns at ss and 2.99 ns at ss_hot. Loss rose by
  0.08 dB and the RMS phase error moved by less than 0.1 degree.
- After the retrim for the RF model the bypass switches of tee22 and tee11
  grew to 163 and 132 um. Each gate resistor is now sized against its own
  switch (l = 600 um^2 / W, from 3 um to 10 um), so every gate has about the
  same time constant. The worst gate settles in 2.02 ns at ss and 2.08 ns at
  ss_hot (`switching`, `signoff sim`).

## Compression bench read a false gain

With a transient step of 1/40 of a period, the low-power gain of the
compression sweep sat 2.4 dB away from the AC gain of the same state, so the
1 dB point was meaningless.

- Cause: gear integration at 40 points a period damps a 60 GHz signal
  noticeably across five lossy stages.
- Fix: the step is 1/160 of a period, and the report refuses a result when the
  low-power transient gain is more than 0.5 dB from the AC gain. That check
  also catches a source amplitude that is off by a factor of 2.

## Quasi-static switch model hid the substrate loss

The first trim used sg13_lv_nmos with its default quasi-static card. Simulated
with the kit's RF card instead (`rfmode=1` on every switch), the same chain
lost 26.9 dB in its worst state at tt and 28.6 dB at ss_hot, above the 27 dB
limit. Its output return loss fell to 4 dB and its RMS phase error rose to
7.8 degrees (scratch runs of the chain bench at all four corners).

- Cause: the RF card puts each source and drain junction behind a junction
  resistance and a bulk resistance, and adds gate resistance and
  non-quasi-static charge. With the body on `vss`, every junction capacitance
  that the junction, link and tank inductors were tuned against is then lossy.
  The worst stage was pi90, whose low-pass state lost 12.8 dB with 3.5 dB
  return loss on its own bench.
- Fix: every RF switch now carries `rfmode=1`, so all benches and the sign-off
  simulate the RF card. The chain was trimmed again on the RF card at all four
  corners, and on the quasi-static card at ss_hot and ff as well, with every
  state's loss held below 21 dB where reachable. The result meets every RF row
  on both cards at every corner. On the RF card, the worst loss is 22.2 dB
  at ss_hot and the worst RMS phase error is 2.7 degrees at ff. On the
  quasi-static card they are 17.4 dB and 2.3 degrees (scratch runs of the
  chain bench at all four corners). Inductors were then held below 1 nH,
  which was later found too large for a spiral (next entry).
- The question of which card an extracted switch gets is answered in the
  entry on the drawn core: the extraction keeps `rfmode=1`.

## Tanks near a nanohenry

The first cut held its inductors below 1 nH and called that well clear of
self-resonance. A spiral of about 1 nH in this metal stack resonates with its
own winding capacitance near 60 GHz, which the lumped Q = 10 model cannot
show. The tee11 tank was 994 pH, the tee22 tank 664 pH and pi90's high-pass
arms 1000 pH.

- Cause: the T shunt switches were narrow (12.5 and 9.5 um), so their off
  capacitance, about 7 and 10 fF, needed a large tank to resonate at 60 GHz.
  The same tanks made the chain fragile. Dropping only the 2 fF wire estimate
  from the T leaves moved the worst loss at tt from 19.4 to 21.1 dB and the
  RMS phase error from 0.86 to 1.72 degrees, because each tank had drifted
  off its resonance (scratch nodal cascade of ngspice leaf Y-parameters,
  which matched the chain bench within 0.01 degree and 0.02 dB at tt).
- Fix: every inductor is now at most 500 pH, and `tests/test_netlist.py`
  fails the build on a larger one. The tee11 shunt switch went to 28 um and
  the tee22 shunt switch to 18 um, so their tanks land at 446 and 445 pH.
  pi90's high-pass arms are 408 pH. The inductors and the pi caps were
  trimmed again in the cascade at all four corners, first on the schematic
  and then against the extracted core (next entry).

## The drawn core moved every T stage

With the T stages drawn and extracted, the chain trimmed on the schematic gave
8.6 degrees RMS phase error and 19.8 dB worst loss at tt, against 0.80 degree
and 14.6 dB on the schematic (`signoff sim ... chain --corner tt` with and
without `--schematic`, every switch on the RF card in both views). The three T stages alone between 50 ohm ports
(`tee_group`, 8 states) fell to 3.6 dB return loss (scratch cascade, all four
corners within 0.2 dB of each other).

- Cause: two effects of about the same size. The extraction splits every
  multi-finger switch into single-finger devices, each with its own RF
  substrate network, which added about 2 dB of loss in the worst state. The
  metal of the bypass switch's interleaved source and drain rails puts
  5.8 fF (tee45), 14.2 fF (tee11) and 17.5 fF (tee22) across the switch, so
  the phase state of each T is detuned. With the retrimmed inductors below,
  the extracted devices without their wire capacitance give 3.5 degrees RMS
  phase error at tt and with it 0.83 degree, so neither effect can be left
  out (scratch cascade at tt).
- Fix: the T leaves were left as drawn and the wrapper inductors and the pi
  caps were trimmed again on the extracted T stages at all four corners, with
  the three-T group's own return loss held near 10 dB. The link inductors
  came back (up to 59 pH for half a link) to tune out the drawn rails. The
  chain now meets every row on the extracted core, and the figures are in the
  README. The same values on the schematic T leaves give 9.4 to 12.5 degrees
  RMS phase error (`make phase-error VIEW=schematic` at each corner), so a
  schematic figure of the T stages is no longer a design figure.

## Extracted switches keep the RF card

The kit's sg13_lv_nmos takes its RF card only from `rfmode=1`, and a netlist
extracted from layout could come back without it, which would hide the
substrate loss. The extraction that the sign-off simulates keeps the
parameter on every RF switch finger and leaves it off the inverters, so no
extra step is needed. Device lines of tee45 as simulated (`signoff extract
signoff/tee_core.toml`):

```
X0 tank gate_shunt vss vss sg13_lv_nmos ad=1.0678p pd=6u as=1.9108p ps=11.92u w=5.62u l=0.13u pre_layout=0 rfmode=1
X4 bit_n bit vdd vdd sg13_lv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X5 in gate_bypass out vss sg13_lv_nmos ad=0.969p pd=5.48u as=0.969p ps=5.48u w=5.1u l=0.13u pre_layout=0 rfmode=1
```

All 14, 30 and 35 RF switch fingers of tee45, tee11 and tee22 carry
`rfmode=1`. The three-T group on both cards (`tee_group`, least return loss
of either port over 57 to 64 GHz and all 8 states):

| view | card | tt | ss_hot |
|---|---|---|---|
| extracted | RF (`rfmode=1`) | 10.28 dB | 9.76 dB |
| extracted | quasi-static (`rfmode` removed from a copy) | 9.56 dB | 9.38 dB |
| schematic | RF | 6.82 dB | 6.75 dB |

The extracted rows come from `signoff sim signoff/tee_core.toml tee_group` and
the same bench on a scratch configuration whose extracted netlists had
`rfmode=1` removed. The schematic row comes from the same bench with
`--schematic`.

## Layout traps of the T core

- Four abutted `ptap1` PCells put contacts closer than 0.18 um at the ring
  corners (Cnt.b). The substrate-tap rings are drawn by hand with their own
  contact grid.
- The via stacks on the rppd terminals were under the minimum Metal3 area.
  The pads now grow away from the resistor body.
- Below about 2.4 um the `cmim` PCell's top plate is narrower than the
  TopMetal1 minimum, so the cell widens the plate's landing to 1.7 um.
- The schematic widths leave some fingers off the 10 nm grid (tee45's shunt
  finger is 5.625 um), where the PCell draws no contacts. The layout rounds
  each finger to the grid, which stays inside LVS's 1% tolerance.
- Metal2 along the bypass rails raised tee45's in-to-out capacitance from 6.0
  to 15.2 fF, so the rails are bare Metal1 and TopMetal1 is used only at the
  pads.

## Layout traps of the pi stages

- The TopMetal1 strips that join the two `in` collectors, and the two `out`
  collectors, first ended flush with the collector bars, so their TopVia1
  arrays lacked the 0.42 um enclosure (TV1.d). Every strip and pad now
  reaches 0.42 um past the bar it lands on.
- The high-pass collectors of pi90 are short (three fingers a half), and a
  pad at each end left 1 um of TopMetal1 space against 1.64 um (TM1.b). The
  `hp_a` and `hp_b` pads now sit only at the inner ends, where the high-pass
  cap is joined anyway.
- Control trunks jogged across the bit inverter met its own Metal2 tracks
  (M2.b). The driver is now placed so that its `bit` and `bit_n` points lie in
  the gap, and each trunk rises straight from them.

## The drawn pi stages lost their match

With the pi stages drawn and extracted, and the element values unchanged,
each stage alone in its wrapper fell from about 20 dB to about 9 dB return
loss, and the pi90 step fell from 87 to 65 degrees (`stage_pi180` and
`stage_pi90` at tt, RF card, 2026-12-21). The extracted row comes from
`signoff run signoff/pi_core.toml -j 2` and the schematic row from `signoff
sim signoff/pi_core.toml stage_pi180 stage_pi90 --corner tt --schematic`.

| view | pi180 step (deg) | pi180 loss, state 0 / 1 (dB) | pi180 return loss (dB) | pi90 step (deg) | pi90 loss, state 0 / 1 (dB) | pi90 return loss (dB) |
|---|---|---|---|---|---|---|
| schematic, no wire estimate | 179.42 | 4.38 / 4.38 | 20.53 | 87.23 | 5.29 / 4.69 | 17.79 |
| extracted | 176.69 | 6.89 / 6.94 | 9.33 | 64.83 | 7.02 / 7.33 | 8.98 |
| extracted without its wire capacitance | 175.80 | 6.54 / 6.62 | 11.81 | 72.90 | 6.53 / 5.30 | 13.00 |

The last row is a scratch rerun of the sign-off's own tt decks with every
extracted wire capacitor removed from the cell netlist.

- Cause: mostly the finger-by-finger split of the extracted switches, which
  adds about 2 dB of loss and most of the pi90 step error, as it did for the
  T stages. The drawn metal adds the rest: 5.5 fF across each high-pass
  switch and 5.6 fF across each low-pass switch of pi180 (3.6 and 5.0 fF in
  pi90), and 3 to 4 fF from each RF pin to `vss` (`signoff extract
  signoff/pi_core.toml`).
- Fix: none in the layout, which already keeps the rails on bare Metal1 with
  short TopMetal1 strips. Both stages still meet the 8 dB row at every corner
  (`signoff run signoff/pi_core.toml`), but the fully drawn chain misses its
  phase and function rows at tt, so the wrapper inductors and caps must be
  retrimmed on the drawn chain.

## Bit inverters sized for their gates

The first cut's bit inverters were 1 um and 2 um in every stage and were
commented as small beside the gate resistors. tee22's bypass gate (163 um
behind 1.9 kohm) fell as a ramp for about 1 ns at ss before its RC tail.

- Fix: each inverter's nMOS is a twentieth of the gate width that it drives
  (2.5 to 8 um) and its pMOS twice that. The bypass gates now settle in at
  most 1.49 ns at ss, and the worst gate of the chain is pi180's low-pass
  gate at 2.09 ns, driven from the bit pin (`signoff sim ... switching
  --corner ss`, schematic).

## Compression sweep cut to a third

The compression bench ran 25 powers of 48 periods at 160 steps a period, most
of CI's time. Runs of 96 periods in state 11000 at tt showed the last 16 of
32 periods within 0.08 dB of the settled gain at 14 dBm (24 periods: 0.11 dB).
The sweep now runs 32 periods per power, in 4 dB steps from -10 to 14 dBm and
then in 1 dB steps inside the interval where the gain first falls 1 dB: 10
runs instead of 25 and 3.75 times fewer time points. The step stays at 1/160
period. On the schematic chain of that day, input P1dB at tt moved from 10.78
to 10.82 dBm and the bench took 3 min 21 s instead of 12 min 57 s of wall
time on a shared machine (`signoff sim ... compression --corner tt`).

With the T stages extracted, every switch finger is its own RF device, and
each power point of the compression sweep takes about 1.4 minutes of one
core. The bench then takes about 14 minutes at tt and is the longest run of
the sign-off (full `signoff run signoff/mobius_vane.toml` of 2026-12-20, whose
spec group took 1093 s on 8 cores). Its figure on the extracted core, with
the switches on the RF card, is 10.45 dBm.

## Model bench stopped on a crossed bit

The first model bench took each bit's switching delay from the chain's own
switching deck. With bit0 and bit1 crossed in the top cell, that deck found
the tee11 gates still at the edge of bit0, so the bench stopped with an error
and printed no figure. A planted fault that only crashes the bench is no
catch.

- Cause: the model's delays came from a whole-chain run, which the top cell
  can break, while its S-parameters came from the stage wrappers.
- Fix: each stage wrapper now takes its own bit through a buffer in a 42 ns
  transient, and the delay is the slowest gate of that stage to settle within
  10% of the supply. All of the model's parameters come from the wrappers,
  and the chain is only compared. At tt, with the T stages extracted and on
  the RF card, the delays agree with the chain's
  switching deck within 4 ps (1059.7 against 1058.5 ps for bit2), and the
  bench dropped from 4 min 15 s to 1 min 25 s (`signoff sim
  signoff/mobius_vane.toml model --corner tt`, 2026-12-20). With the bits
  crossed the bench now prints an RMS phase difference of 8.04 to 8.36
  degrees over the four corners, which the row catches.

## Model parser took the wrong keyword

In Icarus Verilog 13 a `case` statement on a `string` compiled without a
warning. At run time vvp printed operand-width errors and matched the wrong
item, so the model read a `frequency` line as a `points` line and the
testbench ran the wrong case.

- Cause: Icarus does not support `case` on strings, although it compiles it.
- Fix: the parameter reader and the testbench compare strings in `if` chains.
  Unpacked structs and whole-array copies of `real` arrays are also missing in
  Icarus, so the model keeps real and imaginary parts apart and copies the
  2 by 2 matrices element by element.

## Compression search missed the worst state

The compression bench of the sign-off swept power only in the state whose
off switches see the largest gate swing in a small-signal pass, which is
10000 (0.692 V per volt of incident wave). The recorded sweep of all 32 states
at tt, extracted core on the RF card (`make compression-sweep`, 2026-12-20),
found 11111 worst at 10.19 dBm, against 10.45 dBm in 10000. Every state with
bit4 set lies between 10.19 and 10.61 dBm, and within those the states with
bit2 set compress first although their largest swings are smaller (0.656 to
0.678). Against a P1dB that scales with the largest swing alone, the states
with bit2 set compress 0.54 dB early on average.

We ran down the cause with scratch runs on 2026-12-21, all at tt with the
extracted T stages and every switch on the RF card (`rfmode=1`), through
`signoff sim` on a scratch configuration that includes the sign-off's. An AC
pass wrote every node of all 32 states at 60 GHz. In the states with bit4 set
the high-pass switches of pi180 are off, and their swings change with bit2 as
follows.

| state | hp_in swing | hp_out swing | pi180 `core_out` swing | tee45 input impedance (ohm) | recorded P1dB (dBm) |
|---|---|---|---|---|---|
| 10000 | 0.692 | 0.480 | 0.53 | 35 + j3 | 10.45 |
| 10100 | 0.656 | 0.557 | 0.67 | 43 + j21 | 10.30 |

The low-pass T of tee45 loads pi180 with a higher impedance than its bypass,
so pi180's output node swings 2 dB more and so does the off switch at that
node. The largest swing is always that of the input-side off switch at
`rf_in`, which moves the other way.

Transient runs at 10.5 dBm (32 periods, 1/160 period steps, the bench's gain
estimate) then held the gates of the off switches at -1 V instead of 0 V, on a
copy of pi180 outside `circuits/`. The table gives the gain drop from the AC
gain of the same circuit.

| gates held at -1 V | 10000 (dB) | 10100 (dB) |
|---|---|---|
| none | 1.01 | 1.07 |
| hp_in | 0.38 | 0.55 |
| hp_out | 0.84 | 0.76 |
| hp_in and hp_out | 0.28 | 0.28 |

- Cause: compression is set by the channel of pi180's two off switches
  turning on at the peaks, and both of them count. With both held, 0.28 dB is
  left in either state, which covers the junctions, the on switches and the
  other stages. The output switch costs 0.17 dB in 10000 and 0.31 dB in
  10100, the input switch 0.63 and 0.52 dB. Between the two states each
  switch's loss goes as its swing to the power 3.7 (input) and 3.9 (output).
- Fix: the search ranks the states by the combined off swing, the fourth root
  of the sum of the fourth powers of the swings of every off switch, and
  sweeps the state with the largest. The largest swing is still printed.
  `make compression-rank` runs the search alone and prints the eight top
  states as a `SWEEP_STATES` list.

On the current design the search picks 11111, the recorded worst state. Its
eight top states are 11111, 11110, 11100, 11101, 10111, 10110, 10000 and
10100 (10.19, 10.24, 10.31, 10.30, 10.24, 10.29, 10.45 and 10.30 dBm
recorded). Seven of them are among the eight recorded worst, and 10101
(10.32 dBm) ranks tenth. The rank correlation with the recorded P1dB of all
32 states is 0.90, against 0.60 for the largest swing. The ranking still
places the states with bit3 set slightly high, because pi90's off switches
(about 0.24) count in the sum although they stay below their threshold.

## The chain held only in one view of its switches

The chain trimmed on revision c008190 met every row in the sign-off's
finger-by-finger extraction (0.85 degree RMS phase error at tt). The same
Magic netlists with each switch's fingers merged into one device gave 5.35
degrees at tt and a 64 GHz RMS phase error of 9.8 degrees (`signoff sim
signoff/mobius_vane_merged.toml chain --corner tt`, 2026-12-21, T stages
drawn, RF card in both views).

- Cause: the kit's RF card gives every instance its own substrate network
  with the bulk resistance of a whole device (`rbulko = 0.002 ng/w`). A switch
  split into single fingers therefore shows its junctions almost fully, and
  one `ng` device far less. The trim had centred every stage on the first
  view only.
- Fix: `make merged` builds the merged netlists from the sign-off's own
  extraction, `signoff/mobius_vane_merged.toml` holds the chain's RF rows on
  them at every corner, and `make trim` centres the element values between
  the two views (next entries). The split is listed as a `tool:` item.

## A minimax trim walked off in phase

The first trim on the fully drawn chain searched the minimax of all aims
(RMS phase at 60 GHz and over the band, RMS gain) under hard margins (return
loss of the chain, the three-T group and each pi stage, worst loss). Started
from the values trimmed before the pi stages were drawn (19 to 20 degrees RMS
in the split view), it ended at 88 degrees RMS. A least-squares search with
the margins at full weight ended near 40 degrees with the arms of tee45 and
tee11 at 2 to 3 pH (scratch runs of `python3 -m mobius_vane.trim` on the leaf
admittances of 2026-12-21).

- Cause: at the start the split view missed the return-loss margins by up to
  4 dB. Weighted fully, they paid more than the phase, and the search found
  return loss by shrinking the low-pass T of tee45 and tee11 to almost
  nothing, a wrong turn of their phase that its later steps did not undo.
- Fix: `mobius_vane/trim.py` first fits the phase at 60 GHz alone, then fits
  phase over the band, gain and margins together while the margins' weight
  rises from 0.5 to 8 in five bounded steps. The trim writes its values only
  when the result beats the start. From the phase-only point the margins come
  in without losing the stages' turns.

## pi90 lost a quarter of its step when drawn

With both pi stages drawn, pi90 gave 65 degrees for 90 on its stage bench at
tt and the chain 19 degrees RMS phase error in the split view (entry "The
drawn pi stages lost their match"). The trim could not bring pi90 back to its
step with good match in both views from its inductors and caps alone. Fitting
pi90 alone on the leaf cascade gave 86 to 93 degrees at 60 GHz and 12 to 13
dB return loss in both views, but 96 to 100 degrees at 57 GHz in the merged
view against 86 to 90 in the split view.

- Cause: the junction capacitance of pi90's low-pass switches (46.5 um)
  differs between the two views by about 14 fF per node (tee11's 39 fF for
  130 um, scaled by width), against 8 fF of drawn low-pass cap. The low-pass
  pi is therefore detuned in one view or the other, and its phase slope
  differs between them.
- Fix: the chain trim centres pi90 between the views, and its low-pass caps
  went from 2.29 to 4.98 um (8 to 38 fF). What is left is the merged view's
  band error at 57 GHz (5.6 to 6.7 degrees RMS). A narrower low-pass switch
  with a larger cap was not tried.

## The planted pi180 fault stopped applying

After the first trim the planted fault `pi180_shared_gate` no longer applied,
because its context lines held the old high-pass cap size, and with pi180
drawn the schematic change alone would not reach the simulated netlist.

- Fix: the patch now also joins the two high-pass gates in `layout/core.py`
  and drops the second resistor, and the fault rebuilds the GDS. With it
  the chain at tt reads 13.0 degrees RMS and 31 ordered steps, with bit4's
  step 17.9 degrees short (`signoff sim ... chain --corner tt` on a patched
  copy, 2026-12-21). `tests/test_faults.py` checks that every planted patch
  still applies, because a trim rewrites the values that their context lines
  may hold.

## Compression runs outgrew their time

With all five cells drawn, every switch finger of the chain is its own RF
device, and the compression transient became far slower. On 2026-12-21 the
recorded sweep of the nine states that the search ranks worst (the eight of
`make compression-rank` and 11111) ran five states at a time on a shared
machine. The first five reached 6 of their 10 power points in about 30 CPU
minutes each and were stopped by the configuration's 45 minute limit, and
the bench at ff (`make compression-ff`) stopped at its 30 minute limit.
The second batch of four was stopped by hand, because it could not finish
before this work had to end. The compression records keep all of it as
failures.

- Cause: the pi stages add 74 MOS fingers to the 85 of the T stages, and the
  transient runs 32 periods at 160 steps a period for each power.
- Fix: the sign-off's compression bench may run 120 minutes and the recorded
  sweep 90 minutes a state. The recorded sweep of the ranked states, which
  judges the corrected search, is still to be made, and a shorter transient
  (fewer periods once the gain has settled) is the way to bring the bench
  back near its old cost.

## Committed cases failed on another machine

`test_committed_cases_match_generator` regenerated the chain, compression and
model cases and compared them byte for byte. On a fresh clone on another
machine 357 files differed in the 16th or 17th significant digit, so
`.ci/run` failed at its pytest step.

- Cause: the last digits of printed floating-point numbers depend on the
  machine's maths library, so generated text is not the same everywhere.
- Fix: the test compares every number within a relative 1e-9 and all other
  text exactly. Its own tests show that the last digits pass and that a
  changed number, sign or word in a committed case still fails.

## The compression row alone could not be judged

The compression row moved to a configuration of its own that simulates every
leaf from its schematic. Its first run ended in four errors (arcs, reference,
logic, liberty), because signoff judges a configuration of kind models only
when it holds a binding row, and the locked file for it holds the stretch row
alone.

- Cause: a configuration of kind models needs at least one binding row beside
  `no_liberty`.
- Fix: the configuration holds the chain on the schematics to the
  specification's 27 dB loss limit at tt. We first tried the chain's 32
  ordered steps there, which missed with 30 in the first `signoff run` of the
  configuration, because the element values are centred on the extracted
  views and the drawn leaves' schematics carry no wire loads. The schematic chain is at 22.3 deg RMS phase error at tt
  (datasheet), so no phase row can stand on it.

## Two AC runs a state cost a second operating point

The chain bench ran two AC sweeps a state, one from each port, and each
computed its own operating point. At ss the whole 32-state bench took 71 s of
one core on the drawn chain (signoff's finger-by-finger extraction, every
switch on the RF card, `rfmode=1`).

- Cause: the extracted switches are split into fingers on the RF card, and
  their operating point at -20 C takes most of a state's time.
- Fix: one `sp` analysis a state (ports written with `portnum` and `z0 50`)
  gives all four S-parameters from one operating point. The decks still write
  the node voltages of a 1 V incident wave, so the reports are unchanged. The
  chain at ss now takes 39 s, and the chain, `tee_group` and `stage_pi90`
  figures agree with the old decks to the printed digit. `sp` runs only when
  every vector is saved.

## The switching bench held a 10 ps step for 200 ns

A sign-off run of the whole configuration took 89.5 CPU minutes, and the
switching bench alone took about 330 s of one core a corner.

- Cause: its transient capped the step at 10 ps over 202 ns, so the whole
  extracted chain was solved some 20,000 times, mostly while every gate sat
  still between edges 20 ns apart.
- Fix: a 50 ps cap, with the error control left to resolve the edges. All
  29 settling times at tt and ff (signed-off view, extracted, RF card) moved
  by under 4 ps (worst 1.681 to 1.680 ns at tt), and a corner took 87 s. The
  next CI run took 78 CPU minutes in all.
- The model bench's own switching transients, one per stage wrapper, ran at
  every corner and again under the `crossed_bits` fault with the same 10 ps
  cap, about 84 s a corner. With a 50 ps cap they took 41 s, and every bit's
  delay at tt and ff moved by under 1.3 ps.

## VGA

Entries for the VGA's blocks. Figures are schematic, from `signoff sim` of
the bench named in the entry. The corners give `vcc` 2.0 V at tt, 1.8 V at ss
and ss_hot, and 2.2 V at ff.

### Replica at a lower density did not track

The first replica plan ran one emitter at 1 mA, to keep the bias block near
1.5 mA, with an emitter resistor making up the Vbe difference to the Nx=4
input device at 6 mA. On one-device runs the difference was 33.1, 35.9, 38.8
and 31.4 mV at tt, ss, ss_hot and ff. A PTAT current through a resistor
scales it as 27.9, 39.5 and 39.5 mV at the other three, so the input device
would have been off by about 25% at ss and ff.

- Cause: at 1.5 mA per emitter the npn13G2 is in high injection, and the
  extra Vbe over a lower density follows neither VT nor the resistor.
- Fix: the replica runs at the input device's density, one emitter at a
  quarter of its current. The difference then is the degeneration's drop
  alone, 8.1 to 8.2 mV at every corner. The bias block draws 1.89 mA at tt
  (`vga_startup`), over its 1.5 mA target, and stays open.
- Later the amplifier's degeneration went from the assumed 40 pH to 20 pH,
  and the replica's emitter resistor was not halved with it. On the whole
  stage the input device runs at 6.35, 4.71, 6.52 and 8.84 mA at tt, ss,
  ss_hot and ff (`vga_startup`), about 6% above four times the replica. It
  stays as it is until the bias is redesigned, because halving it would take
  ss further below 4.9 mA and cost gain at ss_hot.

### Start-up device is needed at the cold corner

With the kick device removed, the PTAT core stayed at zero current for the
whole 30 us run at ss (-20 C), while at ff it started from junction leakage
alone, 1.2 us after the ramp began.

- Cause: at -20 C the leakage into the base line is too small to lift the
  core out of its zero-current state.
- Fix: `xp_kick` is kept, and the bench charges the whole run to a core
  whose final emitter drop is under 10 mV, so a dead core cannot pass on a
  band drawn around zero.

### Level shifter margin at the slow cold crossing

With 2 um pull-downs the latch flipped at vdd 1.08 V against vcc 2.2 V at ss,
but not below 0.95 V (`vga_shift` with `--at vdd=... --at vcc=2.2`), a
margin of 130 mV with no allowance for mismatch or a skewed process.

- Cause: the thick-oxide nMOS threshold is near 0.9 V at -20 C, so 1.08 V
  of gate drive leaves little overdrive against the latch loads.
- Fix: the pull-downs went to 4 um. The latch now flips at 0.9 V, and the
  worst delay is 1.79 ns at ss_hot.

### Input device current spread

The stand-in input device runs at 4.48, 5.96, 6.25 and 8.14 mA at ss, tt,
ss_hot and ff (`vga_startup`), against 4.9 to 7.5 mA. It stays open.

- Cause: a PTAT current over -20 C to 85 C spans a ratio of 1.39, and the
  rppd corners add 1.22 between ss_hot and ff.
- Fix still to come: a share of Vbe/R current in the replica's supply would
  narrow the temperature span, at the cost of the constant gm that a pure
  PTAT bias gives the amplifier over temperature.

### One emitter a unit starved the cascodes

With a unit of one npn13G2 emitter, the segments as Nx=8 devices and 126
emitters on the shared node, each cascode ran at 95 uA an emitter, a
sixteenth of the input device's density. The best input and output match
found gave 7.5 dB at k = 63 with stand-in bias sources.

- Cause: at that density the cascodes are slow and the load node carries
  about 180 fF of collectors. A lone npn13G2 at tt and 1.2 V reaches an fT
  of 83 GHz at 95 uA against 350 GHz at 2.4 mA (one-device AC runs, fT as
  the 10 GHz current gain times 10 GHz).
- Fix: a unit is half an emitter (segments Nx=4, the 4-unit cell Nx=2, the
  2-unit cell Nx=1, and the 1-unit cell Nx=1 behind an emitter resistor).
  The same match search gave 10.8 dB. The cascodes now run near 190 uA an
  emitter, where the lone device reaches 150 GHz.

### Small base caps turned the phase with the code

With 0.15 to 0.3 pF on each cascode base, the phase of S21 moved 5 to 6 deg
from k = 63 to 29, over the 2 deg budget.

- Cause: a cascode base that is not a good ground at 60 GHz makes the on
  and off cascodes load the output node differently. The load admittance
  moved by 1.4 - 1.6j mS from k = 63 to 29, against about 15 mS at the
  load.
- Fix: 0.6 to 1.35 pF base caps (20 and 30 um cap_cmim). The admittance
  step fell to 0.9 - 0.2j mS and the phase change to 0.9 deg.

### S-parameter vectors lost to a save line

The first `vga_sparams` deck wrote no files.

- Cause: in ngspice 45 any `save` line drops the S_i_j vectors of the `sp`
  analysis, and an unquoted `>` inside a `let` expression is read as an
  output redirection.
- Fix: the deck has no save line and compares with `gt`.

### Amplifier figures and the rppd values

The amplifier's figures in these entries are schematic at tt from
`vga_sparams`, with the bias block and the level shifters as transistors.
While it was sized, the rppd values were read from a probe that gave about
half the real value (494 ohm for w = 2u, l = 7.55u). A one-resistor
operating point at tt gives 1011 ohm for that size and 1968 ohm for the
output bleed as first drawn (w = 0.5u, l = 3.6u), so that bleed was near
2 kohm and the base feed near 1 kohm, as the bias block's replica assumes. In `.noise` the
1011 ohm rppd gives 4.09 nV/rtHz, its own thermal noise, so the poly
resistors make noise as they should.

### Output return loss short of 10 dB

The first matched cut gave 8.3 dB output return loss over 57 to 64 GHz.

- Cause: the load node's collectors and the 58 pH load inductor form a
  narrow resonance.
- Fix, in part: a 6 um rppd across the load inductor lowers its Q. Output
  return loss rose to 9.6 dB and gain fell from 11.2 to 10.6 dB; the
  longer bleed at `out` (near 2 kohm, it was near 1 kohm) took mu from 1.10
  to 1.05. The
  output match is still open.

### Compression bench over its time

The first `vga_compression` run at tt was stopped after 11 CPU minutes
without a result, against a budget of about 4.

- Cause: 42 ns of transient at a 0.4 ps step, and a deck of 1512 equations
  in which about 190 PSP transistors (buffers, level shifters and steering
  switches) are evaluated at every Newton iteration although they never
  move. Loading the matrix takes about 2 ms an iteration, over 80% of the
  run.
- Fix: trap integration at 20 points a period with reltol 1e-3 in the deck,
  a 0.5 ns window for each read, and a 2.5 ns hold after the step to
  -15 dBm. The run at tt now takes 229 s of CPU.

We dropped gear because its damping reads the gain low at any step we can
afford. Over the window from 1.5 to 2 ns at -16 dBm the gains were:

| integration | points a period | gain (dB) |
|---|---|---|
| gear | 20 | 9.53 |
| gear, reltol 1e-4 | about 33 | 10.09 |
| trap | 20 | 10.20 |
| trap | 80 | 10.27 |

At reltol 1e-4, trap rejected one step in five and took 40% more CPU for a
gain change of 0.002 dB, so the deck sets 1e-3.

The reads are settled well before the 20 ns that V4 asks for. In a 46 ns
run with the step at 24 ns, the gain at -16 dBm was within 0.01 dB of its
final value in the first window after the ramp (1.5 to 2 ns) and stayed
within 0.002 dB from 3.5 to 24 ns. After the step to -15 dBm it was within
0.001 dB after 2 ns and stayed within 0.0005 dB over the next 19 ns. At
these powers the self-heating barely shows. The bench still refuses a read
whose gain differs from the window before it by more than 0.05 dB.

| figure at tt | value |
|---|---|
| `ac_gain_db` | 10.487 |
| `gain_m16_db` | 10.196 |
| `gain_m15_db` | 10.131 |
| `small_signal_error_db` | 0.291 |
| `gain_drop_db` | 0.356 |
| `window_change_m16_db`, `window_change_m15_db` | 0.0000, 0.0002 |
| `input_p1db_above_m15` | 1 |

About 0.07 dB of the difference from the AC gain at -16 dBm is the 20-point
step. The rest is real compression, because the gain falls 0.066 dB from
-16 to -15 dBm, which a third-order law turns into about 0.25 dB at
-16 dBm. The same law puts the 1 dB point near -10 dBm. The full sweep
will measure it.

### Switch drop set the cells' current at 85 C

At ss_hot the gain rose from k = 56 to 55 and from 32 to 31 (steps of -0.26
and -0.41 dB), and the largest step was 0.44 dB. Every segment boundary
gave a smaller step than the others at every corner (0.037 dB at tt).

- Cause: every on switch was a w = 1u pMOS, near 16 kohm with its gate at
  0 V and its source near 1.4 V at ss_hot. A segment's base current of 2.5 uA
  dropped 40 mV there against 18 mV in the 2-unit cell, so the 2-unit cell
  carried 3.5 units of current instead of 2 and the 1-unit cell 2.3 units.
  The error grows as beta falls with temperature.
- Fix: the on switches are 2 um wide per emitter (8, 4 and 2 um). Every on
  base then drops the same few mV and the three binary cells together stay
  under one segment. The steps run 0.16 to 0.30 dB at tt and are of one sign
  at every corner.

### Stability margin and the output bleed

With the near 2 kohm bleed at `out`, min_mu was 1.051 to 1.060 over the
corners, at 10 GHz where the output DC block leaves the port nearly
lossless.

- Cause: the bleed was sized with the probe that read rppd at half its value,
  so the intended 1 kohm was drawn as 2 kohm.
- Fix: w = 2u, l = 7.55u (1011 ohm at tt). min_mu rose to 1.107 at tt for
  0.1 dB of gain.

### Gain and output match at ss_hot

At ss_hot the gain at k = 63 is near 7 dB against 8, and the output return
loss is under 8 dB at ss_hot and ff.

- Cause: the hbt_wcs models cost 2.3 dB and 85 C another 1.2 dB against tt.
  The load resonance moves from 56 GHz at ss_hot to 61 GHz at ff, so the
  output match cannot center on both. A smaller cascode base drop (0.25 V in
  place of 0.38 V at ss_hot) gave only 0.4 dB.
- Fix: still open. A search over the output series inductor and cap, the
  load inductor and the damping resistor found no setting with 8 dB output
  return loss at both ss_hot and ff. More input device current at hot and
  slow helps (0.8 dB from 6.5 to 7.6 mA), but ff is already over 7.5 mA, so
  the replica's current spread must narrow first.

### Operating point by gmin stepping

Every code's operating point fails the direct solve and finishes by gmin
stepping, and ngspice prints a NaN from the HBT temperature limiter on the
first solve. `vga_sparams` set `.options noopiter`, which took a tt run
from 74 to 63 CPU seconds with the same figures. The nodesets of the closed
channel (see "Subcircuit nodesets took effect") replaced it there. With the bodies of `xr_cas`, `xr_cas_off`
and `xr_damp` moved from `vss` to `vcc` (both ends of each sit near `vcc`,
and ff warns of rppd vmax), gmin stepping itself failed on some codes at ss,
so the bodies stay at `vss` until that is understood.

### The receive channel took six minutes a corner

The first `rx` bench took 5 min 46 s of one core at tt, with the phase
shifter alone beside the channel in the same deck for its own phase error.

- Cause: the VGA's operating point fails the direct solve on every state and
  falls back to gmin stepping (33 times in a run), and on a netlist with two
  copies of the extracted phase shifter each fallback is slow. Nodesets on
  the bias core's loop and the HBTs' thermal nodes did not avoid it, and a
  `.nodeset` inside a subcircuit had no effect.
- Fix: the deck goes to gmin stepping at once (`.options noopiter`), and the
  phase shifter's own figures come from the chain deck run beside it by the
  same command. The bench took 2 min 38 s at tt with the same figures to the
  printed digit. The cause of the failed direct solve is still open.

### Thermometer steering on one-emitter HBTs

The first cut's 8-unit segments were Nx=4 devices. The kit draws each
instance's area with one 10% sigma whatever its `Nx`, and its LVS setup drops
`Nx`, so a segment's carry step rested on one draw and the drawn core would
not have matched its schematic.

- Cause: a carry from 31 to 32 (and 39, 47, 55) swapped a segment for the 4,
  2 and 1 unit cells, a step of one unit with a sigma near 0.7 unit.
- Fix: every HBT is its own one-emitter instance. 28 units always go to
  `load` (14 fixed units), and 17 2-unit cells and one 1-unit cell hang on
  18 thermometer lines, so each step adds a cell or swaps the 1-unit cell
  for a 2-unit one.

### Subcircuit nodesets took effect

The first cut's notes said that a `.nodeset` inside a subcircuit had no
effect. On this netlist it does. At tt, with the bias core's nodes, the
amplifier's base and shared line and every cascode base set near its level,
one operating point took 2.8 s instead of 11.3 s, with no gmin stepping
(scratch op runs of the `vga_sparams` netlist, revision bc92490).

- Cause of the failed direct solve: ngspice prints that the HBT temperature
  limiter received a NaN on the first iteration. From the simulator's own
  start the thermal nodes sit at zero and the junctions at their critical
  voltages.
- Fix: `.nodeset` lines in `vga_amp` and `vga_bias`, written relative to
  `vcc` where the level follows it, with the temperature rise of each HBT on
  its thermal node (15 K for the input device, 16 K for the replica). The
  direct solve now converges at tt, ss and ff. At ss_hot some codes still
  fall back to gmin stepping, because the bias core's levels move about
  50 mV with temperature and a nodeset cannot read the temperature.

### RF MIMs on the bases and the input

On the kit's RF MIM model a 30 um plate resonates near 28 GHz and is
inductive in the band. Every base plate is now a 17 um `cap_rfcmim`, whose
plate and feed inductance (about 18 pH) resonate its 0.43 pF near 59 GHz at
tt. The input DC block is the same plate, so it adds almost no reactance at
60 GHz. The bias block's `bias`, `cas` and `cas_off` plates are 17 um too,
two a line on `cas` and `cas_off`.

- The output's series arm is a 7 um `cap_rfcmim` (75 fF, about 14 pH), the
  smallest plate that the model covers.
- The input match's shunt arm is a 3.6 um `cap_cmim` (20 fF), under the RF
  model's 7 um. Its plate and feed inductance, estimated from the RF
  model's formulas at 3.6 um, is about 12 pH, which puts its self-resonance
  near 330 GHz, far above the band.

### The input match moved with the corner

With the RF MIMs in place the input return loss at 60 GHz was 15.7, 15.0,
11.5 and 16.0 dB at tt, ss, ss_hot and ff (scratch runs of the stage at
codes 63, 46 and 29, revision bc92490), against 20 dB.

- Cause: the input impedance was 42 + j13 ohm at tt and 41 + j24 ohm at
  ss_hot. Its real part comes mostly from the base resistance and the feed,
  not from the degeneration: 25 pH in place of 20 pH raised it by 1.2 ohm,
  and 40 pH by 11 ohm at the cost of 1.4 dB of gain.
- Fix: an L-match, a 20 fF shunt MIM at the port with 188 pH in series,
  which lifts the real part to about 50 ohm and leaves the corners' spread
  of reactance centred. The input return loss at 60 GHz is now at least
  21.6 dB at every corner and code (`vga_sparams`, see the README for the
  run).

### Phase turned with the code at slow and hot and at fast

With the input matched, S21's phase moved 0.65, 0.93, 1.40 and 1.39 deg from
code 63 to 29 at tt, ss, ss_hot and ff (`vga_sparams` on revision 081f691),
against 1 deg.

- Cause, as far as the runs show it: at ss_hot the phase followed
  1/k, as an added term of about 1.25 units in quadrature would, while at
  ff it fell and rose again. The shared line's capacitance set the balance:
  with 14 more off devices on it (the fixed units drawn as full cells) the
  change was 2.11 deg at ss_hot and 1.16 deg at ff.
- Tried without success (scratch runs of the stage at five codes from 63 to
  29, each at ss_hot and ff): a load inductor of 54 pH (1.06 and 1.65 deg),
  base plates doubled (1.35 and 1.38 deg), 15 um base plates (1.47 and 1.26
  deg), a `cas_off` drop of 0.2 V or 0.4 V (1.12 and 1.42 deg, 1.53 and 1.24
  deg), a `cas` drop of 0.2 V (1.50 and 1.33 deg), 66 or 164 ohm of emitter
  degeneration on every cascode (2.72 and 0.94 deg, 2.83 and 1.38 deg), and
  a dummy load on the dump collectors (3.98 and 1.56 deg).
- Fix: a 150 pH inductor from the shared line to a 17 um return plate
  resonates the off devices' and collector capacitance, and the load goes to
  66 pH with 680 ohm of damping and the output match retuned (75 fF, 70 pH).
  The change is now within 1 deg at every corner (figures in the README).
  The shunt inductor alone at 80 pH gave 0.47 deg at ss_hot but 1.65 deg at
  ff, so the load and output had to move with it.

### The law came out steeper than its DC count

With the shared-line inductor the steps near code 29 were 0.3075 dB at
ss_hot and 0.303 dB at ff, so the range counted down to the last step within
0.3 dB ended at code 31 with 6.41 dB at ss_hot, against 6.5 dB.

- Cause: at 60 GHz the gain follows about 20 log10((k - 0.5) / 63) there,
  half a unit steeper than the count of units.
- Fix: a 1-unit cell held on beside the fixed group, so the law is about
  20 log10((k + 1) / 64). Every step from 63 to 29 is within 0.3 dB at every
  corner and the range reaches code 29 (scratch runs of all codes at 60 GHz,
  revision ff9300d with the cell added: 6.77 to 6.82 dB).

### The merged view missed its flattening at slow and hot

With its own table, the merged view's channel gave 0.314 dB RMS gain error at
ss_hot against 0.3 dB (`rx` in `signoff/mobius_vane_merged.toml`, revision
c197ebe), while tt, ss and ff gave 0.055, 0.109 and 0.142 dB.

- Cause: the phase shifter's own loss pattern in the merged view moves
  0.267 dB RMS from tt to ss_hot, mostly a 14% stretch of its spread
  (0.142 dB RMS is left once the stretch is taken out). A two-port cascade
  of the same runs put the rest on the VGA's input reflection, which moved
  by 0.11 from tt to ss_hot: with the VGA's tt reflection at ss_hot the
  figure would have been 0.245 dB. By a two-port estimate, a shunt resistor
  at the input would have cut that move only to 0.098 for 1.2 dB of gain.
- Fix: the cascode drop went from 0.3 to 0.15 V, which keeps the input
  device out of quasi-saturation at 1.8 V and 85 C and moves its input
  impedance less. The channel gives 0.292 dB at ss_hot in the CI run of
  1659933, with little margin, which the shifter's own pattern leaves.

### Benches lost their nodes when the amplifier's pins changed

Each change of `vga_stage`'s or `vga_amp`'s pins stopped the decks that
still named the old ones: the 10-line benches in ngspice ("Too few
parameters for subcircuit"), and `vga_startup` on `xdut.xamp.shared` once
the shared line became a pin (`xdut.shared`).

- Fix: every deck and `rx_bench` follows the 18 lines, `rx_bench` stops when
  the table's line count differs from the deck's drivers, and
  `vga_startup` reads the shared line at the stage.

### Stability margin moved to 200 GHz

The least mu moved from 10 GHz (1.107 at tt) to the top of the range, 200 GHz,
where it is 1.055 to 1.061 (`vga_sparams`, revision ff9300d). The row's
limit is 1.05.

- Cause: the 7 um RF MIM in the output's series arm carries about 14 pH, so
  above 150 GHz the output port is nearly lossless (abs(S22) 0.948 at
  200 GHz at ff), and mu follows 1 / abs(S22). The same plate on the
  `cap_cmim` model gave 1.065.
- Still open: more loss at the output above the band without loss at 60 GHz.
  The bleed at 680 ohm instead of 1 kohm did not move it.

### Gain at slow and hot

A series inductor between the input device and the shared line raised the
gain at code 63 by 0.8 dB with 30 pH and by 1.7 dB with 80 pH at every
corner (scratch runs, revision 081f691), but it halved the input's real part
and widened its spread over the corners. The best L-match found for 50 pH
gave 20.8 dB of input return loss, with no margin, so the inductor was not
kept. The gain at ss_hot stays under 8 dB.

### Steps under mismatch met a NaN

Under mismatch some codes of `vga_steps` (sample 1 from code 50, sample 11 at
code 30) ran into the NaN of the HBTs' temperature limiter in the direct
solve. The default solver recovered by gmin stepping, at up to 72 CPU s a
sample, and under KLU every later code of that sample failed.

- Fix: the default solver and a 1 Gohm shunt on every node
  (`.options rshunt=1e9`). A tt run went from 36 to 21 CPU s and its gains
  moved by under 0.001 dB, and all 20 samples ran without gmin stepping
  (revision b0223bf). `noopiter` made it slower, 53 s.

### noopiter cost the receive channel its time at ff

With `.options noopiter`, which the first cut's `rx` deck set, the signed-off
channel's run at ff had used 14 CPU minutes for 21 of its 32 states when it
was stopped, while the same deck without the option finished all 32 in about
3 minutes with no gmin stepping at tt or ff (revision a49250e).

- Cause: the option sends every operating point straight to gmin stepping,
  which paid off only while the direct solve failed anyway. With the VGA's
  nodesets the direct solve converges.
- Fix: the option is gone from `rx`.

### CI outgrew its CPU budget with the closed channel

The first fresh-clone run of the closed channel (revision 51ef9a3, stopped
after `signoff/mobius_vane.toml`) spent about 138 minutes of simulation in
that configuration alone. The largest parts were the chain's 40 mismatch
samples (37 min), `rx` (25 min, 9.4 of them at ss_hot, where every state
fell back to gmin stepping), `vga_steps` (25 min), `table_rw` (16 min) and
`vga_sparams` (13 min), as read from the run folders' file times with eight
runs at once.

- Cause: the default sparse solver on netlists of several thousand nodes,
  and at ss_hot an operating point that the nodesets do not start well
  enough for it.
- Fix: `.options klu` in every deck that gives a row's figure, except
  `vga_noise` (KLU breaks `.noise`) and `vga_startup`. On revision 51ef9a3
  at tt KLU gave the same figures to the printed digit in the chain,
  switching, idle, stage (pi180 and tee11), group, band, compression,
  `vga_sparams`, `rx` and `vga_steps` decks (three samples), and in the CI
  run of 1659933 pi90's return loss matched the datasheet's run at every
  corner, and took the chain from 38 to 20 CPU s
  and `vga_steps` from 66 to 25 s a sample, each pair run side by side. With
  KLU the operating points at ss_hot converge without gmin stepping in
  `vga_sparams` and `rx`.
- `vga_startup` stays on the default solver. In the planted start-up fault
  at ss, where the core never starts, it had used 5.7 CPU minutes on KLU
  when it was stopped, while the whole fault stage of the earlier run, this
  fault at four corners included, took 144 s.

### The start-up device is what starts the core

With the drain of `xp_kick` cut (the planted fault), the core started only
at 17.4 us at tt and not within 30 us at ss (`vga_startup` on a patched
copy, revision b0223bf), so the bench and its row catch a lost start-up.

## Table logic

These notes cover the gain table of the VGA (`rtl/gain_table.sv`), its
testbench and the `table_rw` bench.

### cs_n was both a reset and an enable

Verilator's lint stopped the first cut with SYNCASYNCNET.

- Cause: cs_n reset the framing flag asynchronously and also gated the shift
  register and the bit count at the clock edge.
- Fix: the register shifts at every clock edge, and an edge without framing
  starts the count again at 1. Edges while cs_n is high can then never make
  a frame of 11 bits. The count is not cleared by cs_n at all, because the
  words are clocked by the rising cs_n and must see it stable.

### Every steering line looked undriven to Yosys

`check -assert` after mapping reported all ten steering lines without a driver.

- Cause: the kit's cells were unknown modules, so their pins had no
  direction.
- Fix: the synthesis reads the typical Liberty file with `read_liberty -lib`
  before the RTL.

### Icarus would not pass the contents file on

The testbench's parameter for the reset contents, handed to the table as its
`RESET_FILE`, stopped Icarus with "Unable to bind variable".

- Cause: Icarus 13 cannot use a module parameter of the testbench in the
  parameter override of an instance, typed or not.
- Fix: the testbench takes the file as the macro `CONTENTS_FILE`.

### table_rw slowed down on 18 lines

After the change to 18 steering lines `table_rw` took 7.6 CPU minutes at tt
and 14.2 at ss.

- Cause: every PWL edge of `clk` and `sdi` is a breakpoint that restarts the
  step at 10 ps, about 31 points for every 20 ns clock period, and the
  writes took 75% of 18,481 points at tt. At ss the default sparse solver
  also spent 306 of 603 s of analysis in factorisation.
- Fix: `clk` and `sdi` come from a digital source file that the stimulus
  generator writes beside the deck, the step cap is 10 ns and the solver is
  KLU. A corner now takes about 2 CPU minutes (7,027 points).
- With every control on a digital source the run stopped with "Timestep
  too small" when the steering lines switched after a 10 ns step. Reset,
  `cs_n` and `state` stay PWL sources through the bridges, so the lines
  switch just after one of their edges, where the step is short.

### table_rw took five CPU minutes

The first run at tt took 4.8 CPU minutes for 9.1 us.

- Cause: ngspice caps the step at the print step, here 100 ps, over the whole
  transient, although the logic and the level shifters are idle for most of
  the write phase.
- Fix: `tran 1n ... 0 2n`. The PWL edges are still breakpoints, and the run
  takes 1.2 CPU minutes with the same result.

### Icarus would not copy the contents array

The reset test's first cut copied the contents into its expected words with
one assignment, which Icarus 13 stopped with "type ... doesn't match the
context type".

- Cause: Icarus cannot assign a whole unpacked array of a different
  declaration.
- Fix: the words are copied one by one.

### The testbenches' shared tasks were not found

Moving the check counters, the count line and the serial frame of the two
testbenches into one include file stopped Verilator and Icarus with
"Cannot find include file".

- Cause: neither tool searches the folder of the including file.
- Fix: both are given `-Irtl`, in the Makefile and in the table bench.

### Timing the serial port against cs_n

The words are clocked by the rise of `cs_n`, and `cs_n` also clears the
framing flag asynchronously, so neither a false path nor one clock would
time the port. `cs_n` is a clock of two `clk` periods in the flow's
constraints, rising and falling halfway between rising edges of `clk`. The
shift register and the bit count then have half a period to reach the words,
and the framing flag's release is checked for recovery and removal against
`clk`. The protocol keeps half a period from the last rising edge to the
rise of `cs_n`, and we took the same from the fall of `cs_n` to the first
rising edge, which the testbenches also keep.

Points of the first flow run (`make table-flow`, revision d20c814):

- Each steering line is loaded with 20 fF. A level shifter's input has the
  gates of a 0.5/0.13 um lv nMOS, a 1/0.13 um lv pMOS and a 4/0.45 um hv
  nMOS, 11.7 fF of gate area at the kit's oxide thicknesses and 3.7 fF of
  overlap, rounded up for the input inverter's Miller charge.
- The kit's Liberty files are used at all three corners. The platform's own
  copies are an older revision of the same files.
- Both corners are timed with the flow's one extraction of the routed nets,
  not with a minimum RC at fast. The fast corner's hold slack of 0.13 ns is
  therefore a little optimistic.
- The detailed router skips the `LEF58_ENCLOSURE` rules without a cut class
  on every via layer (warning DRT-0349), so its DRC count covers the rules
  that it supports. No KLayout DRC of the block's GDS was run.
- The flow took the same CPU time on one core as on two (about 300 s), and
  1.5 minutes longer, so it runs on two.

## Channel model

These notes cover the model of the receive channel (`model/mobius_vane_rx.sv`),
the package that it shares with the phase shifter's model, and the channel
side of the model bench.

### Icarus and complex numbers

The first cut of the shared package passed complex numbers as unpacked real
arrays and kept them in a class. Icarus refused the array ports, and the
class's real arrays read back one value in every element.

- Cause: Icarus 13 has no unpacked-array ports on tasks and functions, and
  its class members of real arrays are not reliable.
- Fix: a complex number is a packed 128-bit vector of two reals' bits, and
  a matrix a packed 2 by 2 array of them. Icarus also refused variable
  indices into the packed matrix, so the product is written out element by
  element.

### $readmemh accepted a damaged contents file

A short, long or garbled contents file only gave a warning, and "3g" was read
as 03.

- Cause: `$readmemh` is lenient by the standard.
- Fix: the model scans the file line by line first, with the rules of the
  table generator's own reader, and only then reads it with `$readmemh`.

### The channel testbench missed a delay on the gain code

A 100 ps delay planted on the gain code went unseen by the first channel
testbench.

- Cause: its first check came 300 ps after each pin change.
- Fix: it also checks 1 ps after every change.

### A damaged file passed behind a good one

The loop over damaged files first gave the good VGA file ahead of the
damaged one, and the model read the good one.

- Cause: the first of two equal plusargs wins.
- Fix: the damaged file goes first. The loop caught it, because it requires
  the model to stop with a message.

### Every operating point of the channel starts from scratch

The channel side of the model bench costs about 72 CPU s at tt for 32
operating points, and the VGA's seven codes 7 s. Each operating point took 64
Newton iterations after a change of the steering lines and 45 with every
line low, and an operating point repeated with nothing changed took 45 again
(ngspice's `rusage` on copies of the bench's decks from its run at tt on revision cc6cdd9,
with the phase shifter's leaves extracted finger by finger on the RF card
and the VGA from its schematics at 2.0 V `vcc`). On
the VGA stage alone, without the nodesets of `vga_amp` and `vga_bias`, the
same points took 250 to 1,430 iterations. ngspice starts every operating
point from its initial junction voltages and the nodesets, so the order of
the states does not help. On the channel `noopiter` took 1,000 to 2,300
iterations a point, and neither looser tolerances nor turning off gmin or
source stepping changed the count of 64.
