* Start-up kick
.subckt lagrim_start en k1 k2 k3 k4 k5 k6 vdd vss

* The gates are the project's own MOS with junction areas. A node driven by a fast edge
* carries a load of at least three of its driver's own gates (a MIM where the next stage
* is lighter), because the input edge otherwise lifts the output past a rail through the
* gate-drain capacitance before the other device conducts (the kit's inv_1 with one gate
* on it reached 2.06 V at 1.89 V). A node driven from a slow RC ramp needs no such load.

* launch once the bias reports the tails on
* The bias raises its ready output at three quarters of the tail current, shortly
* before the tails settle at every corner, so the gate delays here are the whole wait.
* Wn=4 Wp=8 on launch because it drives twelve RC branches.
xrbn readyb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* re-arm only once the tanks have rung down
* ready falls about 1 ns after en, while the tanks still ring at 0.5 V, and a kick into
* a ringing tank lifted k past 1.95 V. readyb therefore rises through 43 kohm into
* 0.1 pF and drops launch 4 to 8 ns after en falls, when the ringing is below about
* 60 mV. After a shorter disable launch stays high, and the tanks grow again from their
* ringing in the designed rotation with no kick. The W=4 pull-down keeps readyb's fall
* fast, so the first kick comes only 17 to 38 ps later than with the unloaded unit
* inverter; with 0.2 pF here it came 0.1 ns later, and the startup bench's burst case at
* ss_cold took 8.4 ns, not 6.7.
xrbp rearm en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrr rearm readyb vss sky130_fd_pr__res_high_po W=0.35 L=42
* 20 fF: ready's fall pushed rearm 60 mV below ground through the PMOS's gate-drain
* capacitance, with only the resistor to hold it
xcrearm rearm vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
* to vdd, so that at a power-up readyb rises with the supply and the kick is armed
xcr readyb vdd sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xlaunchn launch readyb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xlaunchp launch readyb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* space the six pulses and end each one
* Order P1 P2 P3 N1 N2 N3, each tau after the one before, so the n side follows its
* p side by half a period.
* Poly and MIM move about 30 % with the corner against 2 to 4x for a gate chain, so tau
* comes from RC branches: equal MIMs, resistors in steps, the starts d1..d6 tau apart.
* Each end e1..e6 lies a fixed RC after its start, so the pulse lasts about half a period,
* where it puts most of its charge into the tank's fundamental. The gap is 4.85 um of
* resistor for the first pulse and grows by about 0.15 um a pulse, because the slower
* ramps of the later branches give shorter pulses for the same gap. The N-side gaps are
* 0.5 um shorter: an N node is kicked while its tank already swings, and its rebound
* through the kick switch lifted k past 1.95 V at ss_cold with the longer pulse.
xr1 launch d1 vss sky130_fd_pr__res_high_po W=0.35 L=1.6
xr2 launch d2 vss sky130_fd_pr__res_high_po W=0.35 L=3.0
xr3 launch d3 vss sky130_fd_pr__res_high_po W=0.35 L=4.4
xr4 launch e1 vss sky130_fd_pr__res_high_po W=0.35 L=6.45
xr5 launch e2 vss sky130_fd_pr__res_high_po W=0.35 L=7.95
xr6 launch e3 vss sky130_fd_pr__res_high_po W=0.35 L=9.5
xr7 launch d4 vss sky130_fd_pr__res_high_po W=0.35 L=6.0
xr8 launch d5 vss sky130_fd_pr__res_high_po W=0.35 L=7.7
xr9 launch d6 vss sky130_fd_pr__res_high_po W=0.35 L=9.5
xr10 launch e4 vss sky130_fd_pr__res_high_po W=0.35 L=10.75
xr11 launch e5 vss sky130_fd_pr__res_high_po W=0.35 L=12.6
xr12 launch e6 vss sky130_fd_pr__res_high_po W=0.35 L=14.55
xc1 d1 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xc2 d2 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xc3 d3 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xc4 e1 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xc5 e2 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xc6 e3 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xc7 d4 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xc8 d5 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xc9 d6 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xc10 e4 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xc11 e5 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xc12 e6 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1

* one pulse per stage node
xpulse1 d1 e1 k1 vdd vss lagrim_start_pulse
xpulse2 d2 e2 k2 vdd vss lagrim_start_pulse
xpulse3 d3 e3 k3 vdd vss lagrim_start_pulse
xpulse4 d4 e4 k4 vdd vss lagrim_start_pulse
xpulse5 d5 e5 k5 vdd vss lagrim_start_pulse
xpulse6 d6 e6 k6 vdd vss lagrim_start_pulse
.ends

* One kick pulse, from the rise of its start d to the rise of its end e
* The pulse q = s AND NOT l comes from a transmission gate that passes s until l rises
* and a pull-down that holds q low from then on, so that no node is ever left between
* two off devices. Start and end go through equal two-inverter chains, so their gate
* delays cancel in the width.
.subckt lagrim_start_pulse d e k vdd vss

* square the start
* The first inverter of each chain sees a slow RC ramp and needs no load of its own.
* s and l carry equal 3 um MIMs: s rose 40 mV over vdd at a disable with 2 um, and a
* load on one chain alone moves the pulse width by 0.08 ns.
xsbn sb d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsbp sb d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn s sb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp s sb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcs s vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1

* square the end
xlbn lb e vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlbp lb e vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln l lb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlp l lb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcl l vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1

* pass s onto q until l rises
* The PMOS pull-down on lb starts q's fall one inverter before l rises. Without it,
* l's edge lifted q to 1.99 V at ss_cold through the gate's PMOS and the pull-down.
xqn s lb q vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xqp s l q vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xqo q l vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xqe q lb vss vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* drive the kick gate, about 90 fF
* qb's pull-up is the weaker side, so that its rise at the pulse's end is slow enough
* not to lift k through the last stage; a 16 um PMOS with a fast qb read 1.98 V.
xqbn qb q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqbp qb q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xkn k qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xkp k qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=9 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16
.ends
