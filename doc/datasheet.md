# LAGRIM datasheet

LAGRIM is a six-phase 2.4 GHz LC clock source for the clock-and-data-recovery lane of a SKY130 serial link. Three cross-coupled NMOS LC stages run 60 deg apart and are locked to each other by coupling transistors and by a ring of six cap_mim_m3_1 capacitors, which adds coupling current without lowering the tanks' Q ("A Capacitively Coupled Multi-Stage LC Oscillator", section 2). You select one of eight tuning steps with a 3-bit code and one of four coupling shares with a 2-bit split, and you get six CMOS clocks, each 60 deg after the one before, for a phase interpolator.

The core (three stages, the ring and three tuning banks) is drawn in Magic and is signed off from its extraction. The bias, the kick, the decoder, the splits and the buffers are simulated on their schematics, and the inductors are lumped models (Q = 8) that you place outside the IP.

## Block diagram

```
            ibias  en                     b2 b1 b0          s1 s0
              |    |                         |                |
          +---v----v---+   pbias   +---------v---+   +--------v-------+
          | lagrim_bias|---------->| lagrim_dec  |   | lagrim_split x3|
          +------------+ ensplit   +------+------+   +--------^-------+
          | lagrim_start|--k1..k6-->(kick switches in the stages)
               | nbuf                     | t1..t7            | sr, sc
               |        +-----------------v-------------------+----+
               |        | lagrim_core (drawn)                       |
               |        |  lagrim_stage x3   lagrim_bank x3         |
               |        |  lagrim_ring (P1-P2-P3-N1-N2-N3-P1)       |
               |        +---+------------------------------+-------+
               |            | tank nodes         ct1..ct3  |
               |            |                   lagrim_ind x3 (off the IP)
          +----v------------v----+
          | lagrim_buf x6        |---> out0..out5 = P1 P2 P3 N1 N2 N3
          +----------------------+
```

## Pins

| pin | direction | range and behaviour |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| ibias | input | 100 uA into the pin |
| en | input | CMOS. High: the tails reach their current 1.7 to 2.8 ns after en rises, then six kick pulses start the tanks in the designed rotation. A re-enable within 4 to 8 ns of a disable fires no kick, and the tanks grow back from their ringing. At a power-up, with en tied high or raised at any time after the supply, the kick fires once the reference and the tails are up, and the outputs start at most 18.6 ns after en, or after the end of the supply's 2 ns ramp with en tied high (`powerup` bench, code 7, four corners). Low: tails off within 1.3 ns, every output parked at vdd 0.37 to 0.54 ns after en falls at any phase of the tanks (`disable` bench), each buffer's own tail switch opening over the next 1 to 2 ns, tank centre taps parked near their running level, about 20 uA a buffer |
| b2 b1 b0 | input | tuning code, static CMOS. Code 0 is the highest frequency, 7 the lowest. Reset state: code 0 |
| s1 s0 | input | coupling share, static CMOS: 9.4, 18.5, 27.5 and 36.5 % of the stage current for s = 0 to 3 at tt (8.2 to 38.4 % over the corners); s = 1 is the default |
| out0..out5 | output | CMOS clocks into 20 fF each, out(k) 60 deg after out(k-1) |
| t1p..t3n | analog | tank nodes, for probes and characterisation loads only |

The enable figures are the bias bench's (`make blocks`, schematic blocks, four corners; `doc/records.md`).

## Operating conditions

| condition | range |
|---|---|
| supply | 1.71 to 1.89 V |
| temperature | -40 to 105 C |
| corners signed off | tt (1.8 V, 27 C); ss_cold (1.71 V, -40 C) and ss_hot (1.71 V, 105 C) with high resistor and capacitor values; ff_cold (1.89 V, -40 C) with low values |
| output load | 20 fF a clock |
| inductors | 3 nH differential, centre-tapped, Q of 8 at 2.4 GHz |

## Modes

**Tuning code.** The code drives a 3-to-7 thermometer decoder, and each of its lines switches one MIM branch onto every tank node, so that the frequency falls in eight nearly equal steps of about 60 MHz (figure below, `tune` bench). You can change the code while the clocks run. The stress bench steps it from 0 to 7 and then to 4, and the six outputs stay in the designed rotation (own row `rotation_after_steps`).

**Coupling split.** The split sets how much of each stage's current flows in its coupling pair. A larger share holds the spacing better against a load on one tank node and costs phase noise at the top setting. The default, s = 1, is the setting at which every row is signed off.

![frequency against code](frequency_code.png)

![spacing against the split](sweep_split.png)

## Start-up

When en rises, the bias closes the splits' footers, releases the tails, and reports ready from a replica tail once the tails pass three quarters of their current. The kick then sends one current pulse to each tank node in the order P1 P2 P3 N1 N2 N3, each 40 to 88 ps after the one before depending on the corner (`make blocks`). The six outputs reach full swing in the designed rotation 4.3 to 7.2 ns after en over the four corners, in every case of the startup bench (CI run of commit bb8c4cd), and in 3.1 to 8.7 ns over 20 noise seeds a corner at codes 0 and 7 in 77 of the 80 runs of `make startup-seeds` (commit 1763aba). In the other three, mismatch draws at ss_cold and ss_hot, the outputs came up about 10 ns after en, later than that record's 14 ns window can confirm. The plot shows the run bench at tt.

After a disable the kick re-arms only once the tanks have rung down, 3.5 to 7.0 ns after ready falls (`start` bench, four corners), because a kick into tanks that still ring lifts its gate past 1.95 V. If en returns sooner, no kick fires, and the tanks grow back from their ringing, which is still in the designed rotation. The `reenable` bench checks every terminal pair through eleven such re-enables, 1.0 to 2.0 ns after a disable (own row `reenable_terminal_voltage`), and the `disable` bench through eight disables, en falling at 50 ps steps over one period of the tanks at code 0 (own row `disable_terminal_voltage`).

After a power-up the reference needs about 12 ns to come up (ss_hot), and ready waits for it, so the kick is armed through the supply's ramp and fires once, all six pulses in order, as the tails come on, whether en is tied high or raised later. The `powerup` bench ramps the supply and the 100 uA reference from 0 in 2 ns at code 7, with en tied high or raised 2, 5 and 10 ns after the ramp: all six outputs are at full swing in the designed rotation 6.0 to 18.6 ns after en, or after the ramp's end with en tied high, over the four cases and the four corners, the worst at ss_hot with en raised 2 ns after the ramp (own row `startup_after_powerup`, CI run of commit bb8c4cd).

![start-up](startup.png)

## Performance

Every row of the specification is judged by `signoff run signoff/lagrim.toml` at the four corners, with the core simulated from its extracted layout and every other block on its schematic, and the core's own row by `signoff run signoff/lagrim_core.toml` on the extracted core alone. The figures below are from the clean-clone CI run of commit bb8c4cd (`.ci/run`, which runs `signoff run` on both configurations, 2026-12-25), which ended SIGNOFF PASS on both; `--release` was not run on this version. The table was printed by `python3 records/plots.py --table` from that run's reports. The table holds the locked rows and seven rows of the project's own configuration (`rotation_after_steps`, `reenable_terminal_voltage`, `disable_terminal_voltage`, `rotation_after_reenable`, `startup_after_powerup`, `decoder_truth`, `decoder_terminal_voltage`). The decoder's logic rows have no process corner and are printed in the tt column, and the flow's two slack rows carry their own Liberty corners. Power and the typical-only rows are judged at tt alone, as the specification states.

| row | what it judges | limit | unit | tt | ss_cold | ss_hot | ff_cold | from |
|---|---|---|---|---|---|---|---|---|
| function_typical | outputs at full swing in the designed rotation, typical corner alone | at least 6 | outputs | 6 |  |  |  | extracted core, other blocks schematic |
| function | outputs at full swing in the designed rotation, every corner | at least 6 | outputs | 6 | 6 | 6 | 6 | extracted core, other blocks schematic |
| tune_highest_code | frequency at the highest tuning code | at most 2.3 | GHz | 2.18 | 2.092 | 2.092 | 2.275 | extracted core, other blocks schematic |
| tune_lowest_code | frequency at the lowest tuning code | at least 2.5 | GHz | 2.584 | 2.521 | 2.517 | 2.656 | extracted core, other blocks schematic |
| tune_step | largest frequency step between adjacent codes | at most 70 | MHz | 59.59 | 62.1 | 61.44 | 57.2 | extracted core, other blocks schematic |
| spacing_loaded | worst adjacent spacing error from 60 deg, 50 fF added to one tank node | at most 5 | deg | 3.324 | 3.804 | 3.233 | 3.227 | extracted core, other blocks schematic; code 4, s = 1 |
| spacing_loaded_stretch | stretch: worst adjacent spacing error, 50 fF added to one tank node | at most 2 (stretch) | deg | 3.324 | 3.804 | 3.233 | 3.227 | extracted core, other blocks schematic; code 4, s = 1 |
| spacing_mismatch | sigma of the spacing error under mismatch, typical corner | at most 1.5 | deg | 0.6607 |  |  |  | extracted core, other blocks schematic; sigma of the out1-to-out2 spacing, 30 samples, code 4, s = 1 |
| phase_noise | phase noise at 1 MHz offset, worst corner (estimate) | at most -102 | dBc/Hz | -114.9 | -110.8 | -116.5 | -123.8 (unresolved) | extracted core, other blocks schematic; code 4, s = 1 |
| phase_noise_stretch | stretch: phase noise at 1 MHz offset, typical corner (estimate) | at most -108 (stretch) | dBc/Hz | -114.9 |  |  |  | extracted core, other blocks schematic; code 4, s = 1 |
| startup | enable to all six outputs at full swing in the designed rotation | at most 40 | ns | 5.159 | 7.165 | 5.903 | 4.33 | extracted core, other blocks schematic |
| duty_low | lowest duty cycle of the six outputs | at least 45 | % | 47.8 | 48.51 | 48.44 | 46.66 | extracted core, other blocks schematic |
| duty_high | highest duty cycle of the six outputs | at most 55 | % | 47.83 | 48.54 | 48.45 | 46.67 | extracted core, other blocks schematic |
| power | power from the supply, buffers and bias included | at most 43 | mW | 40.92 |  |  |  | extracted core, other blocks schematic |
| terminal_voltage | largest voltage across any device terminal pair, at the 1.89 V supply | at most 1.95 | V | 1.938 | 1.945 | 1.94 | 1.936 | extracted core, other blocks schematic |
| model_agreement | model's spacing error under the 50 fF load against the extracted circuit's | at most 1.5 | deg | 0.0111 | 0.7704 | 0.2423 | 0.0464 | model against the extracted core |
| decoder_bench | self-checking bench of the decoder's SystemVerilog against its model, every code | at most 0 | mismatches | 0 |  |  |  | decoder SystemVerilog in Icarus, no process corner |
| decoder_reset | outputs unknown after reset in Icarus | at most 0 | outputs | 0 |  |  |  | decoder SystemVerilog in Icarus, no process corner |
| decoder_slack_slow | worst slack of the routed decoder at the slow corner, 5 % derate | at least 0 | ns | 0.2287 |  |  |  | routed decoder in OpenROAD, at its slow Liberty corner |
| decoder_slack_fast | worst slack of the routed decoder at the fast corner, 5 % derate | at least 0 | ns | 0.4065 |  |  |  | routed decoder in OpenROAD, at its fast Liberty corner |
| decoder_route | routing and design-rule violations of the routed decoder | at most 0 | violations | 0 |  |  |  | routed decoder in OpenROAD |
| rotation_after_steps | outputs at full swing in the designed rotation after code steps 0, 7, 4, a disable and a re-enable | at least 6 | outputs | 6 | 6 | 6 | 6 | extracted core, other blocks schematic |
| reenable_terminal_voltage | largest voltage across any terminal pair through eleven re-enables 1.0 to 2.0 ns after a disable, tanks ringing, code 0, at the 1.89 V supply | at most 1.95 | V | 1.939 | 1.945 | 1.94 | 1.937 | extracted core, other blocks schematic |
| disable_terminal_voltage | largest voltage across any terminal pair from each of eight disables, en falling at 50 ps intervals over one period of code 0, to 1.5 ns after it, 2 ps step, at the 1.89 V supply | at most 1.95 | V | 1.94 | 1.947 | 1.936 | 1.942 | extracted core, other blocks schematic |
| rotation_after_reenable | outputs at full swing in the designed rotation after the last of eleven re-enables 1.0 to 2.0 ns after a disable | at least 6 | outputs | 6 | 6 | 6 | 6 | extracted core, other blocks schematic |
| startup_after_powerup | from en (from the end of a 2 ns supply ramp with en tied high) to all six outputs at full swing in the designed rotation, code 7, en tied high or raised 2, 5 or 10 ns after the ramp | at most 40 | ns | 16.35 | 17.19 | 18.57 | 15.34 | extracted core, other blocks schematic |
| decoder_truth | codes whose seven decoder lines differ from the thermometer table on the transistor netlist, at the end of each hold over all 56 code-to-code steps | at most 0 | codes | 0 | 0 | 0 | 0 | decoder transistor netlist |
| decoder_terminal_voltage | largest voltage across any terminal pair in the decoder and its bank-switch loads over all 56 code-to-code steps, at the 1.89 V supply | at most 1.95 | V | 1.911 | 1.913 | 1.907 | 1.915 | decoder transistor netlist with its bank loads |

The core's own row, from `signoff run signoff/lagrim_core.toml` in the same run (tt and its two extremes):

| row | what it judges | limit | unit | tt | ss_cold | ss_hot | ff_cold | from |
|---|---|---|---|---|---|---|---|---|
| core_spacing | worst adjacent tank-node spacing error of the extracted core, no added load | at most 0.5 | deg | 0.1309 | 0.1251 |  | 0.1346 | extracted core alone, core bench |

The spacing rows are judged on the six CMOS outputs, with 50 fF added to t1p for `spacing_loaded`. These rows, `spacing_mismatch` and the phase-noise rows are measured at code 4 with s = 1 only. `spacing_mismatch` is the sigma of one adjacent spacing, out1 to out2, over 30 samples; the other five spacings are not in it. The row reads 0.66 deg here against 0.72 deg in the CI run of commit 7bbb0bc, because the two devices added to each buffer shift the fixed-seed mismatch draws of the devices listed after them; the 300-sample record of the same spacing reads 0.70 deg on an earlier circuit (`make mismatch-long`, see "Records"). The phase-noise rows are an estimate, and the ff_cold figure is marked unresolved (see "Phase noise"). The terminal-voltage row is judged at 1.89 V at every corner over the whole stress sequence, on every MOS, MIM and resistor of the circuit, kit cells included. The worst pair (1.945 V at ss_cold) is a buffer's enable node at the disable, an unchanged device. `reenable_terminal_voltage` judges the same pairs through eleven re-enables 1.0 to 2.0 ns after a disable (1.945 V, the same node), and `disable_terminal_voltage` through eight disables stepped over one period of the tanks at a 2 ps step (1.947 V at ss_cold, the same node against the hold timer's refill device). The output NMOS gate, which a disable at some phases lifted to 1.952 V at ss_cold before the buffer's tail switch was given its RC, reads 1.946 V there. The kick and decoder devices read up to 1.941 and 1.915 V, and the kit cells left in the bias and the splits up to 1.938 V.

Other figures of the same run. The terminal pairs by block were read from its `stress` raw files with the worst-pair function of `lagrim.stress` over each block's devices.

| figure | tt | ss_cold | ss_hot | ff_cold | from |
|---|---|---|---|---|---|
| tank amplitude at code 0, V | 0.535 | 0.510 | 0.461 | 0.582 | `tune`, extracted core |
| tank amplitude at code 7, V | 0.324 | 0.281 | 0.221 | 0.422 | `tune`, extracted core |
| largest terminal pair in the buffers (own devices) at 1.89 V, V | 1.939 | 1.945 | 1.940 | 1.936 | `stress`, extracted core |
| largest terminal pair after a disable at eight phases of the tanks, every device, V | 1.940 | 1.947 | 1.936 | 1.942 | `disable`, extracted core |
| largest terminal pair in the kick (own devices), V | 1.923 | 1.941 | 1.938 | 1.924 | `stress`, extracted core |
| largest terminal pair in the decoder (own devices), V | 1.910 | 1.914 | 1.907 | 1.915 | `stress`, extracted core |
| largest terminal pair in the bias, V | 1.914 | 1.916 | 1.916 | 1.917 | `stress`, extracted core |
| largest terminal pair in the splits' kit cells, V | 1.926 | 1.938 | 1.929 | 1.923 | `stress`, extracted core |
| model phase noise at 1 MHz (white and tails' flicker), dBc/Hz | -116.1 | -112.4 | -117.6 | -127.9 | `model`, from block runs on the extracted core |
| core area | 567.8 x 389 um | | | | `make layout` |

## Phase noise

The phase-noise row is judged on an estimate (`pnoise`), because ngspice has no periodic noise analysis: the impulse-sensitivity function of each tank node comes from injected charge in transient, and the noise from `.noise` at eight points of one cycle, summed under the ISF with the sources' correlation. The model gives a Leeson-form figure from the stages' white noise and adds the tails' flicker noise as frequency modulation, L(fm) = Kf^2 S_i(fm) / (2 fm^2), where Kf is the pushing df/dI of the three tails together, read from two driven runs with the tail current stepped by 0.2 mA, and S_i is the flicker density of the centre taps' mean current from `.noise`, whose part shared through pbias adds coherently over the three taps.

![phase noise](phase_noise.png)

The table sets the estimate beside the model at each corner, at code 4 with s = 1.

| corner | ISF estimate, `pnoise` (dBc/Hz) | model, white part | model, tails' flicker | model, total | model less estimate (dB) | df/dI (MHz/mA a tail) |
|---|---|---|---|---|---|---|
| tt | -114.9 | -126.5 | -116.5 | -116.1 | -1.2 | 2.32 |
| ss_cold | -110.8 | -126.1 | -112.6 | -112.4 | -1.6 | 3.74 |
| ss_hot | -116.5 | -122.6 | -119.3 | -117.6 | -1.2 | 2.39 |
| ff_cold | -123.8 (unresolved) | -128.2 | -141.0 | -127.9 | -4.2 | 0.12 |

All columns are from the CI run of commit bb8c4cd on the extracted core, with `pnoise` at a 3 ps step. The model lies within 1.6 dB of the estimate at tt, ss_cold and ss_hot, where the tails' flicker sets both. At ff_cold the pushing nearly cancels (about +3.6 MHz/mA at fixed amplitude against -2.8 through the amplitude), and the model reads 4.2 dB below the estimate (-127.94 against -123.75 dBc/Hz). That gap is listed in `signoff/pending`. At ff_cold the estimate's centre-tap term is not resolved, and a free-running step of the tail current gave -1.3 MHz/mA against the model's +0.12, so the estimate there can understate the phase noise. On one earlier circuit it read -122.4, -123.9 and -125.5 dBc/Hz under three solver settings (`doc/failures.md`).

## Layout

The core measures about 568 x 389 um. The three stage tiles are stacked, each with its bank beside its tank nodes, and the ring's six capacitors sit in a folded block beside the middle tile with every bottom plate on the same side in ring order. The six tank nodes' extracted capacitances agree within 1.9 fF (`make node-caps`).

![core layout](lagrim_core.png)

## Records

Runs too long for CI are recorded in `doc/records.md`, failures included, with the date and the commit.

| record | commit | what it found |
|---|---|---|
| `make mismatch-long` | 348cd89 | spacing sigma 0.70 deg over 300 mismatch samples at tt (row: 1.5 deg), before the own-device kick and decoder, which do not change the running tanks |
| `make startup-seeds` | 1763aba | 77 of the 80 runs (20 seeds at each corner, codes 0 and 7 each) start in the designed rotation, 3.1 to 8.7 ns after enable; three runs (mismatch samples 1 and 5 at ss_cold, code 7, and 18 at ss_hot, code 0) withheld their figures, because their outputs were good for only the last 9 cycles of the 14 ns record where the post asks for 10, which puts those starts at about 10 ns; the new bias devices shift the fixed-seed mismatch draws, so the samples are not those of commit 0dc7c35, where 1 of 80 was withheld (failed run, listed in `signoff/pending`) |
| `make crossings` | 0a93672 | at the four range crossings tuning holds (code 7 at most 2.278 GHz, code 0 at least 2.511 GHz, steps at most 61.7 MHz), the split's shares lie between 8.4 and 41.8 %, and the buffer gives full swing in every case; the kick gives all six pulses at three crossings (tau 43 to 85 ps) and only two at ss, -40 C with low resistor and capacitor values (listed in `signoff/pending`) |
| `make blocks` | 4dcfec0 | buffer, bias, kick and split benches at the four corners: the buffer at full swing from 0.16 V, tails within 5 % of their current 1.67 to 2.74 ns after en, first kick 2.25 to 3.89 ns, tau 40 to 88 ps, pulses 0.16 to 0.34 ns, the kick re-armed 3.5 to 7.0 ns after ready falls and none after a 1 ns disable, shares 9.4, 18.5, 27.5 and 36.5 % at tt |
| `make reverse-record` | c6c2337 | a full-amplitude opposite rotation holds for 40 ns at every corner and code 0 or 7 except ss_hot at code 7, where the stages found no steady state (failed run, figures withheld) |
| `make sweep-split` | 198f388 | with the ring, the model follows the transistors within 0.36 deg at every split (4.40 deg at a 10 % share to 2.93 deg at 40 %); with Cc to ground in its place the transistors read 23.7 to 5.2 deg; the ring's `pnoise` run at the top split failed its own reference-floor check |

A seed here is a signoff mismatch sample, because signoff refuses `setseed` in a deck, so each start also draws its own mismatch. The crossings are ss devices at 1.71 V with the kit's low resistor and capacitor values (at -40 C and 105 C), and ff devices with the high values at 1.71 V and 105 C and at 1.89 V and -40 C.

## What is not met

Every row of the specification is met at every corner. The stretch goal of 2 deg for the spacing under a 50 fF load is missed (3.2 to 3.8 deg against the 5 deg row, which is met).

Six design targets of the project's own are short, and each is listed in `signoff/pending` with its best figure:

- The buffer's delay sigma reads 0.58 ps at 0.42 V against 0.5 ps (tt, 20 samples), and its steady-state overshoot 1.930 V at ff_cold against 1.90 V. Three attempts, each of which cost another buffer target, are recorded in `doc/failures.md` ("Buffer delay spread: the three attempts"). The spacing mismatch row, which the delay spread feeds, is met.
- The kick's new devices reach 1.941 V at ss_cold against the 1.92 V kept for new devices, because a running tank lifts the kick gate through its switch. The row's 1.95 V is met.
- At ss, -40 C and 1.71 V with low resistor and capacitor values, a crossing rather than a locked corner, the kick gives only two of its six pulses.
- The model's phase noise reads 4.2 dB below the estimate at ff_cold against a 3 dB target, where the estimate itself is not resolved.
- The startup, stress, reenable, powerup and disable benches take over the plan's 3 CPU-minutes a run.
- The clean-clone CI run of commit bb8c4cd took 200 CPU-minutes against 150 (270 for commit 7bbb0bc, on a day when the same benches took about a third more CPU time); the `disable` bench adds about 29 CPU-minutes, and the `reenable` and `powerup` benches and the 3 ps step of `pnoise` add to it too.

The fine-tuning input (vtune) is not built in this version.

## Plots

The plots are made by `records/plots.py` (`make plots`) from the sign-off run named above, and `doc/sweep_split.png` by `records/sweep_split.py` from `make sweep-split`.
