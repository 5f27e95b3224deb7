# Corner crossings

Mobius-Vane is signed off at the corners of its sign-off configurations. The
specification's ranges of process, supply, temperature and passives also allow
the crossings below. Each block's shortest bench is run once at each of them,
outside CI, before the corners count as closed. A block that stops working or
misses a row here is mended and the case kept as a corner of the sign-off, or
listed as open.

| crossing | process | supply (V) | temperature (C) | passives |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 | 85 | bcs |
| ff_cold_high | ff | 1.32 | -20 | bcs |
| ss_cold_bcs | ss | 1.08 | -20 | bcs |
| ff_hot_wcs | ff | 1.32 | 85 | wcs |

The whole chain's benches run on the chain's configuration, and the drawn
core's bench runs again on the core's own, so that its row is held here too.
Each table gives the figures as the bench printed them. A run that failed, or
a figure that was not printed or cannot be read as a number, is marked
**failed** and counted. Nothing else is judged in the tables.

The summary line of each run names the cells simulated from their
schematic. Every other cell comes from its extracted layout, and every RF
switch of either view runs on the kit's RF card (`rfmode=1`).

The verdicts are the row lines of `signoff sim`, copied unchanged after each
configuration's tables. `signoff sim` holds every row at each corner that it
is given. This includes `supply_current`, whose limit the specification sets
at typical, 1.2 V, 27 C alone, so its line at the crossings is printed for
information and is not a miss of the specification.

This note was written by `make crossings` on revision 9ea9ed4.
It counts 0 failed runs and 0 missing or unreadable figures.

## crossings/mobius_vane.toml

    $ signoff sim crossings/mobius_vane.toml stage_pi180 stage_tee45 stage_tee11 stage_tee22 stage_pi90 tee_group switching idle chain --corner ff_hot_low,ff_cold_high,ss_cold_bcs,ff_hot_wcs --samples 0 -j 6 --out build/crossings/mobius_vane

It exited with status 1.

Its summary of the views was:

    Not a sign-off. Schematic of sg13g2_buf_1, pi180, pi90; runs in build/crossings/mobius_vane/spec

### stage_pi180

| figure | ff_hot_low | ff_cold_high | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| phase_step_deg | 179.53 | 179.21 | 179.47 | 179.8 |
| phase_step_error_deg | -0.47281 | -0.78792 | -0.53488 | -0.19784 |
| loss_state0_db | 4.8269 | 4.2487 | 4.7417 | 4.4239 |
| loss_state1_db | 4.7453 | 4.0949 | 4.6443 | 4.519 |
| loss_difference_db | 0.08154 | 0.15372 | 0.097347 | 0.095071 |
| input_return_loss_db | 17.311 | 17.496 | 17.45 | 19.025 |
| output_return_loss_db | 16.583 | 16.673 | 16.712 | 19.911 |

### stage_tee45

| figure | ff_hot_low | ff_cold_high | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| phase_step_deg | 40.844 | 43.819 | 41.517 | 44.55 |
| phase_step_error_deg | -4.1557 | -1.1811 | -3.4829 | -0.45045 |
| loss_state0_db | 2.7075 | 2.2639 | 2.7478 | 2.5071 |
| loss_state1_db | 2.4108 | 2.0833 | 2.4243 | 2.6012 |
| loss_difference_db | 0.29677 | 0.18056 | 0.32348 | 0.094118 |
| input_return_loss_db | 16.171 | 17.303 | 16.088 | 14.768 |
| output_return_loss_db | 17.633 | 16.688 | 16.953 | 16.066 |

### stage_tee11

| figure | ff_hot_low | ff_cold_high | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| phase_step_deg | 8.1702 | 9.44 | 8.3441 | 9.6568 |
| phase_step_error_deg | -3.0798 | -1.81 | -2.9059 | -1.5932 |
| loss_state0_db | 3.5962 | 3.3447 | 3.793 | 3.5638 |
| loss_state1_db | 3.0481 | 2.8384 | 3.2305 | 3.1108 |
| loss_difference_db | 0.54815 | 0.50632 | 0.56248 | 0.45296 |
| input_return_loss_db | 7.6121 | 7.8041 | 7.4065 | 7.3522 |
| output_return_loss_db | 7.5416 | 7.7582 | 7.3268 | 7.3099 |

### stage_tee22

| figure | ff_hot_low | ff_cold_high | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| phase_step_deg | 18.595 | 20.181 | 18.919 | 20.285 |
| phase_step_error_deg | -3.9052 | -2.3194 | -3.5814 | -2.215 |
| loss_state0_db | 4.4293 | 4.0554 | 4.662 | 4.3367 |
| loss_state1_db | 4.086 | 3.7912 | 4.2708 | 4.235 |
| loss_difference_db | 0.34335 | 0.26421 | 0.39118 | 0.10163 |
| input_return_loss_db | 7.1271 | 7.2948 | 6.8933 | 6.8144 |
| output_return_loss_db | 7.7 | 7.8065 | 7.4419 | 7.3217 |

### stage_pi90

| figure | ff_hot_low | ff_cold_high | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| phase_step_deg | 92.947 | 89.659 | 92.072 | 88.572 |
| phase_step_error_deg | 2.9467 | -0.34118 | 2.0716 | -1.4284 |
| loss_state0_db | 5.9114 | 4.7934 | 5.7172 | 5.3556 |
| loss_state1_db | 6.0047 | 4.9532 | 5.8396 | 5.4669 |
| loss_difference_db | 0.093314 | 0.1598 | 0.12236 | 0.11137 |
| input_return_loss_db | 15.254 | 14.025 | 15.176 | 14.25 |
| output_return_loss_db | 14.976 | 13.316 | 14.723 | 13.749 |

### tee_group

| figure | ff_hot_low | ff_cold_high | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| return_loss_db | 10.439 | 10.747 | 10.073 | 10.483 |
| input_return_loss_db | 12.638 | 13.818 | 12.579 | 12.288 |
| output_return_loss_db | 10.439 | 10.747 | 10.073 | 10.483 |
| worst_port | 2 | 2 | 2 | 2 |
| worst_state | 4 | 4 | 4 | 4 |
| worst_frequency_ghz | 64 | 64 | 64 | 64 |

### switching

| figure | ff_hot_low | ff_cold_high | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| settle_x180_gate_hp_in_rise_ns | 1.1707 | 1.0041 | 1.4988 | 1.1839 |
| settle_x180_gate_hp_in_fall_ns | 1.0712 | 0.91639 | 1.3689 | 1.0771 |
| settle_x180_gate_hp_out_rise_ns | 1.1707 | 1.0041 | 1.4988 | 1.1839 |
| settle_x180_gate_hp_out_fall_ns | 1.0712 | 0.91639 | 1.3689 | 1.0771 |
| settle_x180_gate_lp_in_rise_ns | 1.641 | 1.4086 | 1.9723 | 1.6247 |
| settle_x180_gate_lp_in_fall_ns | 1.2915 | 1.0648 | 1.4074 | 1.2917 |
| settle_x180_gate_lp_out_rise_ns | 1.6411 | 1.4086 | 1.9723 | 1.6247 |
| settle_x180_gate_lp_out_fall_ns | 1.2915 | 1.0648 | 1.4074 | 1.2917 |
| settle_x90_gate_hp_in_rise_ns | 0.8598 | 0.6915 | 1.2001 | 0.8044 |
| settle_x90_gate_hp_in_fall_ns | 0.8007 | 0.63687 | 1.1309 | 0.73795 |
| settle_x90_gate_hp_out_rise_ns | 0.8598 | 0.6915 | 1.2001 | 0.8044 |
| settle_x90_gate_hp_out_fall_ns | 0.8007 | 0.63687 | 1.1309 | 0.73795 |
| settle_x90_gate_lp_in_rise_ns | 1.4907 | 1.2902 | 1.7744 | 1.4908 |
| settle_x90_gate_lp_in_fall_ns | 1.1651 | 0.9654 | 1.2629 | 1.1758 |
| settle_x90_gate_lp_out_rise_ns | 1.4907 | 1.2902 | 1.7744 | 1.4908 |
| settle_x90_gate_lp_out_fall_ns | 1.1651 | 0.9654 | 1.2629 | 1.1758 |
| settle_x45_gate_bypass_rise_ns | 1.0042 | 0.964 | 1.0722 | 1.1524 |
| settle_x45_gate_bypass_fall_ns | 0.85423 | 0.80482 | 0.89896 | 0.97699 |
| settle_x45_gate_shunt_rise_ns | 0.61501 | 0.5515 | 0.7061 | 0.64504 |
| settle_x45_gate_shunt_fall_ns | 0.491 | 0.432 | 0.5219 | 0.5221 |
| settle_x22_gate_bypass_rise_ns | 1.1924 | 1.1334 | 1.2863 | 1.3365 |
| settle_x22_gate_bypass_fall_ns | 1.0101 | 0.94991 | 1.0812 | 1.1337 |
| settle_x22_gate_shunt_rise_ns | 0.66306 | 0.55337 | 0.84407 | 0.63393 |
| settle_x22_gate_shunt_fall_ns | 0.5309 | 0.4287 | 0.6275 | 0.5104 |
| settle_x11_gate_bypass_rise_ns | 1.1988 | 1.1435 | 1.2965 | 1.3555 |
| settle_x11_gate_bypass_fall_ns | 1.0198 | 0.9595 | 1.0918 | 1.1514 |
| settle_x11_gate_shunt_rise_ns | 0.81364 | 0.71182 | 0.97043 | 0.82727 |
| settle_x11_gate_shunt_fall_ns | 0.6445 | 0.551 | 0.7067 | 0.6645 |
| worst_settle_ns | 1.6411 | 1.4086 | 1.9723 | 1.6247 |

### idle

| figure | ff_hot_low | ff_cold_high | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| supply_current_na | 131.2 | 97.832 | 1.7346 | 255.85 |
| supply_current_state | 29 | 0 | 0 | 0 |
| bit_current_na | 28.837 | 54.631 | 0.93087 | 102.62 |
| bit_current_state | 31 | 31 | 31 | 31 |

### chain

| figure | ff_hot_low | ff_cold_high | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| rms_phase_error_deg | 2.1123 | 0.85917 | 1.4886 | 1.5873 |
| rms_gain_error_db | 0.43329 | 0.33517 | 0.42992 | 0.27095 |
| worst_insertion_loss_db | 20.406 | 17.445 | 20.438 | 18.856 |
| input_return_loss_db | 15.235 | 14.454 | 15.041 | 14.678 |
| output_return_loss_db | 16.264 | 13.966 | 15.947 | 14.937 |
| rms_phase_within_8deg | 1 | 1 | 1 | 1 |
| ordered_steps | 32 | 32 | 32 | 32 |
| smallest_step_deg | 9.6178 | 9.8514 | 9.919 | 5.8405 |
| smallest_step_from | 11 | 23 | 30 | 23 |
| peak_phase_error_deg | 4.9805 | 1.5606 | 3.625 | 2.9086 |
| step_error_bit4_deg | -0.21663 | -0.47481 | -0.27363 | -0.71613 |
| step_error_bit3_deg | 2.8846 | 0.40322 | 2.1501 | -1.7636 |
| step_error_bit2_deg | -2.3025 | 0.55319 | -1.5092 | 2.0897 |
| step_error_bit1_deg | -0.34182 | 1.1629 | 0.014605 | 1.4395 |
| step_error_bit0_deg | -1.0124 | 0.39736 | -0.64953 | 0.50322 |

### Row lines of crossings/mobius_vane.toml

    row rms_phase_error, met on the schematic: 2.112317 deg (at most 8) at ff_hot_low; 4 values from 0.85917 to 2.1123
    row rms_gain_error, met on the schematic: 0.43329 dB (at most 2.5) at ff_hot_low; 4 values from 0.27095 to 0.43329
    row insertion_loss, met on the schematic: 20.43779 dB (at most 27) at ss_cold_bcs; 4 values from 17.445 to 20.438
    row input_return_loss, met on the schematic: 14.45416 dB (at least 8) at ff_cold_high; 4 values from 14.454 to 15.235
    row output_return_loss, met on the schematic: 13.96633 dB (at least 8) at ff_cold_high; 4 values from 13.966 to 16.264
    row gate_settling, met on the schematic: 1.972289 ns (at most 5) at ss_cold_bcs; 4 values from 1.4086 to 1.9723
    row supply_current, missed on the schematic: 255.855 nA (at most 50) at ff_hot_wcs; 4 values from 1.7346 to 255.85, 3 outside
    row function_typical, met on the schematic: 32 (at least 32) at ff_hot_low; 4 values from 32 to 32
    row function_corners, met on the schematic: 32 (at least 32) at ff_hot_low; 4 values from 32 to 32
    row input_return_loss_stretch, met on the schematic: 14.45416 dB (at least 10) at ff_cold_high; 4 values from 14.454 to 15.235
    row output_return_loss_stretch, met on the schematic: 13.96633 dB (at least 10) at ff_cold_high; 4 values from 13.966 to 16.264

## crossings/tee_core.toml

    $ signoff sim crossings/tee_core.toml tee_group --corner ff_hot_low,ff_cold_high,ss_cold_bcs,ff_hot_wcs --samples 0 -j 6 --out build/crossings/tee_core

It exited with status 0.

Its summary of the views was:

    Not a sign-off. Extracted netlists; runs in build/crossings/tee_core/spec

### tee_group

| figure | ff_hot_low | ff_cold_high | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| return_loss_db | 10.439 | 10.747 | 10.073 | 10.483 |
| input_return_loss_db | 12.638 | 13.818 | 12.579 | 12.288 |
| output_return_loss_db | 10.439 | 10.747 | 10.073 | 10.483 |
| worst_port | 2 | 2 | 2 | 2 |
| worst_state | 4 | 4 | 4 | 4 |
| worst_frequency_ghz | 64 | 64 | 64 | 64 |

### Row lines of crossings/tee_core.toml

    row tee_core_return_loss, met: 10.07276 dB (at least 8) at ss_cold_bcs; 4 values from 10.073 to 10.747
