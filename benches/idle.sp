Mobius-Vane idle supply and bit pin current, 32 static states
.include circuits/mobius_vane.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
* The phase shifter has its own source so that the buffers' current stays out
* of its figure.
vdd vdd 0 {vdd}
vdd_dut vdd_dut 0 {vdd}
vss vss 0 0

* BIT DRIVERS
vb4 b4_drive 0 dc 0
vb3 b3_drive 0 dc 0
vb2 b2_drive 0 dc 0
vb1 b1_drive 0 dc 0
vb0 b0_drive 0 dc 0
xbuf4 bit4 b4_drive vdd vss sg13g2_buf_1
xbuf3 bit3 b3_drive vdd vss sg13g2_buf_1
xbuf2 bit2 b2_drive vdd vss sg13g2_buf_1
xbuf1 bit1 b1_drive vdd vss sg13g2_buf_1
xbuf0 bit0 b0_drive vdd vss sg13g2_buf_1

* BIT PIN PROBES
vprobe4 bit4 pin4 0
vprobe3 bit3 pin3 0
vprobe2 bit2 pin2 0
vprobe1 bit1 pin1 0
vprobe0 bit0 pin0 0

* PORTS
rport_in rf_in 0 50
rport_out rf_out 0 50

xdut rf_in rf_out pin4 pin3 pin2 pin1 pin0 vdd_dut vss mobius_vane

* KLU gives the same figures as the default solver on this netlist, and
* the design notes give the time it saves.
.options klu

.control
save vdd
op
set supply = "$&v(vdd)"
save vdd_dut#branch vprobe4#branch vprobe3#branch vprobe2#branch vprobe1#branch vprobe0#branch

set supply_worst = -1
set supply_state = -1
set bit_worst = -1
set bit_state = -1
set failures = 0

foreach b4 0 1
 foreach b3 0 1
  foreach b2 0 1
   foreach b1 0 1
    foreach b0 0 1
     alter vb4 dc = $b4*$supply
     alter vb3 dc = $b3*$supply
     alter vb2 dc = $b2*$supply
     alter vb1 dc = $b1*$supply
     alter vb0 dc = $b0*$supply

     * The currents come from a transient because an op that fails to
     * converge can fall back on a transient of its own (optran) and report
     * its last point without a warning.
     tran 100p 20n

     * AVERAGES OVER THE LAST 5 NS
     * Each result is preset to a sentinel because a failed meas keeps the old
     * value, and its printout is discarded because the sign-off would read it
     * as a figure.
     let supply_avg = 1e30
     meas tran supply_avg avg i(vdd_dut) from=15n to=20n > /dev/null
     let ok = abs(supply_avg) lt 1e29
     let bit_total = 0
     foreach bit 4 3 2 1 0
      let pin_avg = 1e30
      meas tran pin_avg avg i(vprobe{$bit}) from=15n to=20n > /dev/null
      let ok = ok & (abs(pin_avg) lt 1e29)
      let bit_total = bit_total + abs(pin_avg)
     end

     let state = 16*$b4 + 8*$b3 + 4*$b2 + 2*$b1 + $b0
     if ok
      let supply_na = abs(supply_avg)/1n
      let bit_na = bit_total/1n
      if supply_na gt $supply_worst
       set supply_worst = "$&supply_na"
       set supply_state = "$&state"
      end
      if bit_na gt $bit_worst
       set bit_worst = "$&bit_na"
       set bit_state = "$&state"
      end
     else
      echo state $&state gave no current average
      let count = $failures + 1
      set failures = "$&count"
     end
     destroy all
    end
   end
  end
 end
end

if $failures = 0
 echo supply_current_na = $supply_worst
 echo supply_current_state = $supply_state
 echo bit_current_na = $bit_worst
 echo bit_current_state = $bit_state
end
.endc
.end
