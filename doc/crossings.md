# Corner crossings

Mobius-Vane is signed off at the corners of its sign-off configurations. The
specification's ranges of process, both supplies, temperature and passives also
allow the crossings below. Each block's shortest benches are run once at the
crossings that bear on it, outside CI, before the corners count as closed. A
block that stops working or misses a row here is mended and the case kept as a
corner of the sign-off, or listed as open.

| crossing | process | vdd (V) | vcc (V) | temperature (C) | passives |
|---|---|---|---|---|---|
| ff_hot_low | ff | 1.08 | 2.2 | 85 | bcs |
| ff_cold_high | ff | 1.32 | 2.2 | -20 | bcs |
| ss_cold_bcs | ss | 1.08 | 1.8 | -20 | bcs |
| ff_hot_wcs | ff | 1.32 | 1.8 | 85 | wcs |
| ss_cold_vcc_high | ss | 1.08 | 2.2 | -20 | wcs |
| ff_hot_vcc_low | ff | 1.32 | 1.8 | 85 | bcs |

The whole chain's benches run on the chain's configuration, and the drawn
core's bench runs again on the core's own, so that its row is held here too.
The VGA's start-up, level-shifter, noise and steps benches run on a
configuration of their own at every crossing. Two of the crossings differ from
the sign-off's ss and ff corners in `vcc` alone, which reaches only the VGA, so
the phase shifter is not run there.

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

This note was written by `make crossings` on revision b7221b3 with local changes.
It counts 0 failed runs and 0 missing or unreadable figures.

## crossings/mobius_vane.toml

    $ signoff sim crossings/mobius_vane.toml stage_pi180 stage_tee45 stage_tee11 stage_tee22 stage_pi90 tee_group switching idle chain --corner ff_hot_low,ff_cold_high,ss_cold_bcs,ff_hot_wcs --samples 0 -j 3 --out build/crossings/mobius_vane

It exited with status 1.

Its summary of the views was:

    Not a sign-off. Schematic of sg13g2_buf_1; runs in build/crossings/mobius_vane/spec

### stage_pi180

| figure | ff_hot_low | ff_cold_high | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| phase_step_deg | -178.65 | -178.92 | -178.86 | 179.58 |
| phase_step_error_deg | 1.3477 | 1.0778 | 1.143 | -0.42076 |
| loss_state0_db | 6.8979 | 5.8538 | 6.9874 | 6.2689 |
| loss_state1_db | 6.6473 | 5.5777 | 6.7294 | 6.3126 |
| loss_difference_db | 0.25064 | 0.27612 | 0.25807 | 0.043618 |
| input_return_loss_db | 18.006 | 18.957 | 17.397 | 16.798 |
| output_return_loss_db | 12.227 | 12.492 | 12.028 | 11.577 |
| return_loss_db | 12.227 | 12.492 | 12.028 | 11.577 |

### stage_tee45

| figure | ff_hot_low | ff_cold_high | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| phase_step_deg | 36.927 | 39.729 | 37.604 | 40.659 |
| phase_step_error_deg | -8.073 | -5.2714 | -7.3959 | -4.3413 |
| loss_state0_db | 2.6578 | 2.2274 | 2.702 | 2.4776 |
| loss_state1_db | 2.299 | 2.0037 | 2.3232 | 2.4649 |
| loss_difference_db | 0.35883 | 0.22367 | 0.37879 | 0.012669 |
| input_return_loss_db | 14.802 | 15.921 | 14.749 | 13.914 |
| output_return_loss_db | 16.097 | 15.518 | 15.654 | 15.62 |
| return_loss_db | 14.802 | 15.518 | 14.749 | 13.914 |

### stage_tee11

| figure | ff_hot_low | ff_cold_high | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| phase_step_deg | 6.0091 | 7.0994 | 6.0409 | 7.4589 |
| phase_step_error_deg | -5.2409 | -4.1506 | -5.2091 | -3.7911 |
| loss_state0_db | 3.414 | 3.2481 | 3.6239 | 3.4277 |
| loss_state1_db | 3.5232 | 3.2902 | 3.7039 | 3.6521 |
| loss_difference_db | 0.10918 | 0.042147 | 0.080063 | 0.22442 |
| input_return_loss_db | 6.0959 | 6.1734 | 5.9491 | 5.8001 |
| output_return_loss_db | 6.2316 | 6.345 | 6.0756 | 5.9619 |
| return_loss_db | 6.0959 | 6.1734 | 5.9491 | 5.8001 |

### stage_tee22

| figure | ff_hot_low | ff_cold_high | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| phase_step_deg | 16.323 | 17.975 | 16.713 | 17.997 |
| phase_step_error_deg | -6.1772 | -4.5253 | -5.7866 | -4.5034 |
| loss_state0_db | 4.3181 | 3.9636 | 4.5393 | 4.2391 |
| loss_state1_db | 3.9206 | 3.6507 | 4.0985 | 4.0679 |
| loss_difference_db | 0.39755 | 0.3129 | 0.44089 | 0.17127 |
| input_return_loss_db | 6.824 | 6.9263 | 6.6169 | 6.5312 |
| output_return_loss_db | 7.0131 | 7.0431 | 6.7881 | 6.6899 |
| return_loss_db | 6.824 | 6.9263 | 6.6169 | 6.5312 |

### stage_pi90

| figure | ff_hot_low | ff_cold_high | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| phase_step_deg | 85.901 | 85.883 | 86.401 | 88.719 |
| phase_step_error_deg | -4.0995 | -4.1166 | -3.5991 | -1.2811 |
| loss_state0_db | 7.5143 | 6.024 | 7.507 | 6.6916 |
| loss_state1_db | 7.9067 | 6.379 | 7.7529 | 7.2382 |
| loss_difference_db | 0.39238 | 0.35498 | 0.24588 | 0.54659 |
| input_return_loss_db | 10.183 | 10.409 | 10.231 | 10.88 |
| output_return_loss_db | 14.456 | 12.82 | 13.797 | 12.693 |
| return_loss_db | 10.183 | 10.409 | 10.231 | 10.88 |

### tee_group

| figure | ff_hot_low | ff_cold_high | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| return_loss_db | 9.5318 | 9.2921 | 9.3379 | 9.3601 |
| input_return_loss_db | 9.8169 | 10.322 | 9.971 | 9.9847 |
| output_return_loss_db | 9.5318 | 9.2921 | 9.3379 | 9.3601 |
| worst_port | 2 | 2 | 2 | 2 |
| worst_state | 0 | 0 | 0 | 0 |
| worst_frequency_ghz | 57 | 57 | 57 | 57 |

### switching

| figure | ff_hot_low | ff_cold_high | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| settle_x180_gate_hp_in_rise_ns | 1.158 | 0.9964 | 1.4895 | 1.1767 |
| settle_x180_gate_hp_in_fall_ns | 0.99212 | 0.85578 | 1.2489 | 1.0152 |
| settle_x180_gate_hp_out_rise_ns | 1.158 | 0.9963 | 1.4895 | 1.1765 |
| settle_x180_gate_hp_out_fall_ns | 0.99211 | 0.85576 | 1.2489 | 1.0152 |
| settle_x180_gate_lp_in_rise_ns | 1.6035 | 1.3914 | 1.9021 | 1.6098 |
| settle_x180_gate_lp_in_fall_ns | 1.2174 | 1.0101 | 1.3192 | 1.2315 |
| settle_x180_gate_lp_out_rise_ns | 1.6036 | 1.3915 | 1.9022 | 1.6099 |
| settle_x180_gate_lp_out_fall_ns | 1.2176 | 1.0102 | 1.3193 | 1.2316 |
| settle_x90_gate_hp_in_rise_ns | 0.8717 | 0.7003 | 1.2211 | 0.8141 |
| settle_x90_gate_hp_in_fall_ns | 0.76751 | 0.61439 | 1.0651 | 0.7156 |
| settle_x90_gate_hp_out_rise_ns | 0.8718 | 0.7004 | 1.2211 | 0.8142 |
| settle_x90_gate_hp_out_fall_ns | 0.7675 | 0.61438 | 1.0651 | 0.71559 |
| settle_x90_gate_lp_in_rise_ns | 1.4671 | 1.2787 | 1.7257 | 1.4828 |
| settle_x90_gate_lp_in_fall_ns | 1.1122 | 0.9298 | 1.1952 | 1.1339 |
| settle_x90_gate_lp_out_rise_ns | 1.4671 | 1.2787 | 1.7258 | 1.4828 |
| settle_x90_gate_lp_out_fall_ns | 1.1123 | 0.9298 | 1.1953 | 1.134 |
| settle_x45_gate_bypass_rise_ns | 1.0028 | 0.9635 | 1.07 | 1.1517 |
| settle_x45_gate_bypass_fall_ns | 0.85323 | 0.80435 | 0.90072 | 0.97598 |
| settle_x45_gate_shunt_rise_ns | 0.61125 | 0.54893 | 0.70639 | 0.64163 |
| settle_x45_gate_shunt_fall_ns | 0.4905 | 0.4323 | 0.5201 | 0.5218 |
| settle_x22_gate_bypass_rise_ns | 1.1915 | 1.133 | 1.2847 | 1.3353 |
| settle_x22_gate_bypass_fall_ns | 1.0097 | 0.9491 | 1.0825 | 1.1325 |
| settle_x22_gate_shunt_rise_ns | 0.66115 | 0.55141 | 0.8441 | 0.63086 |
| settle_x22_gate_shunt_fall_ns | 0.5308 | 0.4291 | 0.627 | 0.5099 |
| settle_x11_gate_bypass_rise_ns | 1.1978 | 1.143 | 1.2941 | 1.3548 |
| settle_x11_gate_bypass_fall_ns | 1.0196 | 0.95889 | 1.0929 | 1.1504 |
| settle_x11_gate_shunt_rise_ns | 0.8111 | 0.70888 | 0.97022 | 0.82443 |
| settle_x11_gate_shunt_fall_ns | 0.6442 | 0.5512 | 0.7049 | 0.664 |
| worst_settle_ns | 1.6036 | 1.3915 | 1.9022 | 1.6099 |

### idle

| figure | ff_hot_low | ff_cold_high | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| supply_current_na | 131.19 | 97.202 | 1.7186 | 254.38 |
| supply_current_state | 29 | 0 | 0 | 0 |
| bit_current_na | 28.305 | 54.008 | 0.91682 | 101.12 |
| bit_current_state | 31 | 31 | 31 | 31 |

### chain

| figure | ff_hot_low | ff_cold_high | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| rms_phase_error_deg | 4.4795 | 2.127 | 3.5009 | 1.8225 |
| rms_gain_error_db | 0.39398 | 0.30144 | 0.38273 | 0.1916 |
| worst_insertion_loss_db | 22.791 | 19.184 | 23.041 | 20.986 |
| input_return_loss_db | 15.219 | 15.019 | 14.803 | 13.772 |
| output_return_loss_db | 15.466 | 14.32 | 15.354 | 14.328 |
| rms_phase_within_8deg | 1 | 1 | 1 | 1 |
| ordered_steps | 32 | 32 | 32 | 32 |
| smallest_step_deg | 6.7275 | 7.814 | 6.877 | 8.3128 |
| smallest_step_from | 24 | 24 | 24 | 24 |
| peak_phase_error_deg | 9.0924 | 4.3943 | 7.1763 | 3.8927 |
| step_error_bit4_deg | 1.5074 | 1.2075 | 1.2809 | -1.1415 |
| step_error_bit3_deg | -0.03992 | 0.071602 | 0.61875 | 2.6515 |
| step_error_bit2_deg | -2.6454 | -0.46687 | -1.8413 | 0.94466 |
| step_error_bit1_deg | -1.0277 | 0.59556 | -0.63152 | 0.40945 |
| step_error_bit0_deg | -4.3491 | -3.1126 | -4.1346 | -2.6422 |
| band_rms_phase_error_deg | 5.7128 | 3.5335 | 4.8992 | 5.2567 |
| band_worst_frequency_ghz | 57 | 57 | 57 | 64 |

### Row lines of crossings/mobius_vane.toml

    row rms_phase_error, met on the schematic: 4.479533 deg (at most 8) at ff_hot_low; 4 values from 1.8225 to 4.4795
    row rms_gain_error, met on the schematic: 0.393979 dB (at most 2.5) at ff_hot_low; 4 values from 0.1916 to 0.39398
    row insertion_loss, met on the schematic: 23.04062 dB (at most 27) at ss_cold_bcs; 4 values from 19.184 to 23.041
    row input_return_loss, met on the schematic: 13.7718 dB (at least 8) at ff_hot_wcs; 4 values from 13.772 to 15.219
    row output_return_loss, met on the schematic: 14.31977 dB (at least 8) at ff_cold_high; 4 values from 14.32 to 15.466
    row gate_settling, met on the schematic: 1.902236 ns (at most 5) at ss_cold_bcs; 4 values from 1.3915 to 1.9022
    row supply_current, missed on the schematic: 254.378 nA (at most 50) at ff_hot_wcs; 4 values from 1.7186 to 254.38, 3 outside
    row function_typical, met on the schematic: 32 (at least 32) at ff_hot_low; 4 values from 32 to 32
    row function_corners, met on the schematic: 32 (at least 32) at ff_hot_low; 4 values from 32 to 32
    row input_return_loss_stretch, met on the schematic: 13.7718 dB (at least 10) at ff_hot_wcs; 4 values from 13.772 to 15.219
    row output_return_loss_stretch, met on the schematic: 14.31977 dB (at least 10) at ff_cold_high; 4 values from 14.32 to 15.466

## crossings/tee_core.toml

    $ signoff sim crossings/tee_core.toml tee_group --corner ff_hot_low,ff_cold_high,ss_cold_bcs,ff_hot_wcs --samples 0 -j 3 --out build/crossings/tee_core

It exited with status 0.

Its summary of the views was:

    Not a sign-off. Extracted netlists; runs in build/crossings/tee_core/spec

### tee_group

| figure | ff_hot_low | ff_cold_high | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| return_loss_db | 9.5318 | 9.2921 | 9.3379 | 9.3601 |
| input_return_loss_db | 9.8169 | 10.322 | 9.971 | 9.9847 |
| output_return_loss_db | 9.5318 | 9.2921 | 9.3379 | 9.3601 |
| worst_port | 2 | 2 | 2 | 2 |
| worst_state | 0 | 0 | 0 | 0 |
| worst_frequency_ghz | 57 | 57 | 57 | 57 |

### Row lines of crossings/tee_core.toml

    row tee_core_return_loss, met: 9.292071 dB (at least 8) at ff_cold_high; 4 values from 9.2921 to 9.5318

## crossings/vga.toml

    $ signoff sim crossings/vga.toml vga_startup vga_shift vga_noise vga_steps --corner ff_hot_low,ff_cold_high,ss_cold_bcs,ff_hot_wcs,ss_cold_vcc_high,ff_hot_vcc_low --samples 0 -j 3 --out build/crossings/vga

It exited with status 0.

Its summary of the views was:

    Not a sign-off. Schematic of sg13g2_buf_1, vga_bias, vga_shift, vga_amp; runs in build/crossings/vga/spec

### vga_startup

| figure | ff_hot_low | ff_cold_high | ss_cold_bcs | ff_hot_wcs | ss_cold_vcc_high | ff_hot_vcc_low |
|---|---|---|---|---|---|---|
| settle_us | 0 | 0 | 0 | 0 | 0 | 0 |
| vcc_current_ma | 11.392 | 8.4905 | 7.5228 | 8.5672 | 6.7038 | 10.701 |
| input_current_ma | 8.9008 | 6.6181 | 5.7898 | 6.5783 | 5.1778 | 8.2475 |
| ptat_mv | 68.076 | 49.369 | 46.85 | 67.508 | 49.392 | 67.535 |
| bias_v | 0.88151 | 0.92958 | 0.92592 | 0.92799 | 0.95777 | 0.8804 |
| cas_drop_v | 0.1987 | 0.15706 | 0.13242 | 0.19576 | 0.15524 | 0.1915 |
| cas_off_drop_v | 0.37439 | 0.29891 | 0.25192 | 0.35343 | 0.29077 | 0.3612 |
| cas_shift_mv | 4.5973 | 1.5745 | 1.3839 | 13.531 | 4.8557 | 4.3042 |
| cas_off_shift_mv | 4.3842 | 1.529 | 1.3677 | 13.364 | 4.7305 | 4.2386 |
| in_band_us | 0.58056 | 0.6247 | 0.78915 | 0.6873 | 0.6979 | 0.66924 |
| input_vce_v | 1.2204 | 1.1803 | 0.81001 | 0.81795 | 1.1766 | 0.83149 |
| cascode_vce_v | 0.95901 | 1.0044 | 0.97637 | 0.9665 | 1.0112 | 0.94912 |

### vga_shift

| figure | ff_hot_low | ff_cold_high | ss_cold_bcs | ff_hot_wcs | ss_cold_vcc_high | ff_hot_vcc_low |
|---|---|---|---|---|---|---|
| shift_delay_ns | 0.97088 | 0.66367 | 1.3932 | 1.1403 | 1.1312 | 1.1403 |
| static_vcc_na | 2.0042 | 0.0039408 | 0.00015474 | 1.7529 | 0.00019163 | 1.7529 |
| static_vdd_na | 63.806 | 1.1159 | 0.04739 | 76.562 | 0.04739 | 76.562 |

### vga_noise

| figure | ff_hot_low | ff_cold_high | ss_cold_bcs | ff_hot_wcs | ss_cold_vcc_high | ff_hot_vcc_low |
|---|---|---|---|---|---|---|
| core_current_ua | 69.098 | 50.874 | 48.21 | 56.388 | 41.922 | 68.528 |
| noise_figure_db | 4.3226 | 3.1016 | 3.1178 | 6.1109 | 4.4576 | 4.3201 |

### vga_steps

| figure | ff_hot_low | ff_cold_high | ss_cold_bcs | ff_hot_wcs | ss_cold_vcc_high | ff_hot_vcc_low |
|---|---|---|---|---|---|---|
| core_current_ua | 69.098 | 50.875 | 48.209 | 56.388 | 41.922 | 68.528 |
| monotonic | 1 | 1 | 1 | 1 | 1 | 1 |
| smallest_step_db | 0.14389 | 0.13682 | 0.14316 | 0.14386 | 0.15047 | 0.14739 |
| smallest_step_code | 63 | 63 | 63 | 62 | 62 | 63 |
| top_gain_db | 10.743 | 11.802 | 11.487 | 6.3656 | 8.0992 | 10.485 |

### Row lines of crossings/vga.toml

    row vga_startup, met on the schematic: 0 us (at most 10) at ff_hot_low; 6 values from 0 to 0
