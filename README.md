# LAGRIM

LAGRIM is a six-phase 2.4 GHz LC clock source for the clock-and-data-recovery lane of a SKY130 serial link. Three cross-coupled NMOS LC stages run 60 deg apart. They are locked to each other by coupling transistors and by a ring of six cap_mim_m3_1 capacitors, which adds coupling current in phase with the tank voltage, as in "A Capacitively Coupled Multi-Stage LC Oscillator" (Park, Park and Lee), section 2. A 3-bit code selects one of eight tuning steps from about 2.59 to 2.17 GHz, and six CML-to-CMOS buffers drive the phase interpolator.

The circuit is hand-written SPICE on the sky130A kit for ngspice 45. The core (three stages, the ring and three banks) is drawn in Magic from the kit's device generators by `layout/core.tcl`, passes DRC and LVS, and is signed off from its extraction, inside the whole circuit as well as on its own; the other blocks are simulated on their schematics (see "Drawn core").

`doc/datasheet.md` is the user guide: pins, modes, every row of the specification at each corner and what is not met, with its plots.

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
| LC stage | `cells/lagrim_stage.spice` | PMOS tail mirror into the centre tap, regeneration pair, coupling pair behind a 40 to 45 deg poly-resistor lag, fixed tank capacitance, kick switches on p and n |
| coupling ring | `cells/lagrim_ring.spice` | six 0.65 pF MIM capacitors between adjacent phases |
| tuning bank | `cells/lagrim_bank.spice` | seven thermometer branches a side, MIM and NMOS switch, sized for equal frequency steps |
| decoder | `cells/lagrim_dec.spice` | 3-to-7 thermometer decoder from the project's own inverters and transmission-gate muxes, with sliced line drivers |
| tail split | `cells/lagrim_split.spice` | footers that set the coupling pair's share of the stage current |
| bias | `cells/lagrim_bias.spice` | reference mirror from ibias with the tails at current within 3 ns of en; tells the kick when the tails are on; orders the tails and footers at enable and disable; parks the tanks while en is low |
| start-up kick | `cells/lagrim_start.spice` | one current pulse a tank node once the bias reports the tails on, in the order P1 P2 P3 N1 N2 N3, from RC delays and the project's own inverters and transmission gates |
| buffer | `cells/lagrim_buf.spice` | AC-coupled cascoded CML stage whose coupled gates are held at their bias for 8 to 14 ns after enable, self-biased converter on both loads with cross-coupled outputs, inverter driver |
| inductor | `cells/lagrim_ind.spice` | lumped centre-tapped model, 3 nH differential, Q = 8 at 2.4 GHz (outside the IP) |
| core, top | `cells/lagrim_core.spice`, `cells/lagrim.spice` | assemblies |

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| ibias | input | 100 uA reference current into the pin |
| en | input | CMOS through the source's resistance. Rising: footers closed, tails within 5 % of their current 1.7 to 2.8 ns later over the corners, first of the six kicks 2.2 to 3.9 ns after en, buffer inputs held at their bias for 8.7 to 13.1 ns. Low: tails off within 1.3 ns, footers open 2.0 to 3.8 ns later, centre taps parked at 0.77 to 1.06 V, every buffer output held at vdd, about 20 uA a buffer. A re-enable within 4 to 8 ns of the fall fires no kick. At a power-up, with en tied high or raised at any time after the supply, the kick fires once the reference and the tails are up, and the outputs start at most 18.6 ns after en, or after the end of the supply's 2 ns ramp with en tied high (`powerup` bench, code 7, four corners) |
| b2 b1 b0 | input | tuning code; 0 is the highest frequency, 7 the lowest |
| s1 s0 | input | coupling share: 0 = 9.4 %, 1 = 18.5 % (default), 2 = 27.5 %, 3 = 36.5 % of the stage current at tt, 8.2 to 38.4 % over the corners (`split` bench, code 4, `make blocks`) |
| out0..out5 | output | CMOS clocks, out(k) 60 deg after out(k-1), 20 fF each |
| t1p..t3n | analog | tank nodes, for characterisation loads and probes |

## Enable, start-up and disable

When en rises, `lagrim_bias` first raises ensplit, which closes the tail splits' footers, and only then releases the tails, so the tails never drive a centre tap with its footers open. A 16x mirror then pulls pbias from vdd onto a diode of sixteen PMOS units at 1.6 mA, which the three tails copy 2.5x each. This diode is fast enough to bring the tails to their current within 3 ns at every corner without a boost. The mirror's gate sits on a diode of its own, fed by an always-on copy of the reference, so nothing that switches at enable draws charge from ibias or nbuf. A replica of one tail unit raises the bias's ready output once the tails pass three quarters of their current, and `lagrim_start` then sends one pulse a tank node, k1 to k3 on P1 to P3 and k4 to k6 on N1 to N3, each tau after the one before, so each N side is kicked about half a period after its P side. Because ready follows the tails themselves, the kick lands 0.6 to 1.4 ns after they settle at every corner. Each pulse turns on one kick switch (W=42, driven by a 4/9 um inverter), which pulls its node toward vss for about half a period. A kick ordered P1, P2, P3, N1, N2, N3 starts the oscillation much closer to the designed rotation than to the opposite one.

When en falls, pbias goes to vdd and the tails turn off within about 1 ns. The footers open 2 to 4 ns after en falls. Each buffer parks its output high 0.37 to 0.54 ns after en falls, whatever the tanks' phase, and its own tail switch opens through an RC only after its converter has parked, so that the pair does not drive the converter past its running swing on a last stroke (`disable` bench, CI run of commit bb8c4cd; `doc/failures.md`, "Disable at some phases of the tanks lifted a buffer's output NMOS gate"). While en is low, three LVT followers hold the centre taps near the running tank mean, so the tanks wait near the level they run at. The ready output falls as soon as pbias rises, but the kick re-arms only 3.5 to 7.0 ns later (`start` bench, four corners), once the tanks have rung down below about 60 mV. After a shorter disable the kick does not fire again, and the tanks grow back from their ringing, which is still in the designed rotation, as the tails return. After a longer one the kick waits for the tails and fires as at the first enable. A kick into tanks that still ring would lift its gate past 1.95 V (`doc/failures.md`, "Kick into ringing tanks at a re-enable").

At a power-up the reference takes about 12 ns (ss_hot) to charge ibias and the buffers' nbuf, whether en is high or low, and ready waits for it: the first gate after the replica is a NAND with nb, the reference's own diode, so ready cannot rise while the reference is absent, and the kick's timing capacitor on readyb goes to vdd, so the kick is armed as the supply comes up. The kick then fires once, all six pulses in order, as the tails pass three quarters of their current: 16.0 to 19.5 ns after the ramp starts, with en tied high or raised 2, 5 or 10 ns after the ramp, and ready stays below 0.15 V through the ramp (development runs of the `powerup` bench on commit 118a65a with k1 to k6 and ready saved). The buffer's bias capacitors are split as its divider, so the pair's gates come up at their bias with the supply, also when en is tied high and the buffer's hold window never opens. The `powerup` bench (own row `startup_after_powerup`) ramps the supply and the 100 uA reference from 0 in 2 ns at code 7 and counts from en, or from the ramp's end with en tied high. In the CI run of commit 7bbb0bc the outputs start 15.3 to 18.0 ns after the ramp with en tied high, 13.4 to 18.6 ns after en raised 2 ns after it, 10.4 to 15.6 ns after en raised 5 ns after it and 6.0 to 9.7 ns after en raised 10 ns after it, over the four corners; the worst is ss_hot, en raised 2 ns after the ramp. The faults this answers and the attempts on the way are in `doc/failures.md` ("No kick after a power-up").

The figures below are from `make blocks` on commit 4dcfec0 (`doc/records.md`; the same to the printed digits on commit 118a65a), which runs the `bias` and `start` benches on their schematic blocks at every corner. tau must lie between T/12 and T/4 at every code, which is 36.7 to 94 ps at ff_cold and 39.6 to 97.7 ps at ss_cold and ss_hot, and each pulse must last 0.15 to 0.35 ns.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| tail current, mA | 3.96 | 3.75 | 3.66 | 4.16 |
| tails within 5 % of their current, ns after en | 2.13 | 2.52 | 2.74 | 1.67 |
| tails within 2 %, ns after en | 2.35 | 2.73 | 3.04 | 1.83 |
| tails within 5 %, ns after a re-enable 1 ns after a disable | 1.55 | 1.46 | 1.86 | 1.28 |
| first kick, ns after en | 2.91 | 3.89 | 3.80 | 2.25 |
| first kick after a re-enable 10 ns after a disable, ns | 2.88 | 3.85 | 3.74 | 2.24 |
| kick re-armed, ns after ready falls (`start` bench) | 4.97 | 6.63 | 6.95 | 3.53 |
| tails off, ns after en falls | 0.96 | 1.11 | 1.29 | 0.74 |
| footers open, ns after en falls | 2.58 | 3.83 | 3.34 | 1.99 |
| footers closed ahead of the tails, ns | 0.46 | 0.75 | 0.60 | 0.34 |
| tau over the six pulses, ps | 56.9 to 62.6 | 72.6 to 83.4 | 79.2 to 87.9 | 39.9 to 43.9 |
| pulse width, P side / N side, ns | 0.24 to 0.25 / 0.22 | 0.31 to 0.32 / 0.29 | 0.34 / 0.31 | 0.18 / 0.16 |

The peak tail current equals its final value at every corner. The always-on 1.6 mA diode and the reference copy cost about 2.7 mW at tt over the earlier boosted bias.

The kick and the bias's enable logic are built from the project's own transistors with junction areas, not from the kit's standard cells, whose netlists carry none and whose outputs were lifted past vdd by their own input edges. Each pulse is a transmission gate that passes the squared start until the squared end arrives, with pull-downs that hold its node, so no node is ever left between two off devices. Every pulse is present at three of the four crossings of `make crossings`. At ss, -40 C and 1.71 V with the kit's low resistor and capacitor values, the RC gap between a pulse's start and end is smallest while the gate chains are slowest, and the `start` bench loses pulses there (listed in `signoff/pending`).

The disabled tanks sit at 1.00 to 1.06 V at code 0, where the followers carry almost no current, and at 0.77 to 0.91 V at code 7, where they source what the bank's bias resistors draw (an operating point with en low, all four corners). They run at 0.78 V (code 0) and 0.85 V (code 7) at tt.

## Running it

You need ngspice 45, the sky130A kit under `$PDK_ROOT` and the sign-off tool `signoff`, which runs every bench at every corner and judges each figure against the specification. Only a last line `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

```
make run     # the main job: the whole circuit from enable at typical
make test    # what CI runs: the core's GDS from layout/core.tcl and its merged extraction, pytest, then signoff run on every configuration in signoff/
```

Both install the Python packages they import (scipy, matplotlib, pytest) first, and both draw and extract the core before they simulate it (about 20 s); on a fresh clone with an empty HOME, `make run` takes about 2 CPU-minutes and prints six good outputs at tt. `make plots` redraws the datasheet's plots from the last `signoff run signoff/lagrim.toml`, and `python3 records/plots.py --table` prints its table of every row at each corner. `make tune-corners` runs the tuning bench at every corner, and `make reverse-record` runs the `reverse` bench at every corner.

## Results

The rows of the specification are judged by `signoff run signoff/lagrim.toml` with the core simulated from its extraction and every other block on its schematic, and the core's own row by `signoff run signoff/lagrim_core.toml` on the extracted core alone. The tables below are signoff's own tables from the clean-clone CI run of commit bb8c4cd (`.ci/run` with an empty HOME, which runs `signoff run` on both configurations without `--release`), whose last lines were:

```
SIGNOFF PASS lagrim: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
SIGNOFF PASS lagrim_core: 6 passed; not applicable: lef, rebuilt, goals
```

Every row of the specification is met at every corner, the stretch spacing row excepted, and so are the project's own rows, `startup_after_powerup` (15.3 to 18.6 ns) and `disable_terminal_voltage` (1.936 to 1.947 V) among them. The run took 1835 s of wall time and 12012 CPU-seconds (200 CPU-minutes) on 8 cores and exited 0, with pytest's 218 cases passed. That is over the 150 CPU-minutes that CI is allowed, and it is listed in `signoff/pending`. The `disable` bench, eight whole-circuit records at a 2 ps step at each corner, adds about 29 CPU-minutes (development run), and the `reenable` and `powerup` benches and the 3 ps step of `pnoise` add to it too; the run of commit 7bbb0bc, without the `disable` bench, took 270 CPU-minutes on a day when the same benches took about a third more CPU time. The release runs of commit 38fdeab, before the kick re-armed after a disable, also ended SIGNOFF PASS on both configurations; `--release` was not run on this version. signoff's status reads "on the schematic" for every row of the whole circuit because its other blocks are schematics, and its notes name the blocks that were simulated from their netlists. The core in these runs is the merged extraction. The decoder's five logic rows have no process corner and appear under tt. `doc/datasheet.md` gives every row at each corner. The project's own items that are still open are listed in `signoff/pending` (see "Not done yet").

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| outputs at full swing in the designed rotation, typical corner alone | at least 6 | 6 | outputs | tt | 6 | 6 | met on the schematic |
| outputs at full swing in the designed rotation, every corner | at least 6 | 6 | outputs | tt | 6 | 6 | met on the schematic |
| frequency at the highest tuning code | at most 2.3 | 2.2753 | GHz | ff_cold | 2.0917 | 2.2753 | met on the schematic |
| frequency at the lowest tuning code | at least 2.5 | 2.5173 | GHz | ss_hot | 2.5173 | 2.6562 | met on the schematic |
| largest frequency step between adjacent codes | at most 70 | 62.103 | MHz | ss_cold | 57.201 | 62.103 | met on the schematic |
| worst adjacent spacing error from 60 deg, 50 fF added to one tank node | at most 5 | 3.8037 | deg | ss_cold | 3.2269 | 3.8037 | met on the schematic |
| stretch: worst adjacent spacing error, 50 fF added to one tank node | at most 2 | 3.8037 | deg | ss_cold | 3.2269 | 3.8037 | missed on the schematic (stretch) |
| sigma of the spacing error under mismatch, typical corner | at most 1.5 | 0.66069 | deg | tt, sigma of 30 samples of the out1-to-out2 spacing, code 4 | 0.66069 | 0.66069 | met on the schematic |
| phase noise at 1 MHz offset, worst corner (estimate) | at most -102 | -110.75 | dBc/Hz | ss_cold | -123.75 | -110.75 | met on the schematic |
| stretch: phase noise at 1 MHz offset, typical corner (estimate) | at most -108 | -114.86 | dBc/Hz | tt | -114.86 | -114.86 | met on the schematic (stretch) |
| enable to all six outputs at full swing in the designed rotation | at most 40 | 7.165 | ns | ss_cold | 4.33 | 7.165 | met on the schematic |
| lowest duty cycle of the six outputs | at least 45 | 46.659 | % | ff_cold | 46.659 | 48.508 | met on the schematic |
| highest duty cycle of the six outputs | at most 55 | 48.538 | % | ss_cold | 46.666 | 48.538 | met on the schematic |
| power from the supply, buffers and bias included | at most 43 | 40.919 | mW | tt | 40.919 | 40.919 | met on the schematic |
| largest voltage across any device terminal pair, at the 1.89 V supply | at most 1.95 | 1.9447 | V | ss_cold vdd=1.89 | 1.9363 | 1.9447 | met on the schematic |
| model's spacing error under the 50 fF load against the extracted circuit's | at most 1.5 | 0.7704 | deg | ss_cold | 0.0111 | 0.7704 | met on the schematic |
| self-checking bench of the decoder's SystemVerilog against its model, every code | at most 0 | 0 | mismatches | tt | 0 | 0 | met |
| outputs unknown after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| worst slack of the routed decoder at the slow corner, 5 % derate | at least 0 | 0.2287 | ns | tt | 0.2287 | 0.2287 | met |
| worst slack of the routed decoder at the fast corner, 5 % derate | at least 0 | 0.4065 | ns | tt | 0.4065 | 0.4065 | met |
| routing and design-rule violations of the routed decoder | at most 0 | 0 | violations | tt | 0 | 0 | met |
| outputs at full swing in the designed rotation after code steps 0, 7, 4, a disable and a re-enable | at least 6 | 6 | outputs | tt vdd=1.89 | 6 | 6 | met on the schematic |
| largest voltage across any terminal pair through eleven re-enables 1.0 to 2.0 ns after a disable, tanks ringing, code 0, at the 1.89 V supply | at most 1.95 | 1.9449 | V | ss_cold vdd=1.89 | 1.9365 | 1.9449 | met on the schematic |
| largest voltage across any terminal pair from each of eight disables, en falling at 50 ps intervals over one period of code 0, to 1.5 ns after it, 2 ps step, at the 1.89 V supply | at most 1.95 | 1.9467 | V | ss_cold vdd=1.89 | 1.9359 | 1.9467 | met on the schematic |
| outputs at full swing in the designed rotation after the last of eleven re-enables 1.0 to 2.0 ns after a disable | at least 6 | 6 | outputs | tt vdd=1.89 | 6 | 6 | met on the schematic |
| from en (from the end of a 2 ns supply ramp with en tied high) to all six outputs at full swing in the designed rotation, code 7, en tied high or raised 2, 5 or 10 ns after the ramp | at most 40 | 18.566 | ns | ss_hot | 15.339 | 18.566 | met on the schematic |
| codes whose seven decoder lines differ from the thermometer table on the transistor netlist, at the end of each hold over all 56 code-to-code steps | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic |
| largest voltage across any terminal pair in the decoder and its bank-switch loads over all 56 code-to-code steps, at the 1.89 V supply | at most 1.95 | 1.9146 | V | ff_cold vdd=1.89 | 1.9069 | 1.9146 | met on the schematic |

The loaded spacing rows, the mismatch row and the phase-noise rows are measured at code 4 with s = 1 only, so they are not the worst over the codes. The mismatch row is the sigma of one adjacent spacing, out1 to out2, over 30 samples; the words after "tt" in its Where cell are added here to what signoff printed. It reads 0.66 deg here against 0.72 deg in the CI run of commit 7bbb0bc, because the two devices added to each buffer shift the fixed-seed mismatch draws of the devices listed after them. The 300-sample record of the same spacing reads 0.70 deg on an earlier circuit (`make mismatch-long`).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst adjacent tank-node spacing error of the extracted core, no added load | at most 0.5 | 0.1346 | deg | ff_cold | 0.1251 | 0.1346 | met |

All four planted faults of `signoff/lagrim.toml` and the layout fault of `signoff/lagrim_core.toml` were caught in the same run (see "Benches").

The terminal-voltage row covers every MOS, MIM and resistor of the circuit, kit cells included, through the whole stress sequence at 1.89 V. Its worst pair, 1.945 V at ss_cold, is a buffer's enable node at the disable, an unchanged device of the project's own with 5 mV of margin. The own row `reenable_terminal_voltage` holds the same pairs through eleven re-enables 1.0 to 2.0 ns after a disable, while the tanks still ring (1.945 V at ss_cold, the same node; no kick fires there), and the own row `disable_terminal_voltage` through eight disables stepped over one period of the tanks at a 2 ps step (1.947 V at ss_cold, the buffer's enable node against the hold timer's refill device). The output NMOS gate, which a disable at some phases of the tanks lifted to 1.952 V at ss_cold before the buffer's tail switch was given its RC, reads 1.946 V there. The kick's devices keep less than the 30 mV aimed for in new devices (up to 1.941 V, listed in `signoff/pending`), the devices added to re-arm it read up to 1.910 V, the bias, with the NAND that holds ready for the reference, up to 1.917 V, the buffer's tail switch and its new RC up to 1.911 V, and the decoder keeps its margin (up to 1.915 V). The kit cells left in the bias and the splits read up to 1.938 V, a margin of 12 mV (terminal pairs by block from the CI run's `stress` raw files, and from its `reenable` and `disable` raw files as well for the re-arm devices, the NAND and the tail switch's RC).

### Tuning spread and amplitude

At a fixed code the frequency moves by -2.6 % to +2.8 % at code 0 and by -4.0 % to +4.4 % at code 7 from tt (`tune`, four corners, CI run of commit bb8c4cd, extracted core). The fixed part of each tank node's capacitance is a MIM in series with an inverted NMOS gate biased at 0.62 vdd, whose oxide capacitance falls at ss where the MIM's rises. The kit's MOSFET model has no channel loss in a gate capacitor, so the gate's Q is set by hand: with L = 0.4 um and W = 500 um (four 18.6 um MIM units a side, 2.8 pF, over 1.9 pF of gate, 1.14 pF in series) the channel resistance 1/(12 gds0) is about 0.55 ohm at tt and 0.83 ohm at ss_hot (scaled by W from an operating point of the W = 700 um device at the gate bias), which gives the series capacitor a Q of about 105 at 2.4 GHz at tt and 65 at ss_hot, code 0. At L = 1 um it was 20. The fixed capacitor was made smaller for the drawn core, whose wiring and MIM plate parasitics add about 0.45 pF a tank node over the schematic.

`tune` prints the tank amplitude at codes 0 and 7 (same run, extracted core):

| amplitude, V | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| code 0 | 0.535 | 0.510 | 0.461 | 0.582 |
| code 7 | 0.324 | 0.281 | 0.221 | 0.422 |

The buffer bench drives its two small cases at 0.16 V, and it gives full swing there at every corner and at the four crossings of `make crossings`, with duty 45.7 to 49.6 % (`make blocks` on commit 20a7046 for the corners, `make crossings` on commit 198f388 for the crossings). The lowest code-7 amplitude, 0.221 V at ss_hot, is therefore 38 % above the buffer's need, against the 30 % that the plan asks. Against the plan's 0.2 V floor it would be 11 %. More tail current would raise the amplitude, but power at tt is already 40.9 mW against the 43 mW row.

### Coupling share

The split bench (seeded, code 4) reads the coupling pair's share of the stage current as 9.4, 18.5, 27.5 and 36.5 % for s = 0 to 3 at tt, and 8.2 to 38.4 % over the four corners (`make blocks` on commit 20a7046, extracted core). The coupling pair (W=48) is wider than the regeneration pair, so that its share with no footer resistance tends to about 50 %, and a fourth footer, on only when s0 and s1 are both high, sets the top step.

### Phase noise

ngspice has no periodic noise analysis, so `pnoise` gives an estimate after Hajimiri and Lee. The ISF of a tank node is read from a charge of about 1 % of q_max injected into t1p at six phases, six cycles apart, with +q and -q runs against a reference. The centre tap's ISF enters only through its mean, which one period of constant current into ct1 gives as a phase step, read 16 cycles later. The noise comes from `.noise` with the six tank nodes and the three centre taps held at their voltages at eight points of one cycle. At each point the output is the sum of the nine held currents, each weighted by its node's ISF at that instant, so that a source driving several nodes adds in amplitude rather than in power. For the flicker part each node is weighted by its ISF mean as seen through its own noise.

Summed this way, the white part is 2.6 to 3.0 dB lower than with the nodes taken as independent, because the inductor's loss pushes correlated currents into p, n and the centre tap. The flicker part is 4.5 to 5.3 dB higher, because the flicker of the pbias line, which all three tails share, reaches the three centre taps in phase. Fully shared noise on three taps would add 4.8 dB. At ss_cold this bias-line flicker sets the estimate. The bench prints both sums. These are its figures from `signoff sim` development runs on the core's schematic with estimated wiring, before the core was simulated extracted; the results table has the release run's figures on the extracted core, and `doc/datasheet.md` ("Phase noise") sets them beside the model's:

| corner | coherent sum (dBc/Hz) | nodes as independent (dBc/Hz) | coherent white part | coherent flicker part |
|---|---|---|---|---|
| tt | -120.65 | -121.73 | -126.43 | -121.98 |
| ss_cold | -114.93 | -118.40 | -126.88 | -115.22 |
| ss_hot | -121.74 | -120.42 | -123.71 | -126.13 |
| ff_cold | -126.97 (unresolved) | -125.20 | -128.12 | -133.31 |

At ff_cold the estimate's centre-tap term is not resolved, and a free-running step of the tail current gave -1.3 MHz/mA against the model's +0.12, so the estimate there can understate the phase noise.

### Model

`lagrim/model.py` writes KCL at the carrier for each stage's differential half circuit, after "A Capacitively Coupled Multi-Stage LC Oscillator" (Park, Park and Lee), section 2. Each node carries its tank (loss, capacitance, the inductor as series R and L), the ring's current, and the regeneration and coupling pairs as describing functions whose gain falls with amplitude as a power law. Where the paper writes the ring's current as in phase with the node (its eq. (1)), KCL gives a plain load of Cc per node in either rotation, and the model follows KCL. A load on one node then spoils the spacing in two ways: through the ring's quadrature currents, about 0.385 dC/Cc, and by mixing in some of the opposite rotation, which the ring loads exactly as it loads the designed one, so that Cc does not reduce it (about w dC/3G). The coupling pairs hold back both. The model also gives the phase noise: a Leeson form from the stages' white noise density at the carrier, and the tails' flicker noise as frequency modulation, L(fm) = Kf^2 S_i(fm) / (2 fm^2) in the narrow-band approximation. Kf is the pushing df/dI with the three tails moved together, and S_i the flicker density of the centre taps' mean current, in which the part that the tails share through pbias adds coherently and the rest adds in power.

The `model` bench (a command bench) reads the parameters at each corner from short block runs: an `.ac` of the inductor and of each ring capacitor (the ring's extracted wiring is added), three transients of the whole circuit with each tank driven differentially in the designed rotation (one places the carrier and the amplitude, two 12 % either side of that amplitude give the pairs' gains and power laws and the tank's G and C), a `.noise` with the tank nodes held at four points of the driven cycle, two more driven runs with 0.2 mA stepped into every centre tap after the operating point (6.8 ns each, which gives the pushing as a 1 MHz offset sees it, without the microsecond settling of the fixed capacitor's gate bias), and a `.noise` of one tap's current and of the three taps' sum. It then runs skew's case on the transistors and prints the gap. These figures are from the CI run of commit bb8c4cd, extracted core, code 4, default split; they differ from the CI run of commit 7bbb0bc by at most 0.02 deg, 0.01 in the gap and 0.2 dB:

| corner | spacing, model (deg) | spacing, transistors (deg) | gap (deg) | carrier, model / transistors (GHz) | tank amplitude, model / transistors (V) | coupling share (%) | df/dI (MHz/mA a tail) | model phase noise at 1 MHz, white / flicker / total (dBc/Hz) |
|---|---|---|---|---|---|---|---|---|
| tt | 3.31 | 3.32 | 0.01 | 2.358 / 2.353 | 0.411 / 0.411 | 18.5 | 2.32 | -126.5 / -116.5 / -116.1 |
| ss_cold | 3.03 | 3.80 | 0.77 | 2.271 / 2.272 | 0.354 / 0.364 | 17.7 | 3.74 | -126.1 / -112.6 / -112.4 |
| ss_hot | 2.99 | 3.23 | 0.24 | 2.271 / 2.271 | 0.297 / 0.309 | 17.0 | 2.39 | -122.6 / -119.3 / -117.6 |
| ff_cold | 3.18 | 3.23 | 0.05 | 2.440 / 2.441 | 0.504 / 0.498 | 19.4 | 0.12 | -128.2 / -141.0 / -127.9 |

The bench took 139 to 183 CPU-seconds a corner in that run, with the machine shared by the other benches.

At ss_cold the model's tank spacings agree with the transistors' tanks within 0.15 deg; the rest of the gap is stage 2's two buffers, which switch about 1.4 ps early on their larger swing, and the model leaves the buffers out (`doc/failures.md`). With the flicker term the model reads 1.2 to 1.6 dB below the ISF estimate of `pnoise` at tt, ss_cold and ss_hot (-116.1 against -114.9 dBc/Hz at tt, -112.4 against -110.8 at ss_cold, -117.6 against -116.5 at ss_hot, same run). At ff_cold the pushing nearly cancels, about +3.6 MHz/mA at fixed amplitude against -2.8 through the amplitude, the estimate's own centre-tap term is not resolved, and the model reads 4.2 dB below it (-127.9 against -123.75). That corner is listed in `signoff/pending`; the four attempts are in `doc/failures.md`.

### Drawn core

`make layout` runs `layout/core.tcl` in Magic and writes `build/layout/lagrim_core.gds` and the picture `doc/lagrim_core.png`. The three stage tiles are stacked, each with its bank beside its tank nodes, and the ring's six capacitors sit in a folded block beside the middle tile with every bottom plate on the same side in ring order. The core is about 568 x 389 um and passes Magic's and KLayout's DRC and netgen LVS (`signoff run signoff/lagrim_core.toml`, which also catches the planted layout fault).

![core layout](doc/lagrim_core.png)

`make extract` writes the netlist that both configurations simulate. `signoff extract` (through `layout/extract.toml`) gives Magic's flat netlist with capacitance only, and `layout/merge_fingers.py` writes the fingers of each multi-finger device that share all four terminals, model, w and l as one device with m and mult set to their count. m multiplies the device, and the kit's mult scales its mismatch as the fingers' whole area. The merged netlist (186 devices in place of 888) passes LVS against the schematic, gave the same core-bench figures as Magic's own to the last printed digit, and runs about three times faster. `signoff/lagrim.toml` lists `lagrim_core` with this netlist (`extracted`) in place of its three children, and carries no estimated wire loads.

`make node-caps` sums each tank node's capacitance in the extracted netlist (here on the extraction of the CI run of commit 941b571):

| node | p1 | n1 | p2 | n2 | p3 | n3 |
|---|---|---|---|---|---|---|
| extracted capacitance, fF | 448.8 | 448.2 | 448.6 | 448.2 | 448.0 | 449.8 |

They agree within 1.9 fF. About 127 fF of each is the fixed MIMs' own plate-to-plate parasitic, which Magic extracts on top of the device, and about 118 fF more comes from the ring and bank MIMs. The thermometer lines run beside the vss and vdd tracks only: beside the pbias track, t1 took 108 fF of coupling from it and rose above vdd at disable (`doc/failures.md`). The core row (the drawn core alone, lumped inductors, a bench bias through a kit PMOS diode, no added load) is in the results table.

### Records

Runs too long for CI are make targets that append their output, failures included, to `doc/records.md` with the date and the commit: `make mismatch-long` (300 mismatch samples at tt), `make startup-seeds` (the noise starts at codes 0 and 7, lowest split, as twenty signoff samples at each corner; signoff refuses `setseed` in a deck, so each seed is a sample and also draws its own mismatch), `make crossings` (the block benches at the range crossings that the locked corners leave out), `make reverse-record` (whether a full opposite rotation turns by itself), `make blocks` (the buffer, bias, kick and split benches at every corner) and `make sweep-split` (the model bench and `pnoise` at every split setting at tt, with the ring and with each ring capacitor moved to ground, both on the schematic core because the extraction holds the ring inside its flat netlist; table in `doc/records.md`, plot in `doc/sweep_split.png`).

With the ring the model follows the transistors' spacing within 0.36 deg at every split (4.40 deg at a 10 % share to 2.93 deg at 40 %). With Cc to ground the transistors read 23.7 to 5.2 deg and the model 37.4 to 6.4 deg, far outside its first-order reach, which is why that record's second command reports the model row missed. The phase-noise points of the sweep come from the schematic core, whose wiring-free tanks run at 2.55 GHz at code 4. There `pnoise` reads -121.5, -126.2 and -121.2 dBc/Hz at the three lower splits, alike with the ring and with Cc to ground, and its run at the top split with the ring failed its own check (reference floor 10.7 % of the smallest step against 10 %), so that point is missing. The dip at the default split lies 5 dB below the model, and its cause has not been looked into. On the extracted core the default split reads -115.0 dBc/Hz at tt.

| record | commit | result |
|---|---|---|
| `make mismatch-long` | 348cd89 | spacing sigma 0.70 deg over 300 samples at tt, against 1.5 deg, at a commit before the six-pulse kick and the own-device decoder (which do not change the running circuit's tanks) |
| `make startup-seeds` | 1763aba | 77 of the 80 runs (20 seeds at each corner, codes 0 and 7 each) start in the designed rotation, 3.1 to 8.7 ns after enable; three runs (mismatch samples 1 and 5 at ss_cold, code 7, and 18 at ss_hot, code 0) withheld their figures, because their outputs were good for only the last 9 cycles of the 14 ns record where the post asks for 10, which puts those starts at about 10 ns; the new bias devices shift the fixed-seed mismatch draws, so the samples are not those of commit 0dc7c35, where 1 of 80 was withheld (failed run, listed in `signoff/pending`) |
| `make crossings` | 0a93672 | tuning met at the four crossings (code 7 at most 2.278 GHz, code 0 at least 2.511 GHz, steps at most 61.7 MHz), split shares 8.4 to 41.8 %, buffer full swing in every case (duty 45.7 to 50.2 %); the kick gives all six pulses at three crossings (tau 43 to 85 ps, pulses 0.14 to 0.33 ns) and loses pulses at ss, -40 C with low resistor and capacitor values (failed run, listed in `signoff/pending`) |
| `make blocks` | 4dcfec0 | the bias and kick figures of "Enable, start-up and disable", the split shares above, and full swing of the buffer from 0.16 V at every corner |
| `make reverse-record` | c6c2337 | a full-amplitude opposite rotation holds for 40 ns at every corner and code 0 or 7 except ss_hot at code 7, where the stages found no steady state (failed run, figures withheld); not rerun, since it starts from a seeded state in which the kick and the decoder's code stay still |
| `make sweep-split` | 198f388 | the split table in `doc/records.md`; the ring's top-split `pnoise` run failed its own check (see above) |

`make reverse-record` (commit c6c2337) starts a full-amplitude opposite rotation at codes 0 and 7, lowest split. At tt, ss_cold and ff_cold it holds for the whole 40 ns at both codes, and at ss_hot it holds at code 0. At ss_hot, code 7, where the designed rotation's amplitude is lowest, the three stages found no steady state within 40 ns: their phases kept drifting against each other with tank amplitudes between 0.02 and 0.21 V, so the bench withheld its figures and the record lists that run as failed. The opposite rotation is therefore a stable state at most corners, and the design relies on the kick never to enter it.

## Benches

| bench | start | what it prints |
|---|---|---|
| `run` | from enable, with fixed-seed tank noise, 40 ns, code 4, default split | good_phases, f_ghz, amp_v, duty_min_pct, duty_max_pct, spacing_err_deg, power_mw |
| `tune` | seeded, codes 0 to 7 | f_code0_ghz ... f_code7_ghz, max_step_mhz, amplitudes at codes 0 and 7 |
| `skew` | seeded, 50 fF on t1p | spacing_err_deg |
| `mismatch` | seeded, one mismatch sample a run | spacing_dev_deg and the six spacings |
| `startup` | from enable, seven cases, 18 ns each after their enable | t_ns and each case's time |
| `stress` | from enable at 1.89 V, code 0, then 7 and 4 while running, disable and re-enable, 76 ns | vpair_max_v over every terminal pair of the kit's MOS, MIM and resistor devices, kit cells included, vpair_own_max_v outside the kit's standard cells, extremes of four named nodes, good_phases at the end (the project's row rotation_after_steps) |
| `powerup` | the supply and the 100 uA reference ramped from 0 in 2 ns, code 7, en from the kit's buf_2, tied high or raised 2, 5 and 10 ns after the ramp, each record 45 ns past en (past the ramp with en tied high), 8 ps step | t_ns (the project's row startup_after_powerup) and each case's time, counted from en or, with en tied high, from the ramp's end |
| `reenable` | seeded at code 0 and 1.89 V, then eleven disables, each followed by a re-enable 1.0, 1.1, ... 2.0 ns later and 7 ns at full swing, 105.5 ns | vpair_max_v and vpair_own_max_v as in `stress` (the project's row reenable_terminal_voltage), extremes of k1 and k4, least_swing_v before the disables, good_phases at the end |
| `disable` | seeded at code 0 and 1.89 V, en from the kit's buf_2 falling at 6.00, 6.05, ... 6.35 ns (eight points over one period), each record from the fall to 1.5 ns after it at a 2 ps step | vpair_max_v and vpair_own_max_v over the eight records, as in `stress` (the project's row disable_terminal_voltage) |
| `bias` | `lagrim_bias` with three tail devices into 0.8 V and the `lagrim_start` it releases, into six kick switches | tail_ma, tail settling after the first enable, after a re-enable 10 ns after a disable and after one 1 ns after a disable, the first kick and its lead over the settling (kick_ns, kick_lead_ns, and kick_rearmed_ns, kick_lead_rearmed_ns after the 10 ns disable), kick_after_short_v (no kick after the 1 ns disable), tails_off_ns, footers_open_ns, footers_lead_ns |
| `start` | `lagrim_start` alone from a ready edge, loaded with six kick switches | delay_ns, tau12_ns to tau56_ns, pulse widths, kick_ma, kick_pc; quick_again_max_v, the kick gates' highest voltage after ready is low for 1 ns, which must fire nothing; rearm_ns, from ready's fall to the kick's re-arm; delay and tau after ready is low for 10 ns |
| `reverse` | seeded in the opposite rotation, codes 0 and 7, lowest split, 40 ns | per code, whether the tanks end in the designed rotation (1) or not (0), and their amplitude |
| `pnoise` | command: ISF from one period of current into the centre tap and charge injected at 6 tank phases, then `.noise` at 8 points of the cycle with the held nodes' currents summed under their ISF | l1m_dbc (an estimate), gamma_rms, qmax_pc |
| `model` | command: `.ac` of the inductor and ring capacitors, three driven transients, `.noise` at four held points, two driven runs with the tail current stepped, `.noise` of the centre taps' currents, and skew's case on the transistors | spacing_model_deg, spacing_sim_deg, spacing_gap_deg (the row), f_model_ghz, f_sim_ghz, amp_model_v, amp_sim_v, leeson_l1m_dbc, leeson_white_l1m_dbc, leeson_flicker_l1m_dbc, dfdi_mhz_per_ma, tap_shared_pa_rthz, tap_own_pa_rthz, coupling_share_pct, cpu_s |
| `dec` | the decoder alone with its bank-switch loads and the bus coupling, all 56 code-to-code steps, 285 ns | wrong_codes, vpair_max_v |
| `split` | seeded, the four split settings at code 4 | share_s0_pct ... share_s3_pct |
| `core` | the drawn core alone (`signoff/lagrim_core.toml`), seeded, no added load | spacing_err_deg on the tank nodes, amp_v, f_ghz |
| `buf` | one buffer from its own mirror unit: steady cases at 0.16 and 0.65 V and 2.15 and 2.70 GHz and the typical 0.42 V at 2.37 GHz, then enable, a 1.1 V tank common-mode step, disable and enable again 1 ns later | per case duty, delay, current, CML swing and full swing; hold time, hold engage time, coupled-gate extremes, nbuf disturbance, input load, disabled current; vpair_steady_v and vpair_max_v over every MOS and MIM terminal pair |

A seeded start holds en high and injects a decaying 2 mA burst in the designed rotation, because a `.ic` on the tank nodes aborted ngspice in its first steps. Every bench checks that the tank amplitude held within 10 % over its window and that the rotation is the designed one before it prints a figure; `run` prints its count of good outputs in any case. The measurements are the product modules `lagrim/phase.py` (zero-crossing phase, spacing, duty, amplitude, rotation), `lagrim/isf.py` (impulse-sensitivity function and phase noise after Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators", IEEE Journal of Solid-State Circuits, 1998) and `lagrim/stress.py` (terminal voltages from the simulated netlist), each with pytest cases in `tests/`.

The `buf`, `bias`, `start`, `split` and `reverse` benches hold no row and are defined in `records/blocks.toml`, outside CI, for `make blocks` and the other records, with `startup_seeds`. The `buf` bench takes `--at sequences=0` to run its steady cases alone, which is the form for a mismatch sweep with `--samples`.

Five planted faults are patches in `tests/faults/`, each applied by `signoff` to a copy of the project, and all five were caught in the CI run of commit bb8c4cd:

| fault | slip | caught by | figure on the patched copy |
|---|---|---|---|
| `ring_wrong_node` | the ring capacitor between P3 and N1 joined to N2, in the schematic and the layout | `function_typical` | 0 outputs at tt |
| `coupling_sign` | stage 2's coupling pair driven from P1 in place of N1, in the schematic and the layout | `function_typical` | 0 outputs at tt |
| `ring_half_cap` | ring capacitor C2 (P2 to P3) drawn and written at half its length, so that DRC and LVS still pass | `model_agreement` | gap 15.4 to 17.7 deg over the corners |
| `decoder_term` | t5 takes t6's product term in `rtl/lagrim_dec.sv` | `decoder_bench` | 4 mismatches |
| `layout_ring_tap` | the ring junction of C1 and C2 strapped to P1 of tile 1 in place of P2 of tile 2 (`signoff/lagrim_core.toml`) | LVS | one MIM short on port p2 |

The three faults that change the core are rebuilt with `make layout extract`, so the sign-off simulates their extracted copy. The model takes the median of the six ring capacitors for its uniform ring, so a half-size capacitor parts the model from the transistors.

## Decoder

`rtl/lagrim_dec.sv` is the decoder's synthesisable SystemVerilog: line tk is high for codes k and above, each from its own product term of b2, b1 and b0. `cells/lagrim_dec.spice` is the same logic drawn by hand from the project's own transistors, with junction areas, as inverters and transmission-gate muxes: either = b1 ? 1 : b0, both = b1 ? b0 : 0, and each line a mux on b2 of a constant and one of those terms. No node of it sits between two series devices, so no code step can strand one past a rail, which the kit-cell decoder did (`doc/failures.md`, "Decoder stacks at the code step"). Both senses of every select come from the filtered pin in parallel, slowed to the same edge by a MIM, so that the charge each select puts into a mux node cancels. Each line's driver is four inverter slices switched on in turn through a poly ladder: its edge is slow, so it does not push the neighbouring lines through the 108 fF between adjacent tracks of the bank's bus, and its hold is strong (20 ohm down and 36 ohm up at ss_hot), so the bank switches cannot push the line past a rail when the tanks start.

The `dec` bench steps the transistor netlist through all 56 code-to-code changes and back to code 0, each code held 5 ns, with each line loaded by its six bank switches and by the bus's coupling to its neighbours. `lagrim.dec` compares the seven lines at the end of every hold with the thermometer table (own row `decoder_truth`, wrong codes), and `lagrim.stress` prints the largest terminal pair of any device over the whole run at 1.89 V (own row `decoder_terminal_voltage`, at most 1.95 V). `benches/dec_steps.py` writes the deck's code sequence and saved nodes and checks their order.

The `decoder` bench (`benches/decoder.sh`, Icarus) runs `benches/decoder_tb.sv` around the RTL: a reference model written without the RTL's product terms checks every code and every single-bit change between codes (`failures`), and a reset test starts every input unknown, applies code 0, the state from which the oscillator is enabled, and counts unknown outputs (`unknown_outputs`).

The `decoder_flow` bench (`flow/decoder.sh`) runs the kit's stock OpenROAD flow (sky130hd, Yosys with its slang front end) from synthesis to detailed routing, with `flow/decoder/config.mk` and `flow/decoder/constraint.sdc`, then times the routed design with OpenRCX parasitics in one OpenROAD session a corner, at the slow (ss, 100 C, 1.60 V, the kit's slowest Liberty, since it has none at 1.71 V) and fast (ff, -40 C, 1.95 V) corners, each with a 5 % derate. The budget is 2 ns from a code pin to a bank line: an off bank branch returns to the tank mean through 50 kohm and about 0.2 pF (tau near 10 ns), so 2 ns, a fifth of that, leaves the code step's settling to the bank. Each line is loaded with 0.35 pF, the six switch gates of t7 (0.31 pF) and some wire. It prints the worst of setup and hold slack at each corner and the sum of the router's, antenna, slew, capacitance and fanout violations.

## Not done yet

Every row of the specification is met at every corner in the CI run of commit bb8c4cd, and so are the start after a power-up (own row `startup_after_powerup`) and the terminal pairs after a disable at any phase of the tanks (own row `disable_terminal_voltage`). Six design targets of the project's own are short, and `signoff/pending` lists each with its best figure, which CI prints. The buffer's delay sigma (0.58 ps against 0.5 ps) and steady-state overshoot (1.930 V at ff_cold against 1.90 V) have three attempts in `doc/failures.md`. The kick's new devices reach 1.941 V against the 1.92 V kept for new devices, and the kick loses pulses at one range crossing (ss, -40 C, 1.71 V, low resistor and capacitor values). The model's phase noise reads 4.2 dB below the estimate at ff_cold against a 3 dB target, where the estimate itself is not resolved. A bench run still takes over the plan's 3 CPU-minutes for startup, stress, reenable, powerup and disable. The fine-tuning input (vtune) is not built in this version. CI took 200 CPU-minutes in the clean-clone run of commit bb8c4cd, over its 150 CPU-minute budget; the `disable` bench adds about 29 CPU-minutes of it.
