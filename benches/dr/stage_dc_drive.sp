* output stage dc drive into 100 ohm

* supplies, controls and range codes of the stage deck, at ss only
vdd VDD 0 dc {vdd}
vss VSS 0 dc 0
vcp VCP 0 dc 0.564
vcn VCN 0 dc 1.455
vcs VCS 0 dc 0.108
vrngp_b0 RNGP_B0 0 dc {vdd*1}
vrngp_b1 RNGP_B1 0 dc {vdd*1}
vrngp_b2 RNGP_B2 0 dc {vdd*0}
vrngp_b3 RNGP_B3 0 dc {vdd*0}
vrngp_b4 RNGP_B4 0 dc {vdd*0}
vrngn0 RNGN0 0 dc {vdd*0}
vrngn1 RNGN1 0 dc {vdd*0}
vrngn2 RNGN2 0 dc {vdd*1}
vrngn3 RNGN3 0 dc {vdd*1}
vrngn4 RNGN4 0 dc {vdd*1}
vrngs0 RNGS0 0 dc {vdd*0}
vrngs1 RNGS1 0 dc {vdd*0}
vrngs2 RNGS2 0 dc {vdd*0}
vrngs3 RNGS3 0 dc {vdd*1}
vrngs4 RNGS4 0 dc {vdd*1}
vrngs_b0 RNGS_B0 0 dc {vdd*1}
vrngs_b1 RNGS_B1 0 dc {vdd*1}
vrngs_b2 RNGS_B2 0 dc {vdd*1}
vrngs_b3 RNGS_B3 0 dc {vdd*0}
vrngs_b4 RNGS_B4 0 dc {vdd*0}

* every slice drives TXP up and TXN down, every shunt open
vpu_p_b0 PU_P_B0 0 dc {vdd*0}
vpd_p0 PD_P0 0 dc {vdd*0}
vpu_n_b0 PU_N_B0 0 dc {vdd*1}
vpd_n0 PD_N0 0 dc {vdd*1}
vsh0 SH0 0 dc {vdd*0}
vsh_b0 SH_B0 0 dc {vdd*1}
vpu_p_b1 PU_P_B1 0 dc {vdd*0}
vpd_p1 PD_P1 0 dc {vdd*0}
vpu_n_b1 PU_N_B1 0 dc {vdd*1}
vpd_n1 PD_N1 0 dc {vdd*1}
vsh1 SH1 0 dc {vdd*0}
vsh_b1 SH_B1 0 dc {vdd*1}
vpu_p_b2 PU_P_B2 0 dc {vdd*0}
vpd_p2 PD_P2 0 dc {vdd*0}
vpu_n_b2 PU_N_B2 0 dc {vdd*1}
vpd_n2 PD_N2 0 dc {vdd*1}
vsh2 SH2 0 dc {vdd*0}
vsh_b2 SH_B2 0 dc {vdd*1}
vpu_p_b3 PU_P_B3 0 dc {vdd*0}
vpd_p3 PD_P3 0 dc {vdd*0}
vpu_n_b3 PU_N_B3 0 dc {vdd*1}
vpd_n3 PD_N3 0 dc {vdd*1}
vsh3 SH3 0 dc {vdd*0}
vsh_b3 SH_B3 0 dc {vdd*1}
vpu_p_b4 PU_P_B4 0 dc {vdd*0}
vpd_p4 PD_P4 0 dc {vdd*0}
vpu_n_b4 PU_N_B4 0 dc {vdd*1}
vpd_n4 PD_N4 0 dc {vdd*1}
vsh4 SH4 0 dc {vdd*0}
vsh_b4 SH_B4 0 dc {vdd*1}
vpu_p_b5 PU_P_B5 0 dc {vdd*0}
vpd_p5 PD_P5 0 dc {vdd*0}
vpu_n_b5 PU_N_B5 0 dc {vdd*1}
vpd_n5 PD_N5 0 dc {vdd*1}
vsh5 SH5 0 dc {vdd*0}
vsh_b5 SH_B5 0 dc {vdd*1}
vpu_p_b6 PU_P_B6 0 dc {vdd*0}
vpd_p6 PD_P6 0 dc {vdd*0}
vpu_n_b6 PU_N_B6 0 dc {vdd*1}
vpd_n6 PD_N6 0 dc {vdd*1}
vsh6 SH6 0 dc {vdd*0}
vsh_b6 SH_B6 0 dc {vdd*1}
vpu_p_b7 PU_P_B7 0 dc {vdd*0}
vpd_p7 PD_P7 0 dc {vdd*0}
vpu_n_b7 PU_N_B7 0 dc {vdd*1}
vpd_n7 PD_N7 0 dc {vdd*1}
vsh7 SH7 0 dc {vdd*0}
vsh_b7 SH_B7 0 dc {vdd*1}
vpu_p_b8 PU_P_B8 0 dc {vdd*0}
vpd_p8 PD_P8 0 dc {vdd*0}
vpu_n_b8 PU_N_B8 0 dc {vdd*1}
vpd_n8 PD_N8 0 dc {vdd*1}
vsh8 SH8 0 dc {vdd*0}
vsh_b8 SH_B8 0 dc {vdd*1}
vpu_p_b9 PU_P_B9 0 dc {vdd*0}
vpd_p9 PD_P9 0 dc {vdd*0}
vpu_n_b9 PU_N_B9 0 dc {vdd*1}
vpd_n9 PD_N9 0 dc {vdd*1}
vsh9 SH9 0 dc {vdd*0}
vsh_b9 SH_B9 0 dc {vdd*1}
vpu_p_b10 PU_P_B10 0 dc {vdd*0}
vpd_p10 PD_P10 0 dc {vdd*0}
vpu_n_b10 PU_N_B10 0 dc {vdd*1}
vpd_n10 PD_N10 0 dc {vdd*1}
vsh10 SH10 0 dc {vdd*0}
vsh_b10 SH_B10 0 dc {vdd*1}
vpu_p_b11 PU_P_B11 0 dc {vdd*0}
vpd_p11 PD_P11 0 dc {vdd*0}
vpu_n_b11 PU_N_B11 0 dc {vdd*1}
vpd_n11 PD_N11 0 dc {vdd*1}
vsh11 SH11 0 dc {vdd*0}
vsh_b11 SH_B11 0 dc {vdd*1}

* output stage into 100 ohm
xstage PU_P_B0 PD_P0 PU_N_B0 PD_N0 SH0 SH_B0 PU_P_B1 PD_P1 PU_N_B1 PD_N1 SH1 SH_B1 PU_P_B2 PD_P2 PU_N_B2
+ PD_N2 SH2 SH_B2 PU_P_B3 PD_P3 PU_N_B3 PD_N3 SH3 SH_B3 PU_P_B4 PD_P4 PU_N_B4 PD_N4 SH4 SH_B4
+ PU_P_B5 PD_P5 PU_N_B5 PD_N5 SH5 SH_B5 PU_P_B6 PD_P6 PU_N_B6 PD_N6 SH6 SH_B6 PU_P_B7 PD_P7 PU_N_B7
+ PD_N7 SH7 SH_B7 PU_P_B8 PD_P8 PU_N_B8 PD_N8 SH8 SH_B8 PU_P_B9 PD_P9 PU_N_B9 PD_N9 SH9 SH_B9
+ PU_P_B10 PD_P10 PU_N_B10 PD_N10 SH10 SH_B10 PU_P_B11 PD_P11 PU_N_B11 PD_N11 SH11 SH_B11 VCP VCN VCS
+ RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 RNGS0 RNGS1 RNGS2 RNGS3 RNGS4
+ RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 TXP TXN VDD VSS nh_outstage
rload TXP TXN 100

.control
op
let swing = v(TXP) - v(TXN)
let drive = -i(vdd)
echo "txp = $&v(TXP)"
echo "txn = $&v(TXN)"
echo "swing = $&swing"
echo "supply_current = $&drive"

* CPU time of this run
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
