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
switches in place the stages came out wrong on their own benches (tt): tee45
11 dB input return loss in the bypass state, tee22 16.6 degrees for 22.5,
tee11 9.2 degrees for 11.25, pi90 76.8 to 100.7 degrees depending on switch
width.

- Cause: the off capacitance and on resistance of the switches and the junction
  inductors move every element, as the plan expected.
- Fix: each stage was first trimmed alone on its stage bench, by least squares
  on its step error, return loss in both states and loss difference. The five
  stages were then trimmed together on the chain bench at tt, ff and ss_hot, on
  all 32 phase and gain errors and the return loss. That trim ran as a
  scratch script outside the repository. Its result is what the circuit files
  hold.
