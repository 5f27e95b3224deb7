Design review findings
======================

The architecture was reviewed before any design work by reviewers who had only
the requirements and the plan. Each finding below was shown with a failing
case. The table keeps what we did about it and which bench, row or test covers
it in this repository. The figures in the failing cases are the reviewers'
hand calculations on the plan, not simulations of this design. Figures of
the design itself are in the README, each with the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - R1
     - high
     - Each pi stage's switch junction carries two switch junctions and the
       off path (20 to 30 fF). With nothing to tune it, the chain's output
       return loss falls to 5 to 6 dB.
     - A shunt junction inductor from ``in`` and ``out`` of each pi stage to
       ``vss``, tuned on the stage bench. It also gives the port its DC return.
     - Stage benches ``stage_pi180`` and ``stage_pi90`` (return loss in both
       states). Rows ``input_return_loss`` and ``output_return_loss``.
   * - R2
     - high
     - A bypassed T stage is its on resistance with about 10 fF at each port.
       Three in a row reflect in phase and reach 8.0 dB return loss in state
       11000 at 64 GHz before extraction.
     - Series link inductors between adjacent stages make the bypassed T
       stages an artificial 50 ohm line. Each T stage is tuned with its links.
     - Bench ``tee_group`` (the three T stages bypassed, as in states xx000).
       Chain return-loss rows.
   * - R3
     - medium
     - A 14 dB stage return loss does not give 8 dB for the chain, because
       the 32 states rotate later reflections through the phase of the first.
     - Each stage aims at 16 dB where reachable, and the chain's return loss
       from the cascade of all 32 states must be at least 9.5 dB at every
       corner before layout.
     - Rows ``input_return_loss`` and ``output_return_loss`` on the whole
       chain. Model bench figures ``cascade_input_return_loss_db`` and
       ``cascade_output_return_loss_db`` at every corner.
   * - R4
     - medium
     - Stages tuned alone to 0.4 degree give 3 degrees RMS and a -7.2 degree
       peak in the chain, because the reference state 00000 is the most
       disturbed.
     - Stages are trimmed in the cascade with their real neighbours. The
       chain bench prints the signed step error of every bit.
     - Row ``rms_phase_error`` at every corner. Chain figures
       ``step_error_bit4_deg`` to ``step_error_bit0_deg``. Model bench figures
       ``stage_step_error_pi180_deg`` to ``stage_step_error_pi90_deg``, each
       stage alone.
   * - R5
     - medium
     - With every step 2.5 degrees late the RMS passes at 6.85 degrees but
       state 11111 lands past 360 degrees, so the carry from 31 to 0 is
       negative.
     - The sum of the step errors, and e(pi180) less the four smaller, are
       held within 6 degrees at every corner.
     - Rows ``function_typical`` and ``function_corners``. Chain figures
       ``ordered_steps`` and ``smallest_step_deg``. Tests of the 31 to 0 step
       in ``tests/test_figures.py``.
   * - R6
     - medium
     - Gate tunnelling of the switches held on from ``vdd`` is about 0.03 nA
       per um. State 00000 holds 300 to 360 um on from ``vdd``, and an idle
       bench in state 11111 would hide it.
     - The width held on from ``vdd`` is capped and every state is measured.
     - Bench ``idle`` over all 32 states, ``vdd`` and bit-pin current apart.
       Row ``supply_current``.
   * - R7
     - medium
     - A 32-state compression sweep takes 1.6 to 3.2 CPU hours and 40
       mismatch samples of a slow chain bench take 20 CPU minutes, so CI
       overruns its 30 minute aim.
     - The compression bench sweeps power only on the state with the largest
       off-switch swing. The chain bench takes about one CPU second.
     - Bench ``compression``. The full sweep, ``make compression-sweep``,
       recorded in the compression records. CI duration in the README.
   * - R8
     - medium
     - The off input switch of pi180 sees about 0.63 of the port swing, which
       reaches threshold near 5 dBm, so 8 dBm cannot hold.
     - The aim is 5 dBm at typical. The pi180 series positions are to be
       stacked if the first cut misses.
     - Stretch row ``input_compression``. The run at ff,
       ``make compression-ff``, recorded in the compression records.
   * - R9
     - low
     - At ss and 85 C the pi90 low-pass path loses about 5.7 dB, above a
       5 dB budget.
     - The pi stages are budgeted 6.5 dB each and pi90's loss difference
       2.5 dB.
     - Row ``insertion_loss`` at ``ss_hot``. Row ``rms_gain_error``.
   * - R10
     - low
     - Line loads placed only in the top cell are missing from the model's
       cascade and move the chain 0.5 to 1.1 degree away from the model.
     - Each wrapper holds its stage's inductors, its halves of the links and
       its interface loads. The top cell is only the cascade of wrappers.
     - Row ``model_agreement`` at every corner. Planted fault
       ``crossed_bits`` (bit0 and bit1 crossed in the top cell), which that
       row catches.

The first cut was then reviewed as built. Its findings follow, in the same
form. The figures in their failing cases come from that review's runs of the
first cut.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - R11
     - high
     - The tee11 tank (994 pH), the tee22 tank (664 pH) and pi90's
       high-pass arms (1000 pH) would be spirals near their self-resonance at
       60 GHz, which the lumped Q = 10 model cannot show.
     - Every inductor is at most 500 pH. The T shunt switches were widened
       (tee11 to 28 um, tee22 to 18 um) so that their tanks land near 445 pH,
       pi90's arms went to 408 pH, and the chain was trimmed again.
     - ``tests/test_netlist.py``, which reads every inductor of the wrappers
       and rejects a 1 nH case of its own. Every chain row at every corner.
   * - R12
     - high
     - A netlist extracted without ``rfmode=1`` would simulate the switches
       on the quasi-static card, which lost 4.8 dB less in the worst state,
       so the extracted core would look better than its schematic.
     - The extraction keeps ``rfmode=1`` on every RF switch finger and leaves
       it off the inverters, so no extra step is needed. The design notes
       show the device lines and the three-T group on both cards.
     - The device lines of an extracted run in the design notes. Bench
       ``tee_group`` on both cards, recorded there. The README names the
       card of every view.
   * - R13
     - medium
     - The compression bench took 630 s on one core at tt, most of CI's
       time, and the 32-state sweep would cost about 5.6 CPU hours.
     - 32 periods a power instead of 48, and a 4 dB power grid refined to
       1 dB around the 1 dB point: 3.75 times fewer time points. The check
       against the AC gain stays.
     - Row ``input_compression`` at tt. CI's time in the README, from a
       fresh-clone run with its core count.
   * - R14
     - low
     - The bit inverters (1 and 2 um) were commented as small beside the
       gate resistors, but tee22's bypass gate fell as a ramp for about
       1 ns at ss.
     - Each inverter's nMOS is a twentieth of the gate width that it drives,
       and its pMOS twice that.
     - Row ``gate_settling``.

The drawn core, the model and the datasheet were then reviewed as built.
Their findings follow in the same form, with the failing cases from that
review's runs.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - R15
     - high
     - The sign-off simulates every switch finger by finger, and the RF card
       gives each finger the bulk resistance of a whole device. The chain was
       trimmed to that view (0.80 to 1.06 degree RMS), and the same netlists
       with each switch's fingers merged gave 3.73 to 5.95 degrees RMS and up
       to 11.5 degrees at 64 GHz.
     - ``make merged`` merges the parallel fingers of each switch of the
       sign-off's extraction into one ``ng`` device and keeps every
       capacitance. ``signoff/mobius_vane_merged.toml`` holds the chain's RF
       rows on it at every corner. ``make trim`` centres the inductors and
       caps between both views at every corner. The split is a ``tool:``
       item of the pending list.
     - ``tests/test_merge_fingers.py``. Every row of
       ``signoff/mobius_vane_merged.toml`` and of
       ``signoff/mobius_vane.toml`` at every corner. Both views in the README
       and the datasheet.
   * - R16
     - medium
     - At 64 GHz the signed-off view reached 5.9 degrees RMS and the merged
       view 11.5 degrees, because the stages' phase slopes are not matched.
     - The trim weighs every point from 57 to 64 GHz with 60 GHz, aiming at 4
       degrees RMS over the band. The aim is missed in both views (3.8 to 4.9
       degrees split, 5.6 to 6.7 degrees merged, worst at the band edges) and
       written down in the README.
     - Chain figure ``band_rms_phase_error_deg`` in both configurations. The
       datasheet's plot of RMS phase and gain error from 57 to 71 GHz in both
       views (bench ``chain_band``).
   * - R17
     - medium
     - The pi stages were still schematic with 2 fF wire estimates, while
       drawing the T stages had moved them by 6 to 18 fF per switch.
     - pi180 and pi90 are drawn by the same script, each switch symmetric in
       its own tap ring, without wire estimates in their leaves, and every
       bench simulates them from their extraction. The chain was trimmed
       again on the fully drawn core.
     - ``signoff run signoff/pi_core.toml`` (DRC, LVS, return loss of each pi
       stage alone at every corner). Every chain row in both views.
   * - R18
     - low
     - The compression search picked 10000 (10.45 dBm at tt), while the
       recorded sweep of all 32 states found 11111 worst at 10.19 dBm.
     - Both off switches of pi180 turn on near the 1 dB point, and the one
       at its output swings more when tee45 is in its low-pass state. The
       search ranks the states by the fourth root of the sum of the fourth
       powers of all off-switch swings. The eight states that it ranks worst
       on the final design, and 11111, are recorded.
     - Row ``input_compression``. ``make compression-rank`` and the
       recorded sweep of its eight states, which the compression records
       judge against 0.1 dB.
   * - R19
     - low
     - The datasheet named a revision "with local changes", so it could not
       be made again from a commit.
     - The datasheet is generated on a clean tree of the revision that it
       names.
     - The datasheet's first lines.

Review of the fully drawn chain
-------------------------------

The landed chain with every switch drawn and both views of its switches was
reviewed with a fresh-clone CI run. These are its findings.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - R20
     - high
     - ``.ci/run`` failed on a fresh clone on another machine, because the
       committed cases were compared with their generators byte for byte
       and 357 files differed in the last digits.
     - Every number is compared within a relative 1e-9 and all other text
       exactly.
     - ``tests/test_cases.py``, whose own tests show that a changed number,
       sign or word in a committed case still fails. ``.ci/run`` on a fresh
       clone.
   * - R21
     - medium
     - The compression bench simulated the finger-by-finger extraction,
       over 30 CPU minutes at tt on a slow machine, where its row names the
       schematic. CI took 43 to 47 minutes.
     - The row is judged in ``signoff/mobius_vane_schematic.toml``, whose
       leaves are their schematics. signoff needs a binding row there, so
       the schematic chain is held to the specification's loss limit. The
       recorded sweep of the ranked states runs on the schematics, and the
       chain, stage and T-group benches use one ``sp`` analysis a state.
     - ``signoff run signoff/mobius_vane_schematic.toml``. The compression
       records. CI's time in the README.
   * - R22
     - high
     - The two views differ by up to 5.7 dB of loss in one state, so a VGA
       sized for the signed-off spread leaves the merged chip 1.7 dB RMS
       from flat.
     - The VGA's range is at least 6.5 dB in steps of at most 0.3 dB, and
       its table is written through a serial port, so either view can be
       flattened. The reset contents are calibrated at tt in the signed-off
       view. The merged view's own table is still to come.
     - Rows ``flatten_typical`` and ``flatten_corners`` (bench ``rx``).
       ``vga_sparams`` range and steps.
   * - R23
     - medium
     - Worst loss reaches 25.0 dB at ss_hot, 2 dB from the limit, and the
       peak phase error at 60 GHz reaches half an LSB.
     - None in the phase shifter while every row holds. The VGA's gain
       stands against that loss.
     - Row ``insertion_loss``. ``vga_sparams`` gain at the top code.
   * - R24
     - low
     - The state plot's title ran off its figure, and the README gave CI's
       time from one machine as if it held for any.
     - Titles wrap to the figure's width. The README gives CI's time with
       the core count and says that it varies between machines.
     - ``tests/test_datasheet.py``. The README.
   * - R25
     - high
     - Every MIM of the VGA was a ``cap_cmim``, which has no inductance. On
       the kit's RF MIM model the 30 um base plates resonate at 28 GHz, and
       the input return loss fell from 25.2 to 12.6 dB at tt.
     - Every MIM on an RF node or a base, bias or supply decoupling node of
       the VGA is a ``cap_rfcmim``, 17 um where it decouples, so that the
       plate resonates near 59 GHz. The output's series arm is a 7 um
       ``cap_rfcmim``. The input match's 20 fF shunt arm is under 7 um and
       stays a ``cap_cmim``, its self-resonance estimated in the design
       notes.
     - ``vga_sparams`` and every VGA row, all on the RF model.
   * - R26
     - high
     - The VGA's input match moved with the corner (abs(S11) 0.051 at tt,
       0.169 at ss_hot) and rotated against the phase shifter's output
       reflection.
     - An L-match with a shunt MIM at the port. The input return loss at
       60 GHz is at least 20 dB at every corner and code, and a cascode
       drop of 0.15 V keeps the input device out of quasi-saturation at
       1.8 V and 85 C. ``rx`` prints ``phase_error_change_deg``, held
       within 0.5 deg in the merged configuration.
     - ``vga_sparams`` (``input_return_loss_db``). ``rx`` in both
       configurations, row ``flatten_phase`` in the merged one.
   * - R27
     - high
     - The VGA's phase moved 1.42 deg at ss_hot over the merged view's
       codes.
     - The phase change from code 63 to 29 is at most 1 deg at every
       corner. A shunt inductor on the shared line, a lower load Q and a
       retuned output match gave it, after the attempts that the design
       notes list.
     - ``vga_sparams`` (``phase_change_deg``). ``rx`` in the merged
       configuration.
   * - R28
     - medium
     - The merged view had no table, and its channel stayed 1.64 dB RMS
       from flat at tt.
     - ``make table TABLE_VIEW=merged`` writes ``rtl/gain_table_merged.mem``
       with its generator, and ``signoff/mobius_vane_merged.toml`` runs
       ``rx`` on it with the same flattening limits.
     - Rows ``flatten_typical``, ``flatten_corners`` and ``flatten_phase``
       of ``signoff/mobius_vane_merged.toml``.
   * - R29
     - medium
     - At ``vcc`` 1.8 V the input device had 0.63 V collector to emitter at
       ss_hot, and the gain at code 63 was 6.88 dB against 8.
     - The cascode drop went from 0.3 to 0.15 V. The gain at ss_hot is
       still under 8 dB after the attempts in ``signoff/pending``.
     - ``vga_sparams`` (``gain_db``). ``vga_startup`` (``input_vce_v``).
   * - R30
     - low
     - Every VGA operating point ended in gmin stepping, and no AC bench
       showed that the core was running.
     - The AC benches print ``core_current_ua`` from their own operating
       point, and a planted fault cuts the start-up device's drain.
     - ``vga_sparams``, ``vga_noise``, ``vga_steps`` and ``rx``
       (``core_current_ua``). The ``[[fault]]`` ``vga_startup_drain`` on
       row ``vga_startup``.

Review of the VGA plan
----------------------

The plan of the loss-flattening VGA was reviewed before its first cut. W1 to
W3 replaced an analog steering pair with digital current steering.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - V1
     - high
     - A DC-blocked output that is nearly lossless at 1 GHz bounds mu near
       1/abs(S22), under 1.05, and an output without a DC block sat at
       ``vcc`` and drew about 36 mA into the 50 ohm port.
     - An output cap_cmim with an rppd bleed from ``out`` to ``vss``. mu is
       held to 1.05 from 10 to 200 GHz and above 1 from 1 to 10 GHz.
     - Rows ``vga_stability`` and ``vga_stability_low`` (bench
       ``vga_sparams``, every code, every corner).
   * - V2
     - high
     - No fixed cascode base serves ``vcc`` from 1.8 to 2.2 V, at the low
       end for headroom and at the high end for the model's 1.6 V limit.
     - ``cas`` about 0.3 V below ``vcc`` from a resistor string in
       ``vga_bias``, so every cascode sees about 1.2 V.
     - ``vga_startup`` (it prints the drops of ``cas`` and ``cas_off`` and
       both collector-emitter voltages) and ``vga_sparams`` at ss and ff.
   * - V3
     - medium
     - A VGA input of 10 dB return loss against the phase shifter's
       rotating output reflection moves the states by up to 3.6 deg and
       0.39 dB RMS.
     - Input return loss of at least 20 dB at 60 GHz is budgeted, and the
       table is chosen from the two-ports in cascade, not from sums in dB.
     - ``vga_sparams`` input return loss. ``make table``
       (``mobius_vane.gain_table``, whose tests hold a case where the
       cascade and a sum in dB differ). Rows ``flatten_typical`` and
       ``flatten_corners``.
   * - V4
     - medium
     - The npn13G2 model self-heats with a 5 ns time constant, so a power
       sweep read after 48 periods is unsettled.
     - The compression bench reads one power pair after a ramp, at least
       20 ns in. The full sweep stays outside CI.
     - ``vga_compression``.
   * - V5
     - medium
     - The table acts in every receive-path run but was judged only in
       Icarus and OpenROAD.
     - The synthesised table writes and reads a pattern through its serial
       port in ngspice, through ``d_cosim``, with the transistor level
       shifters as its load.
     - Row ``table_write_read`` (bench ``table_rw``, every corner).
   * - W1
     - high
     - With an analog steering pair, the dump cascode's base current
       through the DAC's switch tree cut the range from 6.0 to 3.0 dB at
       ss_hot.
     - Digital current steering. Each cell's bases are switched fully to
       ``cas`` or ``cas_off``, so a base's source resistance no longer sets
       the gain.
     - ``vga_sparams`` range and steps at every corner. Row
       ``flatten_corners``.
   * - W2
     - high
     - Taps spaced for equal dB steps of the DC law gave steps of 0.73 to
       0.10 dB and a range under 6.5 dB at 60 GHz.
     - Steps set by counts of equal units (seven 8-unit segments and cells
       of 4, 2 and 1 unit), 20 log10(k / 63). The segments later gave way
       to the thermometer cells of X2.
     - ``vga_sparams`` steps and range. Row ``flatten_typical``.
   * - W3
     - low
     - The analog pair's phase moved 2.25 deg at tt over its range.
     - The shared node's current does not change with the code.
     - ``vga_sparams`` phase change. ``rx`` phase error against the phase
       shifter's own.

Review of the plan to close the receive channel
-----------------------------------------------

The plan to close the receive channel was reviewed before the work. X1 to
X5 changed the steering to a thermometer code on one-emitter HBTs and sized
the MIMs from the RF model.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - X1
     - high
     - A 20 um ``cap_rfcmim`` carries about 18 pH with its feed on both
       sides and resonates at 48 GHz, so it is inductive at 60 GHz. The
       38 fF output DC block is under the model's 7 um.
     - Plates are sized from the whole series inductance: 17 um, near
       59 GHz at tt. The output's series arm is a 7 um ``cap_rfcmim`` of
       75 fF, with the output match retuned around it.
     - ``vga_sparams`` on the RF MIM model. The design notes.
   * - X2
     - high
     - With 8-unit segments a carry step rested on one instance's area
       draw, and all 34 steps stayed positive in 73% of samples.
     - 28 units always on ``out``, 17 one-emitter 2-unit cells and one
       1-unit cell on 18 thermometer lines.
     - Row ``vga_monotonic`` (bench ``vga_steps``, 20 fixed-seed samples
       at tt).
   * - X3
     - medium
     - 20 log10(63/30) is 6.44 dB, so the range of 6.5 dB and the steps of
       0.3 dB hold together only if the 60 GHz law follows the DC law
       closely.
     - The range is counted from code 63 down to the lowest code whose
       every step is at most 0.3 dB (``range_db``, ``range_low_code``). A
       1-unit cell held on keeps the law within that at ss_hot and ff.
     - ``vga_sparams`` (``range_db``, ``range_low_code``,
       ``largest_step_db``). ``tests/test_vga_report.py``.
   * - X4
     - high
     - The kit's LVS drops ``Nx``, and ``m`` copies share one mismatch
       draw and scale the substrate network differently.
     - Every HBT is its own one-emitter instance in ``vga_amp``.
     - ``circuits/vga_amp.spice``. The LVS of the drawn core, when it is
       drawn.
   * - X5
     - medium
     - The new benches would take CI past 100 CPU minutes, and every VGA
       operating point ran gmin stepping.
     - ``.nodeset`` lines in ``vga_amp`` and ``vga_bias`` give the
       operating point a start. CI's CPU time is counted from its run.
     - CI's CPU minutes in the README.

Review of the closed receive channel
------------------------------------

The closed channel was reviewed as landed, with its VGA figures recomputed
from the run folders of a fresh-clone CI run and the channel cascaded again
from the chain's and the VGA's two-ports. R31 to R33 are margins of the
VGA's schematic that must be settled before its core is drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - R31
     - medium
     - The least mu is 1.054 to 1.060 against 1.05, always at code 63 and
       200 GHz, where S12 is -65 dB and mu follows 1/abs(S22) of a nearly
       lossless output. The drawn core moves the output network.
     - Loss at the output above the band, leaving 60 GHz alone, with mu at
       least 1.07 at every corner on the schematic. The row stays 1.05.
     - Rows ``vga_stability`` and ``vga_core_stability``. Built in the step
       that makes the VGA ready to draw.
   * - R32
     - medium
     - The output return loss is 7.1 to 7.5 dB. The load node's damping and
       capacitance (about 680 ohm and 107 fF) bound a match over 57 to
       64 GHz to about 8.5 dB with an ideal network, and one series arm is
       far from that bound.
     - The bound is stated at each corner, and the output network comes
       near it or the node's RC is lowered. A budget still missed stays
       pending with its bound and attempts.
     - ``vga_sparams`` (``output_return_loss_db``). Pending row
       ``vga_output_match`` until the step that makes the VGA ready to
       draw.
   * - R33
     - low
     - The bias replica's emitter resistor is sized for 40 pH of
       degeneration while the stage has 20 pH, about 6% of the input
       device's current.
     - The replica is sized for the stage's degeneration, or the offset is
       explained in the design notes.
     - ``vga_startup`` (``input_current_ma``). Pending row
       ``vga_bias_levels`` until the step that makes the VGA ready to draw.
   * - R34
     - low
     - The review's fresh-clone run took 88.6 CPU minutes, against 79 to 83
       in the runs behind the README, which leaves about 11 minutes for the
       logic flow, the channel model and the drawn core.
     - Each step measures its additions on one corner, and the README gives
       CI's CPU time from the largest run seen.
     - CI's CPU minutes in the README: 80.9 at most, in the fresh-clone
       runs of b5a0b68 and 3f4e3bc, with the additions of the table logic and the channel model
       measured one corner at a time (about 15 CPU minutes) and the
       estimate from the largest run seen.

Review of the plan for the logic flow, the channel model and the drawn VGA core
-------------------------------------------------------------------------------

The plan for the last three steps was reviewed before the work, by hand
and with a small ladder model of the shared line, and the shared node's
impedance was then checked by hand (33 emitters on at any code make it
about 4 ohm at 60 GHz, where 1 pH is 0.38 ohm). X6 and X11 changed the
planned floorplan of the VGA's core to a balanced tree with spread cells.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - X6
     - high
     - On a line fed from one point, a cell 25 um out lags the cells at the
       feed by 14 to 19 deg, and the phase moves 3.9 deg at ss_hot and
       5.4 deg at ff over the gain range. A row with one path length starves
       its far cells, and the compact floorplan cannot keep the base feeds
       short.
     - A balanced binary tree from the input device's collector to 32 equal
       two-unit leaves, each leaf's plates beside its bases, and a mirrored
       tree from the out collectors to the output. The budget is the match
       of sibling branches, and the tree's common inductance is designed in.
     - ``make lines`` at every corner and crossing, in the step that makes
       the VGA ready to draw. ``vga_sparams`` on the extracted core once it
       is drawn.
   * - X7
     - high
     - The nodesets that keep the VGA's operating points short sit inside
       ``vga_amp``. Magic's flat extraction has none, so every extracted
       operating point would start cold, 9.4 minutes for ``rx`` at ss_hot.
     - The nodesets move to ``vga_stage`` under the extracted core's net
       names, and an extracted run at ss_hot shows no gmin stepping before
       the drawn core lands.
     - The run logs of the extracted benches, in the step that draws the
       whole core.
   * - X8
     - high
     - With the layout key in the signed-off configuration alone, the merged
       view's flattening rows would judge an amplifier that is not the drawn
       one, while its table is calibrated on the drawn one.
     - Every configuration that names ``vga_amp`` gives it the same layout
       key, and the merged table is made again on the drawn core.
     - Rows ``flatten_*`` of ``signoff/mobius_vane_merged.toml``, in the
       step that draws the whole core.
   * - X9
     - medium
     - The line-inductance check was planned at tt and ss_hot alone, while
       ff has the least mu, the largest phase change and a 0.295 dB step.
       A capacitance-only extraction cannot show a line's inductance.
     - A recorded make target runs the schematic with every branch's
       estimated inductance at the four corners and the crossings.
       ``vga_core`` holds mu at codes 28 and 63 alone.
     - ``make lines``, in the step that makes the VGA ready to draw. Row
       ``vga_core_stability``.
   * - X10
     - high
     - From about 83 CPU minutes, the logic flow (10), the channel side of
       the model (4 to 8) and ``vga_core`` over every code (8) would take CI
       to 105 to 109 CPU minutes.
     - The flow takes the closing notes' track settings and its time is
       measured, the model's transistor side runs at 60 GHz alone,
       ``vga_core`` holds two codes, and the drawn core's cost is measured
       on one extracted corner before it lands.
     - CI's CPU minutes in the README. The flow took 5.0 CPU minutes with
       the track settings, and the model's channel side 71 to 81 CPU s a
       corner at 60 GHz alone. ``vga_core`` and the drawn core's cost come
       with the step that draws the whole core.
   * - X11
     - high
     - With the steering cells in thermometer order down a balanced tree,
       the phase still turns 4.7, 6.5 and 3.9 deg at tt, ss_hot and ff,
       because a leaf whose out device is on differs in emitter impedance
       from one whose dump device is on.
     - The steering cells take bit-reversed positions in the tree, so that
       the cells that are on split evenly between the branches at every
       level.
     - ``make lines`` and the floorplan, in the step that makes the VGA
       ready to draw. ``vga_sparams`` on the extracted core.
