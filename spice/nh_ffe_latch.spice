* FFE delay-line latch

.subckt nh_ffe_latch D CK CKB Q QB VDD VSS

* input clocked inverter
xnind in_n D VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; keeps D near 10 fF for the 5:1 mux output
xninc store_b CK in_n VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as the data nfet, two-high stack
xpind in_p D VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.3 as=1.3 pd=9.58 ps=9.58 ; 3 times the nfet, the pfet is about 2.5 times weaker at ss
xpinc store_b CKB in_p VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.3 as=1.3 pd=9.58 ps=9.58 ; as the data pfet, two-high stack

* storage inverter and clocked keeper
xnst store store_b VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; fan-out three into the QB buffer and the Q chain
xpst store store_b VDD VDD sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.88 as=1.88 pd=13.6 ps=13.6 ; 2.5 times the nfet
xnkd keep_n store VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, keeper is off while transparent
xnkc store_b CKB keep_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, clocked keeper
xpkd keep_p store VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, clocked keeper
xpkc store_b CK keep_p VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, clocked keeper

* QB buffer
xnqb QB store VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; twelve slices and 400 um of wire within 100 ps at ss
xpqb QB store VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; 2.5 times the nfet

* Q buffer
xnmid mid store VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; fan-out three into the Q buffer
xpmid mid store VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; 2.5 times the nfet
xnq Q mid VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; as the QB buffer
xpq Q mid VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; as the QB buffer

.ends nh_ffe_latch
