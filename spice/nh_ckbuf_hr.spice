* half-rate clock buffer

.subckt nh_ckbuf_hr CKP CKN CK CKB VDD VSS

* CK and CKB stay uncoupled. Cross-coupled inverters here moved the duty cycle further
* at -40 C, so the two halves are kept complementary by symmetry alone.

* invert each input
xnip ckp_b CKP VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; fanout 4, its edge matches the output edge
xpip ckp_b CKP VDD VDD sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38 ; ratio 2.6 centres the duty cycle over temperature
xnin ckn_b CKN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as the CKP side
xpin ckn_b CKN VDD VDD sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38 ; as the CKP side

* drive the outputs
xnop CK ckp_b VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 145 fF of leaf load at fanout 4.5
xpop CK ckp_b VDD VDD sky130_fd_pr__pfet_01v8 w=15.5 l=0.15 ad=4.495 as=4.495 pd=31.58 ps=31.58 ; ratio 2.6 centres the duty cycle over temperature
xnon CKB ckn_b VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as the CK side
xpon CKB ckn_b VDD VDD sky130_fd_pr__pfet_01v8 w=15.5 l=0.15 ad=4.495 as=4.495 pd=31.58 ps=31.58 ; as the CK side

.ends nh_ckbuf_hr
