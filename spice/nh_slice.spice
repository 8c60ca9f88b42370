* driver slice front end

.subckt nh_slice PRE_E PRE_EB MAIN_E MAIN_EB POST_E POST_EB PRE_O PRE_OB MAIN_O MAIN_OB
+ POST_O POST_OB M1 M0 CK CKB PU_P_B PD_P PU_N_B PD_N SH SH_B VDD VSS

xsel PRE_E PRE_EB MAIN_E MAIN_EB POST_E POST_EB PRE_O PRE_OB MAIN_O MAIN_OB POST_O POST_OB
+ M1 M0 up_e dn_e up_o dn_o VDD VSS nh_slice_sel
xmux up_e dn_e up_o dn_o CK CKB up dn VDD VSS nh_mux2
xdrv up dn PU_P_B PD_P PU_N_B PD_N SH SH_B VDD VSS nh_predrv

* select to slot latches
cw_up_e up_e VSS 4.5f ; 30 um
cw_dn_e dn_e VSS 4.5f ; 30 um
cw_up_o up_o VSS 4.5f ; 30 um
cw_dn_o dn_o VSS 4.5f ; 30 um

* mux to pre-driver
cw_up up VSS 3f ; 20 um
cw_dn dn VSS 3f ; 20 um

.ends nh_slice
