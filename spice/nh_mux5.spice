* five-phase 5:1 mux

* inverting retiming flop, samples on C rising
.subckt nh_mux5_flop D R C CB VDD VSS

* take D while C is low
xnmd mn D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, D settles 0.8 ns before the sample
xnmc m CB mn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as the data nfet, two-high stack
xpmd mp D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice the nfet in the stack
xpmc m C mp VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice the nfet in the stack
xnmi mb m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; drives only the keeper and slave inverter
xpmi mb m VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 ; ratio 2.6

* hold the master while C is high
xnmkd mkn mb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, holds m against leakage
xnmkc m C mkn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; clocked, off while D is taken
xpmkd mkp mb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, holds m against leakage
xpmkc m CB mkp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; clocked, off while D is taken

* pass the master while C is high
xns s C mb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; passes mb into one small inverter
xps s CB mb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; pfet half, same small load
xnsi R s VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; 20 fF of driver gate within 150 ps at ss
xpsi R s VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 ; ratio 2.6

* hold the slave while C is low
xnskd skn R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, holds s against leakage
xnskc s CB skn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; clocked, off while the master passes
xpskd skp R VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, holds s against leakage
xpskc s C skp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; clocked, off while the master passes

.ends nh_mux5_flop

* hold latch, open while EN is high, output on the held node
.subckt nh_mux5_latch D R EN ENB VDD VSS

* pass D while EN is high
xnp R EN D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, more than 1 ns to settle
xpp R ENB D VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; pfet half, same settling slack

* hold R while EN is low
xni rb R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; drives only the keeper
xpi rb R VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 ; ratio 2.6
xnkd kn rb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, holds R against leakage
xnkc R ENB kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; clocked, off while D passes
xpkd kp rb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, holds R against leakage
xpkc R EN kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; clocked, off while D passes

.ends nh_mux5_latch

* one window onto OUT, open from ON rising to OFF rising
.subckt nh_mux5_branch R ON ONB OFF OFFB OUT VDD VSS

* Decode the window into one enable pair. Two pass gates in series put the idle
* windows' middle nodes on OUT and slowed its edges past 400 ps at ss.

* raise en for the window
xnen1 en ONB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 5 fF of pass gate
xnen2 en OFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 5 fF of pass gate
xpen1 enp ONB VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 ; stack of two at ratio 2.6
xpen2 en OFF enp VDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 ; stack of two at ratio 2.6

* lower enb for the window
xnenb1 enbn OFFB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stack of two, 14 fF of pass gate
xnenb2 enb ON enbn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stack of two, 14 fF of pass gate
xpenb1 enb ON VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; ratio 2.6
xpenb2 enb OFFB VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; ratio 2.6

* invert the flop output back to D, two fingers
xnd drv R VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16 ; 22 fF of load and four idle pass gates
xpd drv R VDD VDD sky130_fd_pr__pfet_01v8 w=7.8 l=0.15 ad=1.131 as=2.262 pd=8.38 ps=16.76 ; ratio 2.6

* pass D onto OUT, drain shared between two fingers
xnt OUT en drv VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16 ; as the driver
xpt OUT enb drv VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=1.305 as=2.61 pd=9.58 ps=19.16 ; ratio 3 evens the OUT edges

.ends nh_mux5_branch

.subckt nh_mux5 D0 D1 D2 D3 D4 Q0 Q1 Q2 Q3 Q4 QB0 QB1 QB2 QB3 QB4 OUT VDD VSS

* buffer Q4 and QB4 for the flop clocks
xncl cl QB4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; 15 fF of flop clock gates
xpcl cl QB4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 ; ratio 2.6
xnclb clb Q4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; as cl
xpclb clb Q4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 ; as cl

* sample every input at Q4 rising
xf0 D0 r0 cl clb VDD VSS nh_mux5_flop
xf1 D1 r1 cl clb VDD VSS nh_mux5_flop
xf2 D2 r2 cl clb VDD VSS nh_mux5_flop
xf3 D3 f3 cl clb VDD VSS nh_mux5_flop
xf4 D4 f4 cl clb VDD VSS nh_mux5_flop

* Hold bits 3 and 4 a second time, because their windows end after the next sample.
* Bit 3 passes while Q0 is high and bit 4 while Q1 is high.
xl3 f3 r3 Q0 QB0 VDD VSS nh_mux5_latch
xl4 f4 r4 Q1 QB1 VDD VSS nh_mux5_latch

* put the five windows onto OUT
xb0 r0 Q0 QB0 Q1 QB1 OUT VDD VSS nh_mux5_branch
xb1 r1 Q1 QB1 Q2 QB2 OUT VDD VSS nh_mux5_branch
xb2 r2 Q2 QB2 Q3 QB3 OUT VDD VSS nh_mux5_branch
xb3 r3 Q3 QB3 Q4 QB4 OUT VDD VSS nh_mux5_branch
xb4 r4 Q4 QB4 Q0 QB0 OUT VDD VSS nh_mux5_branch

.ends nh_mux5
