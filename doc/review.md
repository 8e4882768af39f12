# Design review table

Each finding of the plan's design review, and each case of the second review, with the run or test that shows it and where it stands. Figures name their run; all are from the schematic unless marked otherwise. The core is not drawn yet, so no figure here is from an extracted layout.

| id | failing case | fix | shown by | status |
|---|---|---|---|---|
| R1.1 | Coupling devices gated by the same-side node of the previous stage absorb energy in the designed rotation and let the 0/180 stage mode win. | Phasor rule in `lagrim_core`: P(k) is gated from N(k-1), stage 1's P side from P3. | `run` (six outputs in the designed rotation at tt, ss_hot and ff_cold); the planted fault `coupling_sign` fails `function_typical` | shown |
| R1.2, R2.1, R3.1 | Binary bank steps exceed 70 MHz at the top of the band, and MIM plus junction spread moves the frequency about 5 to 6 %. | Static 3-to-7 thermometer decoder, seven branches sized for equal steps; the fixed node capacitance is a MIM in series with an inverted NMOS gate, whose oxide moves against the MIM. | `tune` at all four corners (README table) | met on the schematic at every corner: code 0 at least 2.557 GHz, code 7 at most 2.292 GHz, steps at most 67.3 MHz |
| R1.3 | Top-biased, the tank mean falls to about a threshold, so a DC-coupled NMOS buffer has no headroom. | Buffers AC-coupled through MIM with a poly-resistor bias at their own input level. | `run` duty and amplitude; `stress` | duty met at tt, ss_hot and ff_cold; the buffer's input pair sees 2.71 V during start-up and the function fails at ss_cold (open, in `signoff/pending`) |
| R1.4, R2.2 | Starts from enable with silent devices start from rounding error. | Fixed-seed trrandom noise on every tank node in `run`, `startup` and `stress`; figures printed only after the amplitude held and the rotation is right. | `run`, `startup`, `stress`; pytest cases for a dead and a reversed waveform | done |
| R1.5, R2.5 | Off bank branches biased at ground swing below it; biased at VDD they exceed 1.95 V. | Off branch nodes held at the tank mean through 50 kohm to the centre tap. | `stress` at codes 0, 4 and 7, with bank branch nodes named | branch nodes stay within -0.023 to 1.888 V at every corner; the row itself is open on the buffer |
| R2.3 | At the lowest split the rotations differ by only a few percent in gain. | A poly-resistor lag of about 45 deg in each coupling gate. | `startup` at both split extremes and codes 0 and 7, and with a 0.2 mA burst toward the opposite rotation | designed rotation at tt and ss_hot from every start; at ff_cold code 7 the opposite-rotation start did not end in the designed rotation within 45 ns (open) |
| R2.4 | A bench started near steady state prints a frequency even if the oscillation is dying. | Every measurement checks that the tank amplitude held within 10 % over the window and that the rotation is the designed one. | `lagrim.phase` and its pytest cases | done |
| R3.2 | 50 fF on one node gives 5.5 to 5.9 deg with Cc = 0.2 pF. | Cc = 0.65 pF. | `skew` | 3.42 to 4.11 deg over the four corners, schematic |
| R3.3 | Swing, current and power disagree. | L_diff 3 nH, 4 mA a stage, default share 23 %. | `run`: power_mw, amp_v | shown at tt |
| R3.4 | A 30-sample sigma reads 21 % high one time in twenty. | Budget the true sigma at 1.24 deg. | `mismatch` row, 30 samples at tt | 0.49 deg; the longer sample run is not made yet |
| R3.5 | Starts from enable everywhere put CI over an hour. | Seeded starts for tune, skew and mismatch; short ISF decks. | CI wall time printed by `.ci/run` | about 25 minutes on 8 cores |
| S2.1 | The opposite rotation may be a stable state, and one seed shows nothing. | The coupling lag; a start toward the opposite rotation of stated size in `startup`. | `startup` cases `c0_reverse` and `c7_reverse`; a development run started at full amplitude in the opposite rotation | at tt the full-amplitude opposite start turned to the designed rotation between 20 and 30 ns, and the 0.2 mA start gave 16.1 and 26.7 ns; at ff_cold code 7 it did not turn within 45 ns (open) |
| S2.2 | The 50 fF budget omits the in-phase amplitude term w*dC/(3G), which Cc cannot reduce. | Coupling share raised (default 23 %) and Cc raised to 0.65 pF; the term is to enter the model. | `skew`; a development run of skew against the split | held: the first cut read 5.03 deg at tt; now 3.42 to 4.11 deg; the term is not in a model yet (the model is not built) |
| R4.1, R5.1 | After a 0.2 mA burst toward the opposite rotation the core ran on in it at ff_cold, code 7, lowest split; the tails came on 7 to 13 ns after en, and switching them on in sequence does not set the rotation. | All three tails together, boosted to their current; then `lagrim_start` kicks P1, P2 and P3, tau apart, with a switch four times the smallest that wins. | `startup` (seven cases), `start`, `bias` | every case in the designed rotation at tt (9.0 ns), ss_hot (15.0 ns) and ff_cold (8.5 ns); at ss_cold the old buffer gives no full-swing output, and on the tank nodes every case is in the designed rotation within 13.3 ns; the tails settle later than 3 ns at ss_cold (6.1 ns) and ss_hot (3.9 ns) |
| R4.2, R5.2 | The tanks floated at vdd with en low and stepped about 1 V at enable; grounding them turns the step around. | LVT followers park the centre taps near the running level while en is low; the footers open only after the tails are off. | `stress`, `bias`, an operating point with en low | parked at 1.00 to 1.06 V (code 0) and 0.77 to 0.91 V (code 7); the tank mean steps 0.2 to 0.33 V at enable and dips about 0.2 V at disable |
| R4.5 | stress covered only the first enable. | `stress` enables from the disabled state at code 0, steps the code 0 to 7 to 4 while running, disables and enables again, at 1.89 V, over every kit MOS, MIM and resistor. | `stress`, pytest cases in `tests/test_stress.py` | good_phases 6 after the last step at tt and ff_cold; vpair_max_v is set by standard-cell internal nodes (open, `signoff/pending`) |
| R5.4 | A 5 ns gap tested only bias recovery. | The `startup` bench's re-enable comes 1 ns after a disable, while the tanks still ring; its file starts after the disable. | `startup` case `c7_again` | 4.8 ns at tt, 8.8 ns at ss_hot, 5.0 ns at ff_cold from the second enable |
