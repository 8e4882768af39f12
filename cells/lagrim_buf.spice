* LAGRIM output buffer
.subckt lagrim_buf inp inn out nbuf en vdd vss

* invert enable
XMEI enable_n en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEP enable_n en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* input bias divider
XMBS divider_top enable_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRBT divider_top bias vss sky130_fd_pr__res_high_po_0p35 L=23.5
XRBB bias vss vss sky130_fd_pr__res_high_po_0p35 L=38

* couple the tank nodes
XCIP inp gate_p sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1
XCIN inn gate_n sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1
XRIP gate_p bias vss sky130_fd_pr__res_high_po_0p35 L=20.5
XRIN gate_n bias vss sky130_fd_pr__res_high_po_0p35 L=20.5

* gate the tail mirror
XMTN tail_gate en nbuf vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTP tail_gate enable_n nbuf vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTO tail_gate enable_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail, eight mirror units
XMT1 source tail_gate vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT2 source tail_gate vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT3 source tail_gate vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT4 source tail_gate vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT5 source tail_gate vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT6 source tail_gate vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT7 source tail_gate vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT8 source tail_gate vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* differential pair
XMIP cml_n gate_p source vss sky130_fd_pr__nfet_01v8 L=0.25 W=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
XMIN cml_p gate_n source vss sky130_fd_pr__nfet_01v8 L=0.25 W=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
XRLN vdd cml_n vss sky130_fd_pr__res_high_po_1p41 L=2.5
XRLP vdd cml_p vss sky130_fd_pr__res_high_po_1p41 L=2.5

* couple into the self-biased inverters
XCSA cml_n level_a sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1
XCSB cml_p level_b sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1

* self-biased inverter, true side
XRFA1 edge_a feedback_a vss sky130_fd_pr__res_high_po_0p35 L=21
XRFA2 feedback_a_switched level_a vss sky130_fd_pr__res_high_po_0p35 L=21
XMFAN feedback_a en feedback_a_switched vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFAP feedback_a enable_n feedback_a_switched vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSAU level_a en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSAP edge_a level_a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMSAN edge_a level_a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* self-biased inverter, complement side
XRFB1 edge_b feedback_b vss sky130_fd_pr__res_high_po_0p35 L=21
XRFB2 feedback_b_switched level_b vss sky130_fd_pr__res_high_po_0p35 L=21
XMFBN feedback_b en feedback_b_switched vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFBP feedback_b enable_n feedback_b_switched vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSBD level_b enable_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSBP edge_b level_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMSBN edge_b level_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* cross-couple the two sides
XMXAP edge_b edge_a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXAN edge_b edge_a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXBP edge_a edge_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXBN edge_a edge_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* load the complement side alike
XMQP predrive_b edge_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMQN predrive_b edge_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* predriver
XMPP predrive edge_a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMPN predrive edge_a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* driver
XMDP out predrive vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMDN out predrive vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
.ends
