* output stage

* Every leg's poly is drawn 0.55 % longer than in the replicas, so that twelve legs in
* parallel with the 20 kohm keepers still give 50 ohm per side. The range units are 0.35 um
* wide, because the poly's own capacitance loads the pads and slows the transition bit.

.subckt nh_outstage_leg_pu PAD PU_B VCP RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 VDD VSS

* control device and switch
xctl ctl VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 ; 95 ohm at 0.5 V overdrive, ff 125 C
xsw top PU_B ctl VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 ; 81 ohm at ss 125 C, kept small for its switching charge

* fixed path and range branches
xrf top PAD VSS sky130_fd_pr__res_high_po w=2.85 l=4.500 ; 646 ohm fixed path
xr0 br0 RNGP_B0 top VDD sky130_fd_pr__pfet_01v8 w=0.61 l=0.15 nf=1 ad=0.1769 as=0.1769 pd=1.8 ps=1.8 ; 20 % of its branch at tt
xr1 br1 RNGP_B1 top VDD sky130_fd_pr__pfet_01v8 w=1.22 l=0.15 nf=1 ad=0.3538 as=0.3538 pd=3.02 ps=3.02 ; 20 % of its branch at tt
xr2 br2 RNGP_B2 top VDD sky130_fd_pr__pfet_01v8 w=2.43 l=0.15 nf=1 ad=0.7047 as=0.7047 pd=5.44 ps=5.44 ; 20 % of its branch at tt
xr3 br3 RNGP_B3 top VDD sky130_fd_pr__pfet_01v8 w=4.85 l=0.15 nf=1 ad=1.406 as=1.406 pd=10.28 ps=10.28 ; 20 % of its branch at tt
xr4 br4 RNGP_B4 top VDD sky130_fd_pr__pfet_01v8 w=9.71 l=0.15 nf=1 ad=2.816 as=2.816 pd=20 ps=20 ; 20 % of its branch at tt
xu0_0 br0 br0_1 VSS sky130_fd_pr__res_high_po w=0.35 l=5.020 ; unit of bit 0
xu0_1 br0_1 br0_2 VSS sky130_fd_pr__res_high_po w=0.35 l=5.020 ; unit of bit 0
xu0_2 br0_2 br0_3 VSS sky130_fd_pr__res_high_po w=0.35 l=5.020 ; unit of bit 0
xu0_3 br0_3 PAD VSS sky130_fd_pr__res_high_po w=0.35 l=5.020 ; unit of bit 0
xu1_0 br1 br1_1 VSS sky130_fd_pr__res_high_po w=0.35 l=5.020 ; unit of bit 1
xu1_1 br1_1 PAD VSS sky130_fd_pr__res_high_po w=0.35 l=5.020 ; unit of bit 1
xu2_0 br2 PAD VSS sky130_fd_pr__res_high_po w=0.35 l=5.020 ; unit of bit 2
xu3 br3 PAD VSS sky130_fd_pr__res_high_po w=0.35 l=5.020 m=2 ; 2 units of bit 3
xu4 br4 PAD VSS sky130_fd_pr__res_high_po w=0.35 l=5.020 m=4 ; 4 units of bit 4

.ends nh_outstage_leg_pu

.subckt nh_outstage_leg_pd PAD PD VCN RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 VDD VSS

* control device and switch
xctl ctl VCN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; with xrc, 135 ohm at 0.5 V overdrive, ss 125 C
xrc VSS ctl VSS sky130_fd_pr__res_high_po w=5.73 l=2.800 ; carries most of 1.3 mA so the device stays in triode
xsw top PD ctl VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; 36 ohm at ss 125 C, kept small for its switching charge

* fixed path and range branches
xrf top PAD VSS sky130_fd_pr__res_high_po w=2.85 l=4.640 ; 669 ohm fixed path
xr0 br0 RNGN0 top VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width
xr1 br1 RNGN1 top VSS sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 ; 5 % of its branch at tt
xr2 br2 RNGN2 top VSS sky130_fd_pr__nfet_01v8 w=1.69 l=0.15 nf=1 ad=0.4901 as=0.4901 pd=3.96 ps=3.96 ; 5 % of its branch at tt
xr3 br3 RNGN3 top VSS sky130_fd_pr__nfet_01v8 w=3.39 l=0.15 nf=1 ad=0.9831 as=0.9831 pd=7.36 ps=7.36 ; 5 % of its branch at tt
xr4 br4 RNGN4 top VSS sky130_fd_pr__nfet_01v8 w=6.77 l=0.15 nf=2 ad=0.9816 as=1.963 pd=7.35 ps=14.7 ; 5 % of its branch at tt
xu0_0 br0 br0_1 VSS sky130_fd_pr__res_high_po w=0.35 l=4.185 ; unit of bit 0
xu0_1 br0_1 br0_2 VSS sky130_fd_pr__res_high_po w=0.35 l=4.185 ; unit of bit 0
xu0_2 br0_2 br0_3 VSS sky130_fd_pr__res_high_po w=0.35 l=4.185 ; unit of bit 0
xu0_3 br0_3 PAD VSS sky130_fd_pr__res_high_po w=0.35 l=4.185 ; unit of bit 0
xu1_0 br1 br1_1 VSS sky130_fd_pr__res_high_po w=0.35 l=4.185 ; unit of bit 1
xu1_1 br1_1 PAD VSS sky130_fd_pr__res_high_po w=0.35 l=4.185 ; unit of bit 1
xu2_0 br2 PAD VSS sky130_fd_pr__res_high_po w=0.35 l=4.185 ; unit of bit 2
xu3 br3 PAD VSS sky130_fd_pr__res_high_po w=0.35 l=4.185 m=2 ; 2 units of bit 3
xu4 br4 PAD VSS sky130_fd_pr__res_high_po w=0.35 l=4.185 m=4 ; 4 units of bit 4

.ends nh_outstage_leg_pd

.subckt nh_outstage_leg_sh A B SH SH_B VCS RNGS0 RNGS1 RNGS2 RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 VDD VSS

* The range switches and the control device reach their static gate lines through 55 kohm of
* poly, so their gates follow the channel at the bit rate. An open shunt then no longer loads the
* pads with the gate capacitance of the switches that its range code turns on.

* A half, fixed path and range branches
xrfa ina A VSS sky130_fd_pr__res_high_po w=2.85 l=4.452 ; 651 ohm fixed path
xna0 abr0 RNGS0 ina VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width
xpa0 abr0 ga0 ina ina sky130_fd_pr__pfet_01v8_lvt w=2.06 l=0.35 nf=1 ad=0.5974 as=0.5974 pd=4.7 ps=4.7 ; 40 % of its branch at ss -40 C
xrga0 RNGS_B0 ga0 VSS sky130_fd_pr__res_high_po w=0.35 l=54 ; 55 kohm, the gate follows its channel above 100 MHz
xna1 abr1 RNGS1 ina VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width
xpa1 abr1 ga1 ina ina sky130_fd_pr__pfet_01v8_lvt w=4.11 l=0.35 nf=1 ad=1.192 as=1.192 pd=8.8 ps=8.8 ; 40 % of its branch at ss -40 C
xrga1 RNGS_B1 ga1 VSS sky130_fd_pr__res_high_po w=0.35 l=54 ; 55 kohm, the gate follows its channel above 100 MHz
xna2 abr2 RNGS2 ina VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width
xpa2 abr2 ga2 ina ina sky130_fd_pr__pfet_01v8_lvt w=8.22 l=0.35 nf=1 ad=2.384 as=2.384 pd=17.02 ps=17.02 ; 40 % of its branch at ss -40 C
xrga2 RNGS_B2 ga2 VSS sky130_fd_pr__res_high_po w=0.35 l=54 ; 55 kohm, the gate follows its channel above 100 MHz
xna3 abr3 RNGS3 ina VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width
xpa3 abr3 ga3 ina ina sky130_fd_pr__pfet_01v8_lvt w=16.44 l=0.35 nf=2 ad=2.384 as=4.768 pd=17.02 ps=34.04 ; 40 % of its branch at ss -40 C
xrga3 RNGS_B3 ga3 VSS sky130_fd_pr__res_high_po w=0.35 l=54 ; 55 kohm, the gate follows its channel above 100 MHz
xna4 abr4 RNGS4 ina VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width
xpa4 abr4 ga4 ina ina sky130_fd_pr__pfet_01v8_lvt w=32.88 l=0.35 nf=4 ad=4.768 as=7.151 pd=34.04 ps=51.06 ; 40 % of its branch at ss -40 C
xrga4 RNGS_B4 ga4 VSS sky130_fd_pr__res_high_po w=0.35 l=54 ; 55 kohm, the gate follows its channel above 100 MHz
xua0_0 abr0 abr0_1 VSS sky130_fd_pr__res_high_po w=0.35 l=2.710 ; unit of bit 0
xua0_1 abr0_1 abr0_2 VSS sky130_fd_pr__res_high_po w=0.35 l=2.710 ; unit of bit 0
xua0_2 abr0_2 abr0_3 VSS sky130_fd_pr__res_high_po w=0.35 l=2.710 ; unit of bit 0
xua0_3 abr0_3 A VSS sky130_fd_pr__res_high_po w=0.35 l=2.710 ; unit of bit 0
xua1_0 abr1 abr1_1 VSS sky130_fd_pr__res_high_po w=0.35 l=2.710 ; unit of bit 1
xua1_1 abr1_1 A VSS sky130_fd_pr__res_high_po w=0.35 l=2.710 ; unit of bit 1
xua2_0 abr2 A VSS sky130_fd_pr__res_high_po w=0.35 l=2.710 ; unit of bit 2
xua3 abr3 A VSS sky130_fd_pr__res_high_po w=0.35 l=2.710 m=2 ; 2 units of bit 3
xua4 abr4 A VSS sky130_fd_pr__res_high_po w=0.35 l=2.710 m=4 ; 4 units of bit 4

* B half, fixed path and range branches
xrfb inb B VSS sky130_fd_pr__res_high_po w=2.85 l=4.452 ; 651 ohm fixed path
xnb0 bbr0 RNGS0 inb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width
xpb0 bbr0 gb0 inb mid sky130_fd_pr__pfet_01v8_lvt w=2.06 l=0.35 nf=1 ad=0.5974 as=0.5974 pd=4.7 ps=4.7 ; 40 % of its branch at ss -40 C
xrgb0 RNGS_B0 gb0 VSS sky130_fd_pr__res_high_po w=0.35 l=54 ; 55 kohm, the gate follows its channel above 100 MHz
xnb1 bbr1 RNGS1 inb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width
xpb1 bbr1 gb1 inb mid sky130_fd_pr__pfet_01v8_lvt w=4.11 l=0.35 nf=1 ad=1.192 as=1.192 pd=8.8 ps=8.8 ; 40 % of its branch at ss -40 C
xrgb1 RNGS_B1 gb1 VSS sky130_fd_pr__res_high_po w=0.35 l=54 ; 55 kohm, the gate follows its channel above 100 MHz
xnb2 bbr2 RNGS2 inb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width
xpb2 bbr2 gb2 inb mid sky130_fd_pr__pfet_01v8_lvt w=8.22 l=0.35 nf=1 ad=2.384 as=2.384 pd=17.02 ps=17.02 ; 40 % of its branch at ss -40 C
xrgb2 RNGS_B2 gb2 VSS sky130_fd_pr__res_high_po w=0.35 l=54 ; 55 kohm, the gate follows its channel above 100 MHz
xnb3 bbr3 RNGS3 inb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width
xpb3 bbr3 gb3 inb mid sky130_fd_pr__pfet_01v8_lvt w=16.44 l=0.35 nf=2 ad=2.384 as=4.768 pd=17.02 ps=34.04 ; 40 % of its branch at ss -40 C
xrgb3 RNGS_B3 gb3 VSS sky130_fd_pr__res_high_po w=0.35 l=54 ; 55 kohm, the gate follows its channel above 100 MHz
xnb4 bbr4 RNGS4 inb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width
xpb4 bbr4 gb4 inb mid sky130_fd_pr__pfet_01v8_lvt w=32.88 l=0.35 nf=4 ad=4.768 as=7.151 pd=34.04 ps=51.06 ; 40 % of its branch at ss -40 C
xrgb4 RNGS_B4 gb4 VSS sky130_fd_pr__res_high_po w=0.35 l=54 ; 55 kohm, the gate follows its channel above 100 MHz
xub0_0 bbr0 bbr0_1 VSS sky130_fd_pr__res_high_po w=0.35 l=2.710 ; unit of bit 0
xub0_1 bbr0_1 bbr0_2 VSS sky130_fd_pr__res_high_po w=0.35 l=2.710 ; unit of bit 0
xub0_2 bbr0_2 bbr0_3 VSS sky130_fd_pr__res_high_po w=0.35 l=2.710 ; unit of bit 0
xub0_3 bbr0_3 B VSS sky130_fd_pr__res_high_po w=0.35 l=2.710 ; unit of bit 0
xub1_0 bbr1 bbr1_1 VSS sky130_fd_pr__res_high_po w=0.35 l=2.710 ; unit of bit 1
xub1_1 bbr1_1 B VSS sky130_fd_pr__res_high_po w=0.35 l=2.710 ; unit of bit 1
xub2_0 bbr2 B VSS sky130_fd_pr__res_high_po w=0.35 l=2.710 ; unit of bit 2
xub3 bbr3 B VSS sky130_fd_pr__res_high_po w=0.35 l=2.710 m=2 ; 2 units of bit 3
xub4 bbr4 B VSS sky130_fd_pr__res_high_po w=0.35 l=2.710 m=4 ; 4 units of bit 4

* switch and control device
xtgp mid SH_B ina well sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1 ; 0.3 V overdrive at mid-rail, ss -40 C
xtgn mid SH ina VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; helps below mid-rail only
xctl inb gctl mid mid sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; no body effect with the well on its source
xrgctl VCS gctl VSS sky130_fd_pr__res_high_po w=0.35 l=54 ; 55 kohm, as for the range switches
xrc mid inb VSS sky130_fd_pr__res_high_po w=5.73 l=2.975 ; keeps the trim linear across the common-mode range

* switch n-well to the higher end while open, to mid while closed
* An open switch holds up to 0.9 V, so a well tied to one end would forward-bias the other.
xwa well mid ina well sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; charges only the well
xwb well ina mid well sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; charges only the well
xwc well SH_B mid well sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; charges only the well

.ends nh_outstage_leg_sh

.subckt nh_outstage
+ PU_P_B0 PD_P0 PU_N_B0 PD_N0 SH0 SH_B0 PU_P_B1 PD_P1 PU_N_B1 PD_N1 SH1 SH_B1 PU_P_B2 PD_P2 PU_N_B2
+ PD_N2 SH2 SH_B2 PU_P_B3 PD_P3 PU_N_B3 PD_N3 SH3 SH_B3 PU_P_B4 PD_P4 PU_N_B4 PD_N4 SH4 SH_B4
+ PU_P_B5 PD_P5 PU_N_B5 PD_N5 SH5 SH_B5 PU_P_B6 PD_P6 PU_N_B6 PD_N6 SH6 SH_B6 PU_P_B7 PD_P7 PU_N_B7
+ PD_N7 SH7 SH_B7 PU_P_B8 PD_P8 PU_N_B8 PD_N8 SH8 SH_B8 PU_P_B9 PD_P9 PU_N_B9 PD_N9 SH9 SH_B9
+ PU_P_B10 PD_P10 PU_N_B10 PD_N10 SH10 SH_B10 PU_P_B11 PD_P11 PU_N_B11 PD_N11 SH11 SH_B11 VCP VCN
+ VCS RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 RNGS0 RNGS1 RNGS2 RNGS3
+ RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 TXP TXN VDD VSS

* slice 0
xpup0 TXP PU_P_B0 VCP RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 VDD VSS nh_outstage_leg_pu
xpdp0 TXP PD_P0 VCN RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 VDD VSS nh_outstage_leg_pd
xpun0 TXN PU_N_B0 VCP RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 VDD VSS nh_outstage_leg_pu
xpdn0 TXN PD_N0 VCN RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 VDD VSS nh_outstage_leg_pd
xsh0 TXP TXN SH0 SH_B0 VCS RNGS0 RNGS1 RNGS2 RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 VDD VSS nh_outstage_leg_sh

* slice 1
xpup1 TXP PU_P_B1 VCP RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 VDD VSS nh_outstage_leg_pu
xpdp1 TXP PD_P1 VCN RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 VDD VSS nh_outstage_leg_pd
xpun1 TXN PU_N_B1 VCP RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 VDD VSS nh_outstage_leg_pu
xpdn1 TXN PD_N1 VCN RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 VDD VSS nh_outstage_leg_pd
xsh1 TXP TXN SH1 SH_B1 VCS RNGS0 RNGS1 RNGS2 RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 VDD VSS nh_outstage_leg_sh

* slice 2
xpup2 TXP PU_P_B2 VCP RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 VDD VSS nh_outstage_leg_pu
xpdp2 TXP PD_P2 VCN RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 VDD VSS nh_outstage_leg_pd
xpun2 TXN PU_N_B2 VCP RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 VDD VSS nh_outstage_leg_pu
xpdn2 TXN PD_N2 VCN RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 VDD VSS nh_outstage_leg_pd
xsh2 TXP TXN SH2 SH_B2 VCS RNGS0 RNGS1 RNGS2 RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 VDD VSS nh_outstage_leg_sh

* slice 3
xpup3 TXP PU_P_B3 VCP RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 VDD VSS nh_outstage_leg_pu
xpdp3 TXP PD_P3 VCN RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 VDD VSS nh_outstage_leg_pd
xpun3 TXN PU_N_B3 VCP RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 VDD VSS nh_outstage_leg_pu
xpdn3 TXN PD_N3 VCN RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 VDD VSS nh_outstage_leg_pd
xsh3 TXP TXN SH3 SH_B3 VCS RNGS0 RNGS1 RNGS2 RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 VDD VSS nh_outstage_leg_sh

* slice 4
xpup4 TXP PU_P_B4 VCP RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 VDD VSS nh_outstage_leg_pu
xpdp4 TXP PD_P4 VCN RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 VDD VSS nh_outstage_leg_pd
xpun4 TXN PU_N_B4 VCP RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 VDD VSS nh_outstage_leg_pu
xpdn4 TXN PD_N4 VCN RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 VDD VSS nh_outstage_leg_pd
xsh4 TXP TXN SH4 SH_B4 VCS RNGS0 RNGS1 RNGS2 RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 VDD VSS nh_outstage_leg_sh

* slice 5
xpup5 TXP PU_P_B5 VCP RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 VDD VSS nh_outstage_leg_pu
xpdp5 TXP PD_P5 VCN RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 VDD VSS nh_outstage_leg_pd
xpun5 TXN PU_N_B5 VCP RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 VDD VSS nh_outstage_leg_pu
xpdn5 TXN PD_N5 VCN RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 VDD VSS nh_outstage_leg_pd
xsh5 TXP TXN SH5 SH_B5 VCS RNGS0 RNGS1 RNGS2 RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 VDD VSS nh_outstage_leg_sh

* slice 6
xpup6 TXP PU_P_B6 VCP RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 VDD VSS nh_outstage_leg_pu
xpdp6 TXP PD_P6 VCN RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 VDD VSS nh_outstage_leg_pd
xpun6 TXN PU_N_B6 VCP RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 VDD VSS nh_outstage_leg_pu
xpdn6 TXN PD_N6 VCN RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 VDD VSS nh_outstage_leg_pd
xsh6 TXP TXN SH6 SH_B6 VCS RNGS0 RNGS1 RNGS2 RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 VDD VSS nh_outstage_leg_sh

* slice 7
xpup7 TXP PU_P_B7 VCP RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 VDD VSS nh_outstage_leg_pu
xpdp7 TXP PD_P7 VCN RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 VDD VSS nh_outstage_leg_pd
xpun7 TXN PU_N_B7 VCP RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 VDD VSS nh_outstage_leg_pu
xpdn7 TXN PD_N7 VCN RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 VDD VSS nh_outstage_leg_pd
xsh7 TXP TXN SH7 SH_B7 VCS RNGS0 RNGS1 RNGS2 RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 VDD VSS nh_outstage_leg_sh

* slice 8
xpup8 TXP PU_P_B8 VCP RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 VDD VSS nh_outstage_leg_pu
xpdp8 TXP PD_P8 VCN RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 VDD VSS nh_outstage_leg_pd
xpun8 TXN PU_N_B8 VCP RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 VDD VSS nh_outstage_leg_pu
xpdn8 TXN PD_N8 VCN RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 VDD VSS nh_outstage_leg_pd
xsh8 TXP TXN SH8 SH_B8 VCS RNGS0 RNGS1 RNGS2 RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 VDD VSS nh_outstage_leg_sh

* slice 9
xpup9 TXP PU_P_B9 VCP RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 VDD VSS nh_outstage_leg_pu
xpdp9 TXP PD_P9 VCN RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 VDD VSS nh_outstage_leg_pd
xpun9 TXN PU_N_B9 VCP RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 VDD VSS nh_outstage_leg_pu
xpdn9 TXN PD_N9 VCN RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 VDD VSS nh_outstage_leg_pd
xsh9 TXP TXN SH9 SH_B9 VCS RNGS0 RNGS1 RNGS2 RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 VDD VSS nh_outstage_leg_sh

* slice 10
xpup10 TXP PU_P_B10 VCP RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 VDD VSS nh_outstage_leg_pu
xpdp10 TXP PD_P10 VCN RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 VDD VSS nh_outstage_leg_pd
xpun10 TXN PU_N_B10 VCP RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 VDD VSS nh_outstage_leg_pu
xpdn10 TXN PD_N10 VCN RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 VDD VSS nh_outstage_leg_pd
xsh10 TXP TXN SH10 SH_B10 VCS RNGS0 RNGS1 RNGS2 RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 VDD VSS nh_outstage_leg_sh

* slice 11
xpup11 TXP PU_P_B11 VCP RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 VDD VSS nh_outstage_leg_pu
xpdp11 TXP PD_P11 VCN RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 VDD VSS nh_outstage_leg_pd
xpun11 TXN PU_N_B11 VCP RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 VDD VSS nh_outstage_leg_pu
xpdn11 TXN PD_N11 VCN RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 VDD VSS nh_outstage_leg_pd
xsh11 TXP TXN SH11 SH_B11 VCS RNGS0 RNGS1 RNGS2 RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 VDD VSS nh_outstage_leg_sh

* common-mode keepers
xkhp VDD TXP VSS sky130_fd_pr__res_high_po w=0.69 l=41.35 ; 20 kohm, holds TXP when every slice shunts
xklp TXP VSS VSS sky130_fd_pr__res_high_po w=0.69 l=41.35 ; 20 kohm
xkhn VDD TXN VSS sky130_fd_pr__res_high_po w=0.69 l=41.35 ; 20 kohm, holds TXN when every slice shunts
xkln TXN VSS VSS sky130_fd_pr__res_high_po w=0.69 l=41.35 ; 20 kohm

.ends nh_outstage
