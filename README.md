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
| buffer | `cells/lagrim_buf.spice` | AC-coupled CML stage, CML-to-CMOS conversion, inverter driver |
| inductor | `cells/lagrim_ind.spice` | lumped centre-tapped model, 3 nH differential, Q = 8 at 2.4 GHz (outside the IP) |
| core, top | `cells/lagrim_core.spice`, `cells/lagrim.spice` | assemblies |

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| ibias | input | 100 uA reference current into the pin |
| en | input | CMOS; low turns every tail and buffer off |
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

