Mobius-Vane switch gate settling after every control edge
.include circuits/mobius_vane.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* BIT DRIVERS
* One bit moves at a time, every 20 ns from bit4 down to bit0, rising in the
* first 100 ns and falling in the second. The .control section derives the
* edge times from the same rule, so keep the two in step.
vb4 b4_drive 0 pwl(0 0 2n 0 2.05n {vdd} 102n {vdd} 102.05n 0)
vb3 b3_drive 0 pwl(0 0 22n 0 22.05n {vdd} 122n {vdd} 122.05n 0)
vb2 b2_drive 0 pwl(0 0 42n 0 42.05n {vdd} 142n {vdd} 142.05n 0)
vb1 b1_drive 0 pwl(0 0 62n 0 62.05n {vdd} 162n {vdd} 162.05n 0)
vb0 b0_drive 0 pwl(0 0 82n 0 82.05n {vdd} 182n {vdd} 182.05n 0)
xbuf4 bit4 b4_drive vdd vss sg13g2_buf_1
xbuf3 bit3 b3_drive vdd vss sg13g2_buf_1
xbuf2 bit2 b2_drive vdd vss sg13g2_buf_1
xbuf1 bit1 b1_drive vdd vss sg13g2_buf_1
xbuf0 bit0 b0_drive vdd vss sg13g2_buf_1

* PORTS
rport_in rf_in 0 50
rport_out rf_out 0 50

xdut rf_in rf_out bit4 bit3 bit2 bit1 bit0 vdd vss mobius_vane

* KLU gives the same figures as the default solver on this netlist, and
* the design notes give the time it saves.
.options klu

.control
set stages = ( x180 x180 x180 x180 x90 x90 x90 x90 x45 x45 x22 x22 x11 x11 )
set gates = ( gate_hp_in gate_hp_out gate_lp_in gate_lp_out gate_hp_in gate_hp_out gate_lp_in gate_lp_out )
set gates = ( $gates gate_bypass gate_shunt gate_bypass gate_shunt gate_bypass gate_shunt )
set bits = ( 4 4 4 4 3 3 3 3 2 2 1 1 0 0 )
* a sense of 1 marks a gate that follows its bit
set senses = ( 0 0 1 1 0 0 1 1 0 1 0 1 0 1 )

save vdd
op
set supply = "$&v(vdd)"

save v(xdut.x180.xcore.gate_hp_in) v(xdut.x180.xcore.gate_hp_out)
save v(xdut.x180.xcore.gate_lp_in) v(xdut.x180.xcore.gate_lp_out)
save v(xdut.x90.xcore.gate_hp_in) v(xdut.x90.xcore.gate_hp_out)
save v(xdut.x90.xcore.gate_lp_in) v(xdut.x90.xcore.gate_lp_out)
save v(xdut.x45.xcore.gate_bypass) v(xdut.x45.xcore.gate_shunt)
save v(xdut.x22.xcore.gate_bypass) v(xdut.x22.xcore.gate_shunt)
save v(xdut.x11.xcore.gate_bypass) v(xdut.x11.xcore.gate_shunt)
* A 50 ps step cap leaves the error control to resolve the edges and moved no
* settling time by more than 4 ps, at a quarter of the 10 ps cap's run time.
tran 10p 202n 0 50p

* SETTLING PER GATE AND EDGE
* A failed meas keeps the value of the last one that worked, so every result
* is preset to a sentinel and tested before it is used. Its printout is
* discarded because the sign-off would read each line as a figure.
let band = 0.1*$supply
let worst = 0
let failures = 0
let index = 0
repeat $#stages
 let index = index + 1
 set stage = $stages[$&index]
 set gate = $gates[$&index]
 set bit = $bits[$&index]
 set sense = $senses[$&index]
 set probe = "v(xdut.{$stage}.xcore.{$gate})"
 let bit_rise = 2n + (4 - $bit)*20n
 let bit_fall = bit_rise + 100n

 foreach edge rise fall
  strcmp order $edge rise
  if $order = 0
   let final = $supply
   let start = $sense*bit_rise + (1 - $sense)*bit_fall
  else
   let final = 0
   let start = $sense*bit_fall + (1 - $sense)*bit_rise
  end
  let from = start + 25p
  let to = start + 20n
  let band_low = final - band
  let band_high = final + band

  let low = 1e30
  let high = -1e30
  let last = 1e30
  meas tran low min $probe from=$&from to=$&to > /dev/null
  meas tran high max $probe from=$&from to=$&to > /dev/null
  meas tran last find $probe at=$&to > /dev/null
  let ok = (low lt 1e29) & (high gt -1e29) & (last lt 1e29)
  let ok = ok & (last ge band_low) & (last le band_high)
  let ok = ok & ((low lt band_low) | (high gt band_high))

  * last exit from the band, through either edge
  let settle = from
  if ok & (low lt band_low)
   let cross = -1
   meas tran cross when $probe=$&band_low cross=last from=$&from to=$&to > /dev/null
   let ok = ok & (cross gt 0)
   if cross gt settle
    let settle = cross
   end
  end
  if ok & (high gt band_high)
   let cross = -1
   meas tran cross when $probe=$&band_high cross=last from=$&from to=$&to > /dev/null
   let ok = ok & (cross gt 0)
   if cross gt settle
    let settle = cross
   end
  end

  if ok
   let settle_ns = (settle - from)/1n
   echo settle_{$stage}_{$gate}_{$edge}_ns = $&settle_ns
   if settle_ns gt worst
    let worst = settle_ns
   end
  else
   echo $stage $gate $edge did not move and settle within 20 ns of its control edge
   let failures = failures + 1
  end
 end
end

if failures = 0
 let worst_settle_ns = worst
 print worst_settle_ns
end
.endc
.end
