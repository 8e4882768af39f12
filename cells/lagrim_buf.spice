* LAGRIM output buffer
.subckt lagrim_buf inp inn out nbuf en vdd vss
XMEI enable_n en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEP enable_n en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBS divider_top enable_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRBT divider_top bias vss sky130_fd_pr__res_high_po_0p35 L=13.2
XRBB bias vss vss sky130_fd_pr__res_high_po_0p35 L=26.5
XCB bias divider_top sky130_fd_pr__cap_mim_m3_1 W=21 L=21 MF=1
XCIP inp gate_p sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCIN inn gate_n sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XRIP gate_p bias vss sky130_fd_pr__res_high_po_0p35 L=11.9
XRIN gate_n bias vss sky130_fd_pr__res_high_po_0p35 L=11.9
XMTN tail_gate en nbuf vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTP tail_gate enable_n nbuf vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTO tail_gate enable_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT1 source tail_gate vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT2 source tail_gate vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT3 source tail_gate vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT4 source tail_gate vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT5 source tail_gate vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT6 source tail_gate vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT7 source tail_gate vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMIP cml_n gate_p source vss sky130_fd_pr__nfet_01v8 L=0.2 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XMIN cml_p gate_n source vss sky130_fd_pr__nfet_01v8 L=0.2 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XRLN vdd cml_n vss sky130_fd_pr__res_high_po_2p85 L=10.3
XRLP vdd cml_p vss sky130_fd_pr__res_high_po_2p85 L=10.3
XCS cml_n level sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XRF edge level vss sky130_fd_pr__res_high_po_1p41 L=34.3
XMSH sense_supply enable_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XMSP edge level sense_supply vdd sky130_fd_pr__pfet_01v8 L=0.15 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMSN edge level vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XMSO edge enable_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCSD cml_p level_dummy sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XMDDP vdd level_dummy vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMDDN vss level_dummy vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XRFD level_dummy bias vss sky130_fd_pr__res_high_po_0p35 L=50
XMPP predrive edge vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMPN predrive edge vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMDP out predrive vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMDN out predrive vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
XCN2 cml_n predrive sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
.ends
