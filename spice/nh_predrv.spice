* pre-driver

.subckt nh_predrv UP DN PU_P_B PD_P PU_N_B PD_N SH SH_B VDD VSS

* The pull-up lines need three inversions and the pull-down lines two. Each path has
* its own input inverter, sized so that both reach the leg gates together at ss and ff.

* pull-up gate lines, three stages
xnupa up_a UP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 ; middle stage and shunt NAND, sets the turn-on arrival
xpupa up_a UP VDD VDD sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58 ; middle stage and shunt NAND, sets the turn-off arrival
xndna dn_a DN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 ; middle stage and shunt NAND, sets the turn-on arrival
xpdna dn_a DN VDD VDD sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58 ; middle stage and shunt NAND, sets the turn-off arrival
xnupm up_mid up_a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; fan-out 2.5 into the last stage
xpupm up_mid up_a VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2.7 times the nfet
xndnm dn_mid dn_a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; fan-out 2.5 into the last stage
xpdnm dn_mid dn_a VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2.7 times the nfet
xnpup PU_P_B up_mid VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.6 ps=14.6 ; leg pfet gates and wire, 20 to 80 % within 100 ps at ss
xppup PU_P_B up_mid VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; 2.5 times the nfet
xnpun PU_N_B dn_mid VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.6 ps=14.6 ; leg pfet gates and wire, 20 to 80 % within 100 ps at ss
xppun PU_N_B dn_mid VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; 2.5 times the nfet

* pull-down gate lines, two stages
xnupb up_b UP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; fan-out four, holds the pull-down lines back by one stage of the pull-up path
xpupb up_b UP VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 ; 2.8 times the nfet, sets the turn-off arrival
xndnb dn_b DN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; fan-out four, holds the pull-down lines back by one stage of the pull-up path
xpdnb dn_b DN VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 ; 2.8 times the nfet, sets the turn-off arrival
xnpdn PD_N up_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 ; leg nfet gates and wire, 20 to 80 % within 100 ps at ss
xppdn PD_N up_b VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; 3 times the nfet, so the rising line settles with the pull-up lines
xnpdp PD_P dn_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 ; leg nfet gates and wire, 20 to 80 % within 100 ps at ss
xppdp PD_P dn_b VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; 3 times the nfet, so the rising line settles with the pull-up lines

* shunt pfet gate line, fed from a NOR of the inputs to keep its 28 um off up_b and dn_b
xnidla idle UP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one device pulls down, sets the SH_B rising edge
xnidlb idle DN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one device pulls down, sets the SH_B rising edge
xpidla idle_stack UP VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; two-high pfet stack, sets the SH_B falling edge
xpidlb idle DN idle_stack VDD sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; two-high pfet stack, sets the SH_B falling edge
xnshb SH_B idle VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; shunt pfet gate and wire, settles with the pull-up lines at ss
xpshb SH_B idle VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58 ; 2.5 times the nfet

* shunt nfet gate line, from the fast pull-up inputs so that SH keeps up with the drive lines
xnbusya busy_b up_a busy_stack VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; two-high stack
xnbusyb busy_stack dn_a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; two-high stack
xpbusya busy_b up_a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one device pulls up
xpbusyb busy_b dn_a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one device pulls up
xnsh SH busy_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; shunt nfet gate and wire within 100 ps at ss
xpsh SH busy_b VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 ; 2.5 times the nfet

.ends nh_predrv
