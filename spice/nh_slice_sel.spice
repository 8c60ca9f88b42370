* slice cursor select

.subckt nh_slice_sel PRE_E PRE_EB MAIN_E MAIN_EB POST_E POST_EB PRE_O PRE_OB MAIN_O MAIN_OB
+ POST_O POST_OB M1 M0 UP_E DN_E UP_O DN_O VDD VSS

* mode decode
xnm1 m1_b M1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static, minimum
xpm1 m1_b M1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static, minimum
xnm0 m0_b M0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static, minimum
xpm0 m0_b M0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static, minimum
xnprea pre M1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static, minimum
xnpreb pre m0_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static, minimum
xpprea pre_stack M1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static, minimum
xppreb pre m0_b pre_stack VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static, minimum
xnpre_b pre_b pre VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static, minimum
xppre_b pre_b pre VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static, minimum
xnposta post m1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static, minimum
xnpostb post m0_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static, minimum
xpposta post_stack m1_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static, minimum
xppostb post m0_b post_stack VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static, minimum
xnpost_b post_b post VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static, minimum
xppost_b post_b post VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static, minimum
xnmaina main m1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static, minimum
xnmainb main M0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static, minimum
xpmaina main_stack m1_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static, minimum
xpmainb main M0 main_stack VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static, minimum
xnoffa off_b m1_b off_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static, minimum
xnoffb off_stack m0_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static, minimum
xpoffa off_b m1_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static, minimum
xpoffb off_b m0_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static, minimum

* UP of the even slot
xnupevenr up_even_pick pre PRE_E VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pass gate, one junction on the tap when idle
xpupevenr up_even_pick pre_b PRE_E VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pfet half, kept small for the tap load
xnupeveno up_even_pick post POST_E VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; post pass gate, as the pre one
xpupeveno up_even_pick post_b POST_E VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pfet half, kept small for the tap load
xnupevenm up_even_pick main VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static tie, minimum
xpupevenf up_even_pick off_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static tie, minimum
xnupevena UP_E MAIN_EB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one device pulls down
xnupevenb UP_E up_even_pick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one device pulls down
xpupevena up_even_stack MAIN_EB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; two-high pfet stack into the wire and slot latch
xpupevenb UP_E up_even_pick up_even_stack VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; two-high pfet stack, late input next to the output

* DN of the even slot
xndnevenr dn_even_pick pre PRE_EB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pass gate, one junction on the tap when idle
xpdnevenr dn_even_pick pre_b PRE_EB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pfet half, kept small for the tap load
xndneveno dn_even_pick post POST_EB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; post pass gate, as the pre one
xpdneveno dn_even_pick post_b POST_EB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pfet half, kept small for the tap load
xndnevenm dn_even_pick main VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static tie, minimum
xpdnevenf dn_even_pick off_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static tie, minimum
xndnevena DN_E MAIN_E VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one device pulls down
xndnevenb DN_E dn_even_pick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one device pulls down
xpdnevena dn_even_stack MAIN_E VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; two-high pfet stack into the wire and slot latch
xpdnevenb DN_E dn_even_pick dn_even_stack VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; two-high pfet stack, late input next to the output

* UP of the odd slot
xnupoddr up_odd_pick pre PRE_O VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pass gate, one junction on the tap when idle
xpupoddr up_odd_pick pre_b PRE_O VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pfet half, kept small for the tap load
xnupoddo up_odd_pick post POST_O VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; post pass gate, as the pre one
xpupoddo up_odd_pick post_b POST_O VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pfet half, kept small for the tap load
xnupoddm up_odd_pick main VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static tie, minimum
xpupoddf up_odd_pick off_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static tie, minimum
xnupodda UP_O MAIN_OB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one device pulls down
xnupoddb UP_O up_odd_pick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one device pulls down
xpupodda up_odd_stack MAIN_OB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; two-high pfet stack into the wire and slot latch
xpupoddb UP_O up_odd_pick up_odd_stack VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; two-high pfet stack, late input next to the output

* DN of the odd slot
xndnoddr dn_odd_pick pre PRE_OB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pass gate, one junction on the tap when idle
xpdnoddr dn_odd_pick pre_b PRE_OB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pfet half, kept small for the tap load
xndnoddo dn_odd_pick post POST_OB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; post pass gate, as the pre one
xpdnoddo dn_odd_pick post_b POST_OB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pfet half, kept small for the tap load
xndnoddm dn_odd_pick main VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static tie, minimum
xpdnoddf dn_odd_pick off_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static tie, minimum
xndnodda DN_O MAIN_O VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one device pulls down
xndnoddb DN_O dn_odd_pick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one device pulls down
xpdnodda dn_odd_stack MAIN_O VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; two-high pfet stack into the wire and slot latch
xpdnoddb DN_O dn_odd_pick dn_odd_stack VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; two-high pfet stack, late input next to the output

.ends nh_slice_sel
