# Records

Runs too long for CI, each written here by `records/record.py` from the make target named in
its heading, failures included. From the first record of 2026-12-23 on, the core (three stages,
the ring and three banks) is simulated from its extracted layout and every other block from its
schematic; each heading names the commit that was run. A commit marked `-dirty` differed from
the tree that was run only by this file, to which the earlier records of the same session had
been appended; the crossings record of commit 4e93b58 also ran its commands with `-j 3` in place of
the Makefile's `-j 4`, which only sets how many runs go at once.

## make mismatch-long, 2026-12-23, commit 348cd89

`signoff sim signoff/lagrim.toml mismatch --corner tt --samples 300 -j 4`: finished

```
row spacing_mismatch, met on the schematic: 0.7044858 deg (at most 1.5) at tt, sigma of 300 samples
```

## make startup-seeds, 2026-12-23, commit 980f970

`signoff sim records/blocks.toml startup_seeds --corner tt,ss_cold,ss_hot,ff_cold --samples 20 -j 4`: finished

```
startup_seeds tt mismatch: t_seeds_c0_ns=3.222..4.399(sigma 0.345), t_seeds_c7_ns=3.248..6.086(sigma 0.663), t_ns=3.248..6.086(sigma 0.649)
startup_seeds ss_cold mismatch: t_seeds_c0_ns=4.735..7.605(sigma 0.732), t_seeds_c7_ns=4.66..7.677(sigma 0.732), t_ns=4.914..7.677(sigma 0.737)
startup_seeds ss_hot mismatch: t_seeds_c0_ns=4.224..7.437(sigma 0.871), t_seeds_c7_ns=4.22..7.15(sigma 0.671), t_ns=4.608..7.437(sigma 0.774)
startup_seeds ff_cold mismatch: t_seeds_c0_ns=2.621..4.559(sigma 0.542), t_seeds_c7_ns=2.65..7.548(sigma 1.16), t_ns=2.65..7.548(sigma 1.16)
Not a sign-off. Schematic of lagrim_ind, lagrim_split, lagrim_bias, lagrim_start, lagrim_dec and 1 more; runs in build/signoff/blocks.sim.startup_seeds/spec
```

## make crossings, 2026-12-23, commit 980f970-dirty

`signoff sim records/crossings.toml tune --corner x_ss_cold_rc_low,x_ss_hot_rc_low,x_ff_hot_1v71,x_ff_cold_rc_high -j 4`: finished

```
tune x_ss_cold_rc_low: f_code0_ghz=2.6658, f_code1_ghz=2.6138, f_code2_ghz=2.5598, f_code3_ghz=2.505, f_code4_ghz=2.4492, f_code5_ghz=2.3925, f_code6_ghz=2.3346, f_code7_ghz=2.2778, amp_code0_v=0.5499, amp_code7_v=0.3424, max_step_mhz=57.884
tune x_ss_hot_rc_low: f_code0_ghz=2.6613, f_code1_ghz=2.6103, f_code2_ghz=2.5571, f_code3_ghz=2.503, f_code4_ghz=2.4479, f_code5_ghz=2.3917, f_code6_ghz=2.3341, f_code7_ghz=2.2776, amp_code0_v=0.5007, amp_code7_v=0.2881, max_step_mhz=57.532
tune x_ff_hot_1v71: f_code0_ghz=2.5157, f_code1_ghz=2.4557, f_code2_ghz=2.3946, f_code3_ghz=2.3333, f_code4_ghz=2.2719, f_code5_ghz=2.2106, f_code6_ghz=2.1489, f_code7_ghz=2.0891, amp_code0_v=0.4615, amp_code7_v=0.2238, max_step_mhz=61.706
tune x_ff_cold_rc_high: f_code0_ghz=2.5115, f_code1_ghz=2.4525, f_code2_ghz=2.3924, f_code3_ghz=2.3321, f_code4_ghz=2.2714, f_code5_ghz=2.2104, f_code6_ghz=2.1489, f_code7_ghz=2.0893, amp_code0_v=0.5504, amp_code7_v=0.3531, max_step_mhz=61.494
row tune_highest_code, met on the schematic: 2.27779 GHz (at most 2.3) at x_ss_cold_rc_low; 4 values from 2.0891 to 2.2778
row tune_lowest_code, met on the schematic: 2.51148 GHz (at least 2.5) at x_ff_cold_rc_high; 4 values from 2.5115 to 2.6658
row tune_step, met on the schematic: 61.706 MHz (at most 70) at x_ff_hot_1v71; 4 values from 57.532 to 61.706
```

`signoff sim records/crossings.toml split --corner x_ss_cold_rc_low,x_ss_hot_rc_low,x_ff_hot_1v71,x_ff_cold_rc_high -j 4`: finished

```
split x_ss_cold_rc_low: regen_s0=0.003229, couple_s0=0.00033754, share_s0_pct=9.4641, regen_s1=0.0029045, couple_s1=0.00065752, share_s1_pct=18.459, regen_s2=0.0026014, couple_s2=0.00098134, share_s2_pct=27.39, regen_s3=0.0023067, couple_s3=0.0013158, share_s3_pct=36.323
split x_ss_hot_rc_low: regen_s0=0.003179, couple_s0=0.00029242, share_s0_pct=8.4237, regen_s1=0.0028675, couple_s1=0.00060831, share_s1_pct=17.501, regen_s2=0.0025205, couple_s2=0.00097554, share_s2_pct=27.904, regen_s3=0.0021551, couple_s3=0.0013763, share_s3_pct=38.973
split x_ff_hot_1v71: regen_s0=0.0033455, couple_s0=0.00037075, share_s0_pct=9.9765, regen_s1=0.0029915, couple_s1=0.00075771, share_s1_pct=20.21, regen_s2=0.0026068, couple_s2=0.0011778, share_s2_pct=31.122, regen_s3=0.0022225, couple_s3=0.0015968, share_s3_pct=41.809
split x_ff_cold_rc_high: regen_s0=0.0037257, couple_s0=0.00040366, share_s0_pct=9.7752, regen_s1=0.0034017, couple_s1=0.00075986, share_s1_pct=18.259, regen_s2=0.0030983, couple_s2=0.0010976, share_s2_pct=26.159, regen_s3=0.0027867, couple_s3=0.0014496, share_s3_pct=34.219
```

`signoff sim records/crossings.toml buf --corner x_ss_cold_rc_low,x_ss_hot_rc_low,x_ff_hot_1v71,x_ff_cold_rc_high -j 4`: finished

```
buf x_ss_cold_rc_low: cin_ff=42.437, rin_kohm=25.218, inp_mean=0.79991..0.80005, input_rise=8.0247e-09..1.2567e-08, output_rise=8.2091e-09..1.2776e-08, output_fall=8.4176e-09..1.3001e-08, next_rise=8.631e-09..1.3241e-08, low=-0.029958..-0.017599, high=1.7526..1.7566, cml_low=0.83801..1.0059, cml_high=1.5826..1.6003, supply_avg=-0.0013811..-0.0012092, duty_small_slow_pct=48.374, delay_small_slow_ps=208.55, ibuf_small_slow_ma=1.2092, cml_swing_small_slow_v=0.59481, full_swing_small_slow=1, duty_small_fast_pct=47.25, delay_small_fast_ps=216.7, ibuf_small_fast_ma=1.3347, cml_swing_small_fast_v=0.59436, full_swing_small_fast=1, duty_large_slow_pct=49.313, delay_large_slow_ps=177.57, ibuf_large_slow_ma=1.2574, cml_swing_large_slow_v=0.74397, full_swing_large_slow=1, duty_large_fast_pct=50.002, delay_large_fast_ps=183.07, ibuf_large_fast_ma=1.3811 and 57 more
buf x_ss_hot_rc_low: cin_ff=41.547, rin_kohm=26.079, inp_mean=0.79991..0.80005, input_rise=8.0244e-09..1.2567e-08, output_rise=8.208e-09..1.2761e-08, output_fall=8.4112e-09..1.2983e-08, next_rise=8.6299e-09..1.3226e-08, low=-0.036543..-0.028763, high=1.7495..1.7515, cml_low=0.90095..1.0631, cml_high=1.5462..1.5687, supply_avg=-0.0015465..-0.0013528, duty_small_slow_pct=47.686, delay_small_slow_ps=194.45, ibuf_small_slow_ma=1.3528, cml_swing_small_slow_v=0.48443, full_swing_small_slow=1, duty_small_fast_pct=47.322, delay_small_fast_ps=196.29, ibuf_small_fast_ma=1.4965, cml_swing_small_fast_v=0.49339, full_swing_small_fast=1, duty_large_slow_pct=48.141, delay_large_slow_ps=180.34, ibuf_large_slow_ma=1.4013, cml_swing_large_slow_v=0.66699, full_swing_large_slow=1, duty_large_fast_pct=48.361, delay_large_fast_ps=183.12, ibuf_large_fast_ma=1.5465 and 57 more
buf x_ff_hot_1v71: cin_ff=45.534, rin_kohm=21.751, inp_mean=0.7999..0.80005, input_rise=8.025e-09..1.2567e-08, output_rise=8.1843e-09..1.2734e-08, output_fall=8.3952e-09..1.2966e-08, next_rise=8.6062e-09..1.32e-08, low=-0.028161..-0.023318, high=1.742..1.7429, cml_low=0.83366..0.95228, cml_high=1.4656..1.5135, supply_avg=-0.0017774..-0.0016016, duty_small_slow_pct=49.691, delay_small_slow_ps=167.02, ibuf_small_slow_ma=1.606, cml_swing_small_slow_v=0.54139, full_swing_small_slow=1, duty_small_fast_pct=49.563, delay_small_fast_ps=165.88, ibuf_small_fast_ma=1.7773, cml_swing_small_fast_v=0.51347, full_swing_small_fast=1, duty_large_slow_pct=50.068, delay_large_slow_ps=158.14, ibuf_large_slow_ma=1.6016, cml_swing_large_slow_v=0.67931, full_swing_large_slow=1, duty_large_fast_pct=50.207, delay_large_fast_ps=159.01, ibuf_large_fast_ma=1.7774 and 57 more
buf x_ff_cold_rc_high: cin_ff=46.348, rin_kohm=30.221, inp_mean=0.7999..0.80005, input_rise=8.0253e-09..1.2568e-08, output_rise=8.1547e-09..1.2705e-08, output_fall=8.3558e-09..1.2927e-08, next_rise=8.5766e-09..1.317e-08, low=-0.0303..-0.0248, high=1.9316..1.9326, cml_low=0.95903..1.0886, cml_high=1.6661..1.7065, supply_avg=-0.0017319..-0.0015602, duty_small_slow_pct=47.673, delay_small_slow_ps=137.15, ibuf_small_slow_ma=1.5602, cml_swing_small_slow_v=0.59763, full_swing_small_slow=1, duty_small_fast_pct=47.517, delay_small_fast_ps=136.58, ibuf_small_fast_ma=1.7319, cml_swing_small_fast_v=0.57771, full_swing_small_fast=1, duty_large_slow_pct=47.574, delay_large_slow_ps=128.68, ibuf_large_slow_ma=1.5608, cml_swing_large_slow_v=0.74681, full_swing_large_slow=1, duty_large_fast_pct=47.866, delay_large_fast_ps=130.38, ibuf_large_fast_ma=1.7255 and 57 more
```

`signoff sim records/crossings.toml start --corner x_ss_cold_rc_low,x_ss_hot_rc_low,x_ff_hot_1v71,x_ff_cold_rc_high -j 4`: FAILED (exit 1)

```
start x_ss_cold_rc_low: the measure rise4, rise5, rise6, fall4, fall5 and 2 more found nothing, and other figures rest on it; see build/signoff/crossings.sim.start/spec/start/x_ss_cold_rc_low/run.log
start x_ss_hot_rc_low: the measure rise5, rise6, fall5, fall6, again3 found nothing, and other figures rest on it; see build/signoff/crossings.sim.start/spec/start/x_ss_hot_rc_low/run.log
start x_ff_hot_1v71: delay=7.0064e-10, rise1=1.7521e-09, rise2=1.8379e-09, rise3=1.9198e-09, rise4=2.0042e-09, rise5=2.0878e-09, rise6=2.1716e-09, fall1=1.9931e-09, fall2=2.0595e-09, fall3=2.1272e-09, fall4=2.2003e-09, fall5=2.275e-09, fall6=2.3515e-09, kick_peak=-0.016242, kick_charge=-2.8028e-12, kick_ma=16.242, kick_pc=2.8028, delay_again=6.2495e-10, again1=1.3676e-08, again2=1.3754e-08, again3=1.3819e-08, idle_max=2.2916e-05, delay_ns=0.70064, tau12_ns=0.085847, tau23_ns=0.081826, tau34_ns=0.084428, tau45_ns=0.083623, tau56_ns=0.083749, width1_ns=0.24097, width2_ns=0.22159 and 8 more
start x_ff_cold_rc_high: delay=5.9807e-10, rise1=1.6496e-09, rise2=1.7268e-09, rise3=1.7998e-09, rise4=1.8747e-09, rise5=1.9484e-09, rise6=2.022e-09, fall1=1.8638e-09, fall2=1.9226e-09, fall3=1.9823e-09, fall4=2.0465e-09, fall5=2.112e-09, fall6=2.1788e-09, kick_peak=-0.026707, kick_charge=-4.1394e-12, kick_ma=26.707, kick_pc=4.1394, delay_again=5.4564e-10, again1=1.3597e-08, again2=1.3669e-08, again3=1.3731e-08, idle_max=1.9347e-05, delay_ns=0.59807, tau12_ns=0.07725, tau23_ns=0.072999, tau34_ns=0.074831, tau45_ns=0.073742, tau56_ns=0.073581, width1_ns=0.2142, width2_ns=0.19576 and 8 more
```

## make blocks, 2026-12-23, commit 980f970-dirty

`signoff sim records/blocks.toml buf bias start split --corner tt,ss_cold,ss_hot,ff_cold -j 4`: finished

```
buf tt: cin_ff=43.895, rin_kohm=28.321, inp_mean=0.7999..0.80005, input_rise=8.0249e-09..1.2567e-08, output_rise=8.1788e-09..1.273e-08, output_fall=8.3804e-09..1.2951e-08, next_rise=8.6007e-09..1.3195e-08, low=-0.034521..-0.027931, high=1.8431..1.8444, cml_low=0.92166..1.0528, cml_high=1.6046..1.6378, supply_avg=-0.0016078..-0.0014393, duty_small_slow_pct=47.576, delay_small_slow_ps=162.69, ibuf_small_slow_ma=1.4392, cml_swing_small_slow_v=0.5602, full_swing_small_slow=1, duty_small_fast_pct=47.346, delay_small_fast_ps=163.36, ibuf_small_fast_ma=1.5973, cml_swing_small_fast_v=0.55194, full_swing_small_fast=1, duty_large_slow_pct=47.771, delay_large_slow_ps=152.09, ibuf_large_slow_ma=1.4534, cml_swing_large_slow_v=0.71538, full_swing_large_slow=1, duty_large_fast_pct=48.03, delay_large_fast_ps=154.5, ibuf_large_fast_ma=1.6078 and 57 more
buf ss_cold: cin_ff=44.989, rin_kohm=24.122, inp_mean=0.7999..0.80005, input_rise=8.025e-09..1.2568e-08, output_rise=8.2237e-09..1.2786e-08, output_fall=8.4271e-09..1.3007e-08, next_rise=8.6456e-09..1.3251e-08, low=-0.028003..-0.020397, high=1.7574..1.7603, cml_low=0.75002..0.87736, cml_high=1.5302..1.5403, supply_avg=-0.0013824..-0.0012113, duty_small_slow_pct=47.473, delay_small_slow_ps=218.1, ibuf_small_slow_ma=1.2113, cml_swing_small_slow_v=0.67344, full_swing_small_slow=1, duty_small_fast_pct=46.654, delay_small_fast_ps=222.71, ibuf_small_fast_ma=1.3402, cml_swing_small_fast_v=0.6603, full_swing_small_fast=1, duty_large_slow_pct=48.212, delay_large_slow_ps=194.48, ibuf_large_slow_ma=1.2516, cml_swing_large_slow_v=0.7895, full_swing_large_slow=1, duty_large_fast_pct=48.333, delay_large_fast_ps=200.21, ibuf_large_fast_ma=1.3824 and 57 more
buf ss_hot: cin_ff=44.089, rin_kohm=23.808, inp_mean=0.7999..0.80005, input_rise=8.0248e-09..1.2567e-08, output_rise=8.225e-09..1.2779e-08, output_fall=8.4294e-09..1.3002e-08, next_rise=8.6469e-09..1.3244e-08, low=-0.033628..-0.028533, high=1.7517..1.7536, cml_low=0.80466..0.94183, cml_high=1.4922..1.5173, supply_avg=-0.00153..-0.0013282, duty_small_slow_pct=47.898, delay_small_slow_ps=211.76, ibuf_small_slow_ma=1.3282, cml_swing_small_slow_v=0.57262, full_swing_small_slow=1, duty_small_fast_pct=47.163, delay_small_fast_ps=211.97, ibuf_small_fast_ma=1.4853, cml_swing_small_fast_v=0.55048, full_swing_small_fast=1, duty_large_slow_pct=48.606, delay_large_slow_ps=198.43, ibuf_large_slow_ma=1.3686, cml_swing_large_slow_v=0.7121, full_swing_large_slow=1, duty_large_fast_pct=48.222, delay_large_fast_ps=200.72, ibuf_large_fast_ma=1.53 and 57 more
buf ff_cold: cin_ff=43.076, rin_kohm=32.235, inp_mean=0.79991..0.80005, input_rise=8.0249e-09..1.2568e-08, output_rise=8.1412e-09..1.2689e-08, output_fall=8.3387e-09..1.2908e-08, next_rise=8.5632e-09..1.3154e-08, low=-0.031502..-0.024179, high=1.9269..1.9303, cml_low=1.0727..1.2299, cml_high=1.7224..1.7586, supply_avg=-0.0018133..-0.0016495, duty_small_slow_pct=47.176, delay_small_slow_ps=121.36, ibuf_small_slow_ma=1.6495, cml_swing_small_slow_v=0.49825, full_swing_small_slow=1, duty_small_fast_pct=47.112, delay_small_fast_ps=122.66, ibuf_small_fast_ma=1.7966, cml_swing_small_fast_v=0.50289, full_swing_small_fast=1, duty_large_slow_pct=46.254, delay_large_slow_ps=115.87, ibuf_large_slow_ma=1.6761, cml_swing_large_slow_v=0.68515, full_swing_large_slow=1, duty_large_fast_pct=46.934, delay_large_fast_ps=118.43, ibuf_large_fast_ma=1.8133 and 57 more
bias tt: ifinal=0.0039595, tail_ma=3.9595, enable=1.0553e-09, again=2.9055e-08, tail_settle_ns=2.1257, tail_settle2_ns=2.3817, tail_settle_again_ns=1.5977, kick=3.6784e-09, kick_again=3.1143e-08, kick_ns=2.6231, kick_again_ns=2.0877, kick_lead_ns=0.49737, kick_lead_again_ns=0.49001, disable=1.2055e-08, off=1.3024e-08, open=1.4745e-08, tails_off_ns=0.9689, footers_open_ns=2.6901, close=1.8599e-08, on=1.9059e-08, footers_lead_ns=0.46018
bias ss_cold: ifinal=0.0037499, tail_ma=3.7498, enable=1.0544e-09, again=2.9054e-08, tail_settle_ns=2.5526, tail_settle2_ns=2.7946, tail_settle_again_ns=1.5648, kick=4.6804e-09, kick_again=3.1671e-08, kick_ns=3.626, kick_again_ns=2.617, kick_lead_ns=1.0734, kick_lead_again_ns=1.0523, disable=1.2054e-08, off=1.3134e-08, open=1.6153e-08, tails_off_ns=1.08, footers_open_ns=4.0987, close=1.8899e-08, on=1.9572e-08, footers_lead_ns=0.67307
bias ss_hot: ifinal=0.0036634, tail_ma=3.6634, enable=1.0551e-09, again=2.9055e-08, tail_settle_ns=2.6999, tail_settle2_ns=3.0299, tail_settle_again_ns=1.8959, kick=4.4877e-09, kick_again=3.1661e-08, kick_ns=3.4326, kick_again_ns=2.6059, kick_lead_ns=0.73266, kick_lead_again_ns=0.71001, disable=1.2055e-08, off=1.3371e-08, open=1.5717e-08, tails_off_ns=1.3161, footers_open_ns=3.662, close=1.8775e-08, on=1.9365e-08, footers_lead_ns=0.58983
bias ff_cold: ifinal=0.0041645, tail_ma=4.1645, enable=1.0556e-09, again=2.9056e-08, tail_settle_ns=1.7554, tail_settle2_ns=1.9614, tail_settle_again_ns=1.3594, kick=3.175e-09, kick_again=3.0776e-08, kick_ns=2.1193, kick_again_ns=1.7205, kick_lead_ns=0.36396, kick_lead_again_ns=0.36106, disable=1.2055e-08, off=1.2777e-08, open=1.403e-08, tails_off_ns=0.7217, footers_open_ns=1.9752, close=1.8505e-08, on=1.8875e-08, footers_lead_ns=0.36953
start tt: delay=7.0164e-10, rise1=1.753e-09, rise2=1.8158e-09, rise3=1.8769e-09, rise4=1.9402e-09, rise5=2.0026e-09, rise6=2.0645e-09, fall1=1.9359e-09, fall2=1.9836e-09, fall3=2.0321e-09, fall4=2.0844e-09, fall5=2.1376e-09, fall6=2.1917e-09, kick_peak=-0.016736, kick_charge=-2.0725e-12, kick_ma=16.736, kick_pc=2.0725, delay_again=6.5394e-10, again1=1.3705e-08, again2=1.3767e-08, again3=1.3824e-08, idle_max=2.268e-05, delay_ns=0.70164, tau12_ns=0.062803, tau23_ns=0.06115, tau34_ns=0.063265, tau45_ns=0.062356, tau56_ns=0.06199, width1_ns=0.18287, width2_ns=0.16779 and 8 more
start ss_cold: delay=1.1666e-09, rise1=2.2176e-09, rise2=2.2925e-09, rise3=2.3708e-09, rise4=2.4548e-09, rise5=2.5393e-09, rise6=2.6242e-09, fall1=2.4455e-09, fall2=2.5123e-09, fall3=2.5799e-09, fall4=2.6528e-09, fall5=2.7273e-09, fall6=2.8033e-09, kick_peak=-0.013791, kick_charge=-2.0027e-12, kick_ma=13.791, kick_pc=2.0027, delay_again=9.8774e-10, again1=1.4039e-08, again2=1.4118e-08, again3=1.4191e-08, idle_max=1.5333e-05, delay_ns=1.1666, tau12_ns=0.074837, tau23_ns=0.078348, tau34_ns=0.08403, tau45_ns=0.084447, tau56_ns=0.084901, width1_ns=0.22785, width2_ns=0.21979 and 8 more
start ss_hot: delay=9.8133e-10, rise1=2.0326e-09, rise2=2.1182e-09, rise3=2.2029e-09, rise4=2.2911e-09, rise5=2.3783e-09, rise6=2.4652e-09, fall1=2.2917e-09, fall2=2.3596e-09, fall3=2.4285e-09, fall4=2.5026e-09, fall5=2.5778e-09, fall6=2.6545e-09, kick_peak=-0.013568, kick_charge=-2.3671e-12, kick_ma=13.568, kick_pc=2.3671, delay_again=8.4737e-10, again1=1.3899e-08, again2=1.3979e-08, again3=1.4047e-08, idle_max=2.1429e-05, delay_ns=0.98133, tau12_ns=0.085666, tau23_ns=0.084654, tau34_ns=0.088177, tau45_ns=0.087231, tau56_ns=0.086896, width1_ns=0.25909, width2_ns=0.24135 and 8 more
start ff_cold: delay=5.4656e-10, rise1=1.5981e-09, rise2=1.6433e-09, rise3=1.6871e-09, rise4=1.7321e-09, rise5=1.7761e-09, rise6=1.8196e-09, fall1=1.7143e-09, fall2=1.747e-09, fall3=1.7801e-09, fall4=1.8157e-09, fall5=1.8521e-09, fall6=1.8893e-09, kick_peak=-0.019289, kick_charge=-1.6176e-12, kick_ma=19.289, kick_pc=1.6176, delay_again=5.3042e-10, again1=1.3582e-08, again2=1.3627e-08, again3=1.367e-08, idle_max=2.2322e-05, delay_ns=0.54656, tau12_ns=0.045242, tau23_ns=0.043793, tau34_ns=0.044963, tau45_ns=0.044007, tau56_ns=0.043574, width1_ns=0.11626, width2_ns=0.10368 and 8 more
split tt: regen_s0=0.0035016, couple_s0=0.00036435, share_s0_pct=9.4246, regen_s1=0.0031745, couple_s1=0.00071892, share_s1_pct=18.465, regen_s2=0.0028419, couple_s2=0.001079, share_s2_pct=27.52, regen_s3=0.002507, couple_s3=0.0014421, share_s3_pct=36.518
split ss_cold: regen_s0=0.0032445, couple_s0=0.00032466, share_s0_pct=9.0961, regen_s1=0.0029668, couple_s1=0.00064235, share_s1_pct=17.798, regen_s2=0.0026878, couple_s2=0.0009607, share_s2_pct=26.331, regen_s3=0.0024091, couple_s3=0.0012817, share_s3_pct=34.727
split ss_hot: regen_s0=0.0031934, couple_s0=0.0002838, share_s0_pct=8.1617, regen_s1=0.002913, couple_s1=0.00059901, share_s1_pct=17.056, regen_s2=0.0025792, couple_s2=0.00097021, share_s2_pct=27.334, regen_s3=0.0022111, couple_s3=0.0013794, share_s3_pct=38.419
split ff_cold: regen_s0=0.0037329, couple_s0=0.00042236, share_s0_pct=10.165, regen_s1=0.0033319, couple_s1=0.00080378, share_s1_pct=19.435, regen_s2=0.002959, couple_s2=0.0011784, share_s2_pct=28.482, regen_s3=0.0025769, couple_s3=0.0015951, share_s3_pct=38.233
```

## make sweep-split, 2026-12-23, commit 5aacbfd

`signoff sim records/blocks.toml model pnoise --corner tt --schematic --at split=0,1,2,3 -j 1 --out build/sweep_ring`: finished

```
row phase_noise, met on the schematic: -113.77 dBc/Hz (at most -102) at tt split=3.0; 4 values from -126.12 to -113.77
row phase_noise_stretch, met on the schematic: -113.77 dBc/Hz (at most -108) at tt split=3.0; 4 values from -126.12 to -113.77
row model_agreement, met on the schematic: 0.3639 deg (at most 1.5) at tt split=0.0; 4 values from 0.2176 to 0.3639
```

`signoff sim records/blocks.toml model pnoise --corner tt --schematic --at split=0,1,2,3 -j 1 --at ring=0 --out build/sweep_ground`: FAILED (exit 1)

```
row phase_noise, met on the schematic: -114.6 dBc/Hz (at most -102) at tt ring=0.0 split=3.0; 4 values from -126.11 to -114.6
row phase_noise_stretch, met on the schematic: -114.6 dBc/Hz (at most -108) at tt ring=0.0 split=3.0; 4 values from -126.11 to -114.6
row model_agreement, missed on the schematic: 13.7573 deg (at most 1.5) at tt ring=0.0 split=0.0; 4 values from 1.2332 to 13.757, 3 outside
```

`python3 records/sweep_split.py build/sweep_ring build/sweep_ground doc/sweep_split.png`: finished

```
sweep tt: both curves on the schematic core, because the extracted core holds the ring inside its flat netlist and cannot have it moved; 50 fF on t1p for the spacing
| coupling | s[1:0] | share % | spacing, transistors (deg) | spacing, model (deg) | phase noise, transistors (dBc/Hz) | phase noise, Leeson (dBc/Hz) | f (GHz) |
|---|---|---|---|---|---|---|---|
| ring | 0 | 9.5 | 4.40 | 4.04 | -121.5 | -127.2 | 2.5424 |
| ring | 1 | 19.1 | 3.81 | 3.57 | -126.1 | -126.6 | 2.5499 |
| ring | 2 | 29.1 | 3.34 | 3.12 | -121.2 | -125.5 | 2.5567 |
| ring | 3 | 39.6 | 2.93 | 2.64 | -113.8 | -123.5 | 2.5628 |
| Cc to ground | 0 | 9.5 | 23.67 | 37.43 | -120.9 | -127.1 | 2.5426 |
| Cc to ground | 1 | 19.1 | 11.96 | 14.75 | -126.1 | -126.6 | 2.5513 |
| Cc to ground | 2 | 29.2 | 7.28 | 9.03 | -122.1 | -125.4 | 2.5581 |
| Cc to ground | 3 | 39.6 | 5.20 | 6.43 | -114.6 | -123.5 | 2.5645 |
```

## make crossings, 2026-12-23, commit 4e93b58-dirty

`signoff sim records/crossings.toml tune --corner x_ss_cold_rc_low,x_ss_hot_rc_low,x_ff_hot_1v71,x_ff_cold_rc_high -j 3`: finished

```
tune x_ss_cold_rc_low: f_code0_ghz=2.6658, f_code1_ghz=2.6138, f_code2_ghz=2.5598, f_code3_ghz=2.505, f_code4_ghz=2.4492, f_code5_ghz=2.3925, f_code6_ghz=2.3346, f_code7_ghz=2.2778, amp_code0_v=0.5499, amp_code7_v=0.3424, max_step_mhz=57.885
tune x_ss_hot_rc_low: f_code0_ghz=2.6613, f_code1_ghz=2.6103, f_code2_ghz=2.5571, f_code3_ghz=2.503, f_code4_ghz=2.4479, f_code5_ghz=2.3917, f_code6_ghz=2.3341, f_code7_ghz=2.2776, amp_code0_v=0.5007, amp_code7_v=0.2881, max_step_mhz=57.532
tune x_ff_hot_1v71: f_code0_ghz=2.5157, f_code1_ghz=2.4557, f_code2_ghz=2.3946, f_code3_ghz=2.3333, f_code4_ghz=2.2719, f_code5_ghz=2.2106, f_code6_ghz=2.1489, f_code7_ghz=2.0891, amp_code0_v=0.4615, amp_code7_v=0.2238, max_step_mhz=61.706
tune x_ff_cold_rc_high: f_code0_ghz=2.5115, f_code1_ghz=2.4525, f_code2_ghz=2.3924, f_code3_ghz=2.3321, f_code4_ghz=2.2714, f_code5_ghz=2.2104, f_code6_ghz=2.1489, f_code7_ghz=2.0893, amp_code0_v=0.5504, amp_code7_v=0.3531, max_step_mhz=61.494
row tune_highest_code, met on the schematic: 2.27779 GHz (at most 2.3) at x_ss_cold_rc_low; 4 values from 2.0891 to 2.2778
row tune_lowest_code, met on the schematic: 2.51149 GHz (at least 2.5) at x_ff_cold_rc_high; 4 values from 2.5115 to 2.6658
row tune_step, met on the schematic: 61.706 MHz (at most 70) at x_ff_hot_1v71; 4 values from 57.532 to 61.706
```

`signoff sim records/crossings.toml split --corner x_ss_cold_rc_low,x_ss_hot_rc_low,x_ff_hot_1v71,x_ff_cold_rc_high -j 3`: finished

```
split x_ss_cold_rc_low: regen_s0=0.003229, couple_s0=0.00033754, share_s0_pct=9.4641, regen_s1=0.0029045, couple_s1=0.00065752, share_s1_pct=18.459, regen_s2=0.0026014, couple_s2=0.00098134, share_s2_pct=27.39, regen_s3=0.0023067, couple_s3=0.0013158, share_s3_pct=36.323
split x_ss_hot_rc_low: regen_s0=0.003179, couple_s0=0.00029242, share_s0_pct=8.4237, regen_s1=0.0028675, couple_s1=0.00060831, share_s1_pct=17.501, regen_s2=0.0025205, couple_s2=0.00097554, share_s2_pct=27.904, regen_s3=0.0021551, couple_s3=0.0013763, share_s3_pct=38.973
split x_ff_hot_1v71: regen_s0=0.0033455, couple_s0=0.00037075, share_s0_pct=9.9765, regen_s1=0.0029915, couple_s1=0.00075771, share_s1_pct=20.21, regen_s2=0.0026068, couple_s2=0.0011778, share_s2_pct=31.122, regen_s3=0.0022225, couple_s3=0.0015968, share_s3_pct=41.809
split x_ff_cold_rc_high: regen_s0=0.0037257, couple_s0=0.00040366, share_s0_pct=9.7752, regen_s1=0.0034017, couple_s1=0.00075986, share_s1_pct=18.259, regen_s2=0.0030983, couple_s2=0.0010976, share_s2_pct=26.159, regen_s3=0.0027867, couple_s3=0.0014496, share_s3_pct=34.219
```

`signoff sim records/crossings.toml buf --corner x_ss_cold_rc_low,x_ss_hot_rc_low,x_ff_hot_1v71,x_ff_cold_rc_high -j 3`: finished

```
buf x_ss_cold_rc_low: cin_ff=42.437, rin_kohm=25.218, inp_mean=0.79991..0.80005, input_rise=8.0247e-09..1.2567e-08, output_rise=8.2091e-09..1.2776e-08, output_fall=8.4176e-09..1.3001e-08, next_rise=8.631e-09..1.3241e-08, low=-0.029958..-0.017599, high=1.7526..1.7566, cml_low=0.83801..1.0059, cml_high=1.5826..1.6003, supply_avg=-0.0013811..-0.0012092, duty_small_slow_pct=48.374, delay_small_slow_ps=208.55, ibuf_small_slow_ma=1.2092, cml_swing_small_slow_v=0.59481, full_swing_small_slow=1, duty_small_fast_pct=47.25, delay_small_fast_ps=216.7, ibuf_small_fast_ma=1.3347, cml_swing_small_fast_v=0.59436, full_swing_small_fast=1, duty_large_slow_pct=49.313, delay_large_slow_ps=177.57, ibuf_large_slow_ma=1.2574, cml_swing_large_slow_v=0.74397, full_swing_large_slow=1, duty_large_fast_pct=50.002, delay_large_fast_ps=183.07, ibuf_large_fast_ma=1.3811 and 57 more
buf x_ss_hot_rc_low: cin_ff=41.547, rin_kohm=26.079, inp_mean=0.79991..0.80005, input_rise=8.0244e-09..1.2567e-08, output_rise=8.208e-09..1.2761e-08, output_fall=8.4112e-09..1.2983e-08, next_rise=8.6299e-09..1.3226e-08, low=-0.036543..-0.028763, high=1.7495..1.7515, cml_low=0.90095..1.0631, cml_high=1.5462..1.5687, supply_avg=-0.0015465..-0.0013528, duty_small_slow_pct=47.686, delay_small_slow_ps=194.45, ibuf_small_slow_ma=1.3528, cml_swing_small_slow_v=0.48443, full_swing_small_slow=1, duty_small_fast_pct=47.322, delay_small_fast_ps=196.29, ibuf_small_fast_ma=1.4965, cml_swing_small_fast_v=0.49339, full_swing_small_fast=1, duty_large_slow_pct=48.141, delay_large_slow_ps=180.34, ibuf_large_slow_ma=1.4013, cml_swing_large_slow_v=0.66699, full_swing_large_slow=1, duty_large_fast_pct=48.361, delay_large_fast_ps=183.12, ibuf_large_fast_ma=1.5465 and 57 more
buf x_ff_hot_1v71: cin_ff=45.534, rin_kohm=21.751, inp_mean=0.7999..0.80005, input_rise=8.025e-09..1.2567e-08, output_rise=8.1843e-09..1.2734e-08, output_fall=8.3952e-09..1.2966e-08, next_rise=8.6062e-09..1.32e-08, low=-0.028161..-0.023318, high=1.742..1.7429, cml_low=0.83366..0.95228, cml_high=1.4656..1.5135, supply_avg=-0.0017774..-0.0016016, duty_small_slow_pct=49.691, delay_small_slow_ps=167.02, ibuf_small_slow_ma=1.606, cml_swing_small_slow_v=0.54139, full_swing_small_slow=1, duty_small_fast_pct=49.563, delay_small_fast_ps=165.88, ibuf_small_fast_ma=1.7773, cml_swing_small_fast_v=0.51347, full_swing_small_fast=1, duty_large_slow_pct=50.068, delay_large_slow_ps=158.14, ibuf_large_slow_ma=1.6016, cml_swing_large_slow_v=0.67931, full_swing_large_slow=1, duty_large_fast_pct=50.207, delay_large_fast_ps=159.01, ibuf_large_fast_ma=1.7774 and 57 more
buf x_ff_cold_rc_high: cin_ff=46.348, rin_kohm=30.221, inp_mean=0.7999..0.80005, input_rise=8.0253e-09..1.2568e-08, output_rise=8.1547e-09..1.2705e-08, output_fall=8.3558e-09..1.2927e-08, next_rise=8.5766e-09..1.317e-08, low=-0.0303..-0.0248, high=1.9316..1.9326, cml_low=0.95903..1.0886, cml_high=1.6661..1.7065, supply_avg=-0.0017319..-0.0015602, duty_small_slow_pct=47.673, delay_small_slow_ps=137.15, ibuf_small_slow_ma=1.5602, cml_swing_small_slow_v=0.59763, full_swing_small_slow=1, duty_small_fast_pct=47.517, delay_small_fast_ps=136.58, ibuf_small_fast_ma=1.7319, cml_swing_small_fast_v=0.57771, full_swing_small_fast=1, duty_large_slow_pct=47.574, delay_large_slow_ps=128.68, ibuf_large_slow_ma=1.5608, cml_swing_large_slow_v=0.74681, full_swing_large_slow=1, duty_large_fast_pct=47.866, delay_large_fast_ps=130.38, ibuf_large_fast_ma=1.7255 and 57 more
```

`signoff sim records/crossings.toml start --corner x_ss_cold_rc_low,x_ss_hot_rc_low,x_ff_hot_1v71,x_ff_cold_rc_high -j 3`: finished

```
start x_ss_cold_rc_low: delay=1.04e-09, rise1=2.0911e-09, rise2=2.1304e-09, rise3=2.1728e-09, rise4=2.2197e-09, rise5=2.2678e-09, rise6=2.3168e-09, fall1=2.2609e-09, fall2=2.2995e-09, fall3=2.3383e-09, fall4=2.3799e-09, fall5=2.4224e-09, fall6=2.4659e-09, kick_peak=-0.00945, kick_charge=-1.0699e-12, kick_ma=9.45, kick_pc=1.0699, delay_again=9.8544e-10, again1=1.4036e-08, again2=1.4077e-08, again3=1.4119e-08, idle_max=2.302e-05, delay_ns=1.04, tau12_ns=0.039307, tau23_ns=0.042435, tau34_ns=0.04691, tau45_ns=0.048103, tau56_ns=0.048962, width1_ns=0.16989, width2_ns=0.16908 and 8 more
start x_ss_hot_rc_low: delay=8.9185e-10, rise1=1.9431e-09, rise2=1.9892e-09, rise3=2.0371e-09, rise4=2.0881e-09, rise5=2.1392e-09, rise6=2.1904e-09, fall1=2.1417e-09, fall2=2.1805e-09, fall3=2.2196e-09, fall4=2.2615e-09, fall5=2.3044e-09, fall6=2.3483e-09, kick_peak=-0.011529, kick_charge=-1.529e-12, kick_ma=11.528, kick_pc=1.529, delay_again=8.4064e-10, again1=1.3892e-08, again2=1.3939e-08, again3=1.3986e-08, idle_max=3.2861e-05, delay_ns=0.89185, tau12_ns=0.046131, tau23_ns=0.047868, tau34_ns=0.051033, tau45_ns=0.051068, tau56_ns=0.051181, width1_ns=0.19862, width2_ns=0.19131 and 8 more
start x_ff_hot_1v71: delay=6.898e-10, rise1=1.7413e-09, rise2=1.8271e-09, rise3=1.9089e-09, rise4=1.9934e-09, rise5=2.0771e-09, rise6=2.1609e-09, fall1=2.0451e-09, fall2=2.1122e-09, fall3=2.1807e-09, fall4=2.2547e-09, fall5=2.3303e-09, fall6=2.4078e-09, kick_peak=-0.016727, kick_charge=-3.8227e-12, kick_ma=16.727, kick_pc=3.8227, delay_again=6.1511e-10, again1=1.3667e-08, again2=1.3744e-08, again3=1.381e-08, idle_max=3.1534e-05, delay_ns=0.6898, tau12_ns=0.085854, tau23_ns=0.081837, tau34_ns=0.084473, tau45_ns=0.083687, tau56_ns=0.08383, width1_ns=0.30389, width2_ns=0.28508 and 8 more
start x_ff_cold_rc_high: delay=5.8915e-10, rise1=1.6407e-09, rise2=1.7178e-09, rise3=1.7907e-09, rise4=1.8655e-09, rise5=1.9393e-09, rise6=2.0129e-09, fall1=1.908e-09, fall2=1.9669e-09, fall3=2.027e-09, fall4=2.0917e-09, fall5=2.1578e-09, fall6=2.2253e-09, kick_peak=-0.027466, kick_charge=-5.5526e-12, kick_ma=27.466, kick_pc=5.5526, delay_again=5.368e-10, again1=1.3588e-08, again2=1.366e-08, again3=1.3722e-08, idle_max=2.4395e-05, delay_ns=0.58915, tau12_ns=0.077149, tau23_ns=0.07292, tau34_ns=0.074797, tau45_ns=0.07375, tau56_ns=0.073618, width1_ns=0.26731, width2_ns=0.24911 and 8 more
```

## make startup-seeds, 2026-12-23, commit 25fcdad

`signoff sim records/blocks.toml startup_seeds --corner tt,ss_cold,ss_hot,ff_cold --samples 20 -j 4`: finished

```
startup_seeds tt mismatch: t_seeds_c0_ns=3.612..4.839(sigma 0.283), t_seeds_c7_ns=3.271..4.288(sigma 0.299), t_ns=3.632..4.839(sigma 0.294)
startup_seeds ss_cold mismatch: t_seeds_c0_ns=4.85..8.138(sigma 1.1), t_seeds_c7_ns=4.916..7.434(sigma 0.918), t_ns=4.916..8.138(sigma 1.09)
startup_seeds ss_hot mismatch: t_seeds_c0_ns=4.632..7.573(sigma 1.02), t_seeds_c7_ns=4.741..7.285(sigma 1.06), t_ns=4.741..7.573(sigma 1.05)
startup_seeds ff_cold mismatch: t_seeds_c0_ns=2.636..4.555(sigma 0.483), t_seeds_c7_ns=2.714..5.335(sigma 0.699), t_ns=2.714..5.335(sigma 0.703)
Not a sign-off. Schematic of lagrim_ind, lagrim_split, lagrim_bias, lagrim_start, lagrim_dec and 1 more; runs in build/signoff/blocks.sim.startup_seeds/spec
```

## make blocks, 2026-12-23, commit c6c2337

`signoff sim records/blocks.toml buf bias start split --corner tt,ss_cold,ss_hot,ff_cold -j 4`: finished

```
buf tt: cin_ff=43.895, rin_kohm=28.321, inp_mean=0.7999..0.80005, input_rise=8.0249e-09..1.2567e-08, output_rise=8.1788e-09..1.2734e-08, output_fall=8.3804e-09..1.2954e-08, next_rise=8.6007e-09..1.3199e-08, low=-0.034521..-0.026523, high=1.8425..1.8444, cml_low=0.92166..1.0816, cml_high=1.5934..1.6378, supply_avg=-0.0016078..-0.0014447, duty_small_slow_pct=47.444, delay_small_slow_ps=166.15, ibuf_small_slow_ma=1.4447, cml_swing_small_slow_v=0.51614, full_swing_small_slow=1, duty_small_fast_pct=47.118, delay_small_fast_ps=166.8, ibuf_small_fast_ma=1.6021, cml_swing_small_fast_v=0.51191, full_swing_small_fast=1, duty_large_slow_pct=47.771, delay_large_slow_ps=152.09, ibuf_large_slow_ma=1.4534, cml_swing_large_slow_v=0.71538, full_swing_large_slow=1, duty_large_fast_pct=48.03, delay_large_fast_ps=154.5, ibuf_large_fast_ma=1.6078 and 57 more
buf ss_cold: cin_ff=44.989, rin_kohm=24.122, inp_mean=0.7999..0.80005, input_rise=8.025e-09..1.2568e-08, output_rise=8.2237e-09..1.2794e-08, output_fall=8.4271e-09..1.3014e-08, next_rise=8.6456e-09..1.3259e-08, low=-0.028003..-0.018916, high=1.7564..1.7603, cml_low=0.75002..0.90723, cml_high=1.5324..1.5422, supply_avg=-0.0013824..-0.0012035, duty_small_slow_pct=47.188, delay_small_slow_ps=226.56, ibuf_small_slow_ma=1.2035, cml_swing_small_slow_v=0.64595, full_swing_small_slow=1, duty_small_fast_pct=45.833, delay_small_fast_ps=232.06, ibuf_small_fast_ma=1.3314, cml_swing_small_fast_v=0.63496, full_swing_small_fast=1, duty_large_slow_pct=48.212, delay_large_slow_ps=194.48, ibuf_large_slow_ma=1.2516, cml_swing_large_slow_v=0.7895, full_swing_large_slow=1, duty_large_fast_pct=48.333, delay_large_fast_ps=200.21, ibuf_large_fast_ma=1.3824 and 57 more
buf ss_hot: cin_ff=44.089, rin_kohm=23.808, inp_mean=0.7999..0.80005, input_rise=8.0248e-09..1.2567e-08, output_rise=8.225e-09..1.2783e-08, output_fall=8.4294e-09..1.3005e-08, next_rise=8.6469e-09..1.3248e-08, low=-0.033628..-0.027167, high=1.751..1.7536, cml_low=0.80466..0.97445, cml_high=1.4833..1.5173, supply_avg=-0.00153..-0.0013276, duty_small_slow_pct=47.629, delay_small_slow_ps=216.12, ibuf_small_slow_ma=1.3276, cml_swing_small_slow_v=0.52427, full_swing_small_slow=1, duty_small_fast_pct=46.742, delay_small_fast_ps=216.4, ibuf_small_fast_ma=1.4829, cml_swing_small_fast_v=0.51245, full_swing_small_fast=1, duty_large_slow_pct=48.606, delay_large_slow_ps=198.43, ibuf_large_slow_ma=1.3686, cml_swing_large_slow_v=0.7121, full_swing_large_slow=1, duty_large_fast_pct=48.222, delay_large_fast_ps=200.72, ibuf_large_fast_ma=1.53 and 57 more
buf ff_cold: cin_ff=43.076, rin_kohm=32.235, inp_mean=0.79991..0.80005, input_rise=8.0249e-09..1.2567e-08, output_rise=8.1412e-09..1.2691e-08, output_fall=8.3387e-09..1.2911e-08, next_rise=8.5632e-09..1.3156e-08, low=-0.031502..-0.02246, high=1.9269..1.9301, cml_low=1.0727..1.2616, cml_high=1.7123..1.7586, supply_avg=-0.0018133..-0.001657, duty_small_slow_pct=47.206, delay_small_slow_ps=123.52, ibuf_small_slow_ma=1.657, cml_swing_small_slow_v=0.45572, full_swing_small_slow=1, duty_small_fast_pct=47.079, delay_small_fast_ps=124.92, ibuf_small_fast_ma=1.8037, cml_swing_small_fast_v=0.46232, full_swing_small_fast=1, duty_large_slow_pct=46.254, delay_large_slow_ps=115.87, ibuf_large_slow_ma=1.6761, cml_swing_large_slow_v=0.68515, full_swing_large_slow=1, duty_large_fast_pct=46.934, delay_large_fast_ps=118.43, ibuf_large_fast_ma=1.8133 and 57 more
bias tt: ifinal=0.0039595, tail_ma=3.9595, enable=1.0553e-09, again=2.9055e-08, tail_settle_ns=2.1257, tail_settle2_ns=2.3817, tail_settle_again_ns=1.5977, kick=3.6672e-09, kick_again=3.1132e-08, kick_ns=2.6119, kick_again_ns=2.0766, kick_lead_ns=0.48617, kick_lead_again_ns=0.47888, disable=1.2055e-08, off=1.3024e-08, open=1.4745e-08, tails_off_ns=0.9689, footers_open_ns=2.6901, close=1.8599e-08, on=1.9059e-08, footers_lead_ns=0.46018
bias ss_cold: ifinal=0.0037499, tail_ma=3.7498, enable=1.0544e-09, again=2.9054e-08, tail_settle_ns=2.5526, tail_settle2_ns=2.7946, tail_settle_again_ns=1.5648, kick=4.6628e-09, kick_again=3.1651e-08, kick_ns=3.6084, kick_again_ns=2.5964, kick_lead_ns=1.0558, kick_lead_again_ns=1.0316, disable=1.2054e-08, off=1.3134e-08, open=1.6153e-08, tails_off_ns=1.08, footers_open_ns=4.0987, close=1.8899e-08, on=1.9572e-08, footers_lead_ns=0.67307
bias ss_hot: ifinal=0.0036634, tail_ma=3.6634, enable=1.0551e-09, again=2.9055e-08, tail_settle_ns=2.6999, tail_settle2_ns=3.0299, tail_settle_again_ns=1.8959, kick=4.4702e-09, kick_again=3.1643e-08, kick_ns=3.4151, kick_again_ns=2.5883, kick_lead_ns=0.71518, kick_lead_again_ns=0.69235, disable=1.2055e-08, off=1.3371e-08, open=1.5717e-08, tails_off_ns=1.3158, footers_open_ns=3.662, close=1.8775e-08, on=1.9365e-08, footers_lead_ns=0.58983
bias ff_cold: ifinal=0.0041645, tail_ma=4.1645, enable=1.0556e-09, again=2.9056e-08, tail_settle_ns=1.7554, tail_settle2_ns=1.9614, tail_settle_again_ns=1.3594, kick=3.1669e-09, kick_again=3.0768e-08, kick_ns=2.1113, kick_again_ns=1.7125, kick_lead_ns=0.35591, kick_lead_again_ns=0.35312, disable=1.2055e-08, off=1.2777e-08, open=1.403e-08, tails_off_ns=0.7217, footers_open_ns=1.975, close=1.8505e-08, on=1.8875e-08, footers_lead_ns=0.36953
start tt: delay=6.9044e-10, rise1=1.7418e-09, rise2=1.8047e-09, rise3=1.8659e-09, rise4=1.9292e-09, rise5=1.9917e-09, rise6=2.0538e-09, fall1=1.9861e-09, fall2=2.0348e-09, fall3=2.0843e-09, fall4=2.1376e-09, fall5=2.192e-09, fall6=2.2475e-09, kick_peak=-0.01866, kick_charge=-3.2045e-12, kick_ma=18.66, kick_pc=3.2045, delay_again=6.4256e-10, again1=1.3694e-08, again2=1.3756e-08, again3=1.3813e-08, idle_max=3.0978e-05, delay_ns=0.69044, tau12_ns=0.062957, tau23_ns=0.061188, tau34_ns=0.063295, tau45_ns=0.062433, tau56_ns=0.062155, width1_ns=0.24432, width2_ns=0.23005 and 8 more
start ss_cold: delay=1.149e-09, rise1=2.2001e-09, rise2=2.2753e-09, rise3=2.354e-09, rise4=2.4382e-09, rise5=2.5228e-09, rise6=2.6078e-09, fall1=2.5132e-09, fall2=2.58e-09, fall3=2.6481e-09, fall4=2.7217e-09, fall5=2.7968e-09, fall6=2.8737e-09, kick_peak=-0.016865, kick_charge=-3.4611e-12, kick_ma=16.865, kick_pc=3.4611, delay_again=9.6748e-10, again1=1.4019e-08, again2=1.4098e-08, again3=1.4174e-08, idle_max=2.0795e-05, delay_ns=1.149, tau12_ns=0.075269, tau23_ns=0.078644, tau34_ns=0.084204, tau45_ns=0.084577, tau56_ns=0.085082, width1_ns=0.31316, width2_ns=0.30465 and 8 more
start ss_hot: delay=9.6384e-10, rise1=2.0151e-09, rise2=2.1011e-09, rise3=2.1859e-09, rise4=2.2741e-09, rise5=2.3615e-09, rise6=2.4486e-09, fall1=2.3547e-09, fall2=2.4237e-09, fall3=2.4938e-09, fall4=2.5692e-09, fall5=2.6459e-09, fall6=2.7243e-09, kick_peak=-0.014611, kick_charge=-3.5107e-12, kick_ma=14.611, kick_pc=3.5107, delay_again=8.3162e-10, again1=1.3883e-08, again2=1.3964e-08, again3=1.4034e-08, idle_max=3.0013e-05, delay_ns=0.96384, tau12_ns=0.085992, tau23_ns=0.084783, tau34_ns=0.088251, tau45_ns=0.087341, tau56_ns=0.087102, width1_ns=0.33965, width2_ns=0.32259 and 8 more
start ff_cold: delay=5.3852e-10, rise1=1.59e-09, rise2=1.6354e-09, rise3=1.6793e-09, rise4=1.7244e-09, rise5=1.7687e-09, rise6=1.8128e-09, fall1=1.7564e-09, fall2=1.79e-09, fall3=1.8242e-09, fall4=1.8612e-09, fall5=1.8991e-09, fall6=1.9379e-09, kick_peak=-0.024667, kick_charge=-2.8784e-12, kick_ma=24.667, kick_pc=2.8784, delay_again=5.2194e-10, again1=1.3573e-08, again2=1.3619e-08, again3=1.3662e-08, idle_max=2.9508e-05, delay_ns=0.53852, tau12_ns=0.045365, tau23_ns=0.043881, tau34_ns=0.045133, tau45_ns=0.044339, tau56_ns=0.04403, width1_ns=0.16639, width2_ns=0.15456 and 8 more
split tt: regen_s0=0.0035016, couple_s0=0.00036435, share_s0_pct=9.4246, regen_s1=0.0031745, couple_s1=0.00071892, share_s1_pct=18.465, regen_s2=0.0028419, couple_s2=0.001079, share_s2_pct=27.52, regen_s3=0.002507, couple_s3=0.0014421, share_s3_pct=36.518
split ss_cold: regen_s0=0.0032445, couple_s0=0.00032466, share_s0_pct=9.0961, regen_s1=0.0029668, couple_s1=0.00064235, share_s1_pct=17.798, regen_s2=0.0026878, couple_s2=0.0009607, share_s2_pct=26.331, regen_s3=0.0024091, couple_s3=0.0012817, share_s3_pct=34.727
split ss_hot: regen_s0=0.0031934, couple_s0=0.0002838, share_s0_pct=8.1617, regen_s1=0.002913, couple_s1=0.00059901, share_s1_pct=17.056, regen_s2=0.0025792, couple_s2=0.00097021, share_s2_pct=27.334, regen_s3=0.0022111, couple_s3=0.0013794, share_s3_pct=38.419
split ff_cold: regen_s0=0.0037329, couple_s0=0.00042236, share_s0_pct=10.165, regen_s1=0.0033319, couple_s1=0.00080378, share_s1_pct=19.435, regen_s2=0.002959, couple_s2=0.0011784, share_s2_pct=28.482, regen_s3=0.0025769, couple_s3=0.0015951, share_s3_pct=38.233
```

## make reverse-record, 2026-12-23, commit c6c2337-dirty

`signoff sim records/blocks.toml reverse --corner tt,ss_cold,ss_hot,ff_cold -j 4`: FAILED (exit 1)

```
reverse tt: reverse0_designed=0, reverse0_amp_v=0.4595, reverse7_designed=0, reverse7_amp_v=0.2573
reverse ss_cold: reverse0_designed=0, reverse0_amp_v=0.4227, reverse7_designed=0, reverse7_amp_v=0.2204
reverse ss_hot: the post of bench reverse exited with 1: phase: rotation: figures withheld: t1p: amplitude not held (0.1089 to 0.2106 V over 20 cycles); t2p: amplitude not held (0.0195 to 0.1276 V over 20 cycles); t3p: amplitude not held (0.1300 to 0.1740 V over 19 cycles); t1n: amplitude not held (0.1115 to 0.2088 V over 19 cycles); t2n: amplitude not he; see build/signoff/blocks.sim.reverse/spec/reverse/ss_hot/post.log
reverse ff_cold: reverse0_designed=0, reverse0_amp_v=0.5166, reverse7_designed=0, reverse7_amp_v=0.3503
```

## make reverse-record, 2026-12-23, commit c6c2337-dirty

`signoff sim records/blocks.toml reverse --corner tt,ss_cold,ss_hot,ff_cold -j 4`: FAILED (exit 1)

```
reverse tt: reverse0_designed=0, reverse0_amp_v=0.4595, reverse7_designed=0, reverse7_amp_v=0.2573
reverse ss_cold: reverse0_designed=0, reverse0_amp_v=0.4227, reverse7_designed=0, reverse7_amp_v=0.2204
reverse ss_hot: the post of bench reverse exited with 1: phase: rotation: figures withheld: t1p: amplitude not held (0.1089 to 0.2106 V over 20 cycles); t2p: amplitude not held (0.0195 to 0.1276 V over 20 cycles); t3p: amplitude not held (0.1300 to 0.1740 V over 19 cycles); t1n: amplitude not held (0.1115 to 0.2088 V over 19 cycles); t2n: amplitude not he; see build/signoff/blocks.sim.reverse/spec/reverse/ss_hot/post.log
reverse ff_cold: reverse0_designed=0, reverse0_amp_v=0.5166, reverse7_designed=0, reverse7_amp_v=0.3503
```

## make crossings, 2026-12-24, commit 198f388

`signoff sim records/crossings.toml tune --corner x_ss_cold_rc_low,x_ss_hot_rc_low,x_ff_hot_1v71,x_ff_cold_rc_high -j 4`: finished

```
tune x_ss_cold_rc_low: f_code0_ghz=2.6656, f_code1_ghz=2.6136, f_code2_ghz=2.5596, f_code3_ghz=2.5048, f_code4_ghz=2.449, f_code5_ghz=2.3924, f_code6_ghz=2.3345, f_code7_ghz=2.2777, amp_code0_v=0.5501, amp_code7_v=0.3425, max_step_mhz=57.892
tune x_ss_hot_rc_low: f_code0_ghz=2.6612, f_code1_ghz=2.6102, f_code2_ghz=2.557, f_code3_ghz=2.503, f_code4_ghz=2.4478, f_code5_ghz=2.3916, f_code6_ghz=2.3341, f_code7_ghz=2.2775, amp_code0_v=0.5009, amp_code7_v=0.2882, max_step_mhz=57.534
tune x_ff_hot_1v71: f_code0_ghz=2.5156, f_code1_ghz=2.4556, f_code2_ghz=2.3944, f_code3_ghz=2.3332, f_code4_ghz=2.2718, f_code5_ghz=2.2105, f_code6_ghz=2.1488, f_code7_ghz=2.089, amp_code0_v=0.4615, amp_code7_v=0.2238, max_step_mhz=61.686
tune x_ff_cold_rc_high: f_code0_ghz=2.5111, f_code1_ghz=2.4521, f_code2_ghz=2.3921, f_code3_ghz=2.3318, f_code4_ghz=2.2711, f_code5_ghz=2.2102, f_code6_ghz=2.1487, f_code7_ghz=2.0891, amp_code0_v=0.5503, amp_code7_v=0.3532, max_step_mhz=61.467
row tune_highest_code, met on the schematic: 2.27766 GHz (at most 2.3) at x_ss_cold_rc_low; 4 values from 2.089 to 2.2777
row tune_lowest_code, met on the schematic: 2.51111 GHz (at least 2.5) at x_ff_cold_rc_high; 4 values from 2.5111 to 2.6656
row tune_step, met on the schematic: 61.686 MHz (at most 70) at x_ff_hot_1v71; 4 values from 57.534 to 61.686
```

`signoff sim records/crossings.toml split --corner x_ss_cold_rc_low,x_ss_hot_rc_low,x_ff_hot_1v71,x_ff_cold_rc_high -j 4`: finished

```
split x_ss_cold_rc_low: regen_s0=0.0032291, couple_s0=0.00033754, share_s0_pct=9.4638, regen_s1=0.0029046, couple_s1=0.00065751, share_s1_pct=18.458, regen_s2=0.0026015, couple_s2=0.0009813, share_s2_pct=27.389, regen_s3=0.0023067, couple_s3=0.0013157, share_s3_pct=36.321
split x_ss_hot_rc_low: regen_s0=0.0031792, couple_s0=0.00029243, share_s0_pct=8.4235, regen_s1=0.0028676, couple_s1=0.00060831, share_s1_pct=17.501, regen_s2=0.0025206, couple_s2=0.0009755, share_s2_pct=27.903, regen_s3=0.0021552, couple_s3=0.0013762, share_s3_pct=38.971
split x_ff_hot_1v71: regen_s0=0.0033455, couple_s0=0.00037075, share_s0_pct=9.9764, regen_s1=0.0029915, couple_s1=0.0007577, share_s1_pct=20.21, regen_s2=0.0026068, couple_s2=0.0011778, share_s2_pct=31.121, regen_s3=0.0022226, couple_s3=0.0015968, share_s3_pct=41.807
split x_ff_cold_rc_high: regen_s0=0.0037257, couple_s0=0.00040365, share_s0_pct=9.7751, regen_s1=0.0034017, couple_s1=0.00075985, share_s1_pct=18.259, regen_s2=0.0030983, couple_s2=0.0010976, share_s2_pct=26.158, regen_s3=0.0027867, couple_s3=0.0014496, share_s3_pct=34.219
```

`signoff sim records/crossings.toml buf --corner x_ss_cold_rc_low,x_ss_hot_rc_low,x_ff_hot_1v71,x_ff_cold_rc_high -j 4`: finished

```
buf x_ss_cold_rc_low: cin_ff=42.437, rin_kohm=25.218, inp_mean=0.79991..0.80005, input_rise=8.0247e-09..1.2567e-08, output_rise=8.2091e-09..1.2788e-08, output_fall=8.4176e-09..1.301e-08, next_rise=8.631e-09..1.3253e-08, low=-0.029958..-0.015212, high=1.7509..1.7566, cml_low=0.83801..1.0446, cml_high=1.5826..1.6009, supply_avg=-0.0013811..-0.0012014, duty_small_slow_pct=47.788, delay_small_slow_ps=220.43, ibuf_small_slow_ma=1.2014, cml_swing_small_slow_v=0.55736, full_swing_small_slow=1, duty_small_fast_pct=45.713, delay_small_fast_ps=230.65, ibuf_small_fast_ma=1.3273, cml_swing_small_fast_v=0.55628, full_swing_small_fast=1, duty_large_slow_pct=49.313, delay_large_slow_ps=177.57, ibuf_large_slow_ma=1.2574, cml_swing_large_slow_v=0.74397, full_swing_large_slow=1, duty_large_fast_pct=50.002, delay_large_fast_ps=183.07, ibuf_large_fast_ma=1.3811 and 57 more
buf x_ss_hot_rc_low: cin_ff=41.547, rin_kohm=26.079, inp_mean=0.79991..0.80005, input_rise=8.0244e-09..1.2567e-08, output_rise=8.208e-09..1.2766e-08, output_fall=8.4112e-09..1.2986e-08, next_rise=8.6299e-09..1.3231e-08, low=-0.036543..-0.026721, high=1.7487..1.7515, cml_low=0.90095..1.1033, cml_high=1.5404..1.5687, supply_avg=-0.0015465..-0.0013518, duty_small_slow_pct=47.426, delay_small_slow_ps=199.01, ibuf_small_slow_ma=1.3518, cml_swing_small_slow_v=0.4373, full_swing_small_slow=1, duty_small_fast_pct=46.852, delay_small_fast_ps=201.25, ibuf_small_fast_ma=1.4943, cml_swing_small_fast_v=0.45003, full_swing_small_fast=1, duty_large_slow_pct=48.141, delay_large_slow_ps=180.34, ibuf_large_slow_ma=1.4013, cml_swing_large_slow_v=0.66699, full_swing_large_slow=1, duty_large_fast_pct=48.361, delay_large_fast_ps=183.12, ibuf_large_fast_ma=1.5465 and 57 more
buf x_ff_hot_1v71: cin_ff=45.534, rin_kohm=21.751, inp_mean=0.7999..0.80005, input_rise=8.025e-09..1.2567e-08, output_rise=8.1843e-09..1.2737e-08, output_fall=8.3952e-09..1.2967e-08, next_rise=8.6062e-09..1.3202e-08, low=-0.028161..-0.021949, high=1.7415..1.7429, cml_low=0.83366..0.98018, cml_high=1.4498..1.5135, supply_avg=-0.0017899..-0.0016016, duty_small_slow_pct=49.573, delay_small_slow_ps=169.46, ibuf_small_slow_ma=1.621, cml_swing_small_slow_v=0.49348, full_swing_small_slow=1, duty_small_fast_pct=49.355, delay_small_fast_ps=168.39, ibuf_small_fast_ma=1.7899, cml_swing_small_fast_v=0.4698, full_swing_small_fast=1, duty_large_slow_pct=50.068, delay_large_slow_ps=158.14, ibuf_large_slow_ma=1.6016, cml_swing_large_slow_v=0.67931, full_swing_large_slow=1, duty_large_fast_pct=50.207, delay_large_fast_ps=159.01, ibuf_large_fast_ma=1.7774 and 57 more
buf x_ff_cold_rc_high: cin_ff=46.348, rin_kohm=30.221, inp_mean=0.7999..0.80005, input_rise=8.0253e-09..1.2568e-08, output_rise=8.1547e-09..1.2708e-08, output_fall=8.3558e-09..1.293e-08, next_rise=8.5766e-09..1.3173e-08, low=-0.0303..-0.023613, high=1.9312..1.9326, cml_low=0.95903..1.1106, cml_high=1.6547..1.7065, supply_avg=-0.0017417..-0.0015608, duty_small_slow_pct=47.603, delay_small_slow_ps=140.07, ibuf_small_slow_ma=1.5706, cml_swing_small_slow_v=0.56264, full_swing_small_slow=1, duty_small_fast_pct=47.386, delay_small_fast_ps=139.32, ibuf_small_fast_ma=1.7417, cml_swing_small_fast_v=0.54426, full_swing_small_fast=1, duty_large_slow_pct=47.574, delay_large_slow_ps=128.68, ibuf_large_slow_ma=1.5608, cml_swing_large_slow_v=0.74681, full_swing_large_slow=1, duty_large_fast_pct=47.866, delay_large_fast_ps=130.38, ibuf_large_fast_ma=1.7255 and 57 more
```

`signoff sim records/crossings.toml start --corner x_ss_cold_rc_low,x_ss_hot_rc_low,x_ff_hot_1v71,x_ff_cold_rc_high -j 4`: FAILED (exit 1)

```
start x_ss_cold_rc_low: the measure delay, rise1, rise4, rise5, rise6 and 6 more found nothing, and other figures rest on it; see build/signoff/crossings.sim.start/spec/start/x_ss_cold_rc_low/run.log
start x_ss_hot_rc_low: delay=8.8882e-10, rise1=1.9407e-09, rise2=1.9845e-09, rise3=2.0282e-09, rise4=2.0824e-09, rise5=2.1324e-09, rise6=2.1836e-09, fall1=2.1177e-09, fall2=2.1632e-09, fall3=2.2092e-09, fall4=2.2223e-09, fall5=2.275e-09, fall6=2.3294e-09, kick_peak=-0.012353, kick_charge=-1.5001e-12, kick_ma=12.353, kick_pc=1.5001, delay_again=8.5014e-10, again1=1.3902e-08, again2=1.3947e-08, again3=1.3992e-08, idle_max=2.4018e-05, delay_ns=0.88882, tau12_ns=0.043826, tau23_ns=0.043678, tau34_ns=0.054203, tau45_ns=0.050073, tau56_ns=0.051177, width1_ns=0.17699, width2_ns=0.17867 and 8 more
start x_ff_hot_1v71: delay=7.0969e-10, rise1=1.7617e-09, rise2=1.8464e-09, rise3=1.9246e-09, rise4=2.0092e-09, rise5=2.0934e-09, rise6=2.1786e-09, fall1=2.0884e-09, fall2=2.1646e-09, fall3=2.2398e-09, fall4=2.3005e-09, fall5=2.3848e-09, fall6=2.4713e-09, kick_peak=-0.016829, kick_charge=-4.4935e-12, kick_ma=16.829, kick_pc=4.4935, delay_again=6.4799e-10, again1=1.37e-08, again2=1.378e-08, again3=1.3849e-08, idle_max=0.00012487, delay_ns=0.70969, tau12_ns=0.084736, tau23_ns=0.078165, tau34_ns=0.084677, tau45_ns=0.084157, tau56_ns=0.085176, width1_ns=0.32677, width2_ns=0.31825 and 8 more
start x_ff_cold_rc_high: delay=5.8607e-10, rise1=1.6381e-09, rise2=1.7121e-09, rise3=1.7798e-09, rise4=1.8535e-09, rise5=1.9256e-09, rise6=1.9983e-09, fall1=1.9239e-09, fall2=1.9889e-09, fall3=2.0527e-09, fall4=2.1037e-09, fall5=2.1749e-09, fall6=2.2479e-09, kick_peak=-0.027659, kick_charge=-6.5562e-12, kick_ma=27.659, kick_pc=6.5562, delay_again=5.4743e-10, again1=1.3599e-08, again2=1.3672e-08, again3=1.3734e-08, idle_max=8.4477e-06, delay_ns=0.58608, tau12_ns=0.074048, tau23_ns=0.06769, tau34_ns=0.073757, tau45_ns=0.072072, tau56_ns=0.072679, width1_ns=0.28582, width2_ns=0.2768 and 8 more
```

## make blocks, 2026-12-24, commit 20a7046-dirty

`signoff sim records/blocks.toml buf bias start split --corner tt,ss_cold,ss_hot,ff_cold -j 4`: finished

```
buf tt: cin_ff=43.892, rin_kohm=27.917, inp_mean=0.7999..0.80005, input_rise=8.0249e-09..1.2567e-08, output_rise=8.1788e-09..1.2734e-08, output_fall=8.3804e-09..1.2954e-08, next_rise=8.6007e-09..1.3199e-08, low=-0.034521..-0.026523, high=1.8425..1.8444, cml_low=0.92166..1.0816, cml_high=1.5934..1.6378, supply_avg=-0.0016078..-0.0014447, duty_small_slow_pct=47.444, delay_small_slow_ps=166.15, ibuf_small_slow_ma=1.4447, cml_swing_small_slow_v=0.51614, full_swing_small_slow=1, duty_small_fast_pct=47.118, delay_small_fast_ps=166.8, ibuf_small_fast_ma=1.6021, cml_swing_small_fast_v=0.51191, full_swing_small_fast=1, duty_large_slow_pct=47.771, delay_large_slow_ps=152.09, ibuf_large_slow_ma=1.4534, cml_swing_large_slow_v=0.71538, full_swing_large_slow=1, duty_large_fast_pct=48.03, delay_large_fast_ps=154.5, ibuf_large_fast_ma=1.6078 and 57 more
buf ss_cold: cin_ff=44.989, rin_kohm=24.122, inp_mean=0.7999..0.80005, input_rise=8.025e-09..1.2568e-08, output_rise=8.2237e-09..1.2794e-08, output_fall=8.4271e-09..1.3014e-08, next_rise=8.6456e-09..1.3259e-08, low=-0.028003..-0.018916, high=1.7564..1.7603, cml_low=0.75002..0.90723, cml_high=1.5324..1.5422, supply_avg=-0.0013824..-0.0012035, duty_small_slow_pct=47.188, delay_small_slow_ps=226.56, ibuf_small_slow_ma=1.2035, cml_swing_small_slow_v=0.64595, full_swing_small_slow=1, duty_small_fast_pct=45.833, delay_small_fast_ps=232.06, ibuf_small_fast_ma=1.3314, cml_swing_small_fast_v=0.63496, full_swing_small_fast=1, duty_large_slow_pct=48.212, delay_large_slow_ps=194.48, ibuf_large_slow_ma=1.2516, cml_swing_large_slow_v=0.7895, full_swing_large_slow=1, duty_large_fast_pct=48.333, delay_large_fast_ps=200.21, ibuf_large_fast_ma=1.3824 and 57 more
buf ss_hot: cin_ff=44.089, rin_kohm=23.808, inp_mean=0.7999..0.80005, input_rise=8.0248e-09..1.2567e-08, output_rise=8.225e-09..1.2783e-08, output_fall=8.4294e-09..1.3005e-08, next_rise=8.6469e-09..1.3248e-08, low=-0.033628..-0.027167, high=1.751..1.7536, cml_low=0.80466..0.97445, cml_high=1.4833..1.5173, supply_avg=-0.00153..-0.0013276, duty_small_slow_pct=47.629, delay_small_slow_ps=216.12, ibuf_small_slow_ma=1.3276, cml_swing_small_slow_v=0.52427, full_swing_small_slow=1, duty_small_fast_pct=46.742, delay_small_fast_ps=216.4, ibuf_small_fast_ma=1.4829, cml_swing_small_fast_v=0.51245, full_swing_small_fast=1, duty_large_slow_pct=48.606, delay_large_slow_ps=198.43, ibuf_large_slow_ma=1.3686, cml_swing_large_slow_v=0.7121, full_swing_large_slow=1, duty_large_fast_pct=48.222, delay_large_fast_ps=200.72, ibuf_large_fast_ma=1.53 and 57 more
buf ff_cold: cin_ff=43.076, rin_kohm=32.235, inp_mean=0.79991..0.80005, input_rise=8.0249e-09..1.2567e-08, output_rise=8.1412e-09..1.2691e-08, output_fall=8.3387e-09..1.2911e-08, next_rise=8.5632e-09..1.3156e-08, low=-0.031502..-0.02246, high=1.9269..1.9301, cml_low=1.0727..1.2616, cml_high=1.7123..1.7586, supply_avg=-0.0018133..-0.001657, duty_small_slow_pct=47.206, delay_small_slow_ps=123.52, ibuf_small_slow_ma=1.657, cml_swing_small_slow_v=0.45572, full_swing_small_slow=1, duty_small_fast_pct=47.079, delay_small_fast_ps=124.92, ibuf_small_fast_ma=1.8037, cml_swing_small_fast_v=0.46232, full_swing_small_fast=1, duty_large_slow_pct=46.254, delay_large_slow_ps=115.87, ibuf_large_slow_ma=1.6761, cml_swing_large_slow_v=0.68515, full_swing_large_slow=1, duty_large_fast_pct=46.934, delay_large_fast_ps=118.43, ibuf_large_fast_ma=1.8133 and 57 more
bias tt: ifinal=0.0039595, tail_ma=3.9595, enable=1.054e-09, again=2.9054e-08, tail_settle_ns=2.157, tail_settle2_ns=2.391, tail_settle_again_ns=1.5611, kick=3.912e-09, kick_again=3.1313e-08, kick_ns=2.858, kick_again_ns=2.2591, kick_lead_ns=0.70101, kick_lead_again_ns=0.69804, disable=1.2054e-08, off=1.3018e-08, open=1.4636e-08, tails_off_ns=0.96442, footers_open_ns=2.5821, close=1.8644e-08, on=1.9108e-08, footers_lead_ns=0.46372
bias ss_cold: ifinal=0.0037499, tail_ma=3.7498, enable=1.0533e-09, again=2.9053e-08, tail_settle_ns=2.5457, tail_settle2_ns=2.7677, tail_settle_again_ns=1.4739, kick=4.8811e-09, kick_again=3.1836e-08, kick_ns=3.8278, kick_again_ns=2.7825, kick_lead_ns=1.2821, kick_lead_again_ns=1.3086, disable=1.2053e-08, off=1.3165e-08, open=1.5883e-08, tails_off_ns=1.1116, footers_open_ns=3.8301, close=1.8854e-08, on=1.9603e-08, footers_lead_ns=0.74875
bias ss_hot: ifinal=0.0036634, tail_ma=3.6634, enable=1.0539e-09, again=2.9054e-08, tail_settle_ns=2.7631, tail_settle2_ns=3.0812, tail_settle_again_ns=1.8733, kick=4.8e-09, kick_again=3.1907e-08, kick_ns=3.7461, kick_again_ns=2.8531, kick_lead_ns=0.98298, kick_lead_again_ns=0.97986, disable=1.2054e-08, off=1.3347e-08, open=1.5396e-08, tails_off_ns=1.2939, footers_open_ns=3.3425, close=1.8811e-08, on=1.9416e-08, footers_lead_ns=0.60481
bias ff_cold: ifinal=0.0041645, tail_ma=4.1645, enable=1.0541e-09, again=2.9054e-08, tail_settle_ns=1.6948, tail_settle2_ns=1.8708, tail_settle_again_ns=1.2989, kick=3.2607e-09, kick_again=3.0848e-08, kick_ns=2.2065, kick_again_ns=1.7938, kick_lead_ns=0.51169, kick_lead_again_ns=0.49483, disable=1.2054e-08, off=1.2792e-08, open=1.4039e-08, tails_off_ns=0.73826, footers_open_ns=1.9853, close=1.8519e-08, on=1.8855e-08, footers_lead_ns=0.33595
start tt: delay=7.0901e-10, rise1=1.7609e-09, rise2=1.8215e-09, rise3=1.8783e-09, rise4=1.9408e-09, rise5=2.0023e-09, rise6=2.0644e-09, fall1=2.0133e-09, fall2=2.0678e-09, fall3=2.1221e-09, fall4=2.1623e-09, fall5=2.2234e-09, fall6=2.2861e-09, kick_peak=-0.019313, kick_charge=-3.7472e-12, kick_ma=19.314, kick_pc=3.7471, delay_again=6.7047e-10, again1=1.3722e-08, again2=1.3783e-08, again3=1.3838e-08, idle_max=1.4589e-05, delay_ns=0.70901, tau12_ns=0.060577, tau23_ns=0.056819, tau34_ns=0.062537, tau45_ns=0.061472, tau56_ns=0.062109, width1_ns=0.25245, width2_ns=0.24637 and 8 more
start ss_cold: delay=1.0507e-09, rise1=2.1024e-09, rise2=2.1764e-09, rise3=2.2491e-09, rise4=2.3315e-09, rise5=2.4134e-09, rise6=2.4968e-09, fall1=2.418e-09, fall2=2.4908e-09, fall3=2.5639e-09, fall4=2.6181e-09, fall5=2.7013e-09, fall6=2.7868e-09, kick_peak=-0.017859, kick_charge=-4.1959e-12, kick_ma=17.859, kick_pc=4.1959, delay_again=9.3495e-10, again1=1.3987e-08, again2=1.4065e-08, again3=1.4139e-08, idle_max=3.8503e-07, delay_ns=1.0507, tau12_ns=0.074052, tau23_ns=0.07268, tau34_ns=0.082435, tau45_ns=0.081863, tau56_ns=0.083446, width1_ns=0.31565, width2_ns=0.31435 and 8 more
start ss_hot: delay=9.8157e-10, rise1=2.0334e-09, rise2=2.1167e-09, rise3=2.1959e-09, rise4=2.2833e-09, rise5=2.37e-09, rise6=2.4579e-09, fall1=2.3779e-09, fall2=2.4554e-09, fall3=2.5325e-09, fall4=2.5913e-09, fall5=2.6783e-09, fall6=2.7676e-09, kick_peak=-0.014853, kick_charge=-3.976e-12, kick_ma=14.853, kick_pc=3.976, delay_again=8.7571e-10, again1=1.3928e-08, again2=1.4009e-08, again3=1.4083e-08, idle_max=4.6e-06, delay_ns=0.98157, tau12_ns=0.083313, tau23_ns=0.079156, tau34_ns=0.087442, tau45_ns=0.086685, tau56_ns=0.087863, width1_ns=0.34453, width2_ns=0.33869 and 8 more
start ff_cold: delay=5.2198e-10, rise1=1.574e-09, rise2=1.6168e-09, rise3=1.6567e-09, rise4=1.7006e-09, rise5=1.7434e-09, rise6=1.7866e-09, fall1=1.758e-09, fall2=1.7953e-09, fall3=1.8326e-09, fall4=1.859e-09, fall5=1.9011e-09, fall6=1.9443e-09, kick_peak=-0.027315, kick_charge=-3.8347e-12, kick_ma=27.315, kick_pc=3.8347, delay_again=5.0979e-10, again1=1.3562e-08, again2=1.3605e-08, again3=1.3645e-08, idle_max=1.5315e-05, delay_ns=0.52198, tau12_ns=0.042887, tau23_ns=0.039868, tau34_ns=0.043874, tau45_ns=0.042818, tau56_ns=0.043178, width1_ns=0.18404, width2_ns=0.17847 and 8 more
split tt: regen_s0=0.0035016, couple_s0=0.00036435, share_s0_pct=9.4245, regen_s1=0.0031746, couple_s1=0.00071891, share_s1_pct=18.464, regen_s2=0.0028419, couple_s2=0.001079, share_s2_pct=27.519, regen_s3=0.0025071, couple_s3=0.0014421, share_s3_pct=36.517
split ss_cold: regen_s0=0.0032445, couple_s0=0.00032465, share_s0_pct=9.0959, regen_s1=0.0029668, couple_s1=0.00064232, share_s1_pct=17.797, regen_s2=0.0026878, couple_s2=0.00096064, share_s2_pct=26.33, regen_s3=0.0024091, couple_s3=0.0012816, share_s3_pct=34.725
split ss_hot: regen_s0=0.0031934, couple_s0=0.00028379, share_s0_pct=8.1616, regen_s1=0.002913, couple_s1=0.00059899, share_s1_pct=17.055, regen_s2=0.0025792, couple_s2=0.00097016, share_s2_pct=27.333, regen_s3=0.0022111, couple_s3=0.0013794, share_s3_pct=38.417
split ff_cold: regen_s0=0.003733, couple_s0=0.00042236, share_s0_pct=10.164, regen_s1=0.003332, couple_s1=0.00080378, share_s1_pct=19.435, regen_s2=0.002959, couple_s2=0.0011784, share_s2_pct=28.482, regen_s3=0.0025768, couple_s3=0.0015951, share_s3_pct=38.234
```

## make sweep-split, 2026-12-24, commit 198f388

`signoff sim records/blocks.toml model pnoise --corner tt --schematic --at split=0,1,2,3 -j 2 --out build/sweep_ring`: FAILED (exit 1)

```
row phase_noise, not measured: 1 of 4 runs gave no value: at tt split=3.0, the command of bench pnoise exited with 1: pnoise: FAILED: reference floor 0.1649 mrad is over 10% of the smallest step that matters, 1.5447 mrad; see build/sweep_ring/spec/pnoise/tt_split_3.0/command.log
row phase_noise_stretch, not measured: 1 of 4 runs gave no value: at tt split=3.0, the command of bench pnoise exited with 1: pnoise: FAILED: reference floor 0.1649 mrad is over 10% of the smallest step that matters, 1.5447 mrad; see build/sweep_ring/spec/pnoise/tt_split_3.0/command.log
row model_agreement, met on the schematic: 0.3627 deg (at most 1.5) at tt split=0.0; 4 values from 0.2172 to 0.3627
```

`signoff sim records/blocks.toml model pnoise --corner tt --schematic --at split=0,1,2,3 -j 2 --at ring=0 --out build/sweep_ground`: FAILED (exit 1)

```
row phase_noise, met on the schematic: -114.63 dBc/Hz (at most -102) at tt ring=0.0 split=3.0; 4 values from -126.27 to -114.63
row phase_noise_stretch, met on the schematic: -114.63 dBc/Hz (at most -108) at tt ring=0.0 split=3.0; 4 values from -126.27 to -114.63
row model_agreement, missed on the schematic: 13.7746 deg (at most 1.5) at tt ring=0.0 split=0.0; 4 values from 1.2345 to 13.775, 3 outside
```

`python3 records/sweep_split.py build/sweep_ring build/sweep_ground doc/sweep_split.png`: finished

```
sweep tt: both curves on the schematic core, because the extracted core holds the ring inside its flat netlist and cannot have it moved; 50 fF on t1p for the spacing
| coupling | s[1:0] | share % | spacing, transistors (deg) | spacing, model (deg) | phase noise, transistors (dBc/Hz) | phase noise, Leeson (dBc/Hz) | f (GHz) |
|---|---|---|---|---|---|---|---|
| ring | 0 | 9.5 | 4.40 | 4.04 | -121.5 | -126.1 | 2.5424 |
| ring | 1 | 19.1 | 3.81 | 3.57 | -126.2 | -121.1 | 2.5499 |
| ring | 2 | 29.1 | 3.34 | 3.12 | -121.2 | -116.1 | 2.5567 |
| ring | 3 | 39.6 | 2.93 | 2.64 | none | -111.3 | 2.5628 |
| Cc to ground | 0 | 9.5 | 23.67 | 37.44 | -120.9 | -125.6 | 2.5426 |
| Cc to ground | 1 | 19.1 | 11.96 | 14.75 | -126.3 | -120.8 | 2.5513 |
| Cc to ground | 2 | 29.2 | 7.28 | 9.03 | -121.6 | -116.1 | 2.5581 |
| Cc to ground | 3 | 39.6 | 5.20 | 6.43 | -114.6 | -111.4 | 2.5645 |
```

## make startup-seeds, 2026-12-24, commit 198f388

`signoff sim records/blocks.toml startup_seeds --corner tt,ss_cold,ss_hot,ff_cold --samples 20 -j 4`: FAILED (exit 1)

```
startup_seeds tt mismatch: t_seeds_c0_ns=3.885..5.549(sigma 0.639), t_seeds_c7_ns=3.896..6.287(sigma 0.831), t_ns=3.968..6.287(sigma 0.844)
startup_seeds ss_cold mismatch: 1 of 20 runs failed: the post of bench startup_seeds exited with 1: phase: startup: figures withheld: seeds_c0.txt: 8 good cycles at the end, need 10; seeds_c7.txt: 7 good cycles at the end, need 10; see build/signoff/blocks.sim.startup_seeds/spec/startup_seeds/ss_cold_sample_16/post.log
startup_seeds ss_hot mismatch: 2 of 20 runs failed: the post of bench startup_seeds exited with 1: phase: startup: figures withheld: seeds_c0.txt: 9 good cycles at the end, need 10; see build/signoff/blocks.sim.startup_seeds/spec/startup_seeds/ss_hot_sample_4/post.log
startup_seeds ff_cold mismatch: t_seeds_c0_ns=3.105..5.022(sigma 0.678), t_seeds_c7_ns=3.224..7.593(sigma 1.16), t_ns=3.224..7.593(sigma 1.13)
Not a sign-off. Schematic of lagrim_ind, lagrim_split, lagrim_bias, lagrim_start, lagrim_dec and 1 more; runs in build/signoff/blocks.sim.startup_seeds/spec
```

## make crossings, 2026-12-24, commit 4973602

`signoff sim records/crossings.toml tune --corner x_ss_cold_rc_low,x_ss_hot_rc_low,x_ff_hot_1v71,x_ff_cold_rc_high -j 4`: finished

```
tune x_ss_cold_rc_low: f_code0_ghz=2.6656, f_code1_ghz=2.6136, f_code2_ghz=2.5596, f_code3_ghz=2.5048, f_code4_ghz=2.449, f_code5_ghz=2.3924, f_code6_ghz=2.3345, f_code7_ghz=2.2777, amp_code0_v=0.5501, amp_code7_v=0.3425, max_step_mhz=57.892
tune x_ss_hot_rc_low: f_code0_ghz=2.6612, f_code1_ghz=2.6102, f_code2_ghz=2.557, f_code3_ghz=2.503, f_code4_ghz=2.4478, f_code5_ghz=2.3916, f_code6_ghz=2.3341, f_code7_ghz=2.2775, amp_code0_v=0.5009, amp_code7_v=0.2882, max_step_mhz=57.534
tune x_ff_hot_1v71: f_code0_ghz=2.5156, f_code1_ghz=2.4556, f_code2_ghz=2.3944, f_code3_ghz=2.3332, f_code4_ghz=2.2718, f_code5_ghz=2.2105, f_code6_ghz=2.1488, f_code7_ghz=2.089, amp_code0_v=0.4615, amp_code7_v=0.2238, max_step_mhz=61.686
tune x_ff_cold_rc_high: f_code0_ghz=2.5111, f_code1_ghz=2.4521, f_code2_ghz=2.3921, f_code3_ghz=2.3318, f_code4_ghz=2.2711, f_code5_ghz=2.2102, f_code6_ghz=2.1487, f_code7_ghz=2.0891, amp_code0_v=0.5503, amp_code7_v=0.3532, max_step_mhz=61.467
row tune_highest_code, met on the schematic: 2.27766 GHz (at most 2.3) at x_ss_cold_rc_low; 4 values from 2.089 to 2.2777
row tune_lowest_code, met on the schematic: 2.51111 GHz (at least 2.5) at x_ff_cold_rc_high; 4 values from 2.5111 to 2.6656
row tune_step, met on the schematic: 61.686 MHz (at most 70) at x_ff_hot_1v71; 4 values from 57.534 to 61.686
```

`signoff sim records/crossings.toml split --corner x_ss_cold_rc_low,x_ss_hot_rc_low,x_ff_hot_1v71,x_ff_cold_rc_high -j 4`: finished

```
split x_ss_cold_rc_low: regen_s0=0.0032291, couple_s0=0.00033754, share_s0_pct=9.4638, regen_s1=0.0029046, couple_s1=0.00065751, share_s1_pct=18.458, regen_s2=0.0026015, couple_s2=0.0009813, share_s2_pct=27.389, regen_s3=0.0023067, couple_s3=0.0013157, share_s3_pct=36.321
split x_ss_hot_rc_low: regen_s0=0.0031792, couple_s0=0.00029243, share_s0_pct=8.4235, regen_s1=0.0028676, couple_s1=0.00060831, share_s1_pct=17.501, regen_s2=0.0025206, couple_s2=0.0009755, share_s2_pct=27.903, regen_s3=0.0021552, couple_s3=0.0013762, share_s3_pct=38.971
split x_ff_hot_1v71: regen_s0=0.0033455, couple_s0=0.00037075, share_s0_pct=9.9764, regen_s1=0.0029915, couple_s1=0.0007577, share_s1_pct=20.21, regen_s2=0.0026068, couple_s2=0.0011778, share_s2_pct=31.121, regen_s3=0.0022226, couple_s3=0.0015968, share_s3_pct=41.807
split x_ff_cold_rc_high: regen_s0=0.0037257, couple_s0=0.00040365, share_s0_pct=9.7751, regen_s1=0.0034017, couple_s1=0.00075985, share_s1_pct=18.259, regen_s2=0.0030983, couple_s2=0.0010976, share_s2_pct=26.158, regen_s3=0.0027867, couple_s3=0.0014496, share_s3_pct=34.219
```

`signoff sim records/crossings.toml buf --corner x_ss_cold_rc_low,x_ss_hot_rc_low,x_ff_hot_1v71,x_ff_cold_rc_high -j 4`: finished

```
buf x_ss_cold_rc_low: cin_ff=42.437, rin_kohm=25.218, inp_mean=0.79991..0.80005, input_rise=8.0247e-09..1.2567e-08, output_rise=8.2091e-09..1.2788e-08, output_fall=8.4176e-09..1.301e-08, next_rise=8.631e-09..1.3253e-08, low=-0.029958..-0.015212, high=1.7509..1.7566, cml_low=0.83801..1.0446, cml_high=1.5826..1.6009, supply_avg=-0.0013811..-0.0012014, duty_small_slow_pct=47.788, delay_small_slow_ps=220.43, ibuf_small_slow_ma=1.2014, cml_swing_small_slow_v=0.55736, full_swing_small_slow=1, duty_small_fast_pct=45.713, delay_small_fast_ps=230.65, ibuf_small_fast_ma=1.3273, cml_swing_small_fast_v=0.55628, full_swing_small_fast=1, duty_large_slow_pct=49.313, delay_large_slow_ps=177.57, ibuf_large_slow_ma=1.2574, cml_swing_large_slow_v=0.74397, full_swing_large_slow=1, duty_large_fast_pct=50.002, delay_large_fast_ps=183.07, ibuf_large_fast_ma=1.3811 and 57 more
buf x_ss_hot_rc_low: cin_ff=41.547, rin_kohm=26.079, inp_mean=0.79991..0.80005, input_rise=8.0244e-09..1.2567e-08, output_rise=8.208e-09..1.2766e-08, output_fall=8.4112e-09..1.2986e-08, next_rise=8.6299e-09..1.3231e-08, low=-0.036543..-0.026721, high=1.7487..1.7515, cml_low=0.90095..1.1033, cml_high=1.5404..1.5687, supply_avg=-0.0015465..-0.0013518, duty_small_slow_pct=47.426, delay_small_slow_ps=199.01, ibuf_small_slow_ma=1.3518, cml_swing_small_slow_v=0.4373, full_swing_small_slow=1, duty_small_fast_pct=46.852, delay_small_fast_ps=201.25, ibuf_small_fast_ma=1.4943, cml_swing_small_fast_v=0.45003, full_swing_small_fast=1, duty_large_slow_pct=48.141, delay_large_slow_ps=180.34, ibuf_large_slow_ma=1.4013, cml_swing_large_slow_v=0.66699, full_swing_large_slow=1, duty_large_fast_pct=48.361, delay_large_fast_ps=183.12, ibuf_large_fast_ma=1.5465 and 57 more
buf x_ff_hot_1v71: cin_ff=45.534, rin_kohm=21.751, inp_mean=0.7999..0.80005, input_rise=8.025e-09..1.2567e-08, output_rise=8.1843e-09..1.2737e-08, output_fall=8.3952e-09..1.2967e-08, next_rise=8.6062e-09..1.3202e-08, low=-0.028161..-0.021949, high=1.7415..1.7429, cml_low=0.83366..0.98018, cml_high=1.4498..1.5135, supply_avg=-0.0017899..-0.0016016, duty_small_slow_pct=49.573, delay_small_slow_ps=169.46, ibuf_small_slow_ma=1.621, cml_swing_small_slow_v=0.49348, full_swing_small_slow=1, duty_small_fast_pct=49.355, delay_small_fast_ps=168.39, ibuf_small_fast_ma=1.7899, cml_swing_small_fast_v=0.4698, full_swing_small_fast=1, duty_large_slow_pct=50.068, delay_large_slow_ps=158.14, ibuf_large_slow_ma=1.6016, cml_swing_large_slow_v=0.67931, full_swing_large_slow=1, duty_large_fast_pct=50.207, delay_large_fast_ps=159.01, ibuf_large_fast_ma=1.7774 and 57 more
buf x_ff_cold_rc_high: cin_ff=46.348, rin_kohm=30.221, inp_mean=0.7999..0.80005, input_rise=8.0253e-09..1.2568e-08, output_rise=8.1547e-09..1.2708e-08, output_fall=8.3558e-09..1.293e-08, next_rise=8.5766e-09..1.3173e-08, low=-0.0303..-0.023613, high=1.9312..1.9326, cml_low=0.95903..1.1106, cml_high=1.6547..1.7065, supply_avg=-0.0017417..-0.0015608, duty_small_slow_pct=47.603, delay_small_slow_ps=140.07, ibuf_small_slow_ma=1.5706, cml_swing_small_slow_v=0.56264, full_swing_small_slow=1, duty_small_fast_pct=47.386, delay_small_fast_ps=139.32, ibuf_small_fast_ma=1.7417, cml_swing_small_fast_v=0.54426, full_swing_small_fast=1, duty_large_slow_pct=47.574, delay_large_slow_ps=128.68, ibuf_large_slow_ma=1.5608, cml_swing_large_slow_v=0.74681, full_swing_large_slow=1, duty_large_fast_pct=47.866, delay_large_fast_ps=130.38, ibuf_large_fast_ma=1.7255 and 57 more
```

`signoff sim records/crossings.toml start --corner x_ss_cold_rc_low,x_ss_hot_rc_low,x_ff_hot_1v71,x_ff_cold_rc_high -j 4`: FAILED (exit 1)

```
start x_ss_cold_rc_low: the measure delay, rise1, rise4, rise5, rise6 and 6 more found nothing, and other figures rest on it; see build/signoff/crossings.sim.start/spec/start/x_ss_cold_rc_low/run.log
start x_ss_hot_rc_low: delay=8.4803e-10, rise1=1.9039e-09, rise2=1.9481e-09, rise3=1.992e-09, rise4=2.0463e-09, rise5=2.0965e-09, rise6=2.1478e-09, fall1=2.0824e-09, fall2=2.1279e-09, fall3=2.1738e-09, fall4=2.1873e-09, fall5=2.2399e-09, fall6=2.2942e-09, kick_peak=-0.012441, kick_charge=-1.5245e-12, kick_ma=12.441, kick_pc=1.5245, rearm=4.4279e-09, quick1=3.2395e-06, quick2=3.2393e-06, quick3=3.2392e-06, quick4=3.2391e-06, quick5=3.239e-06, quick6=3.2389e-06, rearm_ns=4.4279, quick_again_max_v=3.2395e-06, delay_again=8.3394e-10, again1=3.089e-08, again2=3.0934e-08, again3=3.0978e-08 and 17 more
start x_ff_hot_1v71: delay=7.1264e-10, rise1=1.7688e-09, rise2=1.8535e-09, rise3=1.9316e-09, rise4=2.0163e-09, rise5=2.1005e-09, rise6=2.1856e-09, fall1=2.0955e-09, fall2=2.1717e-09, fall3=2.2469e-09, fall4=2.3076e-09, fall5=2.3919e-09, fall6=2.4784e-09, kick_peak=-0.016829, kick_charge=-4.4924e-12, kick_ma=16.829, kick_pc=4.4924, rearm=6.8734e-09, quick1=0.00010902, quick2=0.00010902, quick3=0.00010902, quick4=0.00010902, quick5=0.00010902, quick6=0.00010902, rearm_ns=6.8734, quick_again_max_v=0.00010902, delay_again=6.6416e-10, again1=3.072e-08, again2=3.0804e-08, again3=3.0881e-08 and 17 more
start x_ff_cold_rc_high: delay=5.9305e-10, rise1=1.6493e-09, rise2=1.7234e-09, rise3=1.791e-09, rise4=1.8648e-09, rise5=1.9368e-09, rise6=2.0095e-09, fall1=1.9351e-09, fall2=2.0001e-09, fall3=2.0639e-09, fall4=2.1149e-09, fall5=2.1861e-09, fall6=2.2591e-09, kick_peak=-0.027659, kick_charge=-6.5545e-12, kick_ma=27.66, kick_pc=6.5545, rearm=5.6082e-09, quick1=4.4705e-08, quick2=4.4677e-08, quick3=4.4656e-08, quick4=4.4644e-08, quick5=4.4629e-08, quick6=4.4617e-08, rearm_ns=5.6082, quick_again_max_v=4.4705e-08, delay_again=5.6799e-10, again1=3.0624e-08, again2=3.0698e-08, again3=3.0766e-08 and 17 more
```

## make blocks, 2026-12-24, commit f32ba72

`signoff sim records/blocks.toml buf bias start split --corner tt,ss_cold,ss_hot,ff_cold -j 4`: finished

```
buf tt: cin_ff=43.892, rin_kohm=27.917, inp_mean=0.7999..0.80005, input_rise=8.0249e-09..1.2567e-08, output_rise=8.1788e-09..1.2734e-08, output_fall=8.3804e-09..1.2954e-08, next_rise=8.6007e-09..1.3199e-08, low=-0.034521..-0.026523, high=1.8425..1.8444, cml_low=0.92166..1.0816, cml_high=1.5934..1.6378, supply_avg=-0.0016078..-0.0014447, duty_small_slow_pct=47.444, delay_small_slow_ps=166.15, ibuf_small_slow_ma=1.4447, cml_swing_small_slow_v=0.51614, full_swing_small_slow=1, duty_small_fast_pct=47.118, delay_small_fast_ps=166.8, ibuf_small_fast_ma=1.6021, cml_swing_small_fast_v=0.51191, full_swing_small_fast=1, duty_large_slow_pct=47.771, delay_large_slow_ps=152.09, ibuf_large_slow_ma=1.4534, cml_swing_large_slow_v=0.71538, full_swing_large_slow=1, duty_large_fast_pct=48.03, delay_large_fast_ps=154.5, ibuf_large_fast_ma=1.6078 and 57 more
buf ss_cold: cin_ff=44.989, rin_kohm=24.122, inp_mean=0.7999..0.80005, input_rise=8.025e-09..1.2568e-08, output_rise=8.2237e-09..1.2794e-08, output_fall=8.4271e-09..1.3014e-08, next_rise=8.6456e-09..1.3259e-08, low=-0.028003..-0.018916, high=1.7564..1.7603, cml_low=0.75002..0.90723, cml_high=1.5324..1.5422, supply_avg=-0.0013824..-0.0012035, duty_small_slow_pct=47.188, delay_small_slow_ps=226.56, ibuf_small_slow_ma=1.2035, cml_swing_small_slow_v=0.64595, full_swing_small_slow=1, duty_small_fast_pct=45.833, delay_small_fast_ps=232.06, ibuf_small_fast_ma=1.3314, cml_swing_small_fast_v=0.63496, full_swing_small_fast=1, duty_large_slow_pct=48.212, delay_large_slow_ps=194.48, ibuf_large_slow_ma=1.2516, cml_swing_large_slow_v=0.7895, full_swing_large_slow=1, duty_large_fast_pct=48.333, delay_large_fast_ps=200.21, ibuf_large_fast_ma=1.3824 and 57 more
buf ss_hot: cin_ff=44.089, rin_kohm=23.808, inp_mean=0.7999..0.80005, input_rise=8.0248e-09..1.2567e-08, output_rise=8.225e-09..1.2783e-08, output_fall=8.4294e-09..1.3005e-08, next_rise=8.6469e-09..1.3248e-08, low=-0.033628..-0.027167, high=1.751..1.7536, cml_low=0.80466..0.97445, cml_high=1.4833..1.5173, supply_avg=-0.00153..-0.0013276, duty_small_slow_pct=47.629, delay_small_slow_ps=216.12, ibuf_small_slow_ma=1.3276, cml_swing_small_slow_v=0.52427, full_swing_small_slow=1, duty_small_fast_pct=46.742, delay_small_fast_ps=216.4, ibuf_small_fast_ma=1.4829, cml_swing_small_fast_v=0.51245, full_swing_small_fast=1, duty_large_slow_pct=48.606, delay_large_slow_ps=198.43, ibuf_large_slow_ma=1.3686, cml_swing_large_slow_v=0.7121, full_swing_large_slow=1, duty_large_fast_pct=48.222, delay_large_fast_ps=200.72, ibuf_large_fast_ma=1.53 and 57 more
buf ff_cold: cin_ff=43.076, rin_kohm=32.235, inp_mean=0.79991..0.80005, input_rise=8.0249e-09..1.2567e-08, output_rise=8.1412e-09..1.2691e-08, output_fall=8.3387e-09..1.2911e-08, next_rise=8.5632e-09..1.3156e-08, low=-0.031502..-0.02246, high=1.9269..1.9301, cml_low=1.0727..1.2616, cml_high=1.7123..1.7586, supply_avg=-0.0018133..-0.001657, duty_small_slow_pct=47.206, delay_small_slow_ps=123.52, ibuf_small_slow_ma=1.657, cml_swing_small_slow_v=0.45572, full_swing_small_slow=1, duty_small_fast_pct=47.079, delay_small_fast_ps=124.92, ibuf_small_fast_ma=1.8037, cml_swing_small_fast_v=0.46232, full_swing_small_fast=1, duty_large_slow_pct=46.254, delay_large_slow_ps=115.87, ibuf_large_slow_ma=1.6761, cml_swing_large_slow_v=0.68515, full_swing_large_slow=1, duty_large_fast_pct=46.934, delay_large_fast_ps=118.43, ibuf_large_fast_ma=1.8133 and 57 more
bias tt: ifinal=0.0039595, tail_ma=3.9595, enable=1.054e-09, rearmed=2.2054e-08, again=3.3054e-08, tail_settle_ns=2.157, tail_settle2_ns=2.391, tail_settle_rearmed_ns=2.155, tail_settle_again_ns=1.5591, kick=3.9302e-09, kick_rearmed=2.4907e-08, kick_ns=2.8763, kick_rearmed_ns=2.8533, kick_lead_ns=0.71922, kick_lead_rearmed_ns=0.69821, kick_short=3.1793e-07, kick_after_short_v=3.1793e-07, disable=1.2054e-08, off=1.3018e-08, open=1.4636e-08, tails_off_ns=0.96442, footers_open_ns=2.5821, close=2.2657e-08, on=2.3121e-08, footers_lead_ns=0.4637
bias ss_cold: ifinal=0.0037499, tail_ma=3.7498, enable=1.0533e-09, rearmed=2.2053e-08, again=3.3053e-08, tail_settle_ns=2.5457, tail_settle2_ns=2.7677, tail_settle_rearmed_ns=2.5377, tail_settle_again_ns=1.4739, kick=4.9189e-09, kick_rearmed=2.5875e-08, kick_ns=3.8656, kick_rearmed_ns=3.8216, kick_lead_ns=1.3199, kick_lead_rearmed_ns=1.2839, kick_short=7.2633e-10, kick_after_short_v=7.2633e-10, disable=1.2053e-08, off=1.3165e-08, open=1.5883e-08, tails_off_ns=1.1116, footers_open_ns=3.8301, close=2.2887e-08, on=2.3636e-08, footers_lead_ns=0.74871
bias ss_hot: ifinal=0.0036634, tail_ma=3.6634, enable=1.0539e-09, rearmed=2.2054e-08, again=3.3054e-08, tail_settle_ns=2.7631, tail_settle2_ns=3.0812, tail_settle_rearmed_ns=2.7532, tail_settle_again_ns=1.8733, kick=4.8214e-09, kick_rearmed=2.5761e-08, kick_ns=3.7675, kick_rearmed_ns=3.7073, kick_lead_ns=1.0044, kick_lead_rearmed_ns=0.95418, kick_short=3.2384e-06, kick_after_short_v=3.2384e-06, disable=1.2054e-08, off=1.3347e-08, open=1.5396e-08, tails_off_ns=1.2935, footers_open_ns=3.3425, close=2.2846e-08, on=2.345e-08, footers_lead_ns=0.60475
bias ff_cold: ifinal=0.0041645, tail_ma=4.1645, enable=1.0541e-09, rearmed=2.2054e-08, again=3.3054e-08, tail_settle_ns=1.6948, tail_settle2_ns=1.8708, tail_settle_rearmed_ns=1.6928, tail_settle_again_ns=1.2989, kick=3.2782e-09, kick_rearmed=2.427e-08, kick_ns=2.224, kick_rearmed_ns=2.2156, kick_lead_ns=0.52917, kick_lead_rearmed_ns=0.52277, kick_short=4.4688e-08, kick_after_short_v=4.4688e-08, disable=1.2054e-08, off=1.2792e-08, open=1.4039e-08, tails_off_ns=0.73826, footers_open_ns=1.9853, close=2.2522e-08, on=2.2858e-08, footers_lead_ns=0.33595
start tt: delay=6.9812e-10, rise1=1.7542e-09, rise2=1.8149e-09, rise3=1.8718e-09, rise4=1.9343e-09, rise5=1.9958e-09, rise6=2.058e-09, fall1=2.0069e-09, fall2=2.0614e-09, fall3=2.1157e-09, fall4=2.1558e-09, fall5=2.217e-09, fall6=2.2797e-09, kick_peak=-0.019314, kick_charge=-3.7514e-12, kick_ma=19.314, kick_pc=3.7514, rearm=4.9726e-09, quick1=3.1824e-07, quick2=3.1817e-07, quick3=3.1811e-07, quick4=3.1808e-07, quick5=3.1804e-07, quick6=3.1801e-07, rearm_ns=4.9726, quick_again_max_v=3.1824e-07, delay_again=6.788e-10, again1=3.0735e-08, again2=3.0796e-08, again3=3.0852e-08 and 17 more
start ss_cold: delay=1.0494e-09, rise1=2.1051e-09, rise2=2.1791e-09, rise3=2.2517e-09, rise4=2.334e-09, rise5=2.4159e-09, rise6=2.4993e-09, fall1=2.4205e-09, fall2=2.4932e-09, fall3=2.5663e-09, fall4=2.6205e-09, fall5=2.7037e-09, fall6=2.7892e-09, kick_peak=-0.017859, kick_charge=-4.1912e-12, kick_ma=17.859, kick_pc=4.1912, rearm=6.6297e-09, quick1=9.0478e-10, quick2=8.6817e-10, quick3=8.4154e-10, quick4=8.2523e-10, quick5=8.0673e-10, quick6=7.9207e-10, rearm_ns=6.6297, quick_again_max_v=9.0478e-10, delay_again=1.0143e-09, again1=3.107e-08, again2=3.1144e-08, again3=3.1217e-08 and 17 more
start ss_hot: delay=9.7101e-10, rise1=2.0269e-09, rise2=2.1103e-09, rise3=2.1895e-09, rise4=2.277e-09, rise5=2.3637e-09, rise6=2.4516e-09, fall1=2.3716e-09, fall2=2.4491e-09, fall3=2.5263e-09, fall4=2.585e-09, fall5=2.6721e-09, fall6=2.7614e-09, kick_peak=-0.014854, kick_charge=-3.9781e-12, kick_ma=14.854, kick_pc=3.9781, rearm=6.9539e-09, quick1=3.2386e-06, quick2=3.2386e-06, quick3=3.2385e-06, quick4=3.2385e-06, quick5=3.2385e-06, quick6=3.2384e-06, rearm_ns=6.9539, quick_again_max_v=3.2386e-06, delay_again=9.1759e-10, again1=3.0974e-08, again2=3.1057e-08, again3=3.1136e-08 and 17 more
start ff_cold: delay=5.1194e-10, rise1=1.5683e-09, rise2=1.6113e-09, rise3=1.6512e-09, rise4=1.6951e-09, rise5=1.738e-09, rise6=1.7812e-09, fall1=1.7526e-09, fall2=1.7899e-09, fall3=1.8272e-09, fall4=1.8536e-09, fall5=1.8957e-09, fall6=1.9389e-09, kick_peak=-0.027318, kick_charge=-3.8423e-12, kick_ma=27.318, kick_pc=3.8423, rearm=3.5299e-09, quick1=4.5166e-08, quick2=4.506e-08, quick3=4.498e-08, quick4=4.4932e-08, quick5=4.4877e-08, quick6=4.4834e-08, rearm_ns=3.5299, quick_again_max_v=4.5166e-08, delay_again=5.0464e-10, again1=3.0561e-08, again2=3.0604e-08, again3=3.0644e-08 and 17 more
split tt: regen_s0=0.0035016, couple_s0=0.00036435, share_s0_pct=9.4245, regen_s1=0.0031746, couple_s1=0.00071891, share_s1_pct=18.464, regen_s2=0.0028419, couple_s2=0.001079, share_s2_pct=27.519, regen_s3=0.0025071, couple_s3=0.0014421, share_s3_pct=36.517
split ss_cold: regen_s0=0.0032445, couple_s0=0.00032465, share_s0_pct=9.0959, regen_s1=0.0029668, couple_s1=0.00064232, share_s1_pct=17.797, regen_s2=0.0026878, couple_s2=0.00096064, share_s2_pct=26.33, regen_s3=0.0024091, couple_s3=0.0012816, share_s3_pct=34.725
split ss_hot: regen_s0=0.0031934, couple_s0=0.00028379, share_s0_pct=8.1616, regen_s1=0.002913, couple_s1=0.00059899, share_s1_pct=17.055, regen_s2=0.0025792, couple_s2=0.00097016, share_s2_pct=27.333, regen_s3=0.0022111, couple_s3=0.0013794, share_s3_pct=38.417
split ff_cold: regen_s0=0.003733, couple_s0=0.00042236, share_s0_pct=10.164, regen_s1=0.003332, couple_s1=0.00080378, share_s1_pct=19.435, regen_s2=0.002959, couple_s2=0.0011784, share_s2_pct=28.482, regen_s3=0.0025768, couple_s3=0.0015951, share_s3_pct=38.234
```

## make startup-seeds, 2026-12-24, commit 0dc7c35

`signoff sim records/blocks.toml startup_seeds --corner tt,ss_cold,ss_hot,ff_cold --samples 20 -j 4`: FAILED (exit 1)

```
startup_seeds tt mismatch: t_seeds_c0_ns=3.821..5.558(sigma 0.626), t_seeds_c7_ns=3.543..6.397(sigma 0.83), t_ns=3.888..6.397(sigma 0.815)
startup_seeds ss_cold mismatch: t_seeds_c0_ns=5.462..8.702(sigma 0.979), t_seeds_c7_ns=5.211..8.11(sigma 0.926), t_ns=5.536..8.702(sigma 0.916)
startup_seeds ss_hot mismatch: 1 of 20 runs failed: the post of bench startup_seeds exited with 1: phase: startup: figures withheld: seeds_c7.txt: 7 good cycles at the end, need 10; see build/signoff/blocks.sim.startup_seeds/spec/startup_seeds/ss_hot_sample_4/post.log
startup_seeds ff_cold mismatch: t_seeds_c0_ns=3.045..5.016(sigma 0.669), t_seeds_c7_ns=3.112..5.916(sigma 0.96), t_ns=3.112..5.916(sigma 0.959)
Not a sign-off. Schematic of lagrim_ind, lagrim_split, lagrim_bias, lagrim_start, lagrim_dec and 1 more; runs in build/signoff/blocks.sim.startup_seeds/spec
```

## make blocks, 2026-12-25, commit 0a93672

`signoff sim records/blocks.toml buf bias start split --corner tt,ss_cold,ss_hot,ff_cold -j 4`: finished

```
buf tt: cin_ff=43.892, rin_kohm=27.917, inp_mean=0.7999..0.80005, input_rise=8.0249e-09..1.2567e-08, output_rise=8.1788e-09..1.2734e-08, output_fall=8.3804e-09..1.2954e-08, next_rise=8.6007e-09..1.3199e-08, low=-0.034521..-0.026523, high=1.8425..1.8444, cml_low=0.92165..1.0816, cml_high=1.5934..1.6378, supply_avg=-0.0016078..-0.0014447, duty_small_slow_pct=47.444, delay_small_slow_ps=166.16, ibuf_small_slow_ma=1.4447, cml_swing_small_slow_v=0.51614, full_swing_small_slow=1, duty_small_fast_pct=47.118, delay_small_fast_ps=166.8, ibuf_small_fast_ma=1.602, cml_swing_small_fast_v=0.51191, full_swing_small_fast=1, duty_large_slow_pct=47.771, delay_large_slow_ps=152.09, ibuf_large_slow_ma=1.4533, cml_swing_large_slow_v=0.71539, full_swing_large_slow=1, duty_large_fast_pct=48.03, delay_large_fast_ps=154.5, ibuf_large_fast_ma=1.6078 and 57 more
buf ss_cold: cin_ff=44.989, rin_kohm=24.122, inp_mean=0.7999..0.80005, input_rise=8.025e-09..1.2568e-08, output_rise=8.2237e-09..1.2794e-08, output_fall=8.4271e-09..1.3014e-08, next_rise=8.6456e-09..1.3259e-08, low=-0.028003..-0.018916, high=1.7564..1.7603, cml_low=0.75001..0.90723, cml_high=1.5324..1.5422, supply_avg=-0.0013823..-0.0012035, duty_small_slow_pct=47.188, delay_small_slow_ps=226.56, ibuf_small_slow_ma=1.2035, cml_swing_small_slow_v=0.64595, full_swing_small_slow=1, duty_small_fast_pct=45.833, delay_small_fast_ps=232.06, ibuf_small_fast_ma=1.3313, cml_swing_small_fast_v=0.63496, full_swing_small_fast=1, duty_large_slow_pct=48.212, delay_large_slow_ps=194.48, ibuf_large_slow_ma=1.2515, cml_swing_large_slow_v=0.7895, full_swing_large_slow=1, duty_large_fast_pct=48.333, delay_large_fast_ps=200.21, ibuf_large_fast_ma=1.3823 and 57 more
buf ss_hot: cin_ff=44.089, rin_kohm=23.808, inp_mean=0.7999..0.80005, input_rise=8.0248e-09..1.2567e-08, output_rise=8.225e-09..1.2783e-08, output_fall=8.4294e-09..1.3005e-08, next_rise=8.6469e-09..1.3248e-08, low=-0.033629..-0.027167, high=1.751..1.7536, cml_low=0.80466..0.97445, cml_high=1.4833..1.5173, supply_avg=-0.0015299..-0.0013276, duty_small_slow_pct=47.629, delay_small_slow_ps=216.12, ibuf_small_slow_ma=1.3276, cml_swing_small_slow_v=0.52427, full_swing_small_slow=1, duty_small_fast_pct=46.742, delay_small_fast_ps=216.4, ibuf_small_fast_ma=1.4829, cml_swing_small_fast_v=0.51245, full_swing_small_fast=1, duty_large_slow_pct=48.606, delay_large_slow_ps=198.43, ibuf_large_slow_ma=1.3686, cml_swing_large_slow_v=0.71211, full_swing_large_slow=1, duty_large_fast_pct=48.222, delay_large_fast_ps=200.71, ibuf_large_fast_ma=1.5299 and 57 more
buf ff_cold: cin_ff=43.076, rin_kohm=32.235, inp_mean=0.79991..0.80005, input_rise=8.0249e-09..1.2567e-08, output_rise=8.1412e-09..1.2691e-08, output_fall=8.3387e-09..1.2911e-08, next_rise=8.5632e-09..1.3156e-08, low=-0.031502..-0.02246, high=1.9269..1.9301, cml_low=1.0727..1.2616, cml_high=1.7123..1.7586, supply_avg=-0.0018133..-0.001657, duty_small_slow_pct=47.206, delay_small_slow_ps=123.52, ibuf_small_slow_ma=1.657, cml_swing_small_slow_v=0.45572, full_swing_small_slow=1, duty_small_fast_pct=47.079, delay_small_fast_ps=124.92, ibuf_small_fast_ma=1.8037, cml_swing_small_fast_v=0.46232, full_swing_small_fast=1, duty_large_slow_pct=46.254, delay_large_slow_ps=115.87, ibuf_large_slow_ma=1.6761, cml_swing_large_slow_v=0.68515, full_swing_large_slow=1, duty_large_fast_pct=46.934, delay_large_fast_ps=118.43, ibuf_large_fast_ma=1.8133 and 57 more
bias tt: ifinal=0.0039595, tail_ma=3.9595, enable=1.054e-09, rearmed=2.2054e-08, again=3.3054e-08, tail_settle_ns=2.141, tail_settle2_ns=2.381, tail_settle_rearmed_ns=2.139, tail_settle_again_ns=1.5471, kick=4.0179e-09, kick_rearmed=2.4995e-08, kick_ns=2.964, kick_rearmed_ns=2.9412, kick_lead_ns=0.82292, kick_lead_rearmed_ns=0.80215, kick_short=3.1793e-07, kick_after_short_v=3.1793e-07, disable=1.2054e-08, off=1.3018e-08, open=1.4636e-08, tails_off_ns=0.96459, footers_open_ns=2.5821, close=2.2657e-08, on=2.3121e-08, footers_lead_ns=0.46395
bias ss_cold: ifinal=0.0037499, tail_ma=3.7498, enable=1.0533e-09, rearmed=2.2053e-08, again=3.3053e-08, tail_settle_ns=2.5317, tail_settle2_ns=2.7537, tail_settle_rearmed_ns=2.5237, tail_settle_again_ns=1.4659, kick=5.0081e-09, kick_rearmed=2.5964e-08, kick_ns=3.9548, kick_rearmed_ns=3.9112, kick_lead_ns=1.4231, kick_lead_rearmed_ns=1.3875, kick_short=7.2725e-10, kick_after_short_v=7.2725e-10, disable=1.2053e-08, off=1.3165e-08, open=1.5883e-08, tails_off_ns=1.1119, footers_open_ns=3.8301, close=2.2887e-08, on=2.3636e-08, footers_lead_ns=0.74915
bias ss_hot: ifinal=0.0036634, tail_ma=3.6634, enable=1.0539e-09, rearmed=2.2054e-08, again=3.3054e-08, tail_settle_ns=2.7492, tail_settle2_ns=3.0751, tail_settle_rearmed_ns=2.7391, tail_settle_again_ns=1.8593, kick=4.9339e-09, kick_rearmed=2.5874e-08, kick_ns=3.88, kick_rearmed_ns=3.8205, kick_lead_ns=1.1309, kick_lead_rearmed_ns=1.0814, kick_short=3.2384e-06, kick_after_short_v=3.2384e-06, disable=1.2054e-08, off=1.3347e-08, open=1.5396e-08, tails_off_ns=1.2936, footers_open_ns=3.3425, close=2.2846e-08, on=2.3451e-08, footers_lead_ns=0.60494
bias ff_cold: ifinal=0.0041645, tail_ma=4.1645, enable=1.0541e-09, rearmed=2.2054e-08, again=3.3054e-08, tail_settle_ns=1.6788, tail_settle2_ns=1.8608, tail_settle_rearmed_ns=1.6788, tail_settle_again_ns=1.2849, kick=3.3487e-09, kick_rearmed=2.434e-08, kick_ns=2.2946, kick_rearmed_ns=2.2863, kick_lead_ns=0.61572, kick_lead_rearmed_ns=0.60742, kick_short=4.4686e-08, kick_after_short_v=4.4686e-08, disable=1.2054e-08, off=1.2793e-08, open=1.4039e-08, tails_off_ns=0.73863, footers_open_ns=1.9853, close=2.2522e-08, on=2.2859e-08, footers_lead_ns=0.3363
start tt: delay=6.9812e-10, rise1=1.7542e-09, rise2=1.8149e-09, rise3=1.8718e-09, rise4=1.9344e-09, rise5=1.9959e-09, rise6=2.058e-09, fall1=2.0069e-09, fall2=2.0614e-09, fall3=2.1157e-09, fall4=2.1558e-09, fall5=2.217e-09, fall6=2.2797e-09, kick_peak=-0.019314, kick_charge=-3.7514e-12, kick_ma=19.314, kick_pc=3.7514, rearm=4.9726e-09, quick1=3.1824e-07, quick2=3.1817e-07, quick3=3.1811e-07, quick4=3.1808e-07, quick5=3.1804e-07, quick6=3.1801e-07, rearm_ns=4.9726, quick_again_max_v=3.1824e-07, delay_again=6.788e-10, again1=3.0735e-08, again2=3.0796e-08, again3=3.0852e-08 and 17 more
start ss_cold: delay=1.0494e-09, rise1=2.1051e-09, rise2=2.1791e-09, rise3=2.2517e-09, rise4=2.334e-09, rise5=2.4159e-09, rise6=2.4993e-09, fall1=2.4205e-09, fall2=2.4932e-09, fall3=2.5663e-09, fall4=2.6205e-09, fall5=2.7037e-09, fall6=2.7892e-09, kick_peak=-0.017859, kick_charge=-4.1912e-12, kick_ma=17.859, kick_pc=4.1912, rearm=6.6297e-09, quick1=9.046e-10, quick2=8.6801e-10, quick3=8.4141e-10, quick4=8.2511e-10, quick5=8.0664e-10, quick6=7.9199e-10, rearm_ns=6.6297, quick_again_max_v=9.046e-10, delay_again=1.0143e-09, again1=3.107e-08, again2=3.1144e-08, again3=3.1217e-08 and 17 more
start ss_hot: delay=9.7101e-10, rise1=2.0269e-09, rise2=2.1103e-09, rise3=2.1895e-09, rise4=2.277e-09, rise5=2.3637e-09, rise6=2.4516e-09, fall1=2.3716e-09, fall2=2.4491e-09, fall3=2.5262e-09, fall4=2.585e-09, fall5=2.6721e-09, fall6=2.7614e-09, kick_peak=-0.014854, kick_charge=-3.9781e-12, kick_ma=14.854, kick_pc=3.9781, rearm=6.9539e-09, quick1=3.2386e-06, quick2=3.2386e-06, quick3=3.2385e-06, quick4=3.2385e-06, quick5=3.2385e-06, quick6=3.2384e-06, rearm_ns=6.9539, quick_again_max_v=3.2386e-06, delay_again=9.1759e-10, again1=3.0974e-08, again2=3.1057e-08, again3=3.1136e-08 and 17 more
start ff_cold: delay=5.1194e-10, rise1=1.5683e-09, rise2=1.6113e-09, rise3=1.6512e-09, rise4=1.6951e-09, rise5=1.738e-09, rise6=1.7812e-09, fall1=1.7526e-09, fall2=1.7899e-09, fall3=1.8272e-09, fall4=1.8536e-09, fall5=1.8957e-09, fall6=1.9389e-09, kick_peak=-0.027318, kick_charge=-3.8423e-12, kick_ma=27.318, kick_pc=3.8423, rearm=3.5299e-09, quick1=4.5166e-08, quick2=4.506e-08, quick3=4.498e-08, quick4=4.4932e-08, quick5=4.4877e-08, quick6=4.4834e-08, rearm_ns=3.5299, quick_again_max_v=4.5166e-08, delay_again=5.0464e-10, again1=3.0561e-08, again2=3.0604e-08, again3=3.0644e-08 and 17 more
split tt: regen_s0=0.0035017, couple_s0=0.00036435, share_s0_pct=9.4244, regen_s1=0.0031746, couple_s1=0.00071892, share_s1_pct=18.464, regen_s2=0.002842, couple_s2=0.001079, share_s2_pct=27.519, regen_s3=0.0025071, couple_s3=0.0014421, share_s3_pct=36.517
split ss_cold: regen_s0=0.0032446, couple_s0=0.00032465, share_s0_pct=9.0958, regen_s1=0.0029669, couple_s1=0.00064233, share_s1_pct=17.797, regen_s2=0.0026879, couple_s2=0.00096066, share_s2_pct=26.33, regen_s3=0.0024092, couple_s3=0.0012816, share_s3_pct=34.725
split ss_hot: regen_s0=0.0031934, couple_s0=0.0002838, share_s0_pct=8.1616, regen_s1=0.002913, couple_s1=0.00059899, share_s1_pct=17.055, regen_s2=0.0025793, couple_s2=0.00097017, share_s2_pct=27.333, regen_s3=0.0022112, couple_s3=0.0013794, share_s3_pct=38.417
split ff_cold: regen_s0=0.0037331, couple_s0=0.00042236, share_s0_pct=10.164, regen_s1=0.003332, couple_s1=0.00080379, share_s1_pct=19.435, regen_s2=0.0029591, couple_s2=0.0011784, share_s2_pct=28.482, regen_s3=0.0025769, couple_s3=0.0015951, share_s3_pct=38.234
```

## make crossings, 2026-12-25, commit 0a93672-dirty

`signoff sim records/crossings.toml tune --corner x_ss_cold_rc_low,x_ss_hot_rc_low,x_ff_hot_1v71,x_ff_cold_rc_high -j 4`: finished

```
tune x_ss_cold_rc_low: f_code0_ghz=2.6656, f_code1_ghz=2.6136, f_code2_ghz=2.5596, f_code3_ghz=2.5048, f_code4_ghz=2.449, f_code5_ghz=2.3924, f_code6_ghz=2.3345, f_code7_ghz=2.2777, amp_code0_v=0.5501, amp_code7_v=0.3425, max_step_mhz=57.892
tune x_ss_hot_rc_low: f_code0_ghz=2.6612, f_code1_ghz=2.6102, f_code2_ghz=2.557, f_code3_ghz=2.503, f_code4_ghz=2.4478, f_code5_ghz=2.3916, f_code6_ghz=2.3341, f_code7_ghz=2.2775, amp_code0_v=0.5009, amp_code7_v=0.2882, max_step_mhz=57.534
tune x_ff_hot_1v71: f_code0_ghz=2.5156, f_code1_ghz=2.4556, f_code2_ghz=2.3944, f_code3_ghz=2.3332, f_code4_ghz=2.2718, f_code5_ghz=2.2105, f_code6_ghz=2.1488, f_code7_ghz=2.089, amp_code0_v=0.4615, amp_code7_v=0.2238, max_step_mhz=61.686
tune x_ff_cold_rc_high: f_code0_ghz=2.5111, f_code1_ghz=2.4521, f_code2_ghz=2.3921, f_code3_ghz=2.3318, f_code4_ghz=2.2711, f_code5_ghz=2.2102, f_code6_ghz=2.1487, f_code7_ghz=2.0891, amp_code0_v=0.5503, amp_code7_v=0.3532, max_step_mhz=61.467
row tune_highest_code, met on the schematic: 2.27766 GHz (at most 2.3) at x_ss_cold_rc_low; 4 values from 2.089 to 2.2777
row tune_lowest_code, met on the schematic: 2.51111 GHz (at least 2.5) at x_ff_cold_rc_high; 4 values from 2.5111 to 2.6656
row tune_step, met on the schematic: 61.686 MHz (at most 70) at x_ff_hot_1v71; 4 values from 57.534 to 61.686
```

`signoff sim records/crossings.toml split --corner x_ss_cold_rc_low,x_ss_hot_rc_low,x_ff_hot_1v71,x_ff_cold_rc_high -j 4`: finished

```
split x_ss_cold_rc_low: regen_s0=0.0032292, couple_s0=0.00033755, share_s0_pct=9.4636, regen_s1=0.0029048, couple_s1=0.00065753, share_s1_pct=18.458, regen_s2=0.0026016, couple_s2=0.00098133, share_s2_pct=27.389, regen_s3=0.0023068, couple_s3=0.0013158, share_s3_pct=36.322
split x_ss_hot_rc_low: regen_s0=0.0031792, couple_s0=0.00029243, share_s0_pct=8.4234, regen_s1=0.0028677, couple_s1=0.00060832, share_s1_pct=17.501, regen_s2=0.0025206, couple_s2=0.00097552, share_s2_pct=27.903, regen_s3=0.0021552, couple_s3=0.0013763, share_s3_pct=38.971
split x_ff_hot_1v71: regen_s0=0.0033456, couple_s0=0.00037075, share_s0_pct=9.9764, regen_s1=0.0029915, couple_s1=0.00075771, share_s1_pct=20.21, regen_s2=0.0026068, couple_s2=0.0011778, share_s2_pct=31.121, regen_s3=0.0022226, couple_s3=0.0015968, share_s3_pct=41.807
split x_ff_cold_rc_high: regen_s0=0.0037258, couple_s0=0.00040365, share_s0_pct=9.7751, regen_s1=0.0034018, couple_s1=0.00075985, share_s1_pct=18.259, regen_s2=0.0030984, couple_s2=0.0010976, share_s2_pct=26.158, regen_s3=0.0027867, couple_s3=0.0014496, share_s3_pct=34.219
```

`signoff sim records/crossings.toml buf --corner x_ss_cold_rc_low,x_ss_hot_rc_low,x_ff_hot_1v71,x_ff_cold_rc_high -j 4`: finished

```
buf x_ss_cold_rc_low: cin_ff=42.437, rin_kohm=25.218, inp_mean=0.79991..0.80005, input_rise=8.0247e-09..1.2567e-08, output_rise=8.2091e-09..1.2788e-08, output_fall=8.4176e-09..1.301e-08, next_rise=8.631e-09..1.3253e-08, low=-0.029958..-0.015212, high=1.7509..1.7566, cml_low=0.838..1.0446, cml_high=1.5826..1.6009, supply_avg=-0.0013811..-0.0012014, duty_small_slow_pct=47.788, delay_small_slow_ps=220.43, ibuf_small_slow_ma=1.2014, cml_swing_small_slow_v=0.55736, full_swing_small_slow=1, duty_small_fast_pct=45.714, delay_small_fast_ps=230.65, ibuf_small_fast_ma=1.3273, cml_swing_small_fast_v=0.55627, full_swing_small_fast=1, duty_large_slow_pct=49.313, delay_large_slow_ps=177.57, ibuf_large_slow_ma=1.2574, cml_swing_large_slow_v=0.74398, full_swing_large_slow=1, duty_large_fast_pct=50.002, delay_large_fast_ps=183.07, ibuf_large_fast_ma=1.3811 and 57 more
buf x_ss_hot_rc_low: cin_ff=41.547, rin_kohm=26.079, inp_mean=0.79991..0.80005, input_rise=8.0244e-09..1.2567e-08, output_rise=8.208e-09..1.2766e-08, output_fall=8.4112e-09..1.2986e-08, next_rise=8.6299e-09..1.3231e-08, low=-0.036543..-0.026721, high=1.7487..1.7515, cml_low=0.90093..1.1033, cml_high=1.5404..1.5687, supply_avg=-0.0015465..-0.0013518, duty_small_slow_pct=47.426, delay_small_slow_ps=199.01, ibuf_small_slow_ma=1.3518, cml_swing_small_slow_v=0.43729, full_swing_small_slow=1, duty_small_fast_pct=46.852, delay_small_fast_ps=201.25, ibuf_small_fast_ma=1.4943, cml_swing_small_fast_v=0.45003, full_swing_small_fast=1, duty_large_slow_pct=48.141, delay_large_slow_ps=180.34, ibuf_large_slow_ma=1.4012, cml_swing_large_slow_v=0.667, full_swing_large_slow=1, duty_large_fast_pct=48.361, delay_large_fast_ps=183.12, ibuf_large_fast_ma=1.5465 and 57 more
buf x_ff_hot_1v71: cin_ff=45.534, rin_kohm=21.751, inp_mean=0.7999..0.80005, input_rise=8.025e-09..1.2567e-08, output_rise=8.1843e-09..1.2737e-08, output_fall=8.3952e-09..1.2967e-08, next_rise=8.6062e-09..1.3202e-08, low=-0.028161..-0.021949, high=1.7415..1.7429, cml_low=0.83365..0.98018, cml_high=1.4498..1.5135, supply_avg=-0.0017899..-0.0016015, duty_small_slow_pct=49.573, delay_small_slow_ps=169.46, ibuf_small_slow_ma=1.621, cml_swing_small_slow_v=0.49348, full_swing_small_slow=1, duty_small_fast_pct=49.355, delay_small_fast_ps=168.39, ibuf_small_fast_ma=1.7899, cml_swing_small_fast_v=0.4698, full_swing_small_fast=1, duty_large_slow_pct=50.068, delay_large_slow_ps=158.14, ibuf_large_slow_ma=1.6015, cml_swing_large_slow_v=0.67932, full_swing_large_slow=1, duty_large_fast_pct=50.207, delay_large_fast_ps=159.01, ibuf_large_fast_ma=1.7773 and 57 more
buf x_ff_cold_rc_high: cin_ff=46.348, rin_kohm=30.221, inp_mean=0.7999..0.80005, input_rise=8.0253e-09..1.2568e-08, output_rise=8.1547e-09..1.2708e-08, output_fall=8.3558e-09..1.293e-08, next_rise=8.5766e-09..1.3173e-08, low=-0.0303..-0.023613, high=1.9312..1.9326, cml_low=0.95902..1.1106, cml_high=1.6547..1.7065, supply_avg=-0.0017417..-0.0015607, duty_small_slow_pct=47.603, delay_small_slow_ps=140.07, ibuf_small_slow_ma=1.5705, cml_swing_small_slow_v=0.56264, full_swing_small_slow=1, duty_small_fast_pct=47.386, delay_small_fast_ps=139.32, ibuf_small_fast_ma=1.7417, cml_swing_small_fast_v=0.54426, full_swing_small_fast=1, duty_large_slow_pct=47.574, delay_large_slow_ps=128.68, ibuf_large_slow_ma=1.5607, cml_swing_large_slow_v=0.74682, full_swing_large_slow=1, duty_large_fast_pct=47.866, delay_large_fast_ps=130.38, ibuf_large_fast_ma=1.7254 and 57 more
```

`signoff sim records/crossings.toml start --corner x_ss_cold_rc_low,x_ss_hot_rc_low,x_ff_hot_1v71,x_ff_cold_rc_high -j 4`: FAILED (exit 1)

```
start x_ss_cold_rc_low: the measure delay, rise1, rise4, rise5, rise6 and 6 more found nothing, and other figures rest on it; see build/signoff/crossings.sim.start/spec/start/x_ss_cold_rc_low/run.log
start x_ss_hot_rc_low: delay=8.4803e-10, rise1=1.9039e-09, rise2=1.9481e-09, rise3=1.992e-09, rise4=2.0463e-09, rise5=2.0965e-09, rise6=2.1478e-09, fall1=2.0824e-09, fall2=2.1279e-09, fall3=2.1738e-09, fall4=2.1873e-09, fall5=2.2399e-09, fall6=2.2942e-09, kick_peak=-0.012441, kick_charge=-1.5245e-12, kick_ma=12.441, kick_pc=1.5245, rearm=4.4279e-09, quick1=3.2395e-06, quick2=3.2393e-06, quick3=3.2392e-06, quick4=3.2391e-06, quick5=3.239e-06, quick6=3.2389e-06, rearm_ns=4.4279, quick_again_max_v=3.2395e-06, delay_again=8.3394e-10, again1=3.089e-08, again2=3.0934e-08, again3=3.0978e-08 and 17 more
start x_ff_hot_1v71: delay=7.1264e-10, rise1=1.7688e-09, rise2=1.8535e-09, rise3=1.9316e-09, rise4=2.0163e-09, rise5=2.1004e-09, rise6=2.1856e-09, fall1=2.0955e-09, fall2=2.1717e-09, fall3=2.2469e-09, fall4=2.3075e-09, fall5=2.3919e-09, fall6=2.4784e-09, kick_peak=-0.016829, kick_charge=-4.4924e-12, kick_ma=16.829, kick_pc=4.4924, rearm=6.8735e-09, quick1=0.00010902, quick2=0.00010902, quick3=0.00010902, quick4=0.00010902, quick5=0.00010902, quick6=0.00010902, rearm_ns=6.8735, quick_again_max_v=0.00010902, delay_again=6.6416e-10, again1=3.072e-08, again2=3.0804e-08, again3=3.0881e-08 and 17 more
start x_ff_cold_rc_high: delay=5.9305e-10, rise1=1.6493e-09, rise2=1.7234e-09, rise3=1.791e-09, rise4=1.8648e-09, rise5=1.9368e-09, rise6=2.0095e-09, fall1=1.9351e-09, fall2=2.0001e-09, fall3=2.0639e-09, fall4=2.1149e-09, fall5=2.1862e-09, fall6=2.2591e-09, kick_peak=-0.027659, kick_charge=-6.5545e-12, kick_ma=27.66, kick_pc=6.5545, rearm=5.6082e-09, quick1=4.4705e-08, quick2=4.4677e-08, quick3=4.4656e-08, quick4=4.4644e-08, quick5=4.4629e-08, quick6=4.4617e-08, rearm_ns=5.6082, quick_again_max_v=4.4705e-08, delay_again=5.6799e-10, again1=3.0624e-08, again2=3.0698e-08, again3=3.0766e-08 and 17 more
```

## make blocks, 2026-12-25, commit 118a65a

`signoff sim records/blocks.toml buf bias start split --corner tt,ss_cold,ss_hot,ff_cold -j 4`: finished

```
buf tt: cin_ff=43.892, rin_kohm=27.917, inp_mean=0.7999..0.80005, input_rise=8.0249e-09..1.2567e-08, output_rise=8.1788e-09..1.2734e-08, output_fall=8.3804e-09..1.2954e-08, next_rise=8.6007e-09..1.3199e-08, low=-0.034521..-0.026523, high=1.8425..1.8444, cml_low=0.92165..1.0816, cml_high=1.5934..1.6378, supply_avg=-0.0016078..-0.0014447, duty_small_slow_pct=47.444, delay_small_slow_ps=166.16, ibuf_small_slow_ma=1.4447, cml_swing_small_slow_v=0.51614, full_swing_small_slow=1, duty_small_fast_pct=47.118, delay_small_fast_ps=166.8, ibuf_small_fast_ma=1.602, cml_swing_small_fast_v=0.51191, full_swing_small_fast=1, duty_large_slow_pct=47.771, delay_large_slow_ps=152.09, ibuf_large_slow_ma=1.4533, cml_swing_large_slow_v=0.71539, full_swing_large_slow=1, duty_large_fast_pct=48.03, delay_large_fast_ps=154.5, ibuf_large_fast_ma=1.6078 and 57 more
buf ss_cold: cin_ff=44.989, rin_kohm=24.122, inp_mean=0.7999..0.80005, input_rise=8.025e-09..1.2568e-08, output_rise=8.2237e-09..1.2794e-08, output_fall=8.4271e-09..1.3014e-08, next_rise=8.6456e-09..1.3259e-08, low=-0.028003..-0.018916, high=1.7564..1.7603, cml_low=0.75001..0.90723, cml_high=1.5324..1.5422, supply_avg=-0.0013823..-0.0012035, duty_small_slow_pct=47.188, delay_small_slow_ps=226.56, ibuf_small_slow_ma=1.2035, cml_swing_small_slow_v=0.64595, full_swing_small_slow=1, duty_small_fast_pct=45.833, delay_small_fast_ps=232.06, ibuf_small_fast_ma=1.3313, cml_swing_small_fast_v=0.63496, full_swing_small_fast=1, duty_large_slow_pct=48.212, delay_large_slow_ps=194.48, ibuf_large_slow_ma=1.2515, cml_swing_large_slow_v=0.7895, full_swing_large_slow=1, duty_large_fast_pct=48.333, delay_large_fast_ps=200.21, ibuf_large_fast_ma=1.3823 and 57 more
buf ss_hot: cin_ff=44.089, rin_kohm=23.808, inp_mean=0.7999..0.80005, input_rise=8.0248e-09..1.2567e-08, output_rise=8.225e-09..1.2783e-08, output_fall=8.4294e-09..1.3005e-08, next_rise=8.6469e-09..1.3248e-08, low=-0.033629..-0.027167, high=1.751..1.7536, cml_low=0.80466..0.97445, cml_high=1.4833..1.5173, supply_avg=-0.0015299..-0.0013276, duty_small_slow_pct=47.629, delay_small_slow_ps=216.12, ibuf_small_slow_ma=1.3276, cml_swing_small_slow_v=0.52427, full_swing_small_slow=1, duty_small_fast_pct=46.742, delay_small_fast_ps=216.4, ibuf_small_fast_ma=1.4829, cml_swing_small_fast_v=0.51245, full_swing_small_fast=1, duty_large_slow_pct=48.606, delay_large_slow_ps=198.43, ibuf_large_slow_ma=1.3686, cml_swing_large_slow_v=0.71211, full_swing_large_slow=1, duty_large_fast_pct=48.222, delay_large_fast_ps=200.71, ibuf_large_fast_ma=1.5299 and 57 more
buf ff_cold: cin_ff=43.076, rin_kohm=32.235, inp_mean=0.79991..0.80005, input_rise=8.0249e-09..1.2567e-08, output_rise=8.1412e-09..1.2691e-08, output_fall=8.3387e-09..1.2911e-08, next_rise=8.5632e-09..1.3156e-08, low=-0.031502..-0.02246, high=1.9269..1.9301, cml_low=1.0727..1.2616, cml_high=1.7123..1.7586, supply_avg=-0.0018133..-0.001657, duty_small_slow_pct=47.206, delay_small_slow_ps=123.52, ibuf_small_slow_ma=1.657, cml_swing_small_slow_v=0.45572, full_swing_small_slow=1, duty_small_fast_pct=47.079, delay_small_fast_ps=124.92, ibuf_small_fast_ma=1.8037, cml_swing_small_fast_v=0.46232, full_swing_small_fast=1, duty_large_slow_pct=46.254, delay_large_slow_ps=115.87, ibuf_large_slow_ma=1.6761, cml_swing_large_slow_v=0.68515, full_swing_large_slow=1, duty_large_fast_pct=46.934, delay_large_fast_ps=118.43, ibuf_large_fast_ma=1.8133 and 57 more
bias tt: ifinal=0.0039595, tail_ma=3.9595, enable=1.054e-09, rearmed=2.2054e-08, again=3.3054e-08, tail_settle_ns=2.131, tail_settle2_ns=2.349, tail_settle_rearmed_ns=2.129, tail_settle_again_ns=1.5451, kick=3.9601e-09, kick_rearmed=2.4937e-08, kick_ns=2.9062, kick_rearmed_ns=2.8832, kick_lead_ns=0.77511, kick_lead_rearmed_ns=0.7542, kick_short=3.1793e-07, kick_after_short_v=3.1793e-07, disable=1.2054e-08, off=1.3018e-08, open=1.4636e-08, tails_off_ns=0.96462, footers_open_ns=2.5821, close=2.2657e-08, on=2.3122e-08, footers_lead_ns=0.46445
bias ss_cold: ifinal=0.0037499, tail_ma=3.7498, enable=1.0533e-09, rearmed=2.2053e-08, again=3.3053e-08, tail_settle_ns=2.5197, tail_settle2_ns=2.7297, tail_settle_rearmed_ns=2.5117, tail_settle_again_ns=1.4639, kick=4.9457e-09, kick_rearmed=2.5902e-08, kick_ns=3.8925, kick_rearmed_ns=3.8486, kick_lead_ns=1.3727, kick_lead_rearmed_ns=1.3368, kick_short=7.2667e-10, kick_after_short_v=7.2667e-10, disable=1.2053e-08, off=1.3165e-08, open=1.5883e-08, tails_off_ns=1.1119, footers_open_ns=3.8301, close=2.2887e-08, on=2.3637e-08, footers_lead_ns=0.7502
bias ss_hot: ifinal=0.0036634, tail_ma=3.6634, enable=1.0539e-09, rearmed=2.2054e-08, again=3.3054e-08, tail_settle_ns=2.7372, tail_settle2_ns=3.0412, tail_settle_rearmed_ns=2.7271, tail_settle_again_ns=1.8593, kick=4.8575e-09, kick_rearmed=2.5797e-08, kick_ns=3.8036, kick_rearmed_ns=3.7437, kick_lead_ns=1.0665, kick_lead_rearmed_ns=1.0165, kick_short=3.2384e-06, kick_after_short_v=3.2384e-06, disable=1.2054e-08, off=1.3347e-08, open=1.5396e-08, tails_off_ns=1.2936, footers_open_ns=3.3425, close=2.2846e-08, on=2.3451e-08, footers_lead_ns=0.60534
bias ff_cold: ifinal=0.0041645, tail_ma=4.1645, enable=1.0541e-09, rearmed=2.2054e-08, again=3.3054e-08, tail_settle_ns=1.6708, tail_settle2_ns=1.8349, tail_settle_rearmed_ns=1.6708, tail_settle_again_ns=1.2829, kick=3.3032e-09, kick_rearmed=2.4295e-08, kick_ns=2.249, kick_rearmed_ns=2.2407, kick_lead_ns=0.57815, kick_lead_rearmed_ns=0.5698, kick_short=4.4688e-08, kick_after_short_v=4.4688e-08, disable=1.2054e-08, off=1.2792e-08, open=1.4039e-08, tails_off_ns=0.73858, footers_open_ns=1.9853, close=2.2522e-08, on=2.286e-08, footers_lead_ns=0.33704
start tt: delay=6.9812e-10, rise1=1.7542e-09, rise2=1.8149e-09, rise3=1.8718e-09, rise4=1.9344e-09, rise5=1.9959e-09, rise6=2.058e-09, fall1=2.0069e-09, fall2=2.0614e-09, fall3=2.1157e-09, fall4=2.1558e-09, fall5=2.217e-09, fall6=2.2797e-09, kick_peak=-0.019314, kick_charge=-3.7514e-12, kick_ma=19.314, kick_pc=3.7514, rearm=4.9726e-09, quick1=3.1824e-07, quick2=3.1817e-07, quick3=3.1811e-07, quick4=3.1808e-07, quick5=3.1804e-07, quick6=3.1801e-07, rearm_ns=4.9726, quick_again_max_v=3.1824e-07, delay_again=6.788e-10, again1=3.0735e-08, again2=3.0796e-08, again3=3.0852e-08 and 17 more
start ss_cold: delay=1.0494e-09, rise1=2.1051e-09, rise2=2.1791e-09, rise3=2.2517e-09, rise4=2.334e-09, rise5=2.4159e-09, rise6=2.4993e-09, fall1=2.4205e-09, fall2=2.4932e-09, fall3=2.5663e-09, fall4=2.6205e-09, fall5=2.7037e-09, fall6=2.7892e-09, kick_peak=-0.017859, kick_charge=-4.1912e-12, kick_ma=17.859, kick_pc=4.1912, rearm=6.6297e-09, quick1=9.046e-10, quick2=8.6801e-10, quick3=8.4141e-10, quick4=8.2511e-10, quick5=8.0664e-10, quick6=7.9199e-10, rearm_ns=6.6297, quick_again_max_v=9.046e-10, delay_again=1.0143e-09, again1=3.107e-08, again2=3.1144e-08, again3=3.1217e-08 and 17 more
start ss_hot: delay=9.7101e-10, rise1=2.0269e-09, rise2=2.1103e-09, rise3=2.1895e-09, rise4=2.277e-09, rise5=2.3637e-09, rise6=2.4516e-09, fall1=2.3716e-09, fall2=2.4491e-09, fall3=2.5262e-09, fall4=2.585e-09, fall5=2.6721e-09, fall6=2.7614e-09, kick_peak=-0.014854, kick_charge=-3.9781e-12, kick_ma=14.854, kick_pc=3.9781, rearm=6.9539e-09, quick1=3.2386e-06, quick2=3.2386e-06, quick3=3.2385e-06, quick4=3.2385e-06, quick5=3.2385e-06, quick6=3.2384e-06, rearm_ns=6.9539, quick_again_max_v=3.2386e-06, delay_again=9.1759e-10, again1=3.0974e-08, again2=3.1057e-08, again3=3.1136e-08 and 17 more
start ff_cold: delay=5.1194e-10, rise1=1.5683e-09, rise2=1.6113e-09, rise3=1.6512e-09, rise4=1.6951e-09, rise5=1.738e-09, rise6=1.7812e-09, fall1=1.7526e-09, fall2=1.7899e-09, fall3=1.8272e-09, fall4=1.8536e-09, fall5=1.8957e-09, fall6=1.9389e-09, kick_peak=-0.027318, kick_charge=-3.8423e-12, kick_ma=27.318, kick_pc=3.8423, rearm=3.5299e-09, quick1=4.5166e-08, quick2=4.506e-08, quick3=4.498e-08, quick4=4.4932e-08, quick5=4.4877e-08, quick6=4.4834e-08, rearm_ns=3.5299, quick_again_max_v=4.5166e-08, delay_again=5.0464e-10, again1=3.0561e-08, again2=3.0604e-08, again3=3.0644e-08 and 17 more
split tt: regen_s0=0.0035018, couple_s0=0.00036435, share_s0_pct=9.4243, regen_s1=0.0031747, couple_s1=0.00071893, share_s1_pct=18.464, regen_s2=0.002842, couple_s2=0.001079, share_s2_pct=27.519, regen_s3=0.0025071, couple_s3=0.0014422, share_s3_pct=36.517
split ss_cold: regen_s0=0.0032447, couple_s0=0.00032466, share_s0_pct=9.0958, regen_s1=0.002967, couple_s1=0.00064234, share_s1_pct=17.797, regen_s2=0.0026879, couple_s2=0.00096067, share_s2_pct=26.33, regen_s3=0.0024092, couple_s3=0.0012817, share_s3_pct=34.725
split ss_hot: regen_s0=0.0031935, couple_s0=0.0002838, share_s0_pct=8.1615, regen_s1=0.0029131, couple_s1=0.000599, share_s1_pct=17.055, regen_s2=0.0025793, couple_s2=0.00097018, share_s2_pct=27.333, regen_s3=0.0022112, couple_s3=0.0013794, share_s3_pct=38.417
split ff_cold: regen_s0=0.0037331, couple_s0=0.00042237, share_s0_pct=10.164, regen_s1=0.0033321, couple_s1=0.00080381, share_s1_pct=19.435, regen_s2=0.0029592, couple_s2=0.0011785, share_s2_pct=28.482, regen_s3=0.0025769, couple_s3=0.0015952, share_s3_pct=38.234
```

## make startup-seeds, 2026-12-25, commit 1763aba

`signoff sim records/blocks.toml startup_seeds --corner tt,ss_cold,ss_hot,ff_cold --samples 20 -j 4`: FAILED (exit 1)

```
startup_seeds tt mismatch: t_seeds_c0_ns=3.904..5.568(sigma 0.575), t_seeds_c7_ns=3.584..6.308(sigma 0.762), t_ns=3.904..6.308(sigma 0.751)
startup_seeds ss_cold mismatch: 2 of 20 runs failed: the post of bench startup_seeds exited with 1: phase: startup: figures withheld: seeds_c7.txt: 9 good cycles at the end, need 10; see build/signoff/blocks.sim.startup_seeds/spec/startup_seeds/ss_cold_sample_1/post.log
startup_seeds ss_hot mismatch: 1 of 20 runs failed: the post of bench startup_seeds exited with 1: phase: startup: figures withheld: seeds_c0.txt: 9 good cycles at the end, need 10; see build/signoff/blocks.sim.startup_seeds/spec/startup_seeds/ss_hot_sample_18/post.log
startup_seeds ff_cold mismatch: t_seeds_c0_ns=3.119..4.711(sigma 0.605), t_seeds_c7_ns=3.204..5.917(sigma 0.861), t_ns=3.204..5.917(sigma 0.812)
Not a sign-off. Schematic of lagrim_ind, lagrim_split, lagrim_bias, lagrim_start, lagrim_dec and 1 more; runs in build/signoff/blocks.sim.startup_seeds/spec
```

## make blocks, 2026-12-25, commit 4dcfec0

`signoff sim records/blocks.toml buf bias start split --corner tt,ss_cold,ss_hot,ff_cold -j 4`: finished

```
buf tt: cin_ff=43.895, rin_kohm=27.739, inp_mean=0.7999..0.80005, input_rise=8.0249e-09..1.2567e-08, output_rise=8.1784e-09..1.2733e-08, output_fall=8.3801e-09..1.2954e-08, next_rise=8.6003e-09..1.3198e-08, low=-0.034635..-0.02654, high=1.8425..1.8444, cml_low=0.92001..1.0812, cml_high=1.5934..1.6379, supply_avg=-0.001608..-0.0014448, duty_small_slow_pct=47.458, delay_small_slow_ps=165.99, ibuf_small_slow_ma=1.4448, cml_swing_small_slow_v=0.51646, full_swing_small_slow=1, duty_small_fast_pct=47.133, delay_small_fast_ps=166.65, ibuf_small_fast_ma=1.6021, cml_swing_small_fast_v=0.51235, full_swing_small_fast=1, duty_large_slow_pct=47.788, delay_large_slow_ps=151.54, ibuf_large_slow_ma=1.4536, cml_swing_large_slow_v=0.7171, full_swing_large_slow=1, duty_large_fast_pct=48.053, delay_large_fast_ps=154.15, ibuf_large_fast_ma=1.608 and 57 more
buf ss_cold: cin_ff=44.985, rin_kohm=24.111, inp_mean=0.7999..0.80005, input_rise=8.025e-09..1.2568e-08, output_rise=8.2232e-09..1.2794e-08, output_fall=8.4268e-09..1.3014e-08, next_rise=8.6452e-09..1.3259e-08, low=-0.028041..-0.018922, high=1.7564..1.7602, cml_low=0.74885..0.90682, cml_high=1.5323..1.5421, supply_avg=-0.0013826..-0.0012035, duty_small_slow_pct=47.205, delay_small_slow_ps=226.36, ibuf_small_slow_ma=1.2035, cml_swing_small_slow_v=0.64614, full_swing_small_slow=1, duty_small_fast_pct=45.853, delay_small_fast_ps=231.88, ibuf_small_fast_ma=1.3314, cml_swing_small_fast_v=0.6353, full_swing_small_fast=1, duty_large_slow_pct=48.247, delay_large_slow_ps=193.96, ibuf_large_slow_ma=1.2517, cml_swing_large_slow_v=0.79068, full_swing_large_slow=1, duty_large_fast_pct=48.372, delay_large_fast_ps=199.9, ibuf_large_fast_ma=1.3826 and 57 more
buf ss_hot: cin_ff=44.078, rin_kohm=23.719, inp_mean=0.7999..0.80005, input_rise=8.0248e-09..1.2567e-08, output_rise=8.2247e-09..1.2783e-08, output_fall=8.4292e-09..1.3005e-08, next_rise=8.6467e-09..1.3248e-08, low=-0.033679..-0.027181, high=1.751..1.7536, cml_low=0.80401..0.97424, cml_high=1.4834..1.5174, supply_avg=-0.00153..-0.0013276, duty_small_slow_pct=47.641, delay_small_slow_ps=216, ibuf_small_slow_ma=1.3276, cml_swing_small_slow_v=0.52455, full_swing_small_slow=1, duty_small_fast_pct=46.754, delay_small_fast_ps=216.33, ibuf_small_fast_ma=1.4829, cml_swing_small_fast_v=0.51266, full_swing_small_fast=1, duty_large_slow_pct=48.632, delay_large_slow_ps=198.08, ibuf_large_slow_ma=1.3686, cml_swing_large_slow_v=0.71283, full_swing_large_slow=1, duty_large_fast_pct=48.252, delay_large_fast_ps=200.54, ibuf_large_fast_ma=1.53 and 57 more
buf ff_cold: cin_ff=43.085, rin_kohm=32.175, inp_mean=0.79991..0.80005, input_rise=8.025e-09..1.2567e-08, output_rise=8.1407e-09..1.2691e-08, output_fall=8.3382e-09..1.2911e-08, next_rise=8.5626e-09..1.3156e-08, low=-0.031658..-0.022482, high=1.9268..1.93, cml_low=1.0705..1.2615, cml_high=1.7124..1.7588, supply_avg=-0.0018141..-0.0016573, duty_small_slow_pct=47.229, delay_small_slow_ps=123.34, ibuf_small_slow_ma=1.6573, cml_swing_small_slow_v=0.45595, full_swing_small_slow=1, duty_small_fast_pct=47.096, delay_small_fast_ps=124.73, ibuf_small_fast_ma=1.8039, cml_swing_small_fast_v=0.46287, full_swing_small_fast=1, duty_large_slow_pct=46.267, delay_large_slow_ps=115.03, ibuf_large_slow_ma=1.677, cml_swing_large_slow_v=0.68753, full_swing_large_slow=1, duty_large_fast_pct=46.945, delay_large_fast_ps=117.85, ibuf_large_fast_ma=1.8141 and 57 more
bias tt: ifinal=0.0039595, tail_ma=3.9595, enable=1.054e-09, rearmed=2.2054e-08, again=3.3054e-08, tail_settle_ns=2.131, tail_settle2_ns=2.349, tail_settle_rearmed_ns=2.129, tail_settle_again_ns=1.5451, kick=3.9601e-09, kick_rearmed=2.4937e-08, kick_ns=2.9062, kick_rearmed_ns=2.8832, kick_lead_ns=0.77511, kick_lead_rearmed_ns=0.7542, kick_short=3.1793e-07, kick_after_short_v=3.1793e-07, disable=1.2054e-08, off=1.3018e-08, open=1.4636e-08, tails_off_ns=0.96462, footers_open_ns=2.5821, close=2.2657e-08, on=2.3122e-08, footers_lead_ns=0.46445
bias ss_cold: ifinal=0.0037499, tail_ma=3.7498, enable=1.0533e-09, rearmed=2.2053e-08, again=3.3053e-08, tail_settle_ns=2.5197, tail_settle2_ns=2.7297, tail_settle_rearmed_ns=2.5117, tail_settle_again_ns=1.4639, kick=4.9457e-09, kick_rearmed=2.5902e-08, kick_ns=3.8925, kick_rearmed_ns=3.8486, kick_lead_ns=1.3727, kick_lead_rearmed_ns=1.3368, kick_short=7.2667e-10, kick_after_short_v=7.2667e-10, disable=1.2053e-08, off=1.3165e-08, open=1.5883e-08, tails_off_ns=1.1119, footers_open_ns=3.8301, close=2.2887e-08, on=2.3637e-08, footers_lead_ns=0.7502
bias ss_hot: ifinal=0.0036634, tail_ma=3.6634, enable=1.0539e-09, rearmed=2.2054e-08, again=3.3054e-08, tail_settle_ns=2.7372, tail_settle2_ns=3.0412, tail_settle_rearmed_ns=2.7271, tail_settle_again_ns=1.8593, kick=4.8575e-09, kick_rearmed=2.5797e-08, kick_ns=3.8036, kick_rearmed_ns=3.7437, kick_lead_ns=1.0665, kick_lead_rearmed_ns=1.0165, kick_short=3.2384e-06, kick_after_short_v=3.2384e-06, disable=1.2054e-08, off=1.3347e-08, open=1.5396e-08, tails_off_ns=1.2936, footers_open_ns=3.3425, close=2.2846e-08, on=2.3451e-08, footers_lead_ns=0.60534
bias ff_cold: ifinal=0.0041645, tail_ma=4.1645, enable=1.0541e-09, rearmed=2.2054e-08, again=3.3054e-08, tail_settle_ns=1.6708, tail_settle2_ns=1.8349, tail_settle_rearmed_ns=1.6708, tail_settle_again_ns=1.2829, kick=3.3032e-09, kick_rearmed=2.4295e-08, kick_ns=2.249, kick_rearmed_ns=2.2407, kick_lead_ns=0.57815, kick_lead_rearmed_ns=0.5698, kick_short=4.4688e-08, kick_after_short_v=4.4688e-08, disable=1.2054e-08, off=1.2792e-08, open=1.4039e-08, tails_off_ns=0.73858, footers_open_ns=1.9853, close=2.2522e-08, on=2.286e-08, footers_lead_ns=0.33704
start tt: delay=6.9812e-10, rise1=1.7542e-09, rise2=1.8149e-09, rise3=1.8718e-09, rise4=1.9344e-09, rise5=1.9959e-09, rise6=2.058e-09, fall1=2.0069e-09, fall2=2.0614e-09, fall3=2.1157e-09, fall4=2.1558e-09, fall5=2.217e-09, fall6=2.2797e-09, kick_peak=-0.019314, kick_charge=-3.7514e-12, kick_ma=19.314, kick_pc=3.7514, rearm=4.9726e-09, quick1=3.1824e-07, quick2=3.1817e-07, quick3=3.1811e-07, quick4=3.1808e-07, quick5=3.1804e-07, quick6=3.1801e-07, rearm_ns=4.9726, quick_again_max_v=3.1824e-07, delay_again=6.788e-10, again1=3.0735e-08, again2=3.0796e-08, again3=3.0852e-08 and 17 more
start ss_cold: delay=1.0494e-09, rise1=2.1051e-09, rise2=2.1791e-09, rise3=2.2517e-09, rise4=2.334e-09, rise5=2.4159e-09, rise6=2.4993e-09, fall1=2.4205e-09, fall2=2.4932e-09, fall3=2.5663e-09, fall4=2.6205e-09, fall5=2.7037e-09, fall6=2.7892e-09, kick_peak=-0.017859, kick_charge=-4.1912e-12, kick_ma=17.859, kick_pc=4.1912, rearm=6.6297e-09, quick1=9.046e-10, quick2=8.6801e-10, quick3=8.4141e-10, quick4=8.2511e-10, quick5=8.0664e-10, quick6=7.9199e-10, rearm_ns=6.6297, quick_again_max_v=9.046e-10, delay_again=1.0143e-09, again1=3.107e-08, again2=3.1144e-08, again3=3.1217e-08 and 17 more
start ss_hot: delay=9.7101e-10, rise1=2.0269e-09, rise2=2.1103e-09, rise3=2.1895e-09, rise4=2.277e-09, rise5=2.3637e-09, rise6=2.4516e-09, fall1=2.3716e-09, fall2=2.4491e-09, fall3=2.5262e-09, fall4=2.585e-09, fall5=2.6721e-09, fall6=2.7614e-09, kick_peak=-0.014854, kick_charge=-3.9781e-12, kick_ma=14.854, kick_pc=3.9781, rearm=6.9539e-09, quick1=3.2386e-06, quick2=3.2386e-06, quick3=3.2385e-06, quick4=3.2385e-06, quick5=3.2385e-06, quick6=3.2384e-06, rearm_ns=6.9539, quick_again_max_v=3.2386e-06, delay_again=9.1759e-10, again1=3.0974e-08, again2=3.1057e-08, again3=3.1136e-08 and 17 more
start ff_cold: delay=5.1194e-10, rise1=1.5683e-09, rise2=1.6113e-09, rise3=1.6512e-09, rise4=1.6951e-09, rise5=1.738e-09, rise6=1.7812e-09, fall1=1.7526e-09, fall2=1.7899e-09, fall3=1.8272e-09, fall4=1.8536e-09, fall5=1.8957e-09, fall6=1.9389e-09, kick_peak=-0.027318, kick_charge=-3.8423e-12, kick_ma=27.318, kick_pc=3.8423, rearm=3.5299e-09, quick1=4.5166e-08, quick2=4.506e-08, quick3=4.498e-08, quick4=4.4932e-08, quick5=4.4877e-08, quick6=4.4834e-08, rearm_ns=3.5299, quick_again_max_v=4.5166e-08, delay_again=5.0464e-10, again1=3.0561e-08, again2=3.0604e-08, again3=3.0644e-08 and 17 more
split tt: regen_s0=0.0035018, couple_s0=0.00036435, share_s0_pct=9.4242, regen_s1=0.0031747, couple_s1=0.00071892, share_s1_pct=18.464, regen_s2=0.002842, couple_s2=0.001079, share_s2_pct=27.518, regen_s3=0.0025072, couple_s3=0.0014421, share_s3_pct=36.516
split ss_cold: regen_s0=0.0032447, couple_s0=0.00032465, share_s0_pct=9.0957, regen_s1=0.002967, couple_s1=0.00064233, share_s1_pct=17.797, regen_s2=0.0026879, couple_s2=0.00096065, share_s2_pct=26.329, regen_s3=0.0024092, couple_s3=0.0012816, share_s3_pct=34.725
split ss_hot: regen_s0=0.0031935, couple_s0=0.0002838, share_s0_pct=8.1615, regen_s1=0.0029131, couple_s1=0.00059899, share_s1_pct=17.055, regen_s2=0.0025793, couple_s2=0.00097017, share_s2_pct=27.333, regen_s3=0.0022112, couple_s3=0.0013794, share_s3_pct=38.417
split ff_cold: regen_s0=0.0037332, couple_s0=0.00042235, share_s0_pct=10.164, regen_s1=0.0033322, couple_s1=0.0008038, share_s1_pct=19.434, regen_s2=0.0029592, couple_s2=0.0011785, share_s2_pct=28.482, regen_s3=0.0025769, couple_s3=0.0015952, share_s3_pct=38.235
```
