# LAGRIM

LAGRIM is a six-phase 2.4 GHz LC clock source for the clock-and-data-recovery lane of a SKY130 serial link. Three cross-coupled NMOS LC stages run 60 deg apart. They are locked to each other by coupling transistors and by a ring of six cap_mim_m3_1 capacitors, which adds coupling current in phase with the tank voltage, as in "A Capacitively Coupled Multi-Stage LC Oscillator" (Park, Park and Lee), section 2. A 3-bit code selects one of eight tuning steps from about 2.62 to 2.19 GHz, and six CML-to-CMOS buffers drive the phase interpolator.

The circuit is hand-written SPICE on the sky130A kit for ngspice 45. It is a schematic today: the core is not drawn yet, and every figure below is from the schematic with estimated wire loads.

## Block diagram

```
            ibias  en                     b2 b1 b0          s1 s0
              |    |                         |                |
          +---v----v---+   pbias   +---------v---+   +--------v-------+
          | lagrim_bias|---------->| lagrim_dec  |   | lagrim_split x3|
          +------------+           +------+------+   +--------^-------+
               | nbuf                     | t1..t7            | sr, sc
               |        +-----------------v-------------------+----+
               |        | lagrim_core (drawn unit)                  |
               |        |  lagrim_stage x3   lagrim_bank x3         |
               |        |  lagrim_ring (P1-P2-P3-N1-N2-N3-P1)       |
               |        +---+------------------------------+-------+
               |            | tank nodes         ct1..ct3  |
               |            |                   lagrim_ind x3 (Q = 8, off the IP)
          +----v------------v----+
          | lagrim_buf x6        |---> out0..out5 = P1 P2 P3 N1 N2 N3
          +----------------------+
```

| block | file | function |
|---|---|---|
| LC stage | `cells/lagrim_stage.spice` | PMOS tail mirror into the centre tap, regeneration pair, coupling pair behind a 45 deg poly-resistor lag, fixed tank capacitance |
| coupling ring | `cells/lagrim_ring.spice` | six 0.65 pF MIM capacitors between adjacent phases |
| tuning bank | `cells/lagrim_bank.spice` | seven thermometer branches a side, MIM and NMOS switch, sized for equal frequency steps |
| decoder | `cells/lagrim_dec.spice` | 3-to-7 thermometer decoder from sky130_fd_sc_hd cells |
| tail split | `cells/lagrim_split.spice` | footers that set the coupling pair's share of the stage current |
| bias | `cells/lagrim_bias.spice` | reference mirror from ibias; turns the tails off when en is low |
| buffer | `cells/lagrim_buf.spice` | AC-coupled cascoded CML stage whose coupled gates are held at their bias for 8 to 14 ns after enable, self-biased converter on both loads with cross-coupled outputs, inverter driver |
| inductor | `cells/lagrim_ind.spice` | lumped centre-tapped model, 3 nH differential, Q = 8 at 2.4 GHz (outside the IP) |
| core, top | `cells/lagrim_core.spice`, `cells/lagrim.spice` | assemblies |

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| ibias | input | 100 uA reference current into the pin |
| en | input | CMOS; low turns every tail and buffer off, and a disabled buffer holds its output at vdd |
| b2 b1 b0 | input | tuning code; 0 is the highest frequency, 7 the lowest |
| s1 s0 | input | coupling share: 0 = 11 %, 1 = 23 % (default), 2 = 32 %, 3 = 33 % of the stage current (tt, run at code 4) |
| out0..out5 | output | CMOS clocks, out(k) 60 deg after out(k-1), 20 fF each |
| t1p..t3n | analog | tank nodes, for characterisation loads and probes |

## Running it

You need ngspice 45, the sky130A kit under `$PDK_ROOT` and the sign-off tool `signoff`, which runs every bench at every corner and judges each figure against the specification. Only a last line `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

```
make run     # the main job: the whole circuit from enable at typical
make test    # what CI runs: pytest, then signoff run on every configuration in signoff/
```

Both install the Python packages they import (scipy, matplotlib, pytest) first. `make tune-corners` runs the tuning bench at every corner.

## Results

All figures are from the schematic with estimated wire loads, from one run of `signoff run signoff/lagrim.toml` on a clean clone of this version (`.ci/run`). None is from an extracted layout or from the model, neither of which exists yet. Rows that are not met are listed with their reasons in `signoff/pending`.

| row (limit) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| outputs at full swing in the designed rotation (6) | 6 | 0 | 6 | 6 |
| frequency at code 0 (at least 2.50 GHz) | 2.626 | 2.560 | 2.557 | 2.704 |
| frequency at code 7 (at most 2.30 GHz) | 2.195 | 2.103 | 2.106 | 2.292 |
| largest step (at most 70 MHz) | 63.0 | 67.3 | 65.7 | 60.9 |
| spacing error, 50 fF on t1p (at most 5 deg; stretch 2) | 3.51 | 4.11 | 3.42 | 3.62 |
| phase noise at 1 MHz, estimate (at most -102 dBc/Hz; stretch -108 at tt) | -119.9 | -117.6 | -119.8 | -122.3 |
| duty cycle, lowest and highest (45 to 55 %) | 49.98 | none | 50.96 | 48.92 |
| start-up from enable (at most 40 ns) | 26.7 | none | none | none |
| largest terminal voltage at 1.89 V (at most 1.95 V) | 2.68 | 2.00 | 2.71 | 2.65 |
| power at tt (at most 43 mW) | 37.2 | | | |
| spacing sigma under mismatch, 30 samples at tt (at most 1.5 deg) | 0.49 | | | |

The run bench at code 4 gives 2.368 GHz and a tank amplitude of 0.42 V at tt. "none" means that the bench printed no figure at that corner because its checks failed; `signoff/pending` says why. The start-up figure at a corner is the worst of six starts: codes 0 and 7 at the lowest and highest split from seeded tank noise, and codes 0 and 7 at the lowest split after a 0.2 mA burst toward the opposite rotation.

### Tuning spread

The tuning spread against corner was the principal risk and was measured first (the `tune` bench, codes 0 to 7 from a seeded start, whole circuit). At a fixed code the frequency moves by -2.6 % to +3.0 % at code 0 and by -4.2 % to +4.4 % at code 7 from tt. The fixed part of each tank node's capacitance is a MIM capacitor in series with an inverted NMOS gate, biased at 0.62 vdd, whose oxide capacitance falls at ss where the MIM's rises; with MIM alone the spread at code 0 was -5.2 % to +6.0 % (see `docs/failures.md`).

### Coupling share

The split pins set the coupling pair's share of each stage's current. Measured at tt in a development run of the skew bench (50 fF on t1p, code 4, schematic, with an earlier version of the buffer and of the fixed tank capacitance), the share and the worst spacing error were 10.6 % and 4.76 deg at s = 0, 23.0 % and 3.75 deg at s = 1 (the default), 31.6 % and 3.34 deg at s = 2, and 32.6 % and 3.30 deg at s = 3. The top setting falls short of the planned 40 % because the widest footer saturates.

## Benches

| bench | start | what it prints |
|---|---|---|
| `run` | from enable, with fixed-seed tank noise, 60 ns, code 4, default split | good_phases, f_ghz, amp_v, duty_min_pct, duty_max_pct, spacing_err_deg, power_mw |
| `tune` | seeded, codes 0 to 7 | f_code0_ghz ... f_code7_ghz, max_step_mhz, amplitudes at codes 0 and 7 |
| `skew` | seeded, 50 fF on t1p | spacing_err_deg |
| `mismatch` | seeded, one mismatch sample a run | spacing_dev_deg and the six spacings |
| `startup` | from enable, six cases, 45 ns each | t_ns and each case's time |
| `stress` | from enable at 1.89 V, codes 0, 4 and 7, 30 ns | vpair_max_v over every MOS terminal pair, and two bank branch nodes' extremes |
| `pnoise` | command: ISF from charge injected at 16 tank phases and 8 centre-tap phases, densities from `.noise` | l1m_dbc (an estimate), gamma_rms, qmax_pc |
| `buf` | one buffer from its own mirror unit: steady cases at 0.2 and 0.65 V and 2.15 and 2.70 GHz and the typical 0.42 V at 2.37 GHz, then enable, a 1.1 V tank common-mode step, disable and enable again 1 ns later | per case duty, delay, current, CML swing and full swing; hold time, hold engage time, coupled-gate extremes, nbuf disturbance, input load, disabled current; vpair_steady_v and vpair_max_v over every MOS and MIM terminal pair |

A seeded start holds en high and injects a decaying 2 mA burst in the designed rotation, because a `.ic` on the tank nodes aborted ngspice in its first steps. Every bench checks that the tank amplitude held within 10 % over its window and that the rotation is the designed one before it prints a figure; `run` prints its count of good outputs in any case. The measurements are the product modules `lagrim/phase.py` (zero-crossing phase, spacing, duty, amplitude, rotation), `lagrim/isf.py` (impulse-sensitivity function and phase noise after Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators", IEEE Journal of Solid-State Circuits, 1998) and `lagrim/stress.py` (terminal voltages from the simulated netlist), each with pytest cases in `tests/`.

The `buf` bench takes `--at sequences=0` to run its steady cases alone, which is the form for a mismatch sweep with `--samples`.

Two planted faults are patches in `tests/faults/`, each applied by `signoff` to a copy of the project: a ring capacitor joined to the wrong node, and stage 2's coupling pair wired with the wrong sign. Each must fail the `function_typical` row.

## Not done yet

The core is not drawn, so there is no DRC, LVS or extracted simulation, and every row that the specification holds on the extracted core is judged on the schematic. The Python model, the split sweep, the decoder's SystemVerilog and flow, the datasheet and three planted faults are not built. The block benches have not been run at the crossings of the ranges. `signoff/pending` lists each of these.
