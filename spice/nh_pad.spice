* transmitter pad

.subckt nh_pad PAD CORE VDD VSS

* ESD diodes
xdn VSS PAD sky130_fd_pr__diode_pw2nd_05v5_esd area=103 perim=70 ; with xdp, 204 fF at ff -40 C and mid-rail
xdp PAD VDD sky130_fd_pr__diode_pd2nw_05v5_esd area=103 perim=70 ; 30 x 5.3 um each

* pad metal to the core
rmt PAD CORE sky130_fd_pr__res_generic_m5 w=10 l=60 ; top metal from the pad opening, about 0.17 ohm

.ends nh_pad
