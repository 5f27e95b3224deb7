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
  chain bench at all four corners). Inductors were held below 1 nH, so that
  a spiral can resonate well above 60 GHz. That bound sets pi90's high-pass
  arms.
- Open: an extracted layout may come back without `rfmode=1`. Both cards meet
  the rows, so the chain does not depend on which one the extracted T stages
  get, but this must be checked again when the core is drawn.
