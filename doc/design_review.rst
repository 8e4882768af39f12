Design review
=============

Each finding of the four design reviews, each case of the second review and three faults found
after the first release (F1 to F3), with its fix, the run or test that shows it and where it stands. The sign-off run is ``signoff run
signoff/lagrim.toml`` on a clean clone of this version (``.ci/run``); it simulates the core
(three stages, the ring and three banks) from its extracted layout, with parallel fingers merged,
and every other block on its schematic. The core row comes from ``signoff run
signoff/lagrim_core.toml`` on the extracted core alone.

.. list-table::
   :header-rows: 1
   :widths: 8 30 30 16 16

   * - id
     - failing case
     - fix
     - shown by
     - status
   * - R1.1
     - Coupling devices gated by the same-side node of the previous stage let the 0/180 stage
       mode win.
     - Phasor rule in ``lagrim_core``: P(k) is gated from N(k-1), stage 1's P side from P3.
     - ``run``; planted fault ``coupling_sign``
     - shown: six outputs in the designed rotation at every corner; the fault fails
       ``function_typical``
   * - R1.2, R2.1, R3.1
     - Binary bank steps exceed 70 MHz, and corner spread moves the frequency 5 to 6 %.
     - Thermometer decoder, seven branches for equal steps, fixed capacitance as MIM in series
       with an inverted NMOS gate.
     - ``tune`` at every corner
     - met at every corner with the core extracted (README)
   * - R1.3
     - A DC-coupled NMOS buffer has no headroom at the tank's mean.
     - AC-coupled cascoded CML buffer with its own input bias.
     - ``run``, ``buf``
     - met: full swing and duty 48.0 to 50.8 % at every corner
   * - R1.4, R2.2
     - Starts from enable with silent devices start from rounding error.
     - Fixed-seed trrandom noise on every tank node; figures only after the amplitude held and
       the rotation is right.
     - ``run``, ``startup``, ``stress``; pytest
     - done
   * - R1.5, R2.5
     - Off bank branches swing outside the rails.
     - Off branch nodes held at the tank mean through 50 kohm to the centre tap.
     - ``stress`` names two branch nodes
     - branch nodes stay within -0.18 to 1.33 V at 1.89 V
   * - R2.3
     - At the lowest split the rotations differ by a few percent in gain.
     - Coupling lag; the opposite rotation is now entered from no enable (R4.1, R5.1).
     - ``startup`` (burst cases), ``reverse``
     - the opposite rotation holds for 40 ns at every corner and code of ``make reverse-record``
       except ss_hot at code 7, which found no steady state; every case of ``startup`` at every corner in CI and all 160 starts of
       ``make startup-seeds`` (commit 1763aba) end in the designed rotation
   * - R2.4
     - A seeded bench prints a frequency for a dying oscillation.
     - Amplitude held within 10 % and the designed rotation before any figure.
     - ``lagrim.phase`` and its pytest cases
     - done
   * - R3.2, S2.2
     - 50 fF on one node gives 5.5 to 5.9 deg with Cc = 0.2 pF; the budget omitted the in-phase
       amplitude term.
     - Cc = 0.65 pF and a coupling share of 20 % at the default split.
     - ``skew``
     - met at every corner with the core extracted (README); both terms are in ``lagrim/model.py``,
       whose ``model`` bench agrees with the transistors within 0.76 deg (``model_agreement``)
   * - R3.3
     - Swing, current and power disagree.
     - 3 nH, 4 mA a stage.
     - ``run``
     - met at tt (README)
   * - R3.4
     - A 30-sample sigma reads 21 % high one time in twenty.
     - True sigma budget 1.24 deg.
     - ``mismatch`` row; ``make mismatch-long``
     - met over 30 samples in CI (README); 0.70 deg over 300 samples at tt (``make mismatch-long``,
       ``doc/records.md``)
   * - R3.5, R4.8
     - CI over an hour; on a 2-core machine over its 120 minutes.
     - Seeded starts, short ISF decks, KLU for every transient and each bench's step set to
       what its figures need; CI within 150 CPU-minutes.
     - ``.ci/run`` prints wall and CPU time; ``doc/failures.md``, "CI over its CPU budget"
     - open: the clean-clone run of commit bb8c4cd took 1835 s of wall time and 200 CPU-minutes
       on 8 cores, about 29 of them in the ``disable`` bench; listed in ``signoff/pending``
   * - S2.1, R4.1, R5.1
     - The opposite rotation is a stable state and the burst had a head start while the tails
       came on 7 to 13 ns after en; sequenced tails do not set the rotation.
     - All tails together from a fast 1.6 mA diode (1.8 to 2.7 ns after en), then, once a
       replica tail reports them on, ``lagrim_start`` kicks P1, P2, P3, N1, N2 and N3 tau apart
       through W=42 switches; a wider P-only kick did not win.
     - ``startup`` (seven cases), ``start``, ``bias``
     - startup row in the README at every corner, the burst cases included; tau 44 to 88 ps
       over the corners, inside T/12 to T/4
   * - R4.2, R5.2, R5.5
     - Buffer tails starved at ss_cold; AC-coupled gates pushed outside the rails at enable;
       overshoot above vdd; no amplitude margin at code 7.
     - Tail gates on nbuf, a switch above the tail, coupled gates held at bias from en falling to
       8 to 14 ns after it rises, tanks parked near their running level, no cancelling
       capacitors.
     - ``run``, ``buf``, ``stress``, ``tune``
     - function and duty met at every corner; every pair within 1.936 to 1.945 V at 1.89 V in the
       CI run of commit bb8c4cd (R6.1);
       code-7 amplitude 0.221 V at ss_hot, 38 % over the 0.16 V from which ``buf`` gives full
       swing at every corner and crossing (README)
   * - R4.3
     - The kit's gate capacitor has no channel loss, so the fixed capacitor's Q is 21 by hand.
     - Fixed-capacitor NMOS at L = 0.4, W = 500 (sized for the drawn core): Q about 105 at tt
       and 65 at ss_hot, code 0, by hand.
     - README
     - done
   * - R4.4
     - Correlated inductor noise is counted as independent in the phase-noise estimate.
     - One ``.noise`` output a bias point, the sum of the held nodes' currents weighted by each
       node's ISF; the flicker part weighted by each node's ISF mean.
     - ``pnoise``; pytest ``tests/test_coherent.py``
     - done: the white part falls 2.6 to 3.0 dB and the flicker part, from the bias line shared
       by the three tails, rises 4.5 to 5.3 dB (development runs); -110.8 dBc/Hz at ss_cold, the
       worst corner, in CI on the extracted core (README)
   * - R4.5
     - ``stress`` covered only the first enable.
     - Enable at code 0, steps 0 to 7 to 4, disable and re-enable at 1.89 V, every MOS, MIM and
       resistor pair.
     - ``stress``; own row ``rotation_after_steps``
     - six outputs in the designed rotation after the last step at every corner
   * - R4.6
     - Split settings 2 and 3 read 32 and 33 %.
     - Coupling pair W = 48 and a fourth footer on s0 and s1 together.
     - ``split``
     - 9.4, 18.5, 27.5 and 36.5 % at tt, distinct and monotonic at every corner and crossing
       (``make blocks``, ``make crossings``)
   * - R4.7, R5.3
     - No figure for the ring's symmetry; node capacitances within 2 % allow 3 to 6 deg.
     - Core row at most 0.5 deg; tank nodes within 5 fF; bottom plates in ring order.
     - ``signoff/lagrim_core.toml``, ``make node-caps``
     - extracted: 0.125 to 0.135 deg over three corners in CI; nodes within 1.9 fF
   * - R4.9
     - The phase extractor accepts a dropped pulse, an unlocked stage, outputs that die and a
       record cut short.
     - One common frequency pulse for pulse, a bound on the spread of per-cycle lags, good cycles
       to the end of the record, the bench's stop time and a whole last line.
     - pytest cases in ``tests/test_phase.py``
     - done
   * - R5.4
     - A 5 ns gap tested only bias recovery.
     - Re-enable 1 ns after a disable, while the tanks still ring.
     - ``startup`` case ``c7_again``
     - in the designed rotation at every corner
   * - R6.1, R6.8
     - Kit-cell outputs and inner nodes of the kick and the bias were lifted past vdd by their own
       input edges (2.064 V at ss_cold in ``xstart.xlb1``); the kit's cell netlists carry no
       junction areas. The project's own devices read 1.937 to 1.948 V.
     - The kick and the bias's enable logic rebuilt from the project's own devices with junction
       areas: loaded nodes, a transmission gate with a pull-down for each pulse, the kick re-timed
       with the loads in place; new or changed devices are held to 1.92 V.
     - ``stress`` at every corner; ``start`` and ``bias`` (``make blocks``); ``doc/failures.md``,
       "Kick and bias rebuilt from own devices"
     - met: every pair within 1.95 V at every corner in the CI run of commit bb8c4cd
       (worst 1.945 V, an unchanged buffer's enable node, 5 mV of margin); the kick's new devices
       reach 1.941 V against the 1.92 V target (``signoff/pending``); the kick loses pulses at
       one range crossing (``signoff/pending``)
   * - R6.2
     - The kit-cell decoder strands stack nodes past a rail on single-bit code steps (2.36 V at
       ff_cold over the 56 steps).
     - Decoder rebuilt from inverters and transmission-gate muxes of the project's own devices;
       the ``dec`` bench steps it through all 56 code-to-code changes with its bank-switch loads
       and the bus's line-to-line coupling.
     - own row ``decoder_terminal_voltage`` (``dec`` at every corner, 1.89 V); ``decoder_truth``
     - met: 1.907 to 1.915 V over the 56 steps at the four corners, no wrong code (release run of
       commit 38fdeab)
   * - R6.3
     - The model's Leeson form had no flicker term and read 4 to 15 dB below the ISF estimate.
     - A 1/f^3 term from df/dI of the tails (two stepped, driven runs) and the taps' flicker from
       ``.noise``, the part shared through pbias summed coherently.
     - ``model`` against ``pnoise``; pytest ``tests/test_pushing.py``
     - within 1.2 to 1.6 dB of ``pnoise`` at tt, ss_cold and ss_hot; 4.1 dB below it at ff_cold,
       where the pushing nearly cancels, after four attempts (``signoff/pending``)
   * - R6.4
     - With a fine-tuning varactor, the coarse rows cannot hold at both ends of vtune.
     - Coarse rows judged at mid vtune; at the ends, each code's fine range at least 1.25 times
       its step.
     - ``fine`` bench (planned)
     - planned with the fine-tuning input, not built in this version
   * - R6.5
     - Doubling Cc halves only the ring's quadrature term; the in-phase term stays near 2 deg.
     - Rejected: Cc stays 0.65 pF and the 2 deg stretch row stays printed and unmet.
     - ``skew`` (stretch row printed)
     - rejected
   * - R6.6
     - ``make run`` on a fresh clone stopped for want of the extracted core.
     - Every make target that simulates the core builds the extraction first.
     - ``make run`` on a fresh clone with an empty HOME
     - done: ``make run`` on a fresh clone of commit ba400bd with an empty HOME built the
       extracted core and printed six good outputs at tt (40.93 mW)
   * - R6.7
     - The tanks' first swing pushed the t7 line 156 mV below ground through six bank switches.
     - Line drivers of four slices on a poly ladder, 20 ohm down and 36 ohm up at ss_hot against
       0.52 to 0.74 pF of line.
     - ``stress`` at ss_hot
     - met: the thermometer lines stay within -8.9 mV and 1.908 V through the stress sequence at
       every corner (release run of commit 38fdeab)
   * - F1
     - A re-enable 1 to 2 ns after a disable kicked ringing tanks: k1 at 1.973 V (ss_cold).
     - The kick re-arms 3.5 to 7.0 ns after ready falls.
     - own row ``reenable_terminal_voltage``
     - met: 1.936 to 1.945 V (CI run of commit bb8c4cd)
   * - F2
     - After a power-up ready rose with the supply, spending the kick; no start at ss_hot.
     - ready waits for the reference; kick starts armed; buffer bias capacitors split as divider.
     - own row ``startup_after_powerup``
     - met: 15.3 to 18.6 ns (CI run of bb8c4cd)
   * - F3
     - A disable at some tank phases lifted a buffer's output NMOS gate to 1.952 V (ss_cold).
     - The tail switch opens through an RC.
     - own row ``disable_terminal_voltage``
     - met: 1.936 to 1.947 V (CI run of bb8c4cd)
