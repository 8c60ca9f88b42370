* five-phase clock buffers

* one phase, true and complement
.subckt nh_ckbuf_5ph_phase S P PB VDD VSS

* invert S on the true path
xna sb S VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; fanout 2 for a sharp inner edge
xpa sb S VDD VDD sky130_fd_pr__pfet_01v8 w=7.8 l=0.15 ad=2.262 as=2.262 pd=16.18 ps=16.18 ; ratio 2.6

* pass S on the complement path, with the delay of that inverter
xnt sd VDD S VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; sized so that sd and sb cross together
xpt sd VSS S VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; as the nfet

* pull the two inner nodes together
xncs sd sb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, trims the residual skew
xpcs sd sb VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 ; ratio 2.6
xncb sb sd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, trims the residual skew
xpcb sb sd VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 ; ratio 2.6

* drive P and PB, two fingers each
xnp P sb VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; 70 fF of window gates in both muxes and wire
xpp P sb VDD VDD sky130_fd_pr__pfet_01v8 w=15.6 l=0.15 ad=2.262 as=4.524 pd=16.18 ps=32.36 ; ratio 2.6
xnpb PB sd VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; as P
xppb PB sd VDD VDD sky130_fd_pr__pfet_01v8 w=15.6 l=0.15 ad=2.262 as=4.524 pd=16.18 ps=32.36 ; as P

.ends nh_ckbuf_5ph_phase

.subckt nh_ckbuf_5ph S0 S1 S2 S3 S4 P0 P1 P2 P3 P4 PB0 PB1 PB2 PB3 PB4 CLK250 VDD VSS

* buffer the five phases
xph0 S0 P0 PB0 VDD VSS nh_ckbuf_5ph_phase
xph1 S1 P1 PB1 VDD VSS nh_ckbuf_5ph_phase
xph2 S2 P2 PB2 VDD VSS nh_ckbuf_5ph_phase
xph3 S3 P3 PB3 VDD VSS nh_ckbuf_5ph_phase
xph4 S4 P4 PB4 VDD VSS nh_ckbuf_5ph_phase

* buffer the logic clock on its own pair, so that its load never shifts P0
xnc1 clk_b S0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fanout 4
xpc1 clk_b S0 VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; ratio 2.6
xnc2 CLK250 clk_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 40 fF of wire and logic clock input
xpc2 CLK250 clk_b VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 ; ratio 2.6

.ends nh_ckbuf_5ph
