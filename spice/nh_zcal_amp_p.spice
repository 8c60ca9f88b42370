* calibration amplifier, pmos input

.subckt nh_zcal_amp_p INP INN EN IBIAS OUT VDD VSS

* enable inverter
xmeni enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xmenp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic

* bias diode and shutdown
xmb IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 10 uA, unit of the pmos mirrors
xmboff IBIAS EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the pmos mirrors off when disabled
xmt tail IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6 ; 20 uA at low saturation voltage, room for a 0.75 V input at ss -40 C

* input pair
xm1 x0 INN tail tail sky130_fd_pr__pfet_01v8_lvt w=120 l=8 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1 ; 960 um2 for 0.5 mV sigma with the lvt matching, weak inversion
xm2 x1 INP tail tail sky130_fd_pr__pfet_01v8_lvt w=120 l=8 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1 ; matched to xm1

* mirror load
xmm1 x0 x0 VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=10 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7 ; long, so its gm and mismatch stay small at the input
xmm2 x1 x0 VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=10 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7 ; matched to xmm1
xmx1off x1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; parks xm6 gate high so enabling pulls the output down, not above VDD

* output stage
xm6 OUT x1 s6 VSS sky130_fd_pr__nfet_01v8 w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 ; 40 uA at the mirror current density
xm6on s6 EN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; source switch, 4 mV at 40 uA
xm7 OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=1 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9 ; 40 uA
xmpark OUT EN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; parks the control line at VDD

* miller compensation
xcc OUT zc sky130_fd_pr__cap_mim_m3_1 w=35 l=35 ; 2.5 pF, 6 MHz unity gain for the follower in the hold loop
xrz zc x1 VSS sky130_fd_pr__res_high_po w=1.41 l=7.7 ; 2 kohm, near 1/gm of xm6 so the zero leaves no gain at high frequency

.ends nh_zcal_amp_p
