* calibration bias

.subckt nh_ibias IREF EN SRC0 SRC1 SRC2 SRC3 SRC4 SNK0 SNK1 VDD VSS

* enable inverter
xmeni enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xmenp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic

* reference diode
xmref IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 20 uA, two units of 10 uA

* sinks for the pmos-input amplifiers
xmsnk0 ns0 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 20 uA, bandwidth for the pull-down loop whose gain is lowest
xmsnkon0 SNK0 EN ns0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series switch, about 20 mV at 20 uA
xmsnk1 ns1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 5 uA, the follower in the hold loop needs less bandwidth
xmsnkon1 SNK1 EN ns1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series switch, about 8 mV at 5 uA

* pmos diode
xmpn np IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 10 uA
xmpnon pgate EN np VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series switch, about 7 mV at 10 uA
xmpd pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 10 uA, same as the amplifier sources
xmpdoff pgate EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the pmos mirror off when disabled

* sources for the nmos-input amplifiers and the window
xmsrc0 ps0 pgate VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 20 uA, bandwidth for the pull-up loop, whose gain falls to 0.01 at the strong end
xmsrcon0 SRC0 enb ps0 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series switch, mirror stays saturated at every corner
xmsrc1 ps1 pgate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 10 uA
xmsrcon1 SRC1 enb ps1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series switch, mirror stays saturated at every corner
xmsrc2 ps2 pgate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 10 uA
xmsrcon2 SRC2 enb ps2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series switch, mirror stays saturated at every corner
xmsrc3 ps3 pgate VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 20 uA, bandwidth for the shunt loop near its strong end
xmsrcon3 SRC3 enb ps3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series switch, mirror stays saturated at every corner
xmsrc4 ps4 pgate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 10 uA
xmsrcon4 SRC4 enb ps4 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series switch, mirror stays saturated at every corner

.ends nh_ibias
