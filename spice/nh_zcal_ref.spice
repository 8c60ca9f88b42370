* loop reference divider

.subckt nh_zcal_ref REF75 REF58 REF42 REF25 VDD VSS

* twelve equal units, taps at 9, 7, 5 and 3
xru11 VDD t11 VSS sky130_fd_pr__res_high_po w=5.73 l=70 ; 4 kohm keeps the taps stiff against amplifier kickback, 400 um2 for matching
xru10 t11 t10 VSS sky130_fd_pr__res_high_po w=5.73 l=70 ; same unit
xru9 t10 REF75 VSS sky130_fd_pr__res_high_po w=5.73 l=70 ; same unit
xru8 REF75 t8 VSS sky130_fd_pr__res_high_po w=5.73 l=70 ; same unit
xru7 t8 REF58 VSS sky130_fd_pr__res_high_po w=5.73 l=70 ; same unit
xru6 REF58 t6 VSS sky130_fd_pr__res_high_po w=5.73 l=70 ; same unit
xru5 t6 REF42 VSS sky130_fd_pr__res_high_po w=5.73 l=70 ; same unit
xru4 REF42 t4 VSS sky130_fd_pr__res_high_po w=5.73 l=70 ; same unit
xru3 t4 REF25 VSS sky130_fd_pr__res_high_po w=5.73 l=70 ; same unit
xru2 REF25 t2 VSS sky130_fd_pr__res_high_po w=5.73 l=70 ; same unit
xru1 t2 t1 VSS sky130_fd_pr__res_high_po w=5.73 l=70 ; same unit
xru0 t1 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=70 ; same unit

* decouple each tap
* Each tap carries 10 pF split between VDD and VSS in its own ratio. The caps keep the input kickback
* of one amplifier off the others, and the split keeps the taps following VDD at high frequency.
xcref75vdd REF75 VDD sky130_fd_pr__cap_mim_m3_1 w=61.24 l=61.24 ; 7.5 pF of the tap's 10 pF
xcref75vss REF75 VSS sky130_fd_pr__cap_mim_m3_1 w=35.36 l=35.36 ; 2.5 pF of the tap's 10 pF
xcref58vdd REF58 VDD sky130_fd_pr__cap_mim_m3_1 w=54.01 l=54.01 ; 5.8 pF of the tap's 10 pF
xcref58vss REF58 VSS sky130_fd_pr__cap_mim_m3_1 w=45.64 l=45.64 ; 4.2 pF of the tap's 10 pF
xcref42vdd REF42 VDD sky130_fd_pr__cap_mim_m3_1 w=45.64 l=45.64 ; 4.2 pF of the tap's 10 pF
xcref42vss REF42 VSS sky130_fd_pr__cap_mim_m3_1 w=54.01 l=54.01 ; 5.8 pF of the tap's 10 pF
xcref25vdd REF25 VDD sky130_fd_pr__cap_mim_m3_1 w=35.36 l=35.36 ; 2.5 pF of the tap's 10 pF
xcref25vss REF25 VSS sky130_fd_pr__cap_mim_m3_1 w=61.24 l=61.24 ; 7.5 pF of the tap's 10 pF

.ends nh_zcal_ref
