* calibration replicas

* legs copied from the output stage

.subckt nh_zcal_replica_up PAD PU_B VCP RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 VDD VSS

* control device and switch
xctl ctl VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 ; 95 ohm at 0.5 V overdrive, ff 125 C
xsw top PU_B ctl VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 ; 81 ohm at ss 125 C, kept small for its switching charge

* fixed path and range branches
xrf top PAD VSS sky130_fd_pr__res_high_po w=2.85 l=4.475 ; 644 ohm fixed path
xr0 br0 RNGP_B0 top VDD sky130_fd_pr__pfet_01v8 w=0.61 l=0.15 nf=1 ad=0.1769 as=0.1769 pd=1.8 ps=1.8 ; 20 % of its branch at tt
xr1 br1 RNGP_B1 top VDD sky130_fd_pr__pfet_01v8 w=1.22 l=0.15 nf=1 ad=0.3538 as=0.3538 pd=3.02 ps=3.02 ; 20 % of its branch at tt
xr2 br2 RNGP_B2 top VDD sky130_fd_pr__pfet_01v8 w=2.43 l=0.15 nf=1 ad=0.7047 as=0.7047 pd=5.44 ps=5.44 ; 20 % of its branch at tt
xr3 br3 RNGP_B3 top VDD sky130_fd_pr__pfet_01v8 w=4.85 l=0.15 nf=1 ad=1.406 as=1.406 pd=10.28 ps=10.28 ; 20 % of its branch at tt
xr4 br4 RNGP_B4 top VDD sky130_fd_pr__pfet_01v8 w=9.71 l=0.15 nf=1 ad=2.816 as=2.816 pd=20 ps=20 ; 20 % of its branch at tt
xu0_0 br0 br0_1 VSS sky130_fd_pr__res_high_po w=0.35 l=4.985 ; unit of bit 0
xu0_1 br0_1 br0_2 VSS sky130_fd_pr__res_high_po w=0.35 l=4.985 ; unit of bit 0
xu0_2 br0_2 br0_3 VSS sky130_fd_pr__res_high_po w=0.35 l=4.985 ; unit of bit 0
xu0_3 br0_3 PAD VSS sky130_fd_pr__res_high_po w=0.35 l=4.985 ; unit of bit 0
xu1_0 br1 br1_1 VSS sky130_fd_pr__res_high_po w=0.35 l=4.985 ; unit of bit 1
xu1_1 br1_1 PAD VSS sky130_fd_pr__res_high_po w=0.35 l=4.985 ; unit of bit 1
xu2_0 br2 PAD VSS sky130_fd_pr__res_high_po w=0.35 l=4.985 ; unit of bit 2
xu3 br3 PAD VSS sky130_fd_pr__res_high_po w=0.35 l=4.985 m=2 ; 2 units of bit 3
xu4 br4 PAD VSS sky130_fd_pr__res_high_po w=0.35 l=4.985 m=4 ; 4 units of bit 4

.ends nh_zcal_replica_up

.subckt nh_zcal_replica_down PAD PD VCN RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 VDD VSS

* control device and switch
xctl ctl VCN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; with xrc, 135 ohm at 0.5 V overdrive, ss 125 C
xrc VSS ctl VSS sky130_fd_pr__res_high_po w=5.73 l=2.775 ; carries most of 1.3 mA so the device stays in triode
xsw top PD ctl VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; 36 ohm at ss 125 C, kept small for its switching charge

* fixed path and range branches
xrf top PAD VSS sky130_fd_pr__res_high_po w=2.85 l=4.610 ; 665 ohm fixed path
xr0 br0 RNGN0 top VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width
xr1 br1 RNGN1 top VSS sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 ; 5 % of its branch at tt
xr2 br2 RNGN2 top VSS sky130_fd_pr__nfet_01v8 w=1.69 l=0.15 nf=1 ad=0.4901 as=0.4901 pd=3.96 ps=3.96 ; 5 % of its branch at tt
xr3 br3 RNGN3 top VSS sky130_fd_pr__nfet_01v8 w=3.39 l=0.15 nf=1 ad=0.9831 as=0.9831 pd=7.36 ps=7.36 ; 5 % of its branch at tt
xr4 br4 RNGN4 top VSS sky130_fd_pr__nfet_01v8 w=6.77 l=0.15 nf=2 ad=0.9816 as=1.963 pd=7.35 ps=14.7 ; 5 % of its branch at tt
xu0_0 br0 br0_1 VSS sky130_fd_pr__res_high_po w=0.35 l=4.155 ; unit of bit 0
xu0_1 br0_1 br0_2 VSS sky130_fd_pr__res_high_po w=0.35 l=4.155 ; unit of bit 0
xu0_2 br0_2 br0_3 VSS sky130_fd_pr__res_high_po w=0.35 l=4.155 ; unit of bit 0
xu0_3 br0_3 PAD VSS sky130_fd_pr__res_high_po w=0.35 l=4.155 ; unit of bit 0
xu1_0 br1 br1_1 VSS sky130_fd_pr__res_high_po w=0.35 l=4.155 ; unit of bit 1
xu1_1 br1_1 PAD VSS sky130_fd_pr__res_high_po w=0.35 l=4.155 ; unit of bit 1
xu2_0 br2 PAD VSS sky130_fd_pr__res_high_po w=0.35 l=4.155 ; unit of bit 2
xu3 br3 PAD VSS sky130_fd_pr__res_high_po w=0.35 l=4.155 m=2 ; 2 units of bit 3
xu4 br4 PAD VSS sky130_fd_pr__res_high_po w=0.35 l=4.155 m=4 ; 4 units of bit 4

.ends nh_zcal_replica_down

.subckt nh_zcal_replica_shunt A B SH SH_B VCS RNGS0 RNGS1 RNGS2 RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 VDD VSS

* The range switches and the control device reach their static gate lines through 55 kohm of
* poly, so their gates follow the channel at the bit rate. An open shunt then no longer loads the
* pads with the gate capacitance of the switches that its range code turns on.

* A half, fixed path and range branches
xrfa ina A VSS sky130_fd_pr__res_high_po w=2.85 l=4.417 ; 647 ohm fixed path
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
xua0_0 abr0 abr0_1 VSS sky130_fd_pr__res_high_po w=0.35 l=2.685 ; unit of bit 0
xua0_1 abr0_1 abr0_2 VSS sky130_fd_pr__res_high_po w=0.35 l=2.685 ; unit of bit 0
xua0_2 abr0_2 abr0_3 VSS sky130_fd_pr__res_high_po w=0.35 l=2.685 ; unit of bit 0
xua0_3 abr0_3 A VSS sky130_fd_pr__res_high_po w=0.35 l=2.685 ; unit of bit 0
xua1_0 abr1 abr1_1 VSS sky130_fd_pr__res_high_po w=0.35 l=2.685 ; unit of bit 1
xua1_1 abr1_1 A VSS sky130_fd_pr__res_high_po w=0.35 l=2.685 ; unit of bit 1
xua2_0 abr2 A VSS sky130_fd_pr__res_high_po w=0.35 l=2.685 ; unit of bit 2
xua3 abr3 A VSS sky130_fd_pr__res_high_po w=0.35 l=2.685 m=2 ; 2 units of bit 3
xua4 abr4 A VSS sky130_fd_pr__res_high_po w=0.35 l=2.685 m=4 ; 4 units of bit 4

* B half, fixed path and range branches
xrfb inb B VSS sky130_fd_pr__res_high_po w=2.85 l=4.417 ; 647 ohm fixed path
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
xub0_0 bbr0 bbr0_1 VSS sky130_fd_pr__res_high_po w=0.35 l=2.685 ; unit of bit 0
xub0_1 bbr0_1 bbr0_2 VSS sky130_fd_pr__res_high_po w=0.35 l=2.685 ; unit of bit 0
xub0_2 bbr0_2 bbr0_3 VSS sky130_fd_pr__res_high_po w=0.35 l=2.685 ; unit of bit 0
xub0_3 bbr0_3 B VSS sky130_fd_pr__res_high_po w=0.35 l=2.685 ; unit of bit 0
xub1_0 bbr1 bbr1_1 VSS sky130_fd_pr__res_high_po w=0.35 l=2.685 ; unit of bit 1
xub1_1 bbr1_1 B VSS sky130_fd_pr__res_high_po w=0.35 l=2.685 ; unit of bit 1
xub2_0 bbr2 B VSS sky130_fd_pr__res_high_po w=0.35 l=2.685 ; unit of bit 2
xub3 bbr3 B VSS sky130_fd_pr__res_high_po w=0.35 l=2.685 m=2 ; 2 units of bit 3
xub4 bbr4 B VSS sky130_fd_pr__res_high_po w=0.35 l=2.685 m=4 ; 4 units of bit 4

* switch and control device
xtgp mid SH_B ina well sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1 ; 0.3 V overdrive at mid-rail, ss -40 C
xtgn mid SH ina VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; helps below mid-rail only
xctl inb gctl mid mid sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; no body effect with the well on its source
xrgctl VCS gctl VSS sky130_fd_pr__res_high_po w=0.35 l=54 ; 55 kohm, as for the range switches
xrc mid inb VSS sky130_fd_pr__res_high_po w=5.73 l=2.955 ; keeps the trim linear across the common-mode range

* switch n-well to the higher end while open, to mid while closed
* An open switch holds up to 0.9 V, so a well tied to one end would forward-bias the other.
xwa well mid ina well sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; charges only the well
xwb well ina mid well sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; charges only the well
xwc well SH_B mid well sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; charges only the well

.ends nh_zcal_replica_shunt

.subckt nh_zcal_replica_cm EN VCPA VCN RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 SHTREF SHBREF VDD VSS

* switch drive
xmeni swp EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives one switch gate
xmenp swp EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet
xmbufn swn swp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives one switch gate
xmbufp swn swp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet

* pull-up copy over pull-down copy
* Their midpoint moves with any pull-up against pull-down error, as the pads' common mode does in a run.
xup cm swp VCPA RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 VDD VSS nh_zcal_replica_up
xdown cm swn VCN RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 VDD VSS nh_zcal_replica_down

* shunt end references, one sixth of the way from the midpoint to each rail
* The two taps lie exactly VDD/6 apart for any midpoint, and their centre follows 5/6 of its shift.
xrt5 VDD t4 VSS sky130_fd_pr__res_high_po w=5.73 l=70 ; unit of the ref divider, 400 um2 for matching
xrt4 t4 t3 VSS sky130_fd_pr__res_high_po w=5.73 l=70 ; same unit
xrt3 t3 t2 VSS sky130_fd_pr__res_high_po w=5.73 l=70 ; same unit
xrt2 t2 t1 VSS sky130_fd_pr__res_high_po w=5.73 l=70 ; same unit
xrt1 t1 SHTREF VSS sky130_fd_pr__res_high_po w=5.73 l=70 ; same unit
xrt0 SHTREF cm VSS sky130_fd_pr__res_high_po w=5.73 l=70 ; same unit
xrb5 cm SHBREF VSS sky130_fd_pr__res_high_po w=5.73 l=70 ; same unit
xrb4 SHBREF b3 VSS sky130_fd_pr__res_high_po w=5.73 l=70 ; same unit
xrb3 b3 b2 VSS sky130_fd_pr__res_high_po w=5.73 l=70 ; same unit
xrb2 b2 b1 VSS sky130_fd_pr__res_high_po w=5.73 l=70 ; same unit
xrb1 b1 b0 VSS sky130_fd_pr__res_high_po w=5.73 l=70 ; same unit
xrb0 b0 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=70 ; same unit

* decouple each tap, split between VDD and VSS in its own ratio
xcsthi SHTREF VDD sky130_fd_pr__cap_mim_m3_1 w=38.08 l=38.08 ; 2.9 pF of the tap's 5 pF
xcstlo SHTREF VSS sky130_fd_pr__cap_mim_m3_1 w=32.40 l=32.40 ; 2.1 pF of the tap's 5 pF
xcsbhi SHBREF VDD sky130_fd_pr__cap_mim_m3_1 w=32.40 l=32.40 ; 2.1 pF of the tap's 5 pF
xcsblo SHBREF VSS sky130_fd_pr__cap_mim_m3_1 w=38.08 l=38.08 ; 2.9 pF of the tap's 5 pF

.ends nh_zcal_replica_cm

.subckt nh_zcal_replica EN VCPA VCP VCN VCSA VCS PDCAS SHCAS SHSINK RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 RNGS0 RNGS1 RNGS2 RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 RCAL PDC PDR SHC SHT SHB SHTREF SHBREF VDD VSS

* switch drive
xmeni swp EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives six switch gates to VSS
xmenp swp EN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the nfet, lifts the same gates
xmbufn swn swp VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the pull-down and shunt switch gates
xmbufp swn swp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the nfet, turns those switches on

* park floating stack nodes
* The copies' lower ends are held at VSS while disabled. Enabling then lifts the cascode gates instead of
* kicking them below VSS through the cascode gate capacitance.
xmpdoff PDC swp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, only parks the floating node
xmshoff SHC swp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, only parks the floating node

* pull-up replica into RCAL
xup RCAL swp VCPA RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 VDD VSS nh_zcal_replica_up

* pull-down stack
xupd PDC swp VCPA RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 VDD VSS nh_zcal_replica_up
xmcasd PDR PDCAS PDC PDC sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 ; 0.75 mA at 0.2 V overdrive, well tied to its source
xdown PDR swn VCN RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 VDD VSS nh_zcal_replica_down

* shunt stack
* Three shunt replicas share the full copy current, so each one runs at the 0.25 mA of a shunting slice.
* The follower holds their lower end at 5/12 VDD and the poly beside it carries most of the current.
xups SHC swp VCPA RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 VDD VSS nh_zcal_replica_up
xmcass SHT SHCAS SHC SHC sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 ; same as xmcasd, 0.3 V across it
xshunt0 SHT SHB swn swp VCSA RNGS0 RNGS1 RNGS2 RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 VDD VSS nh_zcal_replica_shunt
xshunt1 SHT SHB swn swp VCSA RNGS0 RNGS1 RNGS2 RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 VDD VSS nh_zcal_replica_shunt
xshunt2 SHT SHB swn swp VCSA RNGS0 RNGS1 RNGS2 RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 VDD VSS nh_zcal_replica_shunt
xmhold VSS SHSINK SHB SHB sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 ; source follower in weak inversion, its gate sits near 0.1 V at ss -40 C
xrhold SHB VSS VSS sky130_fd_pr__res_high_po w=5.73 l=21.6 ; 1.3 kohm carries most of the stack current at every poly corner

* shunt centre reference
* The replica ends are held VDD/12 either side of the midpoint of a pull-up copy over a
* pull-down copy, so the replicas sit at the pads' common mode in a run.
xcm EN VCPA VCN RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 SHTREF SHBREF VDD VSS nh_zcal_replica_cm

* slice-side lines
* The pull-up and shunt lines reach the slices through 2 kohm, so the 16 pF of slice gates stays out of the loop.
xrsp VCPA VCP VSS sky130_fd_pr__res_high_po w=1.41 l=7.7 ; 2 kohm, 32 ns with the 16 pF of the slices
xrss VCSA VCS VSS sky130_fd_pr__res_high_po w=1.41 l=7.7 ; 2 kohm
xcdn VCN VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; 2 pF, the slices load this line with only 0.2 pF
xcds VCS VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 ; 4 pF against kickback from the shunt middle nodes

.ends nh_zcal_replica
