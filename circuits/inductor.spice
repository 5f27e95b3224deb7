* Lumped inductor, Q = 10 at 60 GHz
.subckt inductor plus minus l=100p
* series loss is omega L / Q with omega = 2 pi 60 GHz, written out because
* the parameter parser here has no pi
l1 plus loss {l}
r1 loss minus {l*3.769911e10}
.ends inductor
