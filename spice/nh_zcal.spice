* replica impedance calibration

.subckt nh_zcal CAL_EN RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 RNGS0 RNGS1 RNGS2 RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 WSEL0 WSEL1 IREF RCAL VCP VCN VCS WLO WHI VDD VSS

* bias and references
xbias IREF CAL_EN ib_vcp ib_pdcas ib_shcas ib_vcs ib_win ib_vcn ib_hold VDD VSS nh_ibias
xref ref75 ref58 ref42 ref25 VDD VSS nh_zcal_ref

* replica stacks
xrep CAL_EN vcpa VCP VCN vcsa VCS pdcas shcas shsink RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 RNGS0 RNGS1 RNGS2 RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 RCAL pdc pdr shc sht shb shtref shbref VDD VSS nh_zcal_replica

* pull-up loop
xampp RCAL ref75 CAL_EN ib_vcp vcpa VDD VSS nh_zcal_amp_n

* pull-down loop and its cascode
xampd ref75 pdc CAL_EN ib_pdcas pdcas VDD VSS nh_zcal_amp_n
xampn pdr ref25 CAL_EN ib_vcn VCN VDD VSS nh_zcal_amp_p

* shunt loop, its cascode and the lower-end hold
xampc ref75 shc CAL_EN ib_shcas shcas VDD VSS nh_zcal_amp_n
xamps shtref sht CAL_EN ib_vcs vcsa VDD VSS nh_zcal_amp_n
xamph shbref shb CAL_EN ib_hold shsink VDD VSS nh_zcal_amp_p

* window comparator
xwin vcpa VCN vcsa WSEL0 WSEL1 CAL_EN ib_win WLO WHI VDD VSS nh_zcal_window

* wire loads
cw_ref75 ref75 VSS 30f ; 200 um, divider to three amplifiers
cw_ref58 ref58 VSS 15f ; 100 um
cw_ref42 ref42 VSS 15f ; 100 um
cw_ref25 ref25 VSS 15f ; 100 um
cw_shtref shtref VSS 15f ; 100 um, replica block to its amplifier
cw_shbref shbref VSS 15f ; 100 um
cw_pdc pdc VSS 15f ; 100 um, stack to its amplifier
cw_pdr pdr VSS 15f ; 100 um
cw_shc shc VSS 15f ; 100 um
cw_sht sht VSS 15f ; 100 um
cw_shb shb VSS 15f ; 100 um
cw_pdcas pdcas VSS 15f ; 100 um, amplifier to its cascode
cw_shcas shcas VSS 15f ; 100 um
cw_shsink shsink VSS 15f ; 100 um
cw_ib_vcp ib_vcp VSS 15f ; 100 um, bias to each amplifier
cw_ib_pdcas ib_pdcas VSS 15f ; 100 um
cw_ib_shcas ib_shcas VSS 15f ; 100 um
cw_ib_vcs ib_vcs VSS 15f ; 100 um
cw_ib_vcn ib_vcn VSS 15f ; 100 um
cw_ib_hold ib_hold VSS 15f ; 100 um
cw_ib_win ib_win VSS 15f ; 100 um
cw_rcal RCAL VSS 15f ; 100 um, replica to its amplifier
cw_cal_en CAL_EN VSS 30f ; 200 um, enable to nine blocks
cw_vcpa vcpa VSS 30f ; 200 um, amplifier to replicas and window
cw_vcn VCN VSS 30f ; 200 um
cw_vcsa vcsa VSS 30f ; 200 um

.ends nh_zcal
