* transmitter lane

.subckt nh_lane CKP CKN S0 S1 S2 S3 S4 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 M1_0 M0_0 M1_1 M0_1 M1_2 M0_2
+ M1_3 M0_3 M1_4 M0_4 M1_5 M0_5 M1_6 M0_6 M1_7 M0_7 M1_8 M0_8 M1_9 M0_9 M1_10 M0_10 M1_11 M0_11
+ RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 RNGS0 RNGS1 RNGS2 RNGS3
+ RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 CAL_EN WSEL0 WSEL1 IREF RCAL TXP TXN CLK250 WLO WHI
+ VDD VSS

* half-rate clock root and leaves
xckroot CKP CKN ck0 ckb0 VDD VSS nh_ckbuf_hr
xckleaf0 ck0 ckb0 ck1 ckb1 VDD VSS nh_ckbuf_hr
xckleaf1 ck0 ckb0 ck2 ckb2 VDD VSS nh_ckbuf_hr
xckleaf2 ck0 ckb0 ck3 ckb3 VDD VSS nh_ckbuf_hr
cw_ck0 ck0 VSS 75f ; 500 um, root to leaves and FFE latches
cw_ckb0 ckb0 VSS 75f ; 500 um
cw_ck1 ck1 VSS 45f ; 300 um, leaf to four slices
cw_ckb1 ckb1 VSS 45f ; 300 um
cw_ck2 ck2 VSS 45f ; 300 um, leaf to four slices
cw_ckb2 ckb2 VSS 45f ; 300 um
cw_ck3 ck3 VSS 45f ; 300 um, leaf to four slices
cw_ckb3 ckb3 VSS 45f ; 300 um

* five-phase buffers
x5ph S0 S1 S2 S3 S4 p0 p1 p2 p3 p4 pb0 pb1 pb2 pb3 pb4 CLK250 VDD VSS nh_ckbuf_5ph
cw_p0 p0 VSS 30f ; 200 um to both muxes
cw_pb0 pb0 VSS 30f ; 200 um
cw_p1 p1 VSS 30f ; 200 um to both muxes
cw_pb1 pb1 VSS 30f ; 200 um
cw_p2 p2 VSS 30f ; 200 um to both muxes
cw_pb2 pb2 VSS 30f ; 200 um
cw_p3 p3 VSS 30f ; 200 um to both muxes
cw_pb3 pb3 VSS 30f ; 200 um
cw_p4 p4 VSS 30f ; 200 um to both muxes
cw_pb4 pb4 VSS 30f ; 200 um
cw_clk250 CLK250 VSS 30f ; 200 um to the logic

* even and odd 5:1 muxes
xmuxe D0 D2 D4 D6 D8 p0 p1 p2 p3 p4 pb0 pb1 pb2 pb3 pb4 even VDD VSS nh_mux5
xmuxo D1 D3 D5 D7 D9 pb3 pb4 pb0 pb1 pb2 p3 p4 p0 p1 p2 odd VDD VSS nh_mux5
cw_d0 D0 VSS 30f ; 200 um from the logic
cw_d1 D1 VSS 30f ; 200 um from the logic
cw_d2 D2 VSS 30f ; 200 um from the logic
cw_d3 D3 VSS 30f ; 200 um from the logic
cw_d4 D4 VSS 30f ; 200 um from the logic
cw_d5 D5 VSS 30f ; 200 um from the logic
cw_d6 D6 VSS 30f ; 200 um from the logic
cw_d7 D7 VSS 30f ; 200 um from the logic
cw_d8 D8 VSS 30f ; 200 um from the logic
cw_d9 D9 VSS 30f ; 200 um from the logic
cw_even even VSS 15f ; 100 um
cw_odd odd VSS 15f ; 100 um

* FFE delay lines
xlea even ckb0 ck0 lea leab VDD VSS nh_ffe_latch
xleb lea ck0 ckb0 leb lebb VDD VSS nh_ffe_latch
xlec leb ckb0 ck0 lec lecb VDD VSS nh_ffe_latch
xloa odd ck0 ckb0 loa loab VDD VSS nh_ffe_latch
xlob loa ckb0 ck0 lob lobb VDD VSS nh_ffe_latch
xloc lob ck0 ckb0 loc locb VDD VSS nh_ffe_latch
cw_lea lea VSS 60f ; 400 um to twelve slices
cw_leab leab VSS 60f ; 400 um
cw_leb leb VSS 60f ; 400 um to twelve slices
cw_lebb lebb VSS 60f ; 400 um
cw_lec lec VSS 60f ; 400 um to twelve slices
cw_lecb lecb VSS 60f ; 400 um
cw_loa loa VSS 60f ; 400 um to twelve slices
cw_loab loab VSS 60f ; 400 um
cw_lob lob VSS 60f ; 400 um to twelve slices
cw_lobb lobb VSS 60f ; 400 um
cw_loc loc VSS 60f ; 400 um to twelve slices
cw_locb locb VSS 60f ; 400 um

* twelve slices
xslice0 loa loab leb lebb loc locb lea leab lob lobb lec lecb M1_0 M0_0 ck1 ckb1 pu_p_b0 pd_p0 pu_n_b0 pd_n0 sh0 sh_b0 VDD VSS nh_slice
xslice1 loa loab leb lebb loc locb lea leab lob lobb lec lecb M1_1 M0_1 ck1 ckb1 pu_p_b1 pd_p1 pu_n_b1 pd_n1 sh1 sh_b1 VDD VSS nh_slice
xslice2 loa loab leb lebb loc locb lea leab lob lobb lec lecb M1_2 M0_2 ck1 ckb1 pu_p_b2 pd_p2 pu_n_b2 pd_n2 sh2 sh_b2 VDD VSS nh_slice
xslice3 loa loab leb lebb loc locb lea leab lob lobb lec lecb M1_3 M0_3 ck1 ckb1 pu_p_b3 pd_p3 pu_n_b3 pd_n3 sh3 sh_b3 VDD VSS nh_slice
xslice4 loa loab leb lebb loc locb lea leab lob lobb lec lecb M1_4 M0_4 ck2 ckb2 pu_p_b4 pd_p4 pu_n_b4 pd_n4 sh4 sh_b4 VDD VSS nh_slice
xslice5 loa loab leb lebb loc locb lea leab lob lobb lec lecb M1_5 M0_5 ck2 ckb2 pu_p_b5 pd_p5 pu_n_b5 pd_n5 sh5 sh_b5 VDD VSS nh_slice
xslice6 loa loab leb lebb loc locb lea leab lob lobb lec lecb M1_6 M0_6 ck2 ckb2 pu_p_b6 pd_p6 pu_n_b6 pd_n6 sh6 sh_b6 VDD VSS nh_slice
xslice7 loa loab leb lebb loc locb lea leab lob lobb lec lecb M1_7 M0_7 ck2 ckb2 pu_p_b7 pd_p7 pu_n_b7 pd_n7 sh7 sh_b7 VDD VSS nh_slice
xslice8 loa loab leb lebb loc locb lea leab lob lobb lec lecb M1_8 M0_8 ck3 ckb3 pu_p_b8 pd_p8 pu_n_b8 pd_n8 sh8 sh_b8 VDD VSS nh_slice
xslice9 loa loab leb lebb loc locb lea leab lob lobb lec lecb M1_9 M0_9 ck3 ckb3 pu_p_b9 pd_p9 pu_n_b9 pd_n9 sh9 sh_b9 VDD VSS nh_slice
xslice10 loa loab leb lebb loc locb lea leab lob lobb lec lecb M1_10 M0_10 ck3 ckb3 pu_p_b10 pd_p10 pu_n_b10 pd_n10 sh10 sh_b10 VDD VSS nh_slice
xslice11 loa loab leb lebb loc locb lea leab lob lobb lec lecb M1_11 M0_11 ck3 ckb3 pu_p_b11 pd_p11 pu_n_b11 pd_n11 sh11 sh_b11 VDD VSS nh_slice
cw_m1_0 M1_0 VSS 15f ; 100 um
cw_m0_0 M0_0 VSS 15f ; 100 um
cw_m1_1 M1_1 VSS 15f ; 100 um
cw_m0_1 M0_1 VSS 15f ; 100 um
cw_m1_2 M1_2 VSS 15f ; 100 um
cw_m0_2 M0_2 VSS 15f ; 100 um
cw_m1_3 M1_3 VSS 15f ; 100 um
cw_m0_3 M0_3 VSS 15f ; 100 um
cw_m1_4 M1_4 VSS 15f ; 100 um
cw_m0_4 M0_4 VSS 15f ; 100 um
cw_m1_5 M1_5 VSS 15f ; 100 um
cw_m0_5 M0_5 VSS 15f ; 100 um
cw_m1_6 M1_6 VSS 15f ; 100 um
cw_m0_6 M0_6 VSS 15f ; 100 um
cw_m1_7 M1_7 VSS 15f ; 100 um
cw_m0_7 M0_7 VSS 15f ; 100 um
cw_m1_8 M1_8 VSS 15f ; 100 um
cw_m0_8 M0_8 VSS 15f ; 100 um
cw_m1_9 M1_9 VSS 15f ; 100 um
cw_m0_9 M0_9 VSS 15f ; 100 um
cw_m1_10 M1_10 VSS 15f ; 100 um
cw_m0_10 M0_10 VSS 15f ; 100 um
cw_m1_11 M1_11 VSS 15f ; 100 um
cw_m0_11 M0_11 VSS 15f ; 100 um
cw_pu_p_b0 pu_p_b0 VSS 22f ; 150 um to the output stage
cw_pd_p0 pd_p0 VSS 22f ; 150 um to the output stage
cw_pu_n_b0 pu_n_b0 VSS 22f ; 150 um to the output stage
cw_pd_n0 pd_n0 VSS 22f ; 150 um to the output stage
cw_sh0 sh0 VSS 22f ; 150 um to the output stage
cw_sh_b0 sh_b0 VSS 22f ; 150 um to the output stage
cw_pu_p_b1 pu_p_b1 VSS 22f ; 150 um to the output stage
cw_pd_p1 pd_p1 VSS 22f ; 150 um to the output stage
cw_pu_n_b1 pu_n_b1 VSS 22f ; 150 um to the output stage
cw_pd_n1 pd_n1 VSS 22f ; 150 um to the output stage
cw_sh1 sh1 VSS 22f ; 150 um to the output stage
cw_sh_b1 sh_b1 VSS 22f ; 150 um to the output stage
cw_pu_p_b2 pu_p_b2 VSS 22f ; 150 um to the output stage
cw_pd_p2 pd_p2 VSS 22f ; 150 um to the output stage
cw_pu_n_b2 pu_n_b2 VSS 22f ; 150 um to the output stage
cw_pd_n2 pd_n2 VSS 22f ; 150 um to the output stage
cw_sh2 sh2 VSS 22f ; 150 um to the output stage
cw_sh_b2 sh_b2 VSS 22f ; 150 um to the output stage
cw_pu_p_b3 pu_p_b3 VSS 22f ; 150 um to the output stage
cw_pd_p3 pd_p3 VSS 22f ; 150 um to the output stage
cw_pu_n_b3 pu_n_b3 VSS 22f ; 150 um to the output stage
cw_pd_n3 pd_n3 VSS 22f ; 150 um to the output stage
cw_sh3 sh3 VSS 22f ; 150 um to the output stage
cw_sh_b3 sh_b3 VSS 22f ; 150 um to the output stage
cw_pu_p_b4 pu_p_b4 VSS 22f ; 150 um to the output stage
cw_pd_p4 pd_p4 VSS 22f ; 150 um to the output stage
cw_pu_n_b4 pu_n_b4 VSS 22f ; 150 um to the output stage
cw_pd_n4 pd_n4 VSS 22f ; 150 um to the output stage
cw_sh4 sh4 VSS 22f ; 150 um to the output stage
cw_sh_b4 sh_b4 VSS 22f ; 150 um to the output stage
cw_pu_p_b5 pu_p_b5 VSS 22f ; 150 um to the output stage
cw_pd_p5 pd_p5 VSS 22f ; 150 um to the output stage
cw_pu_n_b5 pu_n_b5 VSS 22f ; 150 um to the output stage
cw_pd_n5 pd_n5 VSS 22f ; 150 um to the output stage
cw_sh5 sh5 VSS 22f ; 150 um to the output stage
cw_sh_b5 sh_b5 VSS 22f ; 150 um to the output stage
cw_pu_p_b6 pu_p_b6 VSS 22f ; 150 um to the output stage
cw_pd_p6 pd_p6 VSS 22f ; 150 um to the output stage
cw_pu_n_b6 pu_n_b6 VSS 22f ; 150 um to the output stage
cw_pd_n6 pd_n6 VSS 22f ; 150 um to the output stage
cw_sh6 sh6 VSS 22f ; 150 um to the output stage
cw_sh_b6 sh_b6 VSS 22f ; 150 um to the output stage
cw_pu_p_b7 pu_p_b7 VSS 22f ; 150 um to the output stage
cw_pd_p7 pd_p7 VSS 22f ; 150 um to the output stage
cw_pu_n_b7 pu_n_b7 VSS 22f ; 150 um to the output stage
cw_pd_n7 pd_n7 VSS 22f ; 150 um to the output stage
cw_sh7 sh7 VSS 22f ; 150 um to the output stage
cw_sh_b7 sh_b7 VSS 22f ; 150 um to the output stage
cw_pu_p_b8 pu_p_b8 VSS 22f ; 150 um to the output stage
cw_pd_p8 pd_p8 VSS 22f ; 150 um to the output stage
cw_pu_n_b8 pu_n_b8 VSS 22f ; 150 um to the output stage
cw_pd_n8 pd_n8 VSS 22f ; 150 um to the output stage
cw_sh8 sh8 VSS 22f ; 150 um to the output stage
cw_sh_b8 sh_b8 VSS 22f ; 150 um to the output stage
cw_pu_p_b9 pu_p_b9 VSS 22f ; 150 um to the output stage
cw_pd_p9 pd_p9 VSS 22f ; 150 um to the output stage
cw_pu_n_b9 pu_n_b9 VSS 22f ; 150 um to the output stage
cw_pd_n9 pd_n9 VSS 22f ; 150 um to the output stage
cw_sh9 sh9 VSS 22f ; 150 um to the output stage
cw_sh_b9 sh_b9 VSS 22f ; 150 um to the output stage
cw_pu_p_b10 pu_p_b10 VSS 22f ; 150 um to the output stage
cw_pd_p10 pd_p10 VSS 22f ; 150 um to the output stage
cw_pu_n_b10 pu_n_b10 VSS 22f ; 150 um to the output stage
cw_pd_n10 pd_n10 VSS 22f ; 150 um to the output stage
cw_sh10 sh10 VSS 22f ; 150 um to the output stage
cw_sh_b10 sh_b10 VSS 22f ; 150 um to the output stage
cw_pu_p_b11 pu_p_b11 VSS 22f ; 150 um to the output stage
cw_pd_p11 pd_p11 VSS 22f ; 150 um to the output stage
cw_pu_n_b11 pu_n_b11 VSS 22f ; 150 um to the output stage
cw_pd_n11 pd_n11 VSS 22f ; 150 um to the output stage
cw_sh11 sh11 VSS 22f ; 150 um to the output stage
cw_sh_b11 sh_b11 VSS 22f ; 150 um to the output stage

* output stage and pads
xout pu_p_b0 pd_p0 pu_n_b0 pd_n0 sh0 sh_b0 pu_p_b1 pd_p1 pu_n_b1 pd_n1 sh1 sh_b1 pu_p_b2 pd_p2
+ pu_n_b2 pd_n2 sh2 sh_b2 pu_p_b3 pd_p3 pu_n_b3 pd_n3 sh3 sh_b3 pu_p_b4 pd_p4 pu_n_b4 pd_n4 sh4
+ sh_b4 pu_p_b5 pd_p5 pu_n_b5 pd_n5 sh5 sh_b5 pu_p_b6 pd_p6 pu_n_b6 pd_n6 sh6 sh_b6 pu_p_b7 pd_p7
+ pu_n_b7 pd_n7 sh7 sh_b7 pu_p_b8 pd_p8 pu_n_b8 pd_n8 sh8 sh_b8 pu_p_b9 pd_p9 pu_n_b9 pd_n9 sh9
+ sh_b9 pu_p_b10 pd_p10 pu_n_b10 pd_n10 sh10 sh_b10 pu_p_b11 pd_p11 pu_n_b11 pd_n11 sh11 sh_b11 vcp
+ vcn vcs RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 RNGS0 RNGS1 RNGS2
+ RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 txp_core txn_core VDD VSS nh_outstage
xpadp TXP txp_core VDD VSS nh_pad
xpadn TXN txn_core VDD VSS nh_pad
cw_txp_core txp_core VSS 15f ; 50 um of wide metal to the pad
cw_txn_core txn_core VSS 15f ; 50 um of wide metal to the pad

* impedance calibration
xzcal CAL_EN RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 RNGS0 RNGS1 RNGS2
+ RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 WSEL0 WSEL1 IREF rcal_core vcp vcn vcs WLO WHI
+ VDD VSS nh_zcal
xpadr RCAL rcal_core VDD VSS nh_pad
cw_rcal_core rcal_core VSS 15f ; 100 um
cw_vcp vcp VSS 15f ; 100 um to the output stage's edge
cw_vcn vcn VSS 15f ; 100 um to the output stage's edge
cw_vcs vcs VSS 15f ; 100 um to the output stage's edge
cw_rngp_b0 RNGP_B0 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_rngp_b1 RNGP_B1 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_rngp_b2 RNGP_B2 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_rngp_b3 RNGP_B3 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_rngp_b4 RNGP_B4 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_rngn0 RNGN0 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_rngn1 RNGN1 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_rngn2 RNGN2 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_rngn3 RNGN3 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_rngn4 RNGN4 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_rngs0 RNGS0 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_rngs1 RNGS1 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_rngs2 RNGS2 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_rngs3 RNGS3 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_rngs4 RNGS4 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_rngs_b0 RNGS_B0 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_rngs_b1 RNGS_B1 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_rngs_b2 RNGS_B2 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_rngs_b3 RNGS_B3 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_rngs_b4 RNGS_B4 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_iref IREF VSS 15f ; 100 um
cw_cal_en CAL_EN VSS 15f ; 100 um from the logic
cw_wsel0 WSEL0 VSS 15f ; 100 um from the logic
cw_wsel1 WSEL1 VSS 15f ; 100 um from the logic
cw_wlo WLO VSS 15f ; 100 um to the logic
cw_whi WHI VSS 15f ; 100 um to the logic

.ends nh_lane
