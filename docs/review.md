# Design review table

Each finding of the plan's design review, and each case of the second review, with the run or test that shows it and where it stands. Figures name their run; all are from the schematic unless marked otherwise. The core is not drawn yet, so no figure here is from an extracted layout.

| id | failing case | fix | shown by | status |
|---|---|---|---|---|
| R1.1 | Coupling devices gated by the same-side node of the previous stage absorb energy in the designed rotation and let the 0/180 stage mode win. | Phasor rule in `lagrim_core`: P(k) is gated from N(k-1), stage 1's P side from P3. | `run` (six outputs in the designed rotation at tt); the planted fault `coupling_sign` must fail `function_typical` | shown at tt |
| R1.2, R2.1, R3.1 | Binary bank steps exceed 70 MHz at the top of the band, and MIM plus junction spread moves the frequency about 5 to 6 %. | Static 3-to-7 thermometer decoder, seven branches sized for equal steps; the fixed node capacitance is a MIM in series with an inverted NMOS gate, whose oxide moves against the MIM. | `tune` at all four corners (README table) | met on the schematic at every corner |
| R1.3 | Top-biased, the tank mean falls to about a threshold, so a DC-coupled NMOS buffer has no headroom. | Buffers AC-coupled through MIM with a poly-resistor bias at their own input level. | `run` duty and amplitude; `stress` | shown at tt |
| R1.4, R2.2 | Starts from enable with silent devices start from rounding error. | Fixed-seed trrandom noise on every tank node in `run`, `startup` and `stress`; figures printed only after the amplitude held and the rotation is right. | `run`, `startup`, `stress`; pytest cases for a dead and a reversed waveform | shown at tt |
| R1.5, R2.5 | Off bank branches biased at ground swing below it; biased at VDD they exceed 1.95 V. | Off branch nodes held at the tank mean through 50 kohm to the centre tap. | `stress` at codes 0, 4 and 7, with bank branch nodes named | see README |
| R2.3 | At the lowest split the rotations differ by only a few percent in gain. | A poly-resistor lag of about 45 deg in each coupling gate. | `startup` at both split extremes and codes 0 and 7, and with a 1 mA start toward the opposite rotation | see README |
| R2.4 | A bench started near steady state prints a frequency even if the oscillation is dying. | Every measurement checks that the tank amplitude held within 10 % over the window and that the rotation is the designed one. | `lagrim.phase` and its pytest cases | done |
| R3.2 | 50 fF on one node gives 5.5 to 5.9 deg with Cc = 0.2 pF. | Cc = 0.65 pF. | `skew` | see README |
| R3.3 | Swing, current and power disagree. | L_diff 3 nH, 4 mA a stage, default share 23 %. | `run`: power_mw, amp_v | shown at tt |
| R3.4 | A 30-sample sigma reads 21 % high one time in twenty. | Budget the true sigma at 1.24 deg. | `mismatch` row, 30 samples at tt | see README |
| R3.5 | Starts from enable everywhere put CI over an hour. | Seeded starts for tune, skew and mismatch; short ISF decks. | CI wall time printed by `.ci/run` | see README |
| S2.1 | The opposite rotation may be a stable state, and one seed shows nothing. | The coupling lag; a start toward the opposite rotation of stated size in `startup`. | `startup` cases `c0_reverse` and `c7_reverse` | see README |
| S2.2 | The 50 fF budget omits the in-phase amplitude term w*dC/(3G), which Cc cannot reduce. | Coupling share raised (default 23 %) and Cc raised to 0.65 pF; the term is to enter the model. | `skew`; the split sweep | see README |
