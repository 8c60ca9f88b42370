* calibration amplifier, nmos input

.subckt nh_zcal_amp_n INP INN EN IBIAS OUT VDD VSS

* enable inverter
xmeni enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xmenp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic

* bias diode and shutdown
xmb IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 10 uA, unit of the nmos mirrors
xmboff IBIAS enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the nmos mirrors off when disabled
xmt tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 20 uA, saturated with the input at 1.0 V at ss -40 C

* input pair
xm1 fold1 INN tail VSS sky130_fd_pr__nfet_01v8 w=64 l=3 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 ; 192 um2 for 0.35 mV sigma
xm2 fold2 INP tail VSS sky130_fd_pr__nfet_01v8 w=64 l=3 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 ; matched to xm1

* pmos bias diode
xmpbn pbias IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 10 uA into the pmos diode
xmpb pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; half a source at half its current
xmpboff pbias EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the pmos mirrors off when disabled

* folding sources
xms1 fold1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 20 uA, high overdrive keeps its gm well under the input gm
xms2 fold2 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matched to xms1

* cascode bias
xmcbn pcas IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 5 uA
xmcb pcas pcas VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; weak diode puts the fold nodes about 0.5 V below VDD
xmcboff pcas EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; parks the cascodes off

* cascodes
xmc1 mir pcas fold1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 10 uA at 0.1 to 0.2 V overdrive
xmc2 x1 pcas fold2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matched to xmc1

* mirror load
xmm1 mir mir VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; long, so its gm and mismatch stay small at the input
xmm2 x1 mir VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matched to xmm1

* output stage
xm6 OUT x1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; 40 uA, its gm puts the output pole above the loop crossover
xm7 OUT pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 40 uA, short so the bias node charges fast at enable
xmpark OUT enb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; parks the control line at VSS
xmx1off x1 enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds xm6 off when disabled

* miller compensation
xcc OUT zc sky130_fd_pr__cap_mim_m3_1 w=24 l=24 ; 1.2 pF, 25 MHz unity gain
xrz zc x1 VSS sky130_fd_pr__res_high_po w=1.41 l=7.7 ; 2 kohm, near 1/gm of xm6 so the zero leaves no gain at high frequency

.ends nh_zcal_amp_n
