* window comparator

.subckt nh_zcal_window VCP VCN VCS WSEL0 WSEL1 EN IBIAS WLO WHI VDD VSS

* enable inverter
xmenin enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xmenip enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic

* bias
xmb IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 10 uA from the bias block
xmboff IBIAS enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the mirrors off when disabled
xmnb nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 uA unit of the comparator tails
xmnbp nb pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 uA
xmpb pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 uA unit of the pmos tails
xmpbn pb IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; 2 uA
xmpboff pb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the pmos mirrors off when disabled

* divider for the limits, 25 mV a unit at 1.8 V
xmdon dtop enb VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; 2 % of the divider, off when disabled
xrd0 lim_ss VSS VSS sky130_fd_pr__res_high_po w=5.73 l=25.16 ; 3 units of 500 ohm
xrd1 tap_n lim_ss VSS sky130_fd_pr__res_high_po w=5.73 l=157.4 ; 18 units of 500 ohm
xrd2 tap_s tap_n VSS sky130_fd_pr__res_high_po w=5.73 l=95.68 ; 11 units of 500 ohm
xrd3 tap_ps tap_s VSS sky130_fd_pr__res_high_po w=5.73 l=25.16 ; 3 units of 500 ohm
xrd4 tap_p tap_ps VSS sky130_fd_pr__res_high_po w=5.73 l=175 ; 20 units of 500 ohm
xrd5 tap_pc tap_p VSS sky130_fd_pr__res_high_po w=5.73 l=33.97 ; 4 units of 500 ohm
xrd6 lim_sn tap_pc VSS sky130_fd_pr__res_high_po w=5.73 l=95.68 ; 11 units of 500 ohm
xrd7 dtop lim_sn VSS sky130_fd_pr__res_high_po w=5.73 l=16.34 ; 2 units of 500 ohm

* weak limits from diode copies of the control devices, each at about its threshold current
xmdp lim_wp lim_wp tap_p tap_p sky130_fd_pr__pfet_01v8_lvt w=4.2 l=0.35 ad=1.218 as=1.218 pd=8.98 ps=8.98 ; pull-up control device type and length, source 0.5 V below VDD
xmdpi lim_wp IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.2 l=4.2 ad=1.218 as=1.218 pd=8.98 ps=8.98 ; 2.5 uA
xmdn lim_wn lim_wn tap_n tap_n sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pull-down control device type and length, source 0.5 V above VSS, isolated p-well
xmdni lim_wn pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA
xmds lim_ws lim_ws tap_s tap_s sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; shunt control device type and length, source 0.15 V below its middle node
xmdsi lim_ws IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.25 uA

* strong limit of the pull-up line from a diode copy, 1 V of overdrive
* Past this overdrive the pull-up loop gain is below 0.01 and the loop could not settle in time.
xmdps lim_sp lim_sp tap_ps tap_ps sky130_fd_pr__pfet_01v8_lvt w=4.2 l=0.35 ad=1.218 as=1.218 pd=8.98 ps=8.98 ; matched to xmdp, 0.5 V lower
xmdpsi lim_sp IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.2 l=4.2 ad=1.218 as=1.218 pd=8.98 ps=8.98 ; 2.5 uA

* level shifters, so that no comparator input sits within a threshold of its rail
* The pull-up weak limit is compared unshifted, because it lies up to 1.3 V and a shift would starve the pmos pair.
xmfp_vcp VSS VCP vcp_up vcp_up sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; follower, shifts up by a threshold
xmfpi_vcp vcp_up pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA
xmfp_vcs VSS VCS vcs_up vcs_up sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; follower, shifts up by a threshold
xmfpi_vcs vcs_up pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA
xmfp_lim_ws VSS lim_ws lim_ws_up lim_ws_up sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; follower, shifts up by a threshold
xmfpi_lim_ws lim_ws_up pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA
xmfp_lim_ss VSS lim_ss lim_ss_up lim_ss_up sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; follower, shifts up by a threshold
xmfpi_lim_ss lim_ss_up pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA
xmfp_lim_sp VSS lim_sp lim_sp_up lim_sp_up sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; follower, shifts up by a threshold
xmfpi_lim_sp lim_sp_up pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA
xmfn_vcn VDD VCN vcn_dn VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; follower, shifts down by a threshold
xmfni_vcn vcn_dn nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 uA
xmfn_lim_wn VDD lim_wn lim_wn_dn VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; follower, shifts down by a threshold
xmfni_lim_wn lim_wn_dn nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 uA
xmfn_lim_sn VDD lim_sn lim_sn_dn VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; follower, shifts down by a threshold
xmfni_lim_sn lim_sn_dn nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 uA

* weak-side clamp on the pull-up line
* The pull-up line is held about 0.15 V past its weak limit, because the loop gain climbs from 0.1 to about 9 as the control device nears cut-off.
xmdc lim_cp lim_cp tap_pc tap_pc sky130_fd_pr__pfet_01v8_lvt w=4.2 l=0.35 ad=1.218 as=1.218 pd=8.98 ps=8.98 ; matched to xmdp, 0.1 V higher
xmdc2 cl_g cl_g lim_cp lim_cp sky130_fd_pr__pfet_01v8_lvt w=4.2 l=0.35 ad=1.218 as=1.218 pd=8.98 ps=8.98 ; second diode, one threshold below the clamp level
xmdci cl_g IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.2 l=4.2 ad=1.218 as=1.218 pd=8.98 ps=8.98 ; 2.5 uA through both diodes
xmclamp VSS cl_g VCP VCP sky130_fd_pr__pfet_01v8_lvt w=33.6 l=0.35 nf=4 ad=4.872 as=7.308 pd=34.76 ps=52.14 ; eight diodes wide, sinks the amplifier's 80 uA about 70 mV above the clamp level

* weak-side clamp on the shunt line
* The shunt line is held the same way, which keeps it from running to VDD while the stack current builds up.
xmdsc lim_cs lim_cs tap_ps tap_ps sky130_fd_pr__pfet_01v8_lvt w=4.2 l=0.35 ad=1.218 as=1.218 pd=8.98 ps=8.98 ; shunt control device type and length, 0.1 V above the weak-limit tap
xmdsc2 cs_g cs_g lim_cs lim_cs sky130_fd_pr__pfet_01v8_lvt w=4.2 l=0.35 ad=1.218 as=1.218 pd=8.98 ps=8.98 ; second diode, one threshold below the clamp level
xmdsci cs_g IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.2 l=4.2 ad=1.218 as=1.218 pd=8.98 ps=8.98 ; 2.5 uA through both diodes
xmclamps VSS cs_g VCS VCS sky130_fd_pr__pfet_01v8_lvt w=33.6 l=0.35 nf=4 ad=4.872 as=7.308 pd=34.76 ps=52.14 ; eight diodes wide, sinks the amplifier's 80 uA

* comparators
* mcpw: VCP above lim_wp
xmcpwt mcpw_tail pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 uA
xmcpw1 mcpw_x0 VCP mcpw_tail mcpw_tail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 8 um2, a few mV of offset
xmcpw2 mcpw_xo lim_wp mcpw_tail mcpw_tail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to its pair
xmcpwm1 mcpw_x0 mcpw_x0 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; deep weak inversion keeps the pair working with inputs near 0.15 V
xmcpwm2 mcpw_xo mcpw_x0 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; matched to its pair
xmcpwg mcpw_xb mcpw_xo VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gain stage, switches below 0.6 V where the pair output tops out at ff 125 C
xmcpwgl mcpw_xb pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 uA load
xmcpwi2n pw mcpw_xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xmcpwi2p pw mcpw_xb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic

* mcps: lim_sp_up above vcp_up
xmcpst mcps_tail pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 uA
xmcps1 mcps_x0 lim_sp_up mcps_tail mcps_tail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 8 um2, a few mV of offset
xmcps2 mcps_xo vcp_up mcps_tail mcps_tail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to its pair
xmcpsm1 mcps_x0 mcps_x0 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; deep weak inversion keeps the pair working with inputs near 0.15 V
xmcpsm2 mcps_xo mcps_x0 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; matched to its pair
xmcpsg mcps_xb mcps_xo VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gain stage, switches below 0.6 V where the pair output tops out at ff 125 C
xmcpsgl mcps_xb pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 uA load
xmcpsi2n ps mcps_xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xmcpsi2p ps mcps_xb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic

* mcnw: lim_wn_dn above vcn_dn
xmcnwt mcnw_tail nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 uA
xmcnw1 mcnw_x0 lim_wn_dn mcnw_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 8 um2, a few mV of offset
xmcnw2 mcnw_xo vcn_dn mcnw_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to its pair
xmcnwm1 mcnw_x0 mcnw_x0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt leaves room for inputs near VDD
xmcnwm2 mcnw_xo mcnw_x0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to its pair
xmcnwi1n mcnw_xb mcnw_xo VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xmcnwi1p mcnw_xb mcnw_xo VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xmcnwi2n nw mcnw_xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xmcnwi2p nw mcnw_xb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic

* mcns: vcn_dn above lim_sn_dn
xmcnst mcns_tail nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 uA
xmcns1 mcns_x0 vcn_dn mcns_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 8 um2, a few mV of offset
xmcns2 mcns_xo lim_sn_dn mcns_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to its pair
xmcnsm1 mcns_x0 mcns_x0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt leaves room for inputs near VDD
xmcnsm2 mcns_xo mcns_x0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to its pair
xmcnsi1n mcns_xb mcns_xo VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xmcnsi1p mcns_xb mcns_xo VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xmcnsi2n ns mcns_xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xmcnsi2p ns mcns_xb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic

* mcsw: vcs_up above lim_ws_up
xmcswt mcsw_tail pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 uA
xmcsw1 mcsw_x0 vcs_up mcsw_tail mcsw_tail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 8 um2, a few mV of offset
xmcsw2 mcsw_xo lim_ws_up mcsw_tail mcsw_tail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to its pair
xmcswm1 mcsw_x0 mcsw_x0 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; deep weak inversion keeps the pair working with inputs near 0.15 V
xmcswm2 mcsw_xo mcsw_x0 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; matched to its pair
xmcswg mcsw_xb mcsw_xo VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gain stage, switches below 0.6 V where the pair output tops out at ff 125 C
xmcswgl mcsw_xb pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 uA load
xmcswi2n sw mcsw_xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xmcswi2p sw mcsw_xb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic

* mcss: lim_ss_up above vcs_up
xmcsst mcss_tail pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 uA
xmcss1 mcss_x0 lim_ss_up mcss_tail mcss_tail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 8 um2, a few mV of offset
xmcss2 mcss_xo vcs_up mcss_tail mcss_tail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to its pair
xmcssm1 mcss_x0 mcss_x0 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; deep weak inversion keeps the pair working with inputs near 0.15 V
xmcssm2 mcss_xo mcss_x0 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; matched to its pair
xmcssg mcss_xb mcss_xo VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gain stage, switches below 0.6 V where the pair output tops out at ff 125 C
xmcssgl mcss_xb pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 uA load
xmcssi2n ss mcss_xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xmcssi2p ss mcss_xb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic

* line select
xmw0n w0b WSEL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xmw0p w0b WSEL0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xmw1n w1b WSEL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xmw1p w1b WSEL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xmsel0n0 sel0 WSEL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xmsel0n1 sel0 WSEL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xmsel0p0 msel0_m WSEL1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; two-high stack matched to an inverter
xmsel0p1 sel0 WSEL0 msel0_m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; two-high stack matched to an inverter
xmsel1n0 sel1 WSEL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xmsel1n1 sel1 w0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xmsel1p0 msel1_m WSEL1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; two-high stack matched to an inverter
xmsel1p1 sel1 w0b msel1_m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; two-high stack matched to an inverter
xmsel2n0 sel2 w1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xmsel2n1 sel2 WSEL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xmsel2p0 msel2_m w1b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; two-high stack matched to an inverter
xmsel2p1 sel2 WSEL0 msel2_m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; two-high stack matched to an inverter

* weak flags to WLO
xmlo0n0 lo0 sel0 mlo0_s0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two-high stack matched to an inverter
xmlo0n1 mlo0_s0 pw VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two-high stack matched to an inverter
xmlo0p0 lo0 sel0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xmlo0p1 lo0 pw VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xmlo1n0 lo1 sel1 mlo1_s0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two-high stack matched to an inverter
xmlo1n1 mlo1_s0 nw VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two-high stack matched to an inverter
xmlo1p0 lo1 sel1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xmlo1p1 lo1 nw VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xmlo2n0 lo2 sel2 mlo2_s0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two-high stack matched to an inverter
xmlo2n1 mlo2_s0 sw VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two-high stack matched to an inverter
xmlo2p0 lo2 sel2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xmlo2p1 lo2 sw VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xmlorn0 lo lo0 mlor_s0 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; three-high stack matched to an inverter
xmlorn1 mlor_s0 lo1 mlor_s1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; three-high stack matched to an inverter
xmlorn2 mlor_s1 lo2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; three-high stack matched to an inverter
xmlorp0 lo lo0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xmlorp1 lo lo1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xmlorp2 lo lo2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xmloen0 lob lo mloe_s0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two-high stack matched to an inverter
xmloen1 mloe_s0 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two-high stack matched to an inverter
xmloep0 lob lo VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xmloep1 lob EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xmloon WLO lob VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the synchroniser wire
xmloop WLO lob VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the synchroniser wire

* strong flags to WHI
xmhi0n0 hi0 sel0 mhi0_s0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two-high stack matched to an inverter
xmhi0n1 mhi0_s0 ps VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two-high stack matched to an inverter
xmhi0p0 hi0 sel0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xmhi0p1 hi0 ps VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xmhi1n0 hi1 sel1 mhi1_s0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two-high stack matched to an inverter
xmhi1n1 mhi1_s0 ns VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two-high stack matched to an inverter
xmhi1p0 hi1 sel1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xmhi1p1 hi1 ns VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xmhi2n0 hi2 sel2 mhi2_s0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two-high stack matched to an inverter
xmhi2n1 mhi2_s0 ss VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two-high stack matched to an inverter
xmhi2p0 hi2 sel2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xmhi2p1 hi2 ss VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xmhirn0 hi hi0 mhir_s0 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; three-high stack matched to an inverter
xmhirn1 mhir_s0 hi1 mhir_s1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; three-high stack matched to an inverter
xmhirn2 mhir_s1 hi2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; three-high stack matched to an inverter
xmhirp0 hi hi0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xmhirp1 hi hi1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xmhirp2 hi hi2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xmhien0 hib hi mhie_s0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two-high stack matched to an inverter
xmhien1 mhie_s0 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two-high stack matched to an inverter
xmhiep0 hib hi VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xmhiep1 hib EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xmhion WHI hib VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the synchroniser wire
xmhiop WHI hib VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the synchroniser wire

.ends nh_zcal_window
