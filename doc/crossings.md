# Corner crossings

Mobius-Vane is signed off at the corners of its sign-off configuration. The
specification's ranges of supply, temperature, process and passives also allow
the crossings below, and each block's shortest bench is run once at each of
them, outside CI, before the corners count as closed. A block that stops
working or misses a row here is mended and the case kept as a corner of the
sign-off, or listed as open.

| crossing | process | supply (V) | temperature (C) | passives |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 | 85 | bcs |
| ff_cold_high | ff | 1.32 | -20 | bcs |
| ss_cold_bcs | ss | 1.08 | -20 | bcs |
| ff_hot_wcs | ff | 1.32 | 85 | wcs |

## Run

This note was written by `make crossings` on revision aa9901c, which ran

    signoff sim crossings/crossings.toml stage_pi180 stage_tee45 stage_tee11 stage_tee22 stage_pi90 tee_group switching idle chain --corner ff_hot_low,ff_cold_high,ss_cold_bcs,ff_hot_wcs --samples 0 -j 2 --out build/crossings

and exited with status 1. Its summary of the views was:

    Not a sign-off. Schematic of sg13g2_buf_1, pi180, tee45, tee11, tee22 and 1 more; runs in build/crossings/spec

Each figure is held to the specification's limit where the specification has
one at every corner. A figure whose limit is set at fewer corners (the supply
current at typical) is printed without a verdict. A run that failed, or a
figure that was not printed or could not be read, is a failure.

Failures and missed limits in this run: 0.

Note that `signoff sim` holds every row at each corner that it is given, also
the rows that the specification sets at typical alone, so its exit status and
its own row lines below can differ from the tables. They are kept for
reference.

    row rms_phase_error, met on the schematic: 3.229704 deg (at most 8) at ff_hot_wcs; 4 values from 2.6127 to 3.2297
    row rms_gain_error, met on the schematic: 0.901901 dB (at most 2.5) at ff_hot_low; 4 values from 0.73898 to 0.9019
    row insertion_loss, met on the schematic: 23.14168 dB (at most 27) at ff_hot_low; 4 values from 20.365 to 23.142
    row input_return_loss, met on the schematic: 12.43505 dB (at least 8) at ff_hot_wcs; 4 values from 12.435 to 14.527
    row output_return_loss, met on the schematic: 11.97178 dB (at least 8) at ff_cold_high; 4 values from 11.972 to 13.753
    row gate_settling, met on the schematic: 1.972863 ns (at most 5) at ss_cold_bcs; 4 values from 1.409 to 1.9729
    row supply_current, missed on the schematic: 260.552 nA (at most 50) at ff_hot_wcs; 4 values from 1.7828 to 260.55, 3 outside
    row function_typical, met on the schematic: 32 (at least 32) at ff_hot_low; 4 values from 32 to 32
    row function_corners, met on the schematic: 32 (at least 32) at ff_hot_low; 4 values from 32 to 32
    row input_return_loss_stretch, met on the schematic: 12.43505 dB (at least 10) at ff_hot_wcs; 4 values from 12.435 to 14.527
    row output_return_loss_stretch, met on the schematic: 11.97178 dB (at least 10) at ff_cold_high; 4 values from 11.972 to 13.753

## stage_pi180

| figure | limit | ff_hot_low | ff_cold_high | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| phase_step_deg |  | -177.65 | -178.04 | -177.73 | 177.79 |
| phase_step_error_deg |  | 2.3533 | 1.9622 | 2.2661 | -2.2137 |
| loss_state0_db |  | 5.3552 | 4.6905 | 5.25 | 4.8056 |
| loss_state1_db |  | 4.8302 | 4.0827 | 4.7027 | 4.5303 |
| loss_difference_db |  | 0.52496 | 0.6078 | 0.54728 | 0.27527 |
| input_return_loss_db |  | 13.907 | 13.468 | 13.806 | 17.399 |
| output_return_loss_db |  | 16.059 | 15.786 | 16.042 | 19.211 |

## stage_tee45

| figure | limit | ff_hot_low | ff_cold_high | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| phase_step_deg |  | 45.224 | 46.293 | 45.439 | 48.472 |
| phase_step_error_deg |  | 0.22389 | 1.2931 | 0.43851 | 3.472 |
| loss_state0_db |  | 2.8314 | 2.4309 | 2.7668 | 2.4773 |
| loss_state1_db |  | 2.1426 | 1.8574 | 2.0917 | 2.2122 |
| loss_difference_db |  | 0.68876 | 0.57355 | 0.67511 | 0.2651 |
| input_return_loss_db |  | 12.56 | 12.734 | 12.645 | 13.055 |
| output_return_loss_db |  | 11.988 | 12.225 | 12.074 | 12.51 |

## stage_tee11

| figure | limit | ff_hot_low | ff_cold_high | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| phase_step_deg |  | 11.953 | 12.438 | 12.016 | 13.234 |
| phase_step_error_deg |  | 0.70345 | 1.188 | 0.76583 | 1.9838 |
| loss_state0_db |  | 1.6516 | 1.5183 | 1.6306 | 1.5565 |
| loss_state1_db |  | 1.3545 | 1.3089 | 1.3486 | 1.3358 |
| loss_difference_db |  | 0.29714 | 0.20944 | 0.28195 | 0.22063 |
| input_return_loss_db |  | 12.621 | 12.698 | 12.626 | 13.198 |
| output_return_loss_db |  | 12.866 | 12.935 | 12.869 | 13.479 |

## stage_tee22

| figure | limit | ff_hot_low | ff_cold_high | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| phase_step_deg |  | 27.662 | 27.704 | 27.558 | 28.694 |
| phase_step_error_deg |  | 5.1618 | 5.2041 | 5.0579 | 6.1944 |
| loss_state0_db |  | 2.0872 | 1.9428 | 2.062 | 1.8261 |
| loss_state1_db |  | 2.0546 | 1.9303 | 2.0371 | 2.0427 |
| loss_difference_db |  | 0.032597 | 0.012448 | 0.024909 | 0.21656 |
| input_return_loss_db |  | 9.9348 | 10.03 | 9.9686 | 10.459 |
| output_return_loss_db |  | 10.298 | 10.367 | 10.326 | 10.879 |

## stage_pi90

| figure | limit | ff_hot_low | ff_cold_high | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| phase_step_deg |  | 85.294 | 84.683 | 85.271 | 89.293 |
| phase_step_error_deg |  | -4.7058 | -5.3174 | -4.7292 | -0.70683 |
| loss_state0_db |  | 7.9737 | 6.477 | 7.7046 | 7.1987 |
| loss_state1_db |  | 9.0728 | 7.4614 | 8.7655 | 8.2703 |
| loss_difference_db |  | 1.0991 | 0.98437 | 1.061 | 1.0716 |
| input_return_loss_db |  | 6.2288 | 7.1283 | 6.4128 | 6.5307 |
| output_return_loss_db |  | 12.74 | 12.23 | 12.575 | 13.63 |

## tee_group

| figure | limit | ff_hot_low | ff_cold_high | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| phase_step_deg |  | 81.392 | 81.977 | 81.282 | 88.028 |
| phase_step_error_deg |  | 2.642 | 3.2268 | 2.5322 | 9.2778 |
| loss_state0_db |  | 7.5196 | 6.8895 | 7.4181 | 6.7659 |
| loss_state1_db |  | 6.1413 | 5.578 | 6.0462 | 6.1605 |
| loss_difference_db |  | 1.3783 | 1.3115 | 1.3719 | 0.60539 |
| input_return_loss_db |  | 8.2087 | 8.0074 | 8.234 | 8.1873 |
| output_return_loss_db |  | 8.3096 | 7.9878 | 8.2931 | 8.0687 |

## switching

| figure | limit | ff_hot_low | ff_cold_high | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| settle_x180_gate_hp_in_rise_ns |  | 1.1707 | 1.004 | 1.4988 | 1.1838 |
| settle_x180_gate_hp_in_fall_ns |  | 1.0704 | 0.91578 | 1.3677 | 1.0767 |
| settle_x180_gate_hp_out_rise_ns |  | 1.1707 | 1.004 | 1.4988 | 1.1838 |
| settle_x180_gate_hp_out_fall_ns |  | 1.0704 | 0.91578 | 1.3677 | 1.0767 |
| settle_x180_gate_lp_in_rise_ns |  | 1.6414 | 1.409 | 1.9729 | 1.625 |
| settle_x180_gate_lp_in_fall_ns |  | 1.2901 | 1.0626 | 1.4066 | 1.2899 |
| settle_x180_gate_lp_out_rise_ns |  | 1.6414 | 1.409 | 1.9729 | 1.625 |
| settle_x180_gate_lp_out_fall_ns |  | 1.2901 | 1.0626 | 1.4066 | 1.2899 |
| settle_x90_gate_hp_in_rise_ns |  | 0.8601 | 0.6919 | 1.2012 | 0.8047 |
| settle_x90_gate_hp_in_fall_ns |  | 0.80511 | 0.64074 | 1.1343 | 0.7406 |
| settle_x90_gate_hp_out_rise_ns |  | 0.86 | 0.6918 | 1.2012 | 0.8047 |
| settle_x90_gate_hp_out_fall_ns |  | 0.80512 | 0.64075 | 1.1343 | 0.7406 |
| settle_x90_gate_lp_in_rise_ns |  | 1.4891 | 1.2878 | 1.7712 | 1.4888 |
| settle_x90_gate_lp_in_fall_ns |  | 1.1709 | 0.9748 | 1.262 | 1.1844 |
| settle_x90_gate_lp_out_rise_ns |  | 1.4891 | 1.2878 | 1.7712 | 1.4889 |
| settle_x90_gate_lp_out_fall_ns |  | 1.1709 | 0.9748 | 1.262 | 1.1844 |
| settle_x45_gate_bypass_rise_ns |  | 1.0086 | 0.9642 | 1.0745 | 1.1511 |
| settle_x45_gate_bypass_fall_ns |  | 0.90658 | 0.85226 | 0.96106 | 1.026 |
| settle_x45_gate_shunt_rise_ns |  | 0.61644 | 0.54986 | 0.70752 | 0.64223 |
| settle_x45_gate_shunt_fall_ns |  | 0.515 | 0.4531 | 0.5468 | 0.5436 |
| settle_x22_gate_bypass_rise_ns |  | 1.2415 | 1.1756 | 1.3267 | 1.3829 |
| settle_x22_gate_bypass_fall_ns |  | 1.1142 | 1.0477 | 1.1868 | 1.2385 |
| settle_x22_gate_shunt_rise_ns |  | 0.59272 | 0.47534 | 0.77951 | 0.53627 |
| settle_x22_gate_shunt_fall_ns |  | 0.4795 | 0.367 | 0.5884 | 0.4309 |
| settle_x11_gate_bypass_rise_ns |  | 1.2347 | 1.176 | 1.3102 | 1.3911 |
| settle_x11_gate_bypass_fall_ns |  | 1.1098 | 1.0477 | 1.1691 | 1.2462 |
| settle_x11_gate_shunt_rise_ns |  | 0.61222 | 0.51077 | 0.77137 | 0.58353 |
| settle_x11_gate_shunt_fall_ns |  | 0.491 | 0.3957 | 0.5753 | 0.4697 |
| worst_settle_ns | at most 5 | 1.6414 met | 1.409 met | 1.9729 met | 1.625 met |

## idle

| figure | limit | ff_hot_low | ff_cold_high | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| supply_current_na | at most 50 at tt only, not judged | 132.03 | 99.994 | 1.7828 | 260.55 |
| supply_current_state |  | 29 | 0 | 0 | 0 |
| bit_current_na |  | 26.604 | 50.216 | 0.85815 | 94.452 |
| bit_current_state |  | 31 | 31 | 31 | 31 |

## chain

| figure | limit | ff_hot_low | ff_cold_high | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| rms_phase_error_deg | at most 8 | 2.702 met | 2.803 met | 2.6127 met | 3.2297 met |
| rms_gain_error_db | at most 2.5 | 0.9019 met | 0.89628 met | 0.89922 met | 0.73898 met |
| worst_insertion_loss_db | at most 27 | 23.142 met | 20.365 met | 22.664 met | 21.159 met |
| input_return_loss_db | at least 8 (stretch at least 10) | 14.527 met | 14.166 met | 14.487 met | 12.435 met |
| output_return_loss_db | at least 8 (stretch at least 10) | 12.545 met | 11.972 met | 12.409 met | 13.753 met |
| rms_phase_within_8deg |  | 1 | 1 | 1 | 1 |
| ordered_steps | at least 32 | 32 met | 32 met | 32 met | 32 met |
| smallest_step_deg |  | 8.426 | 6.9921 | 8.5602 | 2.5522 |
| smallest_step_from |  | 7 | 7 | 7 | 15 |
| peak_phase_error_deg |  | 5.2204 | 5.8047 | 5.1111 | 6.7755 |
| step_error_bit4_deg |  | 4.9778 | 4.7104 | 4.8864 | -1.9224 |
| step_error_bit3_deg |  | -1.5117 | -2.5919 | -1.6381 | 2.8209 |
| step_error_bit2_deg |  | 1.8449 | 2.0489 | 1.7915 | 2.7495 |
| step_error_bit1_deg |  | -1.1879 | -2.0125 | -1.5447 | 0.15121 |
| step_error_bit0_deg |  | -0.84165 | -1.11 | -0.97834 | 0.23326 |
