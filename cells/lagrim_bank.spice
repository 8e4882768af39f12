* Switched-capacitor tuning bank
* Seven thermometer branches a side; branch k adds the step from code k-1 to k.
* Steps grow toward code 7 so that the frequency steps stay equal (f goes as C^-1/2).
* Switch W tracks the branch MIM at 200 um/pF; a branch measures Q = 21 on and off
* An off branch node sits at the tank mean through 50 kohm to ct, so its swing
* stays inside 0..1.95 V; an on branch is held at ground by its switch.
.subckt lagrim_bank p n t1 t2 t3 t4 t5 t6 t7 ct vss

* branch 1, 130 fF
xcp1 p p1 sky130_fd_pr__cap_mim_m3_1 W=7.91 L=7.91 MF=1
xmp1 p1 t1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=26 nf=4 ad=3.77 as=5.655 pd=27.16 ps=40.74
xrp1 p1 ct vss sky130_fd_pr__res_high_po W=0.35 L=53
xcn1 n n1 sky130_fd_pr__cap_mim_m3_1 W=7.91 L=7.91 MF=1
xmn1 n1 t1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=26 nf=4 ad=3.77 as=5.655 pd=27.16 ps=40.74
xrn1 n1 ct vss sky130_fd_pr__res_high_po W=0.35 L=53

* branch 2, 141 fF
xcp2 p p2 sky130_fd_pr__cap_mim_m3_1 W=8.25 L=8.25 MF=1
xmp2 p2 t2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=28 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
xrp2 p2 ct vss sky130_fd_pr__res_high_po W=0.35 L=53
xcn2 n n2 sky130_fd_pr__cap_mim_m3_1 W=8.25 L=8.25 MF=1
xmn2 n2 t2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=28 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
xrn2 n2 ct vss sky130_fd_pr__res_high_po W=0.35 L=53

* branch 3, 152 fF
xcp3 p p3 sky130_fd_pr__cap_mim_m3_1 W=8.55 L=8.55 MF=1
xmp3 p3 t3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=30.5 nf=4 ad=4.422 as=6.634 pd=31.66 ps=47.49
xrp3 p3 ct vss sky130_fd_pr__res_high_po W=0.35 L=53
xcn3 n n3 sky130_fd_pr__cap_mim_m3_1 W=8.55 L=8.55 MF=1
xmn3 n3 t3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=30.5 nf=4 ad=4.422 as=6.634 pd=31.66 ps=47.49
xrn3 n3 ct vss sky130_fd_pr__res_high_po W=0.35 L=53

* branch 4, 164 fF
xcp4 p p4 sky130_fd_pr__cap_mim_m3_1 W=8.89 L=8.89 MF=1
xmp4 p4 t4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=32.5 nf=4 ad=4.712 as=7.069 pd=33.66 ps=50.49
xrp4 p4 ct vss sky130_fd_pr__res_high_po W=0.35 L=53
xcn4 n n4 sky130_fd_pr__cap_mim_m3_1 W=8.89 L=8.89 MF=1
xmn4 n4 t4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=32.5 nf=4 ad=4.712 as=7.069 pd=33.66 ps=50.49
xrn4 n4 ct vss sky130_fd_pr__res_high_po W=0.35 L=53

* branch 5, 178 fF
xcp5 p p5 sky130_fd_pr__cap_mim_m3_1 W=9.28 L=9.28 MF=1
xmp5 p5 t5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=35.5 nf=4 ad=5.147 as=7.721 pd=36.66 ps=54.99
xrp5 p5 ct vss sky130_fd_pr__res_high_po W=0.35 L=53
xcn5 n n5 sky130_fd_pr__cap_mim_m3_1 W=9.28 L=9.28 MF=1
xmn5 n5 t5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=35.5 nf=4 ad=5.147 as=7.721 pd=36.66 ps=54.99
xrn5 n5 ct vss sky130_fd_pr__res_high_po W=0.35 L=53

* branch 6, 194 fF
xcp6 p p6 sky130_fd_pr__cap_mim_m3_1 W=9.69 L=9.69 MF=1
xmp6 p6 t6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=38.5 nf=4 ad=5.582 as=8.374 pd=39.66 ps=59.49
xrp6 p6 ct vss sky130_fd_pr__res_high_po W=0.35 L=53
xcn6 n n6 sky130_fd_pr__cap_mim_m3_1 W=9.69 L=9.69 MF=1
xmn6 n6 t6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=38.5 nf=4 ad=5.582 as=8.374 pd=39.66 ps=59.49
xrn6 n6 ct vss sky130_fd_pr__res_high_po W=0.35 L=53

* branch 7, 204 fF
xcp7 p p7 sky130_fd_pr__cap_mim_m3_1 W=9.94 L=9.94 MF=1
xmp7 p7 t7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=41 nf=4 ad=5.945 as=8.917 pd=42.16 ps=63.24
xrp7 p7 ct vss sky130_fd_pr__res_high_po W=0.35 L=53
xcn7 n n7 sky130_fd_pr__cap_mim_m3_1 W=9.94 L=9.94 MF=1
xmn7 n7 t7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=41 nf=4 ad=5.945 as=8.917 pd=42.16 ps=63.24
xrn7 n7 ct vss sky130_fd_pr__res_high_po W=0.35 L=53
.ends
