* slot latches and 2:1 mux

.subckt nh_mux2 UP_E DN_E UP_O DN_O CK CKB UP DN VDD VSS

* up_even slot latch
xnup_evend up_even_in_n UP_E VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; small, the select NOR drives it through 30 um of wire
xnup_evenc up_even_held_b CKB up_even_in_n VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as the data nfet, two-high stack
xpup_evend up_even_in_p UP_E VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; 2.5 times the nfet
xpup_evenc up_even_held_b CK up_even_in_p VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; 2.5 times the nfet
xnup_evens up_even_held up_even_held_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives the keeper and one mux leg
xpup_evens up_even_held up_even_held_b VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 ; drives the keeper and one mux leg
xnup_evenkd up_even_keep_n up_even_held VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, clocked keeper
xnup_evenkc up_even_held_b CK up_even_keep_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, clocked keeper
xpup_evenkd up_even_keep_p up_even_held VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, clocked keeper
xpup_evenkc up_even_held_b CKB up_even_keep_p VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, clocked keeper

* dn_even slot latch
xndn_evend dn_even_in_n DN_E VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; small, the select NOR drives it through 30 um of wire
xndn_evenc dn_even_held_b CKB dn_even_in_n VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as the data nfet, two-high stack
xpdn_evend dn_even_in_p DN_E VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; 2.5 times the nfet
xpdn_evenc dn_even_held_b CK dn_even_in_p VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; 2.5 times the nfet
xndn_evens dn_even_held dn_even_held_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives the keeper and one mux leg
xpdn_evens dn_even_held dn_even_held_b VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 ; drives the keeper and one mux leg
xndn_evenkd dn_even_keep_n dn_even_held VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, clocked keeper
xndn_evenkc dn_even_held_b CK dn_even_keep_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, clocked keeper
xpdn_evenkd dn_even_keep_p dn_even_held VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, clocked keeper
xpdn_evenkc dn_even_held_b CKB dn_even_keep_p VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, clocked keeper

* up_odd slot latch
xnup_oddd up_odd_in_n UP_O VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; small, the select NOR drives it through 30 um of wire
xnup_oddc up_odd_held_b CK up_odd_in_n VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as the data nfet, two-high stack
xpup_oddd up_odd_in_p UP_O VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; 2.5 times the nfet
xpup_oddc up_odd_held_b CKB up_odd_in_p VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; 2.5 times the nfet
xnup_odds up_odd_held up_odd_held_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives the keeper and one mux leg
xpup_odds up_odd_held up_odd_held_b VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 ; drives the keeper and one mux leg
xnup_oddkd up_odd_keep_n up_odd_held VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, clocked keeper
xnup_oddkc up_odd_held_b CKB up_odd_keep_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, clocked keeper
xpup_oddkd up_odd_keep_p up_odd_held VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, clocked keeper
xpup_oddkc up_odd_held_b CK up_odd_keep_p VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, clocked keeper

* dn_odd slot latch
xndn_oddd dn_odd_in_n DN_O VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; small, the select NOR drives it through 30 um of wire
xndn_oddc dn_odd_held_b CK dn_odd_in_n VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as the data nfet, two-high stack
xpdn_oddd dn_odd_in_p DN_O VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; 2.5 times the nfet
xpdn_oddc dn_odd_held_b CKB dn_odd_in_p VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; 2.5 times the nfet
xndn_odds dn_odd_held dn_odd_held_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives the keeper and one mux leg
xpdn_odds dn_odd_held dn_odd_held_b VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 ; drives the keeper and one mux leg
xndn_oddkd dn_odd_keep_n dn_odd_held VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, clocked keeper
xndn_oddkc dn_odd_held_b CKB dn_odd_keep_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, clocked keeper
xpdn_oddkd dn_odd_keep_p dn_odd_held VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, clocked keeper
xpdn_oddkc dn_odd_held_b CK dn_odd_keep_p VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, clocked keeper

* UP output, even slot while CK is high
xnup_evenmd up_even_mux_n up_even_held VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two-high stack into the output inverter
xnup_evenmc up_b CK up_even_mux_n VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the data nfet, two-high stack
xpup_evenmd up_even_mux_p up_even_held VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 2.5 times the nfet
xpup_evenmc up_b CKB up_even_mux_p VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 2.5 times the nfet
xnup_oddmd up_odd_mux_n up_odd_held VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two-high stack into the output inverter
xnup_oddmc up_b CKB up_odd_mux_n VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the data nfet, two-high stack
xpup_oddmd up_odd_mux_p up_odd_held VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 2.5 times the nfet
xpup_oddmc up_b CK up_odd_mux_p VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 2.5 times the nfet
xnupo UP up_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pre-driver input and wire, about 40 fF
xpupo UP up_b VDD VDD sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.59 as=1.59 pd=11.6 ps=11.6 ; 2.5 times the nfet

* DN output, even slot while CK is high
xndn_evenmd dn_even_mux_n dn_even_held VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two-high stack into the output inverter
xndn_evenmc dn_b CK dn_even_mux_n VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the data nfet, two-high stack
xpdn_evenmd dn_even_mux_p dn_even_held VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 2.5 times the nfet
xpdn_evenmc dn_b CKB dn_even_mux_p VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 2.5 times the nfet
xndn_oddmd dn_odd_mux_n dn_odd_held VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two-high stack into the output inverter
xndn_oddmc dn_b CKB dn_odd_mux_n VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the data nfet, two-high stack
xpdn_oddmd dn_odd_mux_p dn_odd_held VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 2.5 times the nfet
xpdn_oddmc dn_b CK dn_odd_mux_p VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 2.5 times the nfet
xndno DN dn_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pre-driver input and wire, about 40 fF
xpdno DN dn_b VDD VDD sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.59 as=1.59 pd=11.6 ps=11.6 ; 2.5 times the nfet

.ends nh_mux2
