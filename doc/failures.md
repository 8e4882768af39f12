# Design failures

Each entry gives what failed, its cause and its fix, in the order they were met.

## Tail PMOS in triode, no oscillation
The first stage used a plain pfet_01v8 tail (unit W=4 L=0.5 at 100 uA). At tt the unit needed 1.58 V of Vsg, so the 40x tail sat in triode with 0.8 V across it and the whole core drew 9.5 mA instead of 12 mA. The cause is the high threshold of the standard 1.8 V PMOS at this current density. The tail and its bias unit are now pfet_01v8_lvt (W=5 L=0.5 a unit, Vsg near 1.0 V), which leaves about 0.7 V of margin to the centre tap.

## Tank resonance at 5.2 GHz
With the inductor halves both written from the centre tap outward, the coupling coefficient subtracted for the differential mode, which saw 1 nH instead of 3 nH. The tank rang at 5.2 GHz and the oscillation died out. The halves are now written in the direction of a current from p to n, so the mutual term adds for the differential mode.

## Frequency spread of an all-MIM tank
The first cut padded each node with 1.7 pF of MIM. Run on the core without buffers (a development deck, schematic), code 0 gave 2.637 GHz at tt, 2.500 at ss_cold and ss_hot and 2.796 at ff_cold: a spread of -5.2 % and +6.0 %, which leaves no margin on the 2.50 GHz row and pushes code 7 at ff_cold to 2.32 GHz, over the 2.30 GHz row. The cause is that MIM moves by about 13 % with the cap corner and makes up most of the node capacitance. The fixed part is now a MIM in series with an inverted NMOS gate, whose oxide capacitance falls 3.7 % at ss where the MIM rises. The same deck then gave -2.6 % at ss_hot.

## Low amplitude at code 7
With a W=24 regeneration pair and bank switches at 133 um/pF, the tank amplitude at code 7 fell to 0.26 V at tt and 0.08 V at ss_hot, where the oscillation nearly died. The bank's on-resistance and the lower tank impedance at 2.2 GHz took the loop gain too close to 1. The pair is now W=40 and the switches 200 um/pF. On the whole circuit the tune bench gives 0.35 V at tt and 0.26 V at ss_hot.

## Seeded start aborted by ngspice
Starting the tune bench from a .ic on the tank nodes and centre taps aborted every run with 'timestep too small' about 25 ps in, at nodes inside the buffers. The steady-state benches now start with en high and a decaying 2 mA burst in the designed rotation injected into the tank nodes.

## Start-up bench too slow
Tank noise as trrandom sources with 10 ps steps put a breakpoint every 10 ps, and the 60 ns run bench took 4.5 minutes at tt. The noise sources now step every 50 ps with the same density, which stays flat to 3 GHz within 8 %.

## Spacing error under the 50 fF load at the limit
The first cut (Cc = 0.5 pF, coupling share 15 % at the default split) read 5.03 deg on the skew bench at tt, over the 5 deg row. The plan's budget counted only the ring's quadrature term, 0.385*dC/Cc; the change in amplitude that the load causes adds a second, in-phase term of about w*dC/(3G), which Cc does not reduce. The coupling pair is now W=28 with wider footers (23 % at the default split) and Cc is 0.65 pF; the bench reads 3.42 to 4.11 deg over the four corners.

## Slow start-up from the bias chain
At enable the buffers' tail gates, switched onto nbuf, took its charge and pulled it from 1.0 to 0.2 V; nbuf and with it pbias then recovered on 100 uA, so the tails came on only 10 to 15 ns after en and code 7 needed 27 ns at tt. The PMOS reference now runs at 400 uA, and the start-up bench runs 45 ns. The charge sharing in the buffer's enable path is still there.

## Buffer short of full swing at ss_cold
With the buffer of the first circuit the run bench found no output at full swing at ss_cold, although the tanks oscillated in the designed rotation there. A W=1 pass gate between nbuf and the buffer's tail gates was nearly off at ss_cold, so the tails ran at half current, and the slow input bias held the output high for about 35 ns after enable. The tail gates now sit on nbuf with nothing in series, the coupled gates are held at their bias through the enable, and the run bench gives six outputs at full swing at every corner.

## Mirrored boost kicked the reference
The first boost for pbias switched twelve mirrored units of the 100 uA reference onto pbias for 2.5 ns. Switching a mirror's drain between ground and saturation moves its channel charge onto the gate, and the shared reference node rose by 50 to 100 mV at the start and fell by 55 mV at the end (bias bench, tt). pbias landed 60 to 150 mV below its final level and the tails ran up to 55 % over their current, then took 5 to 7 ns to recover through the 400 uA diode. The boost sink is now a resistor, which touches no reference node. A resistor does not track the PMOS threshold, so pbias lands about 80 mV high at ss_cold and the tails settle there only 6 ns after en (open).

## Tails on before the footers closed
With the split footers driven from en through an or2_4, the footers' 0.5 pF of gate made their enable rise over 1.2 ns at ss_cold, while the boost brought the tails on within 0.5 ns: the tails drove the centre taps with the footers still open. The tails are now released by en and the footers' enable together, and a buf_12 drives the footers, so the order holds by construction (footers_lead_ns is 0.8 to 1.5 ns over the corners).

## Parked tanks pulled to ground at code 7
The first park was an NMOS diode at 20 uA connected to each centre tap while en is low. At code 7 every bank branch's 50 kohm bias resistor goes to ground through its switch, about 3.6 kohm from each centre tap, and the tanks sat at 0.05 V instead of 0.8 V (ff_cold). Three LVT followers, sized to source 0.25 mA a stage at the diode's density, now hold the centre taps; the disabled tanks sit at 0.77 to 0.91 V at code 7 and 1.00 to 1.06 V at code 0.

## Kick pulse one period wide
With the kick moved to 3.6 ns after en, the opposite-rotation burst still won at tt, code 0. The pulses came from dlygate4sd3 cells and were 0.43 ns wide, about one period at code 0, where a rectangular pulse puts almost no charge into the fundamental. Each pulse is now ended by a second RC branch and lasts about half a period (0.12 to 0.27 ns over the corners). The width was changed together with the kick size, so its share of the fix was not measured alone.

## Kick too late for fast tails
With the tails at current within 3 ns, a kick 5.3 ns after en (the first delay) met an opposite rotation that the 0.2 mA burst had already grown to 0.47 V at tt, code 0, and the 2 mA kick lost. The kick now comes 2.5 to 5.2 ns after en, close to where the tails settle. Its threshold against the burst depends on the burst's phase at the kick: at ff_cold, code 7, lowest split, a kick switch of W=2 won with the kick 0.4 ns earlier and W=4 won with the burst's sign reversed, while at the chosen delay W=6 lost and W=8 won. The switch is sized four times that threshold (W=28, about 11 mA at tt).

## Floating nodes in the bias over 1.95 V
The first stress run with code steps and a re-enable read 2.15 V on the bias's own devices at 1.89 V (ff_cold). The boost diode's drain y floated once the boost ended, and pbias rising at disable lifted it 0.26 V above vdd through the PMOS's gate-drain capacitance. The mirror drain x floated between en rising and the tails' release, and the reference's dip at enable (this buffer pulling nbuf) took it to -0.26 V. A PMOS now holds y at vdd between boosts, with 200 fF against the boost's own edge, and an NMOS holds x at ground until the tails are released. Outside standard-cell internal nodes the bias's devices now stay at or below 1.95 V, except the keeper's driving inverter, whose output overshoots to 1.976 V at ss_cold at disable (open).

## Standard-cell internal nodes over 1.95 V
The stress bench judges every kit device, standard cells included, through code steps and a re-enable. Internal stack nodes of sky130_fd_sc_hd cells reach 2.36 to 2.47 V across a device at 1.89 V: the decoder's or3, or2, a21o and o21a when the code steps from 0 to 7, and the and2 and and2b cells of the splits, the bias and the kick at disable. A standalone deck of the kit's or3_1 and and2_1 (ff_cold, 1.89 V, inputs through 1 kohm with 100 ps edges) shows the cause. When the or3's three inputs rise together, their edges first lift the whole PMOS stack through the gate capacitance of its still conducting devices, and the stack's inner nodes are then cut off at up to 2.39 V while the NOR node falls to ground, so 2.37 V lies across the device next to it. With junction areas added to every device of the cell (ad and as of 0.29 W) the same deck reads 2.37 V, so the missing areas are not the cause. Slower inputs help little (2.03 V with a 4 ns RC on each). In an and2 whose other input is low, en falling at the bottom of the NMOS stack cuts off the inner node and pushes it to -0.31 V, 2.20 V across the top device (2.08 V with junction areas). With en at the top of the stack the inner node stays between the rails (1.94 V worst in the same deck). The splits' and2 and and3 cells and the bias's tail and2 now take en or ensplit on their top input. The decoder's cells and the kick's and2b cells are covered in the next sections. A stack whose inputs all switch at once can only be kept inside the rails by a fixed input order (for the decoder, b0 then b1 then b2 with each cell's pins assigned to suit), which costs a delay on b1 and b2 and passes the bank through intermediate codes.

## Kit-cell outputs lifted the project's gates
At 1.89 V the outputs of the kick's inv_1 (its timer switch), the bias's buf_2 (enb) and the splits' and2_1 (the 2.6 um footer) rose 60 to 95 mV above vdd at the start of their own fall, and the project's gates on them read 1.955 to 1.984 V. The input edge couples through the cell's output stage before its NMOS conducts, and each of these outputs carried only one small gate and no junction capacitance of its own. A 20 fF MIM capacitor on each of these three outputs now keeps the gates within 1.95 V.

## Switch under the buffer tail took charge from nbuf
With the coupled gates held at their bias while disabled, a disable switch under the tails let the input pair lift the open node under them to about nbuf minus a threshold. At enable the six tail units drew about 66 fC from nbuf, a 325 mV dip in the buffer bench at tt. The switch now sits between the tail's drain and the pair, and nbuf rises 50 to 80 mV at enable instead.

## Buffer duty at large amplitude
Slicing one CML load at its own mean gave 40.7 % duty at ff_cold with 0.65 V at the input, because that waveform falls on current and rises on its RC. One self-biased converter on each load, with cross-coupled outputs, averages the two edges and gives 47.3 to 51.5 % over the corners.

## Buffer overshoot at ff_cold
Every buffer node held at a rail by a device whose own gate moved fast overshot by 40 to 100 mV at ff_cold (the driver PMOS gate reached 1.997 V). The cancelling capacitors of the first buffer hid this at one corner only. Parallel hold switches, keepers whose gates move a stage later and LVT predriver NMOS now keep every buffer pair within 1.947 V through enable, disable and re-enable. In steady state the driver PMOS gate still reaches 1.938 V at ff_cold, over the 1.90 V target.

On the stress bench, where every corner runs at 1.89 V, the driver gates still rose to 1.953 V at ss_cold in steady state and 1.958 V at disable, because the W=2.5 keepers could not carry the charge that the predrivers' PMOS push onto them as the square wave rises. The keepers are now W=4, which moves the buffer bench's duty cycle down by about 2 % (46.3 % at worst). At disable the feedback resistors pull each sense up and their current returned through the load, which lifted cml to 1.956 V at ff_cold; a W=4 PMOS now clamps each load to vdd while disabled. The re-enable lifted window_b to 1.952 V and switch_off to 1.950 V at ss_cold, and each now carries 9 fF of MIM.

## Buffer hold timer spread
A poly RC read against vdd minus a PMOS threshold held the coupled gates for 8.6 ns at ff_cold but 17.6 ns at ss_hot. A mirror current from nbuf into a MIM capacitor gives 8.7 to 13.1 ns over the corners and the crossings. Its first mirror device (W=0.42 L=1) drifted against the W=5 unit and read 15 ns at ss_cold; W=2.5 L=6 fixed it.

## Split's top setting short of 40 %
The coupling share saturated at 33 % with the widest footer, because the coupling pair (W=28) was narrower than the regeneration pair and its share with no footer resistance is only about that. The coupling pair is now W=48, whose share tends to about 50 %, and a fourth footer, on only when s0 and s1 are both high, sets the top step on its own: the split bench reads 10.0, 19.9, 30.0 and 40.1 % at tt.

## Core drawn as one long row
The first drawing placed the three stage tiles in one 1.5 mm row with the ring at its far end, so six met4 tank tracks with vss shields ran the length of the core. Each tank node carried about 0.9 pF of wiring and the extracted core ran at 2.05 GHz instead of 2.42 GHz at code 4. The tiles are now stacked with the ring beside the middle one and no tank tracks or shields; each node carries about 501 fF, of which about 300 fF is the MIM generators' own plate-to-plate parasitic, and the core bench runs at 2.23 GHz at tt.

## Layout slips found by DRC and LVS
Generated devices overlapped because `magic::gencell` places a cell's lower-left corner at the box, not its centre; each cell is now moved to its intended centre. Wide source and drain bars on met2 need 0.28 um, and were 0.14 um apart. Bank MIMs at a 12.5 um pitch put each capm 0.9 um from the next plate's met3, under the 1.34 um rule; the pitch is 13.5 um. A P link on met4 crossed stage 1's met4 feeds and shorted p1 to p3 and n3; P links are on met5.

## Unequal tank node capacitances and a static spacing error
Unmirrored neighbours (the sr and sc drops beside the P side, the kick gate, the strap order) put the P and N nodes 24 fF apart, and the p3 and n3 feeds of stage 1 coupled 51 fF to each other where they ran 0.9 um apart for 350 um. The feeds now run apart, each node is trimmed by a plate over its own devices, and the six nodes agree within 0.6 fF. Trims placed over the rails first sat 1.2 um from the next tile's N strap and added 2.9 fF between nodes 120 deg apart, which raised the spacing error; they now sit over their own regeneration pairs.

## Tank spacing read through the centre taps' settling
The core bench read 1.3 deg at ss_cold on the schematic, while the tanks were locked within 0.05 deg. Its crossings were taken at each node's mean over the 6 to 11 ns window, and in that window the centre taps are still settling, with node means up to 20 mV apart, which moves a crossing by about 1 deg. The crossings are now taken against each node's mean over one period around them, and the extracted core reads 0.15 to 0.17 deg.

## Opposite rotation after the burst at ss, code 0
With the wider coupling pair and the new split, the startup bench's case at code 0, lowest split, ends in the opposite rotation after the 0.2 mA burst toward it at ss_cold and ss_hot: the tank spacings read 300 deg. The kick comes 4.9 to 5.2 ns after en at the ss corners, while the tails reach their current only at 3.9 to 6.2 ns, so the burst keeps driving a tank whose gain is still low after the kick has passed. Every other case at every corner starts in the designed rotation. This is not fixed (first attempt); a boost that tracks the PMOS threshold, so that the tails are at current before the kick, is the next attempt.

## Boost ends that moved pbias
A boost sink mirrored from the reference, with its gate on a separate diode so that its channel charge stayed off ibias, landed pbias at its final level at every corner, but its end moved pbias again. With the sink switched at its source, the sink charged its own source node from pbias as it turned off, and the twelve boost units' drain rose to vdd through their gate-drain capacitance, so the tails ran 27 % over their current after the boost at tt (bias bench). Tying the boost units' own diode node to pbias through a switch ended cleanly, but the switch's 400 ohm slowed pbias's approach, and the tails settled 4.0 to 5.0 ns after en. The boost is gone. A diode of sixteen units at 1.6 mA, pulled down by a 16x mirror whose gate sits on its own diode, settles the tails 1.7 to 2.6 ns after en at every corner. Twelve units at 1.2 mA took 3.2 ns at ss_hot. A sink at L=1 recovered too slowly from its own release and put the tails 15 % over their current.

## Kick timer set by its driving buffer
With the tails settling within 3 ns, shortening the kick's RC timer moved the kick very little at ss_cold. Its resistor was driven by a buf_1, whose output resistance, not the poly, set the wait (the kit cell's output took 4 ns to charge the 130 fF at ss_cold). The wait therefore spread 2.1x over the corners, against 1.5x for the tails' settling. The kick now starts from the bias's ready output, which rises when a replica of one tail unit passes three quarters of its current. The kick lands 0.37 to 1.11 ns after the tails settle at every corner, and the same after a re-enable 1 ns after a disable.

## Opposite rotation after the burst with the kick after the settled tails
With the tails at current 1.7 to 2.5 ns after en and the kick 0.4 to 1.1 ns after that, the burst case at code 0, lowest split, starts in the designed rotation at tt and ss_hot but still ends in the opposite rotation at ss_cold, and now also at ff_cold (startup bench). At ss_cold the burst alone holds the tanks at 0.13 V in the opposite rotation 2 ns after en, and the tails grow it to about 0.45 V by the kick. A kick about 0.3 ns earlier (ready at half the tail current, one buffer less in lagrim_start) won at ff_cold and still lost at ss_cold, both in single runs of that case. This is not fixed.

## Wider kick switch against the burst
A wider P-side kick switch did not win the startup bench's burst case at code 0, lowest split. At W=42, 56 and 84 it still lost at ss_cold and ff_cold, and with the same buf_4 driver it lost at tt as well. With the driver scaled to buf_8 (W=56) and buf_12 (W=84) it won at tt only. The switch can only pull its p node toward vss for about half a period, so the designed rotation it leaves stayed at 0.16 to 0.21 V at ss_cold for every width, while the burst had grown the opposite rotation to about 0.3 V by then. The n switch, which had been a dummy, now gets its own pulse, and the six pulses go P1, P2, P3, N1, N2, N3, each tau after the one before. This doubles the push without adding tank capacitance. The buffer that drives the twelve RC branches is now a buf_8, because a buf_4 put the kick 0.65 ns later at ss_cold. The case now starts in 4.2 to 7.4 ns at the four corners.

## Fixed capacitor sized for the schematic
With the whole circuit simulated on the extracted core, the tuning bench read 2.366 GHz at code 0 at tt against the 2.50 GHz floor. The drawn core adds about 0.47 pF a tank node over the schematic (wiring, and the MIMs' plate-to-plate parasitic that the kit's model leaves out), where the schematic had carried an estimate of 30 fF. The fixed capacitor is now four 18.6 um MIM units a side over an NMOS gate of W=500 (from 22.4 um and W=700), which keeps the gate's share of the swing at 0.6 and its hand Q near 105. Tuning then reads 2.523 to 2.663 GHz at code 0 and 2.095 to 2.279 GHz at code 7 over the corners, with about 0.9 % of margin at both ends.

## Extracted core too slow for CI
Magic extracts each finger of a multi-finger device as its own transistor, so the core's netlist held 996 devices and ran about 13 times slower than its schematic. `layout/merge_fingers.py` writes fingers that share all four terminals, model, w and l as one device with m and mult set to their count and the fingers' mean junction areas. The merged netlist gives the same core-bench figures as Magic's to the last printed digit, runs about three times faster, and passes LVS against the schematic.

## Thermometer line lifted by pbias at disable
On the extracted core the stress bench read 2.023 V across a bank switch's gate and source at ff_cold after a disable. The t1 track ran beside the pbias track for the length of each tile and coupled 108 fF to it, so pbias rising to vdd at disable lifted t1 to 2.016 V against its driver. The pbias track now lies between the vss and vdd tracks, its coupling to t1 is 0.8 fF, and the worst pair outside the kit's cells is 1.963 V at a split footer.

## Centre-tap step of the phase-noise bench
When the eight centre-tap pulses were replaced by one period of constant current, the first version carried eight times a tank pulse's charge and came after the tank slots. At tt its second-order part was 10 % of the step, which the bench's floor check took for a reference floor and refused, and the step also took in the tail of the last tank step, so that the tap's ISF mean moved by 5 % when the tank phases went from eight to six. The current now carries four times a tank pulse's charge and comes before the tank slots, and the mean reads 0.0063 at tt against 0.0065 from the eight pulses.

## Six-pulse kick short on the extracted core
With the core simulated extracted, the six-pulse kick at W=28 again lost the burst case at code 0, lowest split, at ss_cold; it won at ff_cold. Three spacings of the N pulses (the first N pulse 3.2 to 3.6 tau after P1 at ss_cold) all lost there, so the pulses' timing was not the cause. Both kick switches are now W=42 on buf_6 drivers, the width that had won with margin on the schematic, and the case starts in the designed rotation in 9.2 ns at ss_cold and 4.9 ns at ff_cold (development runs of that case alone). The pulse resistors were also respaced so that tau is 44 to 45 ps over all six pulses at ff_cold, where the last one had been 36 ps, under T/12 at code 7.

## Kick and2b stack at disable
At disable the start sk falls before the end lk, and in the and2b it sat on the bottom of the NMOS stack while the top input (the cell's own inverted lk) was already low. Its edge left the inner node below ground, 2.26 to 2.27 V across the top device at ff_cold. The kick now uses an and2 with sk on the top input and lk through an inv_1 on the bottom one, and its stack stays inside the rails at every corner. Tau is unchanged (61.1 to 63.3 ps at tt, 43.6 to 45.1 ps at ff_cold, `start` bench), but the pulses are longer, 0.218 ns against 0.183 ns for the first pulse at tt. The inv_1 output carries only one gate and rises to 2.02 to 2.06 V at the start of its fall. A 2 um MIM on each inv_1 output kept it inside the rails, but widened the first pulse to 0.28 ns at tt and 0.41 ns at ss_hot, close to a period. A 2 um MIM on each sk as well lost the last three pulses at ff_cold. Neither capacitor is kept.

## Decoder stacks at the code step
When all three bits step together, every multi-input stack of the decoder sees its inputs switch at once (2.34 to 2.47 V in the or3, or2, a21o and o21a at 0 to 7). The bits now reach the cells in turn through buf_1 copies, one buffer apart, and each stack takes its earliest input next to the rail and its latest next to the output. A device cut off next to the rail then still leaves its inner node a path to the output. The o21a takes b2 before b1, because its output stays high until b2 rises and its PMOS pair must not be cut off at vdd before then. The opposite pin order, with the last input next to the rail, reads 2.18 to 2.23 V on the same steps (decoder alone, ff_cold). Two slips came with the spacing. dlygate4sd1 spacers lifted their own inner node to 2.07 V and let b2c fall to -0.17 V while the cells it drives switched. buf_1 spacers with a 3.8 um MIM on each copy fixed both. The bench's fast pin edges lifted the first buf_1's inner node to 1.976 V, so each pin now has a kit resistor (W=0.35 L=6.4) and a 3.8 um MIM ahead of it. On the stress bench's steps (0 to 7, then 7 to 4) the decoder alone now reads 1.914 to 1.930 V over the four corners.

Ordering does not cover every step. A device next to the rail that is cut off while its neighbour is already off leaves the inner node beyond the rail, and every stack of two independent bits meets that on some single-bit step (the and2 of t6 at 2 to 0, for example). A development version of the `dec` bench that stepped the code through all 56 code-to-code steps, 12 ns apart, read up to 2.36 V at ff_cold, and 42 steps went over 1.95 V (`lagrim.stress` on its raw file). The bench in CI visits each code once, in Gray order, for the truth table alone. A NAND, NOR or mux2 form has the same two-input stacks, so it was not simulated. Stranded nodes leak back to the rails within microseconds, so for a code that changes rarely the excursion is brief. The inner nodes still reach up to 2.36 V.

## Kit-cell nodes lifted by their input edge
With the stacks fixed, the stress bench's worst pairs are kit-cell nodes lifted past a rail by a fast edge at their input, and these pairs were hidden before. They are the kick's inv_1 outputs (2.02 to 2.06 V), the bias's ready output and the kick's enb (1.99 to 2.04 V), the inner nodes of the kick's buf_6 and buf_8 (1.97 to 1.99 V) and, at ss_hot, the decoder's t7 to t5 lines. At enable the tanks' first swing drives those lines below ground through the bank switches (2.02 V across t7's driver). A MIM on a cell output helps, as in "Kit-cell outputs lifted the project's gates", but in the kick each one slows a timed edge. Inner nodes of the kit cells can only be helped by slower input edges.

## Kick pulses lost at the slow crossing
`make crossings` ran the start bench with ss devices at 1.71 V and the kit's low resistor and capacitor values, a pairing that the locked corners leave out (ss there comes with high values). The RC gap between each pulse's start and end, 4.6 squares, gave only about 0.10 ns there, and the and2b cells, slowest at that corner, turned it into runts of 1.5 V at their output that the kick drivers did not pass: pulses 4 to 6 were lost at -40 C and 105 C. A gap of 6.0 squares gave all six pulses at both crossings (0.14 and 0.17 ns wide) and 0.16 to 0.33 ns over the four corners, and the startup bench at every corner started in 3.4 to 6.4 ns (development runs, extracted core), within its row. With the and2b cells replaced by an and2 and an inv_1 (see "Kick and2b stack at disable") the pulses grew by about 0.03 ns, so the gap is now 5.3 squares: the start bench gives 0.17 and 0.20 ns at the two crossings and 0.17 ns (ff_cold) to 0.34 ns (ss_hot) over the corners.

## Model carrier and amplitude off at the corners
The first model bench drove the tanks at 2.35 GHz and 0.36 and 0.46 V at every corner. At ss_cold, where the circuit runs at 2.27 GHz, the model's amplitude read 6 % high, because the tank's conductance was taken at the drive frequency as one number and the inductor's share of it, R/(wL)^2, rises 7 % over that span. With the inductor carried as its own series R and L (from its .ac), the amplitude agreed within 0.3 %, but the gap grew from 0.60 to 0.76 deg, since the coupling lag's phase was still read 3 % off the carrier. A first drive now places the carrier and the amplitude, and the two runs that give the parameters are driven there, 12 % either side of that amplitude. At ff_cold the fixed runs had bracketed 0.50 V from below and put the gap at 0.64 deg; the placed runs put it at 0.05 deg.

## Buffers and the spacing at ss_cold
At ss_cold the model's tank spacings (62.99, 57.37, 59.64 deg) agree with the transistors' tank spacings (63.12, 57.32, 59.55 deg) within 0.15 deg, but skew's outputs read 63.09, 56.21 and 60.60 deg: the two buffers on stage 2, whose tank swings 7 % above the others under the load, switch about 1.4 ps early. That is what is left of the 0.76 deg gap there. Reading each buffer's delay against its own stage's amplitude from the drive runs failed: the buffers' AC coupling has not settled within the 3.4 ns drive (output periods of 396 to 426 ps against 439 ps), and the common change of amplitude between the two main drive runs moves the delay by only 1.4 ps per 100 mV. The model leaves the buffers out, and the gap at ss_cold stays 0.76 deg against the 1.5 deg row.

## Code-7 amplitude margin over the buffer's need
The plan asks the code-7 tank amplitude to exceed the buffer's need by 30 %. With the buffer bench proving full swing from 0.2 V, the 0.22 V at ss_hot (tune, extracted core) left about 10 %. The loaded Q at code 7 is near 6, so only more tail current would raise the amplitude, and power at tt is already 40.9 mW of 43. The first attempt was the wider regeneration pair and faster bank switches of "Low amplitude at code 7". The second measured what the buffer really needs. Its bench now drives the two small cases at 0.16 V, and every corner and every crossing of `make crossings` gives full swing there, with duty 45.7 to 49.6 % (development runs of the `buf` bench). Against that need the CI run's 0.221 V at ss_hot is 38 % over. Against the plan's 0.2 V it would be 11 %.

## Terminal voltage: the three attempts
The terminal-voltage row is still missed by pairs inside the kit's standard cells, 2.03 to 2.06 V at 1.89 V in the CI run of the stress bench (ss_cold worst). Three attempts are recorded above. First, en and ensplit moved to the top input of the splits' and bias stacks, with 20 fF on kit outputs that drive the project's gates ("Standard-cell internal nodes over 1.95 V", "Kit-cell outputs lifted the project's gates"). Second, the kick's and2b replaced by an and2 with an inv_1 ("Kick and2b stack at disable"). Third, the decoder's code bits spaced in time with each stack's pin order chosen to suit ("Decoder stacks at the code step"). What is left are kit-cell nodes lifted past a rail by a fast edge at their own input ("Kit-cell nodes lifted by their input edge"). A MIM on those outputs slows the kick's timed edges, and a cell's inner nodes can only be helped by slower input edges or by logic drawn from the project's own devices in place of the kit's cells, which has not been tried. The project's own devices stay within 1.95 V. Halving the stress bench's 5 ps step at ss_cold read the kit-cell pair 2.3 mV higher (2.066 V) and the project's own devices at 1.948 V as before (development run).

## CI over its CPU budget
With the model bench, its fault, the decoder flow and the `dec` truth bench added, the clean-clone CI run of commit 941b571 took 11909 CPU-seconds (198 CPU-minutes) against the 150 that let it land on a 2-core machine. The run folders' file dates had put pnoise at about 1360 s a corner, but a deck is written before it waits for a core, so those spans held waiting time. Timed one by one with seven benches at tt sharing the machine, pnoise took 501 CPU-seconds, startup 333, stress 285, tune 281, run 167, model 91 and skew 49 (development runs). The cause was the solver and the step, not the schedule: every transient ran on ngspice's Sparse 1.3 solver, tune at reltol 1e-4, and run and startup at a 5 ps step and pnoise at 3 ps, finer than their figures need. KLU for every transient (in `[spice]` of `signoff/lagrim.toml`) gave the same figures at tt, to one unit in the last digit, in 20 % less time; ngspice's default reltol in tune moved no code by more than 0.2 MHz and saved 22 to 27 %; a 10 ps step moved startup by at most 4 ps (26 % less) and run's power by 0.02 % and its duty by 0.05 points (33 % less); 5 ps in pnoise moved the estimate by at most 0.2 dB (9 to 18 % less). Four cycles a pnoise slot in place of six was refused by the bench's own drift check (0.19 to 0.22 of the steps' rms against 0.1) and is not used, and the 6 ns seeded settle stays, since the tank amplitude still moves by 0.4 % between 6 and 7.6 ns. The clean-clone CI run of commit 99c4118 then took 7638 CPU-seconds (127 CPU-minutes) and 1150 s of wall time on 8 cores, and no row's figure moved from the earlier run by more than 0.2 dB of phase noise, 0.5 MHz of frequency, 0.08 points of duty or 4 ps of start-up. A single run's CPU time on this machine moves with the host's other load: the same skew run read 31 and 45 CPU-seconds alone a few minutes apart. The plan's 3 CPU-minutes a bench run is still missed narrowly: with three benches sharing the machine at tt, startup took 183 CPU-seconds and stress 193, tune 151 (development runs); pnoise took 348 against its own 10 minutes. A 10 ps step in stress took it to 120 CPU-seconds but read the terminal peaks 4 mV low (2.026 against 2.030 V at tt), which would flatter the terminal-voltage row, so stress keeps 5 ps; a 15 ps step in startup gave a record with two rows at one time, which the post refuses, so startup keeps 10 ps.

## Buffer delay spread: the three attempts
The buffer's delay sigma read 0.58 ps at 0.42 V (20 samples at tt, development run) against the 0.5 ps budget. With mismatch left on one device group at a time (the others at mult=1e6, which removes a device's mismatch in the kit and changes nothing else), no group dominated: the converter's sense inverters gave 0.34 ps alone, mostly through the n side's PMOS that sets out's rise, the LVT predriver NMOS fighting the keepers 0.31 ps, the drivers 0.27 ps and the input pair only 0.18 ps. The groups add in power, so meeting 0.5 ps takes about a fifth of the variance out: for example the sense inverters' part cut from 0.34 to 0.22 ps, which needs about 2.4 times their gate area and slows the converter that sets the duty. Three attempts are recorded. First, scaling W and L together made it worse (0.83 ps), because at L=0.21 the converter slowed from 42 to 80 ps. Second, a W 4 output-NMOS predriver reached 0.43 ps but took the duty to 55.4 % at ss_hot, past the 55 % row. Third, wider inverters at L=0.15 (W 24 and 9), a W 8 footer and LVT predriver NMOS of W 6 and 3.2 gave 0.49 ps on the buffer bench, at a cost of 81 uA a buffer at tt, a duty of 54.3 % at ss_hot (outside the plan's 47 to 53 %) and 0.586 V of CML swing at ss_cold from 0.16 V, below the 0.6 V target. Each attempt trades one buffer target for another, so the buffer keeps its present sizes and the budget stays open at its best figure, 0.58 ps. The row that the delay spread feeds, the spacing sigma under mismatch, reads 0.74 deg against 1.5 deg.

## Decoder rebuilt from the project's own devices
The kit-cell decoder stranded inner stack nodes past a rail on single-bit code steps, which ordering its bits could not cover (see "Decoder stacks at the code step"). It is now built from inverters and transmission-gate muxes of the project's own devices, with junction areas given, so that no node sits between two series devices. The `dec` bench steps it through all 56 code-to-code changes. Five slips came on the way, each found on that bench or on `stress` at ss_hot and ff_cold (development runs).

- The first mux form took one sense of each select from the other, one inverter later. It read 2.02 V at ff_cold, with the mux node 130 mV above vdd, because the early sense injected charge through the mux gates before the late one could cancel it. Both senses now come from the filtered pin in parallel, each slowed by a MIM to the same edge, and every select drives one NMOS and one PMOS of each mux.
- The filtered pin itself, used as a select, fell 113 mV below ground under the gates it drove. The RC node is too weak for that and is used only as an inverter input.
- Two chained muxes of W = 0.5 devices settled the lines in 3.8 ns at ss_cold. Inverters now restore the level after the first mux level, and the line muxes drive the line drivers' gates directly.
- With fast drivers of equal size, t6 reached 1.978 V at ss_hot on the 0 to 7 step in `stress`, though the decoder alone passed. The core's bus puts 108 fF between neighbouring thermometer lines, so a line that switches beside a settled one pushes it past a rail by about 0.6 V times 108 fF over the line capacitance, whatever the driver. The `dec` bench now carries that coupling, every line has the same path depth, and each line driver is four slices turned on in turn through a poly ladder, which gives a slow edge and a strong hold (20 ohm down and 36 ohm up at ss_hot, 10 to 27 ps with the line's 0.52 to 0.74 pF).
- The b2 select rose 34 mV above vdd, pushed back through the line muxes' gates. Its inverters are now twice as wide, with 7 um MIMs.

The decoder then reads at most 1.915 V over the 56 steps at every corner at 1.89 V, and 1.907 V (ss_hot) and 1.915 V (ff_cold) inside the whole circuit in `stress`, where the t7 line now dips only 8.8 mV below ground at enable against 156 mV before.

## Model phase noise without the tails' flicker
The model's Leeson figure held the tanks' white noise alone and read 4 to 15 dB below the `pnoise` estimate, which at ss_cold is set by the tails' flicker noise at the centre taps. The model now adds a frequency-modulation term, L(fm) = Kf^2 S_i(fm) / (2 fm^2), with Kf the frequency's sensitivity to the three tails' current together and S_i the flicker density of the taps' mean current, whose part shared through pbias adds coherently. Four attempts are recorded (model bench, extracted core, development runs).

- Kf from the model's own ring, with a DC step of tail current, came out -1.0 to -1.5 MHz/mA, the wrong sign at tt, ss_cold and ss_hot, and put the model 3.9 to 8.7 dB off. The ring model holds its gains' phase and its tank capacitance fixed with amplitude, so it leaves out the pushing that comes through the amplitude. Each pushed run now takes its carrier from its own susceptance at the amplitude it would hold.
- With that, a DC step read 3.5 to 5.5 MHz/mA, as free-running transistor runs did, and the model read 0.2 to 3.1 dB above `pnoise`. DC pushing holds a part that settles over about a microsecond (the fixed capacitor's gate bias), which a 1 MHz offset barely sees. The push current is now stepped in after the operating point.
- Stepped in over 3.4 ns drives, the runs had not settled (2.04, 2.39 and 2.52 MHz/mA at ss_hot from 3.4, 6.8 and 10.2 ns), and the model read 2.0 to 3.75 dB low. The pushed runs now last 6.8 ns, at a 5 ps step, which matched 3 ps within 0.1 %.
- The model then reads within 1.05 to 1.68 dB of `pnoise` at tt, ss_cold and ss_hot. At ff_cold it reads 3.93 dB low (-127.93 against -124.00 dBc/Hz), and 5.54 dB low against the -122.39 dBc/Hz that `pnoise` gave there in the release run with the new decoder and kick. There the pushing nearly cancels: about +3.6 MHz/mA at fixed amplitude against about -2.8 through the amplitude. The model reads +0.12 MHz/mA and a free-running transistor step -1.3. The `pnoise` estimate's own centre-tap term is barely resolved at that corner (a step of 0.080 mrad against a reference floor of 0.041 mrad), so which of the two is nearer the truth is not settled. The ff_cold figure is listed in `signoff/pending` with its best figure.

## Kick and bias rebuilt from own devices
The kit cells of `lagrim_start` and of the bias's enable logic were lifted past a rail by their own input edges (2.03 to 2.06 V in CI, see "Kit-cell nodes lifted by their input edge"). They are now the project's own devices with junction areas. Each fast node carries at least three of its driver's gates or a MIM, the kick's pulse is a transmission gate with a pull-down, so that no node is ever left between two off devices, and the bias's or2 and and2 became a keeper and a transmission gate. What failed on the way, in order (development runs of `start` at the four corners and the four crossings, and of `stress` and `startup` at the four corners):

- With lb as the gate's data and s as its control, q reached only 0.19 to 0.76 V at ss_cold, because lb, one inverter from its RC ramp, shared its charge with q. s is the data and l the control, each through two inverters.
- MIMs on the first inverters after the RC ramps stretched their edges to about 300 ps and the pulse collapsed. An inverter on a slow ramp needs no load.
- Own inverters switch higher on the ramp than buf_1, which put tau at 99 to 103 ps at ss_hot, over T/4. The ramps' resistor steps were scaled by 0.85.
- Loads on every node (7 to 13 fF a um of driver) slowed each stage to 170 to 270 ps at ss, -40 C with low resistor and capacitor values, and no pulse came out at that crossing. With lighter, faster stages the pulses came back, but l's edge lifted q to 1.99 V at ss_cold through the gate's PMOS and its pull-down. A PMOS pull-down on lb now starts q's fall one inverter before l rises.
- A 16 um PMOS in the last stage, to hold k against the tank, read 1.98 V: qb's fast rise lifted k through the larger gate-drain capacitance. qb's pull-up is now the weak side and the last stage is 4/9.
- k4 to k6 still read 1.956 V at ss_cold: an N node is kicked while its tank already swings, and the rebound through the W = 42 kick switch lifts k while the driver's PMOS holds it. The N-side pulses are now 0.5 um of gap shorter, and the worst pair in the kick is 1.942 V (ss_cold).
- Three inverters a chain with the squared end as the gate's data, each end one stage after its ramp, kept all six pulses at the slow crossing (0.12 to 0.14 ns), but the fast first stages lifted the chain's own nodes to 1.99 V, and with MIMs on them the crossing lost its pulses again. An 18 um PMOS in the last stage widened every pulse by 0.05 ns and pulled t1n below ground under a high k (1.986 V across the kick switch at ff_cold).
- The bias's or2 of enb and hwait stranded its PMOS stack node at 2.26 V on a re-enable 1 ns after a disable. hwait alone now sets ensplit, through a W = 8 keeper that charges it within about 0.2 ns of en.

The circuit then holds every pair within 1.95 V at every corner, and the kick's timing windows (tau 39 to 87 ps, pulses 0.157 to 0.344 ns over the four corners). Two items stay open and are listed in `signoff/pending`. The kick's own devices read up to 1.942 V against the 1.92 V kept for new devices. At ss, -40 C and 1.71 V with low resistor and capacitor values, a crossing and not a locked corner, the start bench loses pulses, because the RC gap between each pulse's start and end is smallest there while the gate chains are slowest.

## Slow starts under mismatch at ss
`make startup-seeds` on commit 198f388, the first run with the own-device kick, withheld the figures of three of its 80 runs: mismatch sample 16 at ss_cold and at ss_hot and sample 4 at ss_hot. Their outputs were in the designed rotation at full swing for only the last 5 to 9 cycles of the 14 ns record, against the 10 that the post asks for, so those starts took about 10 to 12 ns. The other 77 runs started in 3.2 to 8.8 ns, against 2.6 to 8.1 ns with the kit-cell kick. The same draw is slow at both ss corners and at both codes, which points at the kick or the bias rather than at the tanks, but it has not been traced. The item is listed in `signoff/pending`. `make startup-seeds` on commit 1763aba, after the power-up mend, again withheld three of 80 (samples 1 and 5 at ss_cold, code 7, and 18 at ss_hot, code 0, each good for the last 9 cycles, a start near 10 ns); the bias devices added for the power-up shift the fixed-seed mismatch draws, so these are other draws than before, and sample 4 at ss_hot now starts in 6.1 ns.

## Split sweep's phase noise on the schematic core
`make sweep-split` on commit 198f388 ran `pnoise` at every split on the schematic core. Its run at the top split with the ring failed the bench's own check (the reference run's floor was 10.7 % of the smallest step that matters, against 10 %), so that point is missing from the record and the plot. The other points read -121.5, -126.2 and -121.2 dBc/Hz with the ring and nearly the same with Cc to ground, a dip of 5 dB at the default split that the model does not show, while the extracted core reads -115.0 dBc/Hz there. Neither was looked into in this version.

## Kick into ringing tanks at a re-enable
A re-enable 1.0 to 2.0 ns after a disable, with the tanks at full swing at code 0 and 1.89 V, lifted the kick gate k1 to 1.973 V at ss_cold and 1.948 V at ss_hot, and pulled stage 1's coupling source 70 mV below ground at ff_cold (1.960 V across its split footer), against 1.95 V (`reenable` bench on commit c8b6995, extracted core). ready fell about 1 ns after en and rose again with the tails 1.3 to 2 ns after the re-enable, so the kick fired while the tanks still rang at 50 to 170 mV and grew. Each switch then pulled a node that was already swinging, and the node's rebound through the W = 42 switch lifted k while its driver held it. The stress bench had re-enabled only after 10 ns, when the tanks are down to about 1 mV, and the startup bench's re-enable after 1 ns judges no terminal pair.

The kick now re-arms only once the tanks have rung down. Its first inverter pulls readyb up through 43 kohm into 0.1 pF, so launch falls 3.5 to 7.0 ns after ready (start bench, four corners), and a re-enable before that fires no kick. The tanks then grow again from their ringing, which is in the designed rotation. Two slips came on the way (development runs). With 0.2 pF on readyb and the same pull-down, the first kick came 0.1 ns later, and the burst case of the startup bench at ss_cold took 8.4 ns against 6.7 ns; with 0.1 pF and a W = 4 pull-down the first kick comes 17 to 38 ps later than before (`bias` bench, four corners), because the larger pull-down gate slows ready a little. The `bias` and `start` benches now re-enable once after a 10 ns disable, which kicks, and once after a 1 ns disable, which must not. The resistor's far end, held by the resistor alone, was pushed 62 mV below ground by ready's edge through the PMOS's gate-drain capacitance (1.952 V in `stress` at ff_cold), and a 20 fF MIM now holds it. A scan of disables of 3.0 to 9.0 ns in 0.5 ns steps, each after 7 ns at full swing at code 0 and 1.89 V (development runs at the four corners, before that MIM), found no kick up to 3.5 ns at tt, 4.5 ns at ss_cold and 5.0 ns at ss_hot, and a kick at every step at ff_cold. The first kicks of each scan were partial (k1 alone, or k4 short of the rail), and every kick met tanks ringing below 60 mV. The kick gates read at most 1.932 V, and the rotation was the designed one after every re-enable. After 5.0 ns at ss_hot, the longest disable with no kick, the tanks grew from 8 mV of ringing to 0.33 V of their 0.46 V within the 7 ns before the next disable.

## Phase-noise estimate unsettled at ff_cold
The first CI run with the re-arming kick stopped `pnoise` at ff_cold: the centre tap's phase step read -0.108 mrad, where the release run had read +0.080 mrad, and it still drifted at the end of the gap by 0.14 of the bench's limit. Nothing in the kick moves in that seeded run (ready, readyb and launch hold their levels, development run), and with the kick cell of the release the bench read the release's -122.39 dBc/Hz again. At ff_cold the tap's step nearly cancels, and the bench's reference floor there, 0.057 mrad at a 5 ps step against 0.007 mrad at tt, was as large as half the step, so a circuit change that moves no node in the run still moved the step through ngspice's time steps. A 3 ps step takes the floor to 0.019 mrad and the tap step to -0.081 mrad, settled within 0.011 of the limit, and the estimate to -123.93 dBc/Hz. reltol 2e-5 at 5 ps gave a floor of 0.030 mrad and -125.5 dBc/Hz at 1.6 times the CPU time (development runs at ff_cold). `pnoise` now runs at 3 ps at every corner. The spread of these three figures is why the ff_cold estimate is marked unresolved.

## CI over its CPU budget on a slow day
The clean-clone CI run of commit 615d26d took 15428 CPU-seconds (257 CPU-minutes) against the 150 that let it land on a 2-core machine. The same `skew` run took 84 CPU-seconds that day, on the commit before this change as on this one, against 31 to 49 CPU-seconds in earlier runs, so most of the rise is the host's speed, not the work. The work did grow: the `reenable` bench takes 306 CPU-seconds at tt (that day), and `pnoise` at 3 ps about 9 to 18 % more than at 5 ps. Nothing has yet been taken out to bring the run back under the budget, and it is listed in `signoff/pending`.

## No kick after a power-up
The startup row was missed after a power-up (`powerup` bench on commit 78efc15: supply and reference ramped from 0 in 2 ns, code 7, en tied high or raised 2, 5 and 10 ns after the ramp). At ss_hot three of the four cases had no start within the 45 ns record and the fourth took 34.9 ns; at ss_cold the tied case had none. Every other bench starts from an operating point with the supply up and en low, where ready is low and the kick armed. At a power-up the 100 uA reference charges ibias and the buffers' nbuf for about 12 ns (ss_hot), and nb, the detector's reference, stays near 0.2 V till then. With neither current on, det sat near 1 V, and pbias's lag behind the ramp lifted it further, so ready rose with the supply whether en was high or low. readyb was pulled low, launch rose with the supply and the kick was spent during the ramp. When the tails came on, ready dipped for only 3 ns, too short to re-arm the kick through 43 kohm and 0.1 pF, so no kick fired and the tanks grew from nothing.

The first gate after det is now a NAND of det and nb, so ready waits for the reference, and readyb's 0.1 pF goes to vdd, so the kick starts armed. Two attempts failed first (development runs at ss_hot). A W = 0.42, L = 8 NMOS with its gate on vdd, holding det low, let ready rise for 2 ns at the end of the ramp: pbias's lag let the replica beat it. An L = 20 one made the initial operating point fail at 105 C. An NMOS on det gated from an inverter on nb was too slow: the inverter's weak pull-up left its output low through the ramp. In the NAND, an L = 0.15 NMOS on nb leaked enough at nb = 0.25 V and 105 C to lift ready to 0.67 V during the ramp; the L = 0.5 NMOS of the nb diode's length keeps ready below 0.2 V. At W = 1 that NMOS was too weak to hold the stack when det fell at a disable: readyb dipped 50 mV below ground (1.940 V across its pull-up in `stress` at ss_cold, against 1.916 V for the whole bias before), and ready came 70 to 110 ps later than before (`bias` bench). At W = 4, with its pull-up at L = 0.5, ready comes within 30 ps of before, readyb dips about as far as with the plain inverter in the `bias` bench, and ready stays below 0.15 V through the ramp (0.143 V at ff_cold).

The bench then found a second fault, in the buffer, at ss_cold with en tied high: the tanks ran from 20 ns, but the outputs dropped out from 34 to 44 ns. The buffer's bias capacitors were split against its divider (0.8 pF to vdd, 1.8 pF to vss), so the supply's ramp put the bias at 0.31 vdd, and the divider's 90 ns time constant brought it toward 0.66 vdd only slowly. At an enable after the supply is up, the buffer's window stiffens the bias, but with en tied high its hold capacitor starts empty and the window never opens. The capacitors are now split as the divider (1.8 pF to vdd, 0.9 pF to vss), so the bias comes up at 0.64 vdd with the supply.

## Disable at some phases of the tanks lifted a buffer's output NMOS gate
The `disable` bench (en from the kit's buf_2 falling at eight points over one period of code 0, 2 ps step, 1.89 V) read 1.9517 V at ss_cold on commit 1354eaa: the gate of a buffer's output NMOS (pull_down_gate to vss), in a buffer whose output was low at the disable. The `stress` and `reenable` benches disable at a few fixed instants and read 1.945 V there. switch_on opened the tail switch within 60 ps, and the pair took one last stroke past its running swing: cml fell to 0.81 V against 0.93 V in running, the sense followed it to 0.35 V, and the square wave rose from 0.15 to 1.57 V in 48 ps. Through the gate-drain capacitance of the predriver's PMOS that edge lifted the node 62 mV above vdd before the predriver's NMOS took it down; the W 4 keeper does not hold it. In running the same node peaks at 1.941 V.

On a one-buffer copy of the bench (sine inputs, 16 disable points, ss_cold, 1.89 V; 1.950 V there), holding the tail switch on took the peak to 1.945 V, while holding the footer on or leaving out the square holds changed nothing, so the switch's fast opening is the cause. The tail switch's gate now follows switch_on through 1.5 kohm into 400 fF, with a time constant of 0.4 to 0.8 ns, and the tail current dies after the converter has parked: 1.9463 V on that node at ss_cold and 1.9467 V for the row, set by the buffer's enable node, which this change does not touch. With 208 fF the ripple at twice the clock rate lifted the new node to 1.927 V at ff_cold after enable, over the 1.92 V kept for new devices; 400 fF holds it to 1.911 V. Two other mends were tried and not taken (development runs). A W 1 NMOS in switch_on's driver slowed all of switch_on's fall: 1.9467 V for the row, but the outputs ran on for 1.3 to 1.5 ns after the disable, and the lost gate capacitance let a re-enable lift switch_off to 1.956 V until its MIM grew from 9 to 27 fF. A W 5 keeper on the node took 6 mV off in running and at the disable on the one-buffer bench, but it fights the predriver's NMOS harder, which sets the duty and the delay spread.
