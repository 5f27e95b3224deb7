Mobius-Vane leaf cells, short-circuit admittance of every RF pin in both states, 57 to 71 GHz
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* BIT DRIVERS
* one buffer a leaf, so that the leaves share no AC node but the rails
vbit bit_drive 0 dc 0
xbuf4 bit4 bit_drive vdd vss sg13g2_buf_1
xbuf3 bit3 bit_drive vdd vss sg13g2_buf_1
xbuf2 bit2 bit_drive vdd vss sg13g2_buf_1
xbuf1 bit1 bit_drive vdd vss sg13g2_buf_1
xbuf0 bit0 bit_drive vdd vss sg13g2_buf_1

* PORTS
* Every RF pin sits on a 0 V source, the DC level that its inductors give it
* in the chain. Port k of every leaf is driven at once, because the leaves
* share no RF node.
vp180_1 a180_in 0 dc 0 ac 0
vp180_2 a180_out 0 dc 0 ac 0
vp180_3 a180_hp_a 0 dc 0 ac 0
vp180_4 a180_hp_b 0 dc 0 ac 0
vp180_5 a180_lp_a 0 dc 0 ac 0
vp180_6 a180_lp_b 0 dc 0 ac 0
vp45_1 a45_in 0 dc 0 ac 0
vp45_2 a45_mid 0 dc 0 ac 0
vp45_3 a45_out 0 dc 0 ac 0
vp45_4 a45_tank 0 dc 0 ac 0
vp11_1 a11_in 0 dc 0 ac 0
vp11_2 a11_mid 0 dc 0 ac 0
vp11_3 a11_out 0 dc 0 ac 0
vp11_4 a11_tank 0 dc 0 ac 0
vp22_1 a22_in 0 dc 0 ac 0
vp22_2 a22_mid 0 dc 0 ac 0
vp22_3 a22_out 0 dc 0 ac 0
vp22_4 a22_tank 0 dc 0 ac 0
vp90_1 a90_in 0 dc 0 ac 0
vp90_2 a90_out 0 dc 0 ac 0
vp90_3 a90_hp_a 0 dc 0 ac 0
vp90_4 a90_hp_b 0 dc 0 ac 0
vp90_5 a90_lp_a 0 dc 0 ac 0
vp90_6 a90_lp_b 0 dc 0 ac 0

* LEAVES
x180 a180_in a180_out a180_hp_a a180_hp_b a180_lp_a a180_lp_b bit4 vdd vss pi180
x45 a45_in a45_mid a45_out a45_tank bit2 vdd vss tee45
x11 a11_in a11_mid a11_out a11_tank bit0 vdd vss tee11
x22 a22_in a22_mid a22_out a22_tank bit1 vdd vss tee22
x90 a90_in a90_out a90_hp_a a90_hp_b a90_lp_a a90_lp_b bit3 vdd vss pi90

.control
set wr_singlescale
set wr_vecnames
save vdd
op
set supply = "$&v(vdd)"
save i(vp180_1) i(vp180_2) i(vp180_3) i(vp180_4) i(vp180_5) i(vp180_6)
save i(vp45_1) i(vp45_2) i(vp45_3) i(vp45_4) i(vp11_1) i(vp11_2) i(vp11_3) i(vp11_4)
save i(vp22_1) i(vp22_2) i(vp22_3) i(vp22_4)
save i(vp90_1) i(vp90_2) i(vp90_3) i(vp90_4) i(vp90_5) i(vp90_6)

foreach state 0 1
 alter vbit dc = $state*$supply
 foreach port 1 2 3 4 5 6
  alter vp180_$port ac = 1
  alter vp90_$port ac = 1
  if $port < 5
   alter vp45_$port ac = 1
   alter vp11_$port ac = 1
   alter vp22_$port ac = 1
  end
  ac lin 29 57g 71g
  let pi180_1 = -i(vp180_1)
  let pi180_2 = -i(vp180_2)
  let pi180_3 = -i(vp180_3)
  let pi180_4 = -i(vp180_4)
  let pi180_5 = -i(vp180_5)
  let pi180_6 = -i(vp180_6)
  let pi90_1 = -i(vp90_1)
  let pi90_2 = -i(vp90_2)
  let pi90_3 = -i(vp90_3)
  let pi90_4 = -i(vp90_4)
  let pi90_5 = -i(vp90_5)
  let pi90_6 = -i(vp90_6)
  let tee45_1 = -i(vp45_1)
  let tee45_2 = -i(vp45_2)
  let tee45_3 = -i(vp45_3)
  let tee45_4 = -i(vp45_4)
  let tee11_1 = -i(vp11_1)
  let tee11_2 = -i(vp11_2)
  let tee11_3 = -i(vp11_3)
  let tee11_4 = -i(vp11_4)
  let tee22_1 = -i(vp22_1)
  let tee22_2 = -i(vp22_2)
  let tee22_3 = -i(vp22_3)
  let tee22_4 = -i(vp22_4)
  set stem = state_{$state}_port_$port
  wrdata {$stem}.dat pi180_1 pi180_2 pi180_3 pi180_4 pi180_5 pi180_6 pi90_1 pi90_2 pi90_3 pi90_4 pi90_5 pi90_6 tee45_1 tee45_2 tee45_3 tee45_4 tee11_1 tee11_2 tee11_3 tee11_4 tee22_1 tee22_2 tee22_3 tee22_4
  destroy all
  alter vp180_$port ac = 0
  alter vp90_$port ac = 0
  if $port < 5
   alter vp45_$port ac = 0
   alter vp11_$port ac = 0
   alter vp22_$port ac = 0
  end
 end
end
.endc
.end
