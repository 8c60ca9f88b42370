* DR1 cursor timing

.param skew=110p delta=200p

* supply
vdd VDD 0 {vdd}

* root clock to the FFE latches, leaf clock to the slot latches
vckr ckr_src 0 pulse(0 {vdd} {975p} 50p 50p 350p 800p)
vckbr ckbr_src 0 pulse({vdd} 0 {975p} 50p 50p 350p 800p)
vckl ckl_src 0 pulse(0 {vdd} {975p+skew} 50p 50p 350p 800p)
vckbl ckbl_src 0 pulse({vdd} 0 {975p+skew} 50p 50p 350p 800p)
rck0 ckr_src ck0 50
cw_ck0 ck0 0 75f ; 500 um
rckb0 ckbr_src ckb0 50
cw_ckb0 ckb0 0 75f ; 500 um
rck1 ckl_src ck1 50
cw_ck1 ck1 0 135f ; 900 um
rckb1 ckbl_src ckb1 50
cw_ckb1 ckb1 0 135f ; 900 um

* even and odd streams, each bit starts delta after its clock edge
veven even_unit 0 pwl(
+ 0 1 {2200p+delta} 1 {2250p+delta} 0 {3000p+delta} 0 {3050p+delta} 1 {4600p+delta} 1
+ {4650p+delta} 0 {7000p+delta} 0 {7050p+delta} 1 {8600p+delta} 1 {8650p+delta} 0 {9400p+delta} 0
+ {9450p+delta} 1 {11000p+delta} 1 {11050p+delta} 0 {13400p+delta} 0 {13450p+delta} 1 {15000p+delta} 1
+ {15050p+delta} 0 {15800p+delta} 0 {15850p+delta} 1
+ )
vodd odd_unit 0 pwl(
+ 0 1 {3400p+delta} 1 {3450p+delta} 0 {5000p+delta} 0 {5050p+delta} 1 {5800p+delta} 1
+ {5850p+delta} 0 {7400p+delta} 0 {7450p+delta} 1 {9800p+delta} 1 {9850p+delta} 0 {11400p+delta} 0
+ {11450p+delta} 1 {12200p+delta} 1 {12250p+delta} 0 {13800p+delta} 0 {13850p+delta} 1 {16200p+delta} 1
+ {16250p+delta} 0
+ )
eeven even_src 0 even_unit 0 {vdd}
eodd odd_src 0 odd_unit 0 {vdd}
reven even_src even 50
rodd odd_src odd 50
cw_even even 0 15f ; 100 um
cw_odd odd 0 15f ; 100 um

* FFE delay lines
xlea even ckb0 ck0 lea leab VDD 0 nh_ffe_latch
xleb lea ck0 ckb0 leb lebb VDD 0 nh_ffe_latch
xlec leb ckb0 ck0 lec lecb VDD 0 nh_ffe_latch
xloa odd ck0 ckb0 loa loab VDD 0 nh_ffe_latch
xlob loa ckb0 ck0 lob lobb VDD 0 nh_ffe_latch
xloc lob ck0 ckb0 loc locb VDD 0 nh_ffe_latch
cw_lea lea 0 60f ; 400 um to twelve slices
cw_leab leab 0 60f ; 400 um to twelve slices
cw_leb leb 0 60f ; 400 um to twelve slices
cw_lebb lebb 0 60f ; 400 um to twelve slices
cw_lec lec 0 60f ; 400 um to twelve slices
cw_lecb lecb 0 60f ; 400 um to twelve slices
cw_loa loa 0 60f ; 400 um to twelve slices
cw_loab loab 0 60f ; 400 um to twelve slices
cw_lob lob 0 60f ; 400 um to twelve slices
cw_lobb lobb 0 60f ; 400 um to twelve slices
cw_loc loc 0 60f ; 400 um to twelve slices
cw_locb locb 0 60f ; 400 um to twelve slices

* twelve slices, three in each mode
.include $ROOT/spice/nh_slice.spice
xslice0 loa loab leb lebb loc locb lea leab lob lobb lec lecb 0 0 ck1 ckb1 pu_p_b0 pd_p0 pu_n_b0 pd_n0 sh0 sh_b0 VDD 0 nh_slice
xslice1 loa loab leb lebb loc locb lea leab lob lobb lec lecb 0 0 ck1 ckb1 pu_p_b1 pd_p1 pu_n_b1 pd_n1 sh1 sh_b1 VDD 0 nh_slice
xslice2 loa loab leb lebb loc locb lea leab lob lobb lec lecb 0 0 ck1 ckb1 pu_p_b2 pd_p2 pu_n_b2 pd_n2 sh2 sh_b2 VDD 0 nh_slice
xslice3 loa loab leb lebb loc locb lea leab lob lobb lec lecb 0 VDD ck1 ckb1 pu_p_b3 pd_p3 pu_n_b3 pd_n3 sh3 sh_b3 VDD 0 nh_slice
xslice4 loa loab leb lebb loc locb lea leab lob lobb lec lecb 0 VDD ck1 ckb1 pu_p_b4 pd_p4 pu_n_b4 pd_n4 sh4 sh_b4 VDD 0 nh_slice
xslice5 loa loab leb lebb loc locb lea leab lob lobb lec lecb 0 VDD ck1 ckb1 pu_p_b5 pd_p5 pu_n_b5 pd_n5 sh5 sh_b5 VDD 0 nh_slice
xslice6 loa loab leb lebb loc locb lea leab lob lobb lec lecb VDD 0 ck1 ckb1 pu_p_b6 pd_p6 pu_n_b6 pd_n6 sh6 sh_b6 VDD 0 nh_slice
xslice7 loa loab leb lebb loc locb lea leab lob lobb lec lecb VDD 0 ck1 ckb1 pu_p_b7 pd_p7 pu_n_b7 pd_n7 sh7 sh_b7 VDD 0 nh_slice
xslice8 loa loab leb lebb loc locb lea leab lob lobb lec lecb VDD 0 ck1 ckb1 pu_p_b8 pd_p8 pu_n_b8 pd_n8 sh8 sh_b8 VDD 0 nh_slice
xslice9 loa loab leb lebb loc locb lea leab lob lobb lec lecb VDD VDD ck1 ckb1 pu_p_b9 pd_p9 pu_n_b9 pd_n9 sh9 sh_b9 VDD 0 nh_slice
xslice10 loa loab leb lebb loc locb lea leab lob lobb lec lecb VDD VDD ck1 ckb1 pu_p_b10 pd_p10 pu_n_b10 pd_n10 sh10 sh_b10 VDD 0 nh_slice
xslice11 loa loab leb lebb loc locb lea leab lob lobb lec lecb VDD VDD ck1 ckb1 pu_p_b11 pd_p11 pu_n_b11 pd_n11 sh11 sh_b11 VDD 0 nh_slice

* leg gate loads of one slice plus 150 um of wire (22 fF)
cl_pu_p_b0 pu_p_b0 0 157f
cl_pd_p0 pd_p0 0 104f
cl_pu_n_b0 pu_n_b0 0 157f
cl_pd_n0 pd_n0 0 104f
cl_sh0 sh0 0 29f
cl_sh_b0 sh_b0 0 192f
cl_pu_p_b1 pu_p_b1 0 157f
cl_pd_p1 pd_p1 0 104f
cl_pu_n_b1 pu_n_b1 0 157f
cl_pd_n1 pd_n1 0 104f
cl_sh1 sh1 0 29f
cl_sh_b1 sh_b1 0 192f
cl_pu_p_b2 pu_p_b2 0 157f
cl_pd_p2 pd_p2 0 104f
cl_pu_n_b2 pu_n_b2 0 157f
cl_pd_n2 pd_n2 0 104f
cl_sh2 sh2 0 29f
cl_sh_b2 sh_b2 0 192f
cl_pu_p_b3 pu_p_b3 0 157f
cl_pd_p3 pd_p3 0 104f
cl_pu_n_b3 pu_n_b3 0 157f
cl_pd_n3 pd_n3 0 104f
cl_sh3 sh3 0 29f
cl_sh_b3 sh_b3 0 192f
cl_pu_p_b4 pu_p_b4 0 157f
cl_pd_p4 pd_p4 0 104f
cl_pu_n_b4 pu_n_b4 0 157f
cl_pd_n4 pd_n4 0 104f
cl_sh4 sh4 0 29f
cl_sh_b4 sh_b4 0 192f
cl_pu_p_b5 pu_p_b5 0 157f
cl_pd_p5 pd_p5 0 104f
cl_pu_n_b5 pu_n_b5 0 157f
cl_pd_n5 pd_n5 0 104f
cl_sh5 sh5 0 29f
cl_sh_b5 sh_b5 0 192f
cl_pu_p_b6 pu_p_b6 0 157f
cl_pd_p6 pd_p6 0 104f
cl_pu_n_b6 pu_n_b6 0 157f
cl_pd_n6 pd_n6 0 104f
cl_sh6 sh6 0 29f
cl_sh_b6 sh_b6 0 192f
cl_pu_p_b7 pu_p_b7 0 157f
cl_pd_p7 pd_p7 0 104f
cl_pu_n_b7 pu_n_b7 0 157f
cl_pd_n7 pd_n7 0 104f
cl_sh7 sh7 0 29f
cl_sh_b7 sh_b7 0 192f
cl_pu_p_b8 pu_p_b8 0 157f
cl_pd_p8 pd_p8 0 104f
cl_pu_n_b8 pu_n_b8 0 157f
cl_pd_n8 pd_n8 0 104f
cl_sh8 sh8 0 29f
cl_sh_b8 sh_b8 0 192f
cl_pu_p_b9 pu_p_b9 0 157f
cl_pd_p9 pd_p9 0 104f
cl_pu_n_b9 pu_n_b9 0 157f
cl_pd_n9 pd_n9 0 104f
cl_sh9 sh9 0 29f
cl_sh_b9 sh_b9 0 192f
cl_pu_p_b10 pu_p_b10 0 157f
cl_pd_p10 pd_p10 0 104f
cl_pu_n_b10 pu_n_b10 0 157f
cl_pd_n10 pd_n10 0 104f
cl_sh10 sh10 0 29f
cl_sh_b10 sh_b10 0 192f
cl_pu_p_b11 pu_p_b11 0 157f
cl_pd_p11 pd_p11 0 104f
cl_pu_n_b11 pu_n_b11 0 157f
cl_pd_n11 pd_n11 0 104f
cl_sh11 sh11 0 29f
cl_sh_b11 sh_b11 0 192f

.control
* expected slot states at each closing edge, modes off, pre, main, post in turn
compose exp_up_e values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 1 1 0 0 0 0 0 0 1 1 0 0 0 1 1 0 1 1 0 0 0 1 1 0 0 1 0 0 0 1 0 0 0 1 0 0 0 1 0 0
compose exp_dn_e values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 1 0 0 1 0 0 0 0 1 0 0 1 1 1 0 0 1 0 0 1 1 1 0 0 1 0 0 0 1 0 0 0 1 0 0 0 1 0 0 0 1
compose exp_up_o values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 1 0 0 0 1 0 0 0 1 0 0 0 1 0 0 1 1 1 0 0 1 0 0 1 1 1 0 0 1 0 0 0 0 1 0 0 1 0 0 0 0 1
compose exp_dn_o values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 1 0 0 0 1 0 0 0 1 0 0 0 1 1 0 1 1 0 0 0 1 1 0 1 1 0 0 0 1 1 0 0 0 0 0 0 1 1 0 0 0 0 0 0

* keep only what the checks read
save v(vdd) v(ck1) v(xslice0.up_e) v(xslice0.dn_e) v(xslice0.up_o) v(xslice0.dn_o) v(pu_p_b0) v(pd_p0)
save v(pu_n_b0) v(pd_n0) v(sh0) v(sh_b0) v(xslice1.up_e) v(xslice1.dn_e) v(xslice1.up_o) v(xslice1.dn_o)
save v(pu_p_b1) v(pd_p1) v(pu_n_b1) v(pd_n1) v(sh1) v(sh_b1) v(xslice2.up_e) v(xslice2.dn_e)
save v(xslice2.up_o) v(xslice2.dn_o) v(pu_p_b2) v(pd_p2) v(pu_n_b2) v(pd_n2) v(sh2) v(sh_b2)
save v(xslice3.up_e) v(xslice3.dn_e) v(xslice3.up_o) v(xslice3.dn_o) v(pu_p_b3) v(pd_p3) v(pu_n_b3) v(pd_n3)
save v(sh3) v(sh_b3) v(xslice4.up_e) v(xslice4.dn_e) v(xslice4.up_o) v(xslice4.dn_o) v(pu_p_b4) v(pd_p4)
save v(pu_n_b4) v(pd_n4) v(sh4) v(sh_b4) v(xslice5.up_e) v(xslice5.dn_e) v(xslice5.up_o) v(xslice5.dn_o)
save v(pu_p_b5) v(pd_p5) v(pu_n_b5) v(pd_n5) v(sh5) v(sh_b5) v(xslice6.up_e) v(xslice6.dn_e)
save v(xslice6.up_o) v(xslice6.dn_o) v(pu_p_b6) v(pd_p6) v(pu_n_b6) v(pd_n6) v(sh6) v(sh_b6)
save v(xslice7.up_e) v(xslice7.dn_e) v(xslice7.up_o) v(xslice7.dn_o) v(pu_p_b7) v(pd_p7) v(pu_n_b7) v(pd_n7)
save v(sh7) v(sh_b7) v(xslice8.up_e) v(xslice8.dn_e) v(xslice8.up_o) v(xslice8.dn_o) v(pu_p_b8) v(pd_p8)
save v(pu_n_b8) v(pd_n8) v(sh8) v(sh_b8) v(xslice9.up_e) v(xslice9.dn_e) v(xslice9.up_o) v(xslice9.dn_o)
save v(pu_p_b9) v(pd_p9) v(pu_n_b9) v(pd_n9) v(sh9) v(sh_b9) v(xslice10.up_e) v(xslice10.dn_e)
save v(xslice10.up_o) v(xslice10.dn_o) v(pu_p_b10) v(pd_p10) v(pu_n_b10) v(pd_n10) v(sh10) v(sh_b10)
save v(xslice11.up_e) v(xslice11.dn_e) v(xslice11.up_o) v(xslice11.dn_o) v(pu_p_b11) v(pd_p11) v(pu_n_b11) v(pd_n11)
save v(sh11) v(sh_b11)

* timing of the run
let first = 3
let count = 16
let period = 800p
let start = 1n

* pick the leaf clock lag of this corner, 30 ps either side of the
* nh_ckbuf_hr leaf delay from make clock-buffers (ff 121, tt 152, ss 193 ps)
op
let vnow = v(vdd)
if vnow > 1.85
set skew_setup = 91p
set skew_hold = 151p
else
if vnow > 1.75
set skew_setup = 122p
set skew_hold = 182p
else
set skew_setup = 163p
set skew_hold = 223p
end
end

foreach case 1 2

* set the case, setup with the latest data and least skew, hold the reverse
if $case = 1
alterparam skew = $skew_setup
alterparam delta=200p
set skewcur = $skew_setup
else
alterparam skew = $skew_hold
alterparam delta=100p
set skewcur = $skew_hold
end
reset
tran 20p 17.2n

* sample pairs and leaf clock crossings
let vsup = vecmax(v(vdd))
let half = vsup/2
let low = 0.1*vsup
let high = 0.9*vsup
let n = length(time)
let ta = time[0,n-2]
let tb = time[1,n-1]
let dt = tb - ta
let ca = v(ck1)[0,n-2]
let cb = v(ck1)[1,n-1]
let ckrise = (ca lt half) and (cb ge half)
let ckfall = (ca ge half) and (cb lt half)
let ckx = ta + (half - ca)*dt/(cb - ca + (cb eq ca))
let tclose = unitvec(2*count)
let k = 0
while k < 2*count
let odd = floor(k/count)
let j = k - odd*count
let ideal = start + period*(first + j + 1) + odd*period/2 + $skewcur
let edge = (1 - odd)*ckrise + odd*ckfall
let win = edge and (ta gt ideal - 100p) and (ta lt ideal + 100p)
let tclose[k] = vecmin(win*ckx + (1 - win))
let k = k + 1
end

* slowest clock to pull-up gate line, from a main slice
let pa = v(pu_p_b6)[0,n-2]
let pb = v(pu_p_b6)[1,n-1]
let pux = ((pa lt half) and (pb ge half)) or ((pa ge half) and (pb lt half))
let put = ta + (half - pa)*dt/(pb - pa + (pb eq pa))
let late = 0
let k = 0
while k < 2*count
let m = pux*(put gt tclose[k])*(put lt tclose[k] + period/2 + 50p)
let t = vecmin(m*put + (1 - m)) - tclose[k]
if t < 1n
if t > late
let late = t
end
end
let k = k + 1
end
let late_ps = late*1e12
echo "clock_to_gate_line_ps_case{$case} = $&late_ps"

let errors = 0
let setup = unitvec(4)
let hold = unitvec(4)

let odd = 0
foreach slot e o
foreach slice 0 1 2 3 4 5 6 7 8 9 10 11
let mode = floor($slice/3)

* crossings of both slot wires at 10 and 90 %
let ua = v(xslice{$slice}.up_{$slot})[0,n-2]
let ub = v(xslice{$slice}.up_{$slot})[1,n-1]
let da = v(xslice{$slice}.dn_{$slot})[0,n-2]
let db = v(xslice{$slice}.dn_{$slot})[1,n-1]
let upx10 = ((ua lt low) and (ub ge low)) or ((ua ge low) and (ub lt low))
let upx90 = ((ua lt high) and (ub ge high)) or ((ua ge high) and (ub lt high))
let dnx10 = ((da lt low) and (db ge low)) or ((da ge low) and (db lt low))
let dnx90 = ((da lt high) and (db ge high)) or ((da ge high) and (db lt high))
let upt10 = ta + (low - ua)*dt/(ub - ua + (ub eq ua))
let upt90 = ta + (high - ua)*dt/(ub - ua + (ub eq ua))
let dnt10 = ta + (low - da)*dt/(db - da + (db eq da))
let dnt90 = ta + (high - da)*dt/(db - da + (db eq da))
let upexp = exp_up_{$slot}
let dnexp = exp_dn_{$slot}
let lines = 0
let pdn = v(pd_n{$slice})
let pdp = v(pd_p{$slice})
let pupb = v(pu_p_b{$slice})
let punb = v(pu_n_b{$slice})
let shunt = v(sh{$slice})
let shuntb = v(sh_b{$slice})

let k = 0
while k < count
let index = mode*count + k
let upbit = upexp[index]
let dnbit = dnexp[index]
let shbit = 1 - (upbit or dnbit)

* closing edge of this slot latch
let tc = tclose[odd*count + k]

* last settle before the edge
let before = (ta gt tc - period) and (ta lt tc)
let settle = vecmax(before*upx10*upt10)
let t = vecmax(before*upx90*upt90)
if t > settle
let settle = t
end
let t = vecmax(before*dnx10*dnt10)
if t > settle
let settle = t
end
let t = vecmax(before*dnx90*dnt90)
if t > settle
let settle = t
end
if settle > 0
if tc - settle < setup[mode]
let setup[mode] = tc - settle
end
end

* first departure after the edge
let after = (tb gt tc) and (ta lt tc + period)
let m = after*upx10
let depart = vecmin(m*upt10 + (1 - m))
let m = after*upx90
let t = vecmin(m*upt90 + (1 - m))
if t < depart
let depart = t
end
let m = after*dnx10
let t = vecmin(m*dnt10 + (1 - m))
if t < depart
let depart = t
end
let m = after*dnx90
let t = vecmin(m*dnt90 + (1 - m))
if t < depart
let depart = t
end
if depart - tc < hold[mode]
let hold[mode] = depart - tc
end

* captured states
let at = (ta le tc) and (tb gt tc)
let upv = vecmax(at*ua - (1 - at)*10)
let dnv = vecmax(at*da - (1 - at)*10)
if (upv gt half) ne upbit
let errors = errors + 1
end
if (dnv gt half) ne dnbit
let errors = errors + 1
end

* gate lines once the slowest line has settled
let look = (time gt tc + late + 80p) and (time lt tc + late + 130p)
let far = (1 - look)*10
let hi = upbit*pdn + (1 - upbit)*pupb
let lo = upbit*pupb + (1 - upbit)*pdn
let lines = lines + (vecmin(look*hi + far) lt high) + (vecmax(look*lo - far) gt low)
let hi = dnbit*pdp + (1 - dnbit)*punb
let lo = dnbit*punb + (1 - dnbit)*pdp
let lines = lines + (vecmin(look*hi + far) lt high) + (vecmax(look*lo - far) gt low)
let hi = shbit*shunt + (1 - shbit)*shuntb
let lo = shbit*shuntb + (1 - shbit)*shunt
let lines = lines + (vecmin(look*hi + far) lt high) + (vecmax(look*lo - far) gt low)

let k = k + 1
end
let errors = errors + lines
end
let odd = 1
end

* margins of every mode, none where the slot wires never move
let setup_ps = setup*1e12
let hold_ps = hold*1e12
let mode = 0
foreach name off pre main post
if setup[mode] < 1
let value = setup_ps[mode]
echo "setup_margin_ps_{$name}_case{$case} = $&value"
let value = hold_ps[mode]
echo "hold_margin_ps_{$name}_case{$case} = $&value"
else
echo "mode {$name}: slot wires never move"
end
let mode = mode + 1
end
echo "errors_case{$case} = $&errors"
end
.endc

.end
