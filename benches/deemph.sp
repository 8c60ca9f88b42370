* de-emphasis at four main with eight post and one main with eleven post
.include $ROOT/spice/nh_slice.spice
.include $ROOT/spice/nh_zcal.spice

* supplies, reference current and the off-chip resistor
vdd VDD 0 {vdd}
vss VSS 0 0
iref 0 IREF dc 20u
riref IREF 0 1meg
rcal RCAL 0 1.8k

* The code search and the ac runs each run on a copy of this deck without the lines from
* lane_begin to lane_end, with their own subcircuit (nh_cal_alone or nh_ac_pair) opened into
* the top level. The copies blank the header's continuation lines too, because a deck run
* outside signoff keeps them. The lane runs on a copy at the codes found, and every circuit is
* removed before the next is loaded, so that the run holds one at a time.
.param lane_begin=1

* half-rate and five-phase clocks through 50 ohm
vckp ckp_src 0 pulse(0 {vdd} 1n 50p 50p 350p 800p)
vckn ckn_src 0 pulse({vdd} 0 1n 50p 50p 350p 800p)
rckp ckp_src CKP 50
rckn ckn_src CKN 50
vs0 s0_src 0 pulse(0 {vdd} 0.7n 50p 50p 1.95n 4n)
rs0 s0_src S0 50
vs1 s1_src 0 pulse(0 {vdd} 1.5n 50p 50p 1.95n 4n)
rs1 s1_src S1 50
vs2 s2_src 0 pulse(0 {vdd} 2.3n 50p 50p 1.95n 4n)
rs2 s2_src S2 50
vs3 s3_src 0 pulse(0 {vdd} 3.1n 50p 50p 1.95n 4n)
rs3 s3_src S3 50
vs4 s4_src 0 pulse(0 {vdd} 3.9n 50p 50p 1.95n 4n)
rs4 s4_src S4 50

* data words 0, 0x0ff, 0x3f0, 0x003, then 0 again, through 100 ohm with 50 ps edges
* D0 leaves first, so the pads carry eight ones, six zeros, eight ones and zeros after them.
vd0 d0_src 0 pwl(0 0 9275p {vdd*0} 9325p {vdd*1} 13275p {vdd*1} 13325p {vdd*0} 17275p {vdd*0} 17325p {vdd*1} 21275p {vdd*1} 21325p {vdd*0})
rd0 d0_src D0 100
vd1 d1_src 0 pwl(0 0 9275p {vdd*0} 9325p {vdd*1} 13275p {vdd*1} 13325p {vdd*0} 17275p {vdd*0} 17325p {vdd*1} 21275p {vdd*1} 21325p {vdd*0})
rd1 d1_src D1 100
vd2 d2_src 0 pwl(0 0 9275p {vdd*0} 9325p {vdd*1} 13275p {vdd*1} 13325p {vdd*0})
rd2 d2_src D2 100
vd3 d3_src 0 pwl(0 0 9275p {vdd*0} 9325p {vdd*1} 13275p {vdd*1} 13325p {vdd*0})
rd3 d3_src D3 100
vd4 d4_src 0 pwl(0 0 9275p {vdd*0} 9325p {vdd*1} 17275p {vdd*1} 17325p {vdd*0})
rd4 d4_src D4 100
vd5 d5_src 0 pwl(0 0 9275p {vdd*0} 9325p {vdd*1} 17275p {vdd*1} 17325p {vdd*0})
rd5 d5_src D5 100
vd6 d6_src 0 pwl(0 0 9275p {vdd*0} 9325p {vdd*1} 17275p {vdd*1} 17325p {vdd*0})
rd6 d6_src D6 100
vd7 d7_src 0 pwl(0 0 9275p {vdd*0} 9325p {vdd*1} 17275p {vdd*1} 17325p {vdd*0})
rd7 d7_src D7 100
vd8 d8_src 0 pwl(0 0 13275p {vdd*0} 13325p {vdd*1} 17275p {vdd*1} 17325p {vdd*0})
rd8 d8_src D8 100
vd9 d9_src 0 pwl(0 0 13275p {vdd*0} 13325p {vdd*1} 17275p {vdd*1} 17325p {vdd*0})
rd9 d9_src D9 100

* mode codes, every slice main for the full swing, then slices 4 to 11 post from 10.6 ns
* (four main and eight post) and slices 1 to 3 post as well from 17.3 ns (one main and eleven post)
* A mode change reaches the pads 0.9 to 1.3 ns later, at the start of a bit.
vm1_0 m1_0_src 0 {vdd}
rm1_0 m1_0_src M1_0 100
vm0_0 m0_0_src 0 {vdd*0}
rm0_0 m0_0_src M0_0 100
vm1_1 m1_1_src 0 {vdd}
rm1_1 m1_1_src M1_1 100
vm0_1 m0_1_src 0 pwl(0 0 17275p 0 17325p {vdd})
rm0_1 m0_1_src M0_1 100
vm1_2 m1_2_src 0 {vdd}
rm1_2 m1_2_src M1_2 100
vm0_2 m0_2_src 0 pwl(0 0 17275p 0 17325p {vdd})
rm0_2 m0_2_src M0_2 100
vm1_3 m1_3_src 0 {vdd}
rm1_3 m1_3_src M1_3 100
vm0_3 m0_3_src 0 pwl(0 0 17275p 0 17325p {vdd})
rm0_3 m0_3_src M0_3 100
vm1_4 m1_4_src 0 {vdd}
rm1_4 m1_4_src M1_4 100
vm0_4 m0_4_src 0 pwl(0 0 10575p 0 10625p {vdd})
rm0_4 m0_4_src M0_4 100
vm1_5 m1_5_src 0 {vdd}
rm1_5 m1_5_src M1_5 100
vm0_5 m0_5_src 0 pwl(0 0 10575p 0 10625p {vdd})
rm0_5 m0_5_src M0_5 100
vm1_6 m1_6_src 0 {vdd}
rm1_6 m1_6_src M1_6 100
vm0_6 m0_6_src 0 pwl(0 0 10575p 0 10625p {vdd})
rm0_6 m0_6_src M0_6 100
vm1_7 m1_7_src 0 {vdd}
rm1_7 m1_7_src M1_7 100
vm0_7 m0_7_src 0 pwl(0 0 10575p 0 10625p {vdd})
rm0_7 m0_7_src M0_7 100
vm1_8 m1_8_src 0 {vdd}
rm1_8 m1_8_src M1_8 100
vm0_8 m0_8_src 0 pwl(0 0 10575p 0 10625p {vdd})
rm0_8 m0_8_src M0_8 100
vm1_9 m1_9_src 0 {vdd}
rm1_9 m1_9_src M1_9 100
vm0_9 m0_9_src 0 pwl(0 0 10575p 0 10625p {vdd})
rm0_9 m0_9_src M0_9 100
vm1_10 m1_10_src 0 {vdd}
rm1_10 m1_10_src M1_10 100
vm0_10 m0_10_src 0 pwl(0 0 10575p 0 10625p {vdd})
rm0_10 m0_10_src M0_10 100
vm1_11 m1_11_src 0 {vdd}
rm1_11 m1_11_src M1_11 100
vm0_11 m0_11_src 0 pwl(0 0 10575p 0 10625p {vdd})
rm0_11 m0_11_src M0_11 100

.param lane_end=1

* range bits, mid-scale until the search moves them
.param code_p=16 code_n=16 code_s=16
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1))}
vrp0 rp0_src 0 {vdd*(1-bit(code_p, 0))}
rrp0 rp0_src RNGP_B0 100
vrp1 rp1_src 0 {vdd*(1-bit(code_p, 1))}
rrp1 rp1_src RNGP_B1 100
vrp2 rp2_src 0 {vdd*(1-bit(code_p, 2))}
rrp2 rp2_src RNGP_B2 100
vrp3 rp3_src 0 {vdd*(1-bit(code_p, 3))}
rrp3 rp3_src RNGP_B3 100
vrp4 rp4_src 0 {vdd*(1-bit(code_p, 4))}
rrp4 rp4_src RNGP_B4 100
vrn0 rn0_src 0 {vdd*(bit(code_n, 0))}
rrn0 rn0_src RNGN0 100
vrn1 rn1_src 0 {vdd*(bit(code_n, 1))}
rrn1 rn1_src RNGN1 100
vrn2 rn2_src 0 {vdd*(bit(code_n, 2))}
rrn2 rn2_src RNGN2 100
vrn3 rn3_src 0 {vdd*(bit(code_n, 3))}
rrn3 rn3_src RNGN3 100
vrn4 rn4_src 0 {vdd*(bit(code_n, 4))}
rrn4 rn4_src RNGN4 100
vrs0 rs0_src 0 {vdd*(bit(code_s, 0))}
rrs0 rs0_src RNGS0 100
vrsb0 rsb0_src 0 {vdd*(1-bit(code_s, 0))}
rrsb0 rsb0_src RNGS_B0 100
vrs1 rs1_src 0 {vdd*(bit(code_s, 1))}
rrs1 rs1_src RNGS1 100
vrsb1 rsb1_src 0 {vdd*(1-bit(code_s, 1))}
rrsb1 rsb1_src RNGS_B1 100
vrs2 rs2_src 0 {vdd*(bit(code_s, 2))}
rrs2 rs2_src RNGS2 100
vrsb2 rsb2_src 0 {vdd*(1-bit(code_s, 2))}
rrsb2 rsb2_src RNGS_B2 100
vrs3 rs3_src 0 {vdd*(bit(code_s, 3))}
rrs3 rs3_src RNGS3 100
vrsb3 rsb3_src 0 {vdd*(1-bit(code_s, 3))}
rrsb3 rsb3_src RNGS_B3 100
vrs4 rs4_src 0 {vdd*(bit(code_s, 4))}
rrs4 rs4_src RNGS4 100
vrsb4 rsb4_src 0 {vdd*(1-bit(code_s, 4))}
rrsb4 rsb4_src RNGS_B4 100

* calibration enabled, window select parked
ven en_src 0 {vdd}
ren en_src CAL_EN 100
vws0 WSEL0 0 0
vws1 WSEL1 0 0

* calibration alone for the code search, with the control devices of twelve slices as load
.subckt nh_cal_alone CAL_EN RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 RNGN0 RNGN1 RNGN2 RNGN3 RNGN4
+ RNGS0 RNGS1 RNGS2 RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4
+ WSEL0 WSEL1 IREF RCAL WLO WHI VDD VSS
xzcal CAL_EN RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 RNGN0 RNGN1 RNGN2 RNGN3 RNGN4
+ RNGS0 RNGS1 RNGS2 RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4
+ WSEL0 WSEL1 IREF rcal_core vcp vcn vcs WLO WHI VDD VSS nh_zcal
xpadr RCAL rcal_core VDD VSS nh_pad
cw_rcal_core rcal_core VSS 15f ; 100 um
xlp VDD vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 m=24
xln VSS vcn VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=24
xls shmid vcs shmid shmid sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 m=12
vshmid shmid 0 {vdd*7/12}
cw_vcp vcp VSS 60f ; 400 um
cw_vcn vcn VSS 60f ; 400 um
cw_vcs vcs VSS 60f ; 400 um
.ends nh_cal_alone

.param lane_begin=1

* lane without channel
.include $ROOT/spice/nh_lane.spice
xlane CKP CKN S0 S1 S2 S3 S4 D0 D1 D2 D3 D4 D5 D6
+ D7 D8 D9 M1_0 M0_0 M1_1 M0_1 M1_2 M0_2 M1_3 M0_3 M1_4 M0_4 M1_5
+ M0_5 M1_6 M0_6 M1_7 M0_7 M1_8 M0_8 M1_9 M0_9 M1_10 M0_10 M1_11 M0_11 RNGP_B0
+ RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 RNGS0 RNGS1 RNGS2 RNGS3 RNGS4
+ RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 CAL_EN WSEL0 WSEL1 IREF RCAL TXP TXN CLK250 WLO
+ WHI VDD VSS
+ nh_lane

* 100 ohm far end at the pads
rload TXP TXN 100

.param lane_end=1

* two more output stages with pads for the ac runs, on the calibrated lines
* One is driven at its TXP pad and the other at its TXN pad, so that a single ac run gives the
* whole impedance matrix. The lane draws no current from their lines, so they run without it.
.param vac_p=0 vac_n=0 vac_s=0
.subckt nh_ac_pair RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 RNGN0 RNGN1 RNGN2 RNGN3 RNGN4
+ RNGS0 RNGS1 RNGS2 RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 VDD VSS
vacp acp 0 {vac_p}
vacn acn 0 {vac_n}
vacs acs 0 {vac_s}
vpupb pupb 0 0
vpdp pdp 0 0
vpunb punb 0 {vdd}
vpdn pdn 0 {vdd}
vsh sh 0 0
vshb shb 0 {vdd}
xacp
+ pupb pdp punb pdn sh shb pupb pdp punb pdn sh shb pupb pdp punb pdn sh shb
+ pupb pdp punb pdn sh shb pupb pdp punb pdn sh shb pupb pdp punb pdn sh shb
+ pupb pdp punb pdn sh shb pupb pdp punb pdn sh shb pupb pdp punb pdn sh shb
+ pupb pdp punb pdn sh shb pupb pdp punb pdn sh shb pupb pdp punb pdn sh shb
+ acp acn acs RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 RNGN0 RNGN1 RNGN2 RNGN3 RNGN4
+ RNGS0 RNGS1 RNGS2 RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 acp_txp acp_txn VDD VSS nh_outstage
xacppadp ACP_P acp_txp VDD VSS nh_pad
xacppadn ACP_N acp_txn VDD VSS nh_pad
cw_acp_txp acp_txp VSS 15f ; 50 um of wide metal to the pad
cw_acp_txn acp_txn VSS 15f ; 50 um
racpload ACP_P ACP_N 100
xacn
+ pupb pdp punb pdn sh shb pupb pdp punb pdn sh shb pupb pdp punb pdn sh shb
+ pupb pdp punb pdn sh shb pupb pdp punb pdn sh shb pupb pdp punb pdn sh shb
+ pupb pdp punb pdn sh shb pupb pdp punb pdn sh shb pupb pdp punb pdn sh shb
+ pupb pdp punb pdn sh shb pupb pdp punb pdn sh shb pupb pdp punb pdn sh shb
+ acp acn acs RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 RNGN0 RNGN1 RNGN2 RNGN3 RNGN4
+ RNGS0 RNGS1 RNGS2 RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 acn_txp acn_txn VDD VSS nh_outstage
xacnpadp ACN_P acn_txp VDD VSS nh_pad
xacnpadn ACN_N acn_txn VDD VSS nh_pad
cw_acn_txp acn_txp VSS 15f ; 50 um of wide metal to the pad
cw_acn_txn acn_txn VSS 15f ; 50 um
racnload ACN_P ACN_N 100
iacp 0 ACP_P dc 0 ac 1
iacn 0 ACN_N dc 0 ac 1
.ends nh_ac_pair

.options klu

.control
* free the deck's own circuit and load the search copy
* The lane stays in the deck itself because signoff takes the bench's cells from its top-level
* instances. Loading it again after the search costs about 20 CPU s and keeps the search copy's
* 0.3 GB out of the peak.
remcirc
shell sh -c "sed -e '1s/.*/* deemph code search/' -e '/^.param lane_begin/,/^.param lane_end/d' -e '/^.subckt nh_cal_alone/,/^[^+]/s/^+.*//' -e '/^.subckt nh_cal_alone/d' -e '/^.ends nh_cal_alone/d' -e '/^.control/,/^.endc/d' run.sp > search.sp"
source search.sp

* search the range codes in one transient, at a breakpoint every 8 us
* The window's own flags are read for all three lines at once. Each code moves by four until
* its flag reverses and then by one, and the loops get 8 us after each step to settle.
echo "progress: range code search"
set code_p = 16
set code_n = 16
set code_s = 16
set size_p = 4
set size_n = 4
set size_s = 4
set last_p = 0
set last_n = 0
set last_s = 0
set pass = 0
set moving = 1
save v(VDD) v(vcp) v(vcn) v(vcs) v(xzcal.xwin.pw) v(xzcal.xwin.ps) v(xzcal.xwin.nw)
save v(xzcal.xwin.ns) v(xzcal.xwin.sw) v(xzcal.xwin.ss)
stop when time = 8u
tran 5n 330u 0 200n
while $moving > 0
  let t = $pass + 1
  set pass = "$&t"
  let at = $pass*8u
  let last = length(time) - 1
  let now = time[last]
  if now lt at - 1p
    echo "deemph: the search transient stopped at $&now"
    quit 1
  end

  * window flags at the end of the pass
  let vv = v(VDD)[last]
  set vdd_now = "$&vv"
  let lo_p = v(xzcal.xwin.pw)[last] gt vv/2
  let hi_p = v(xzcal.xwin.ps)[last] gt vv/2
  let lo_n = v(xzcal.xwin.nw)[last] gt vv/2
  let hi_n = v(xzcal.xwin.ns)[last] gt vv/2
  let lo_s = v(xzcal.xwin.sw)[last] gt vv/2
  let hi_s = v(xzcal.xwin.ss)[last] gt vv/2

  * next codes
  let d = hi_p - lo_p
  let rev = (d*$last_p) lt 0
  let t = $size_p*(1 - rev) + rev
  set size_p = "$&t"
  let t = d + $last_p*(d eq 0)
  set last_p = "$&t"
  let t = min(31, max(0, $code_p + d*$size_p))
  let move_p = abs(t - $code_p)
  set code_p = "$&t"
  let d = hi_n - lo_n
  let rev = (d*$last_n) lt 0
  let t = $size_n*(1 - rev) + rev
  set size_n = "$&t"
  let t = d + $last_n*(d eq 0)
  set last_n = "$&t"
  let t = min(31, max(0, $code_n + d*$size_n))
  let move_n = abs(t - $code_n)
  set code_n = "$&t"
  let d = hi_s - lo_s
  let rev = (d*$last_s) lt 0
  let t = $size_s*(1 - rev) + rev
  set size_s = "$&t"
  let t = d + $last_s*(d eq 0)
  set last_s = "$&t"
  let t = min(31, max(0, $code_s + d*$size_s))
  let move_s = abs(t - $code_s)
  set code_s = "$&t"
  let t = move_p + move_n + move_s
  set moving = "$&t"
  if $pass gt 40
    echo "deemph: the range codes still moved after 40 passes"
    quit 1
  end

  * settled lines
  if $moving = 0
    let t = v(vcp)[last]
    echo "search_vcp = $&t"
    let t = v(vcn)[last]
    echo "search_vcn = $&t"
    let t = v(vcs)[last]
    echo "search_vcs = $&t"
    break
  end

  * step the range bits
  echo "progress: codes $code_p $code_n $code_s"
  let b = floor($code_p/1) - 2*floor($code_p/2)
  let v = $vdd_now*(1 - b)
  alter vrp0 dc = $&v
  let b = floor($code_p/2) - 2*floor($code_p/4)
  let v = $vdd_now*(1 - b)
  alter vrp1 dc = $&v
  let b = floor($code_p/4) - 2*floor($code_p/8)
  let v = $vdd_now*(1 - b)
  alter vrp2 dc = $&v
  let b = floor($code_p/8) - 2*floor($code_p/16)
  let v = $vdd_now*(1 - b)
  alter vrp3 dc = $&v
  let b = floor($code_p/16) - 2*floor($code_p/32)
  let v = $vdd_now*(1 - b)
  alter vrp4 dc = $&v
  let b = floor($code_n/1) - 2*floor($code_n/2)
  let v = $vdd_now*b
  alter vrn0 dc = $&v
  let b = floor($code_n/2) - 2*floor($code_n/4)
  let v = $vdd_now*b
  alter vrn1 dc = $&v
  let b = floor($code_n/4) - 2*floor($code_n/8)
  let v = $vdd_now*b
  alter vrn2 dc = $&v
  let b = floor($code_n/8) - 2*floor($code_n/16)
  let v = $vdd_now*b
  alter vrn3 dc = $&v
  let b = floor($code_n/16) - 2*floor($code_n/32)
  let v = $vdd_now*b
  alter vrn4 dc = $&v
  let b = floor($code_s/1) - 2*floor($code_s/2)
  let v = $vdd_now*b
  alter vrs0 dc = $&v
  let v = $vdd_now*(1 - b)
  alter vrsb0 dc = $&v
  let b = floor($code_s/2) - 2*floor($code_s/4)
  let v = $vdd_now*b
  alter vrs1 dc = $&v
  let v = $vdd_now*(1 - b)
  alter vrsb1 dc = $&v
  let b = floor($code_s/4) - 2*floor($code_s/8)
  let v = $vdd_now*b
  alter vrs2 dc = $&v
  let v = $vdd_now*(1 - b)
  alter vrsb2 dc = $&v
  let b = floor($code_s/8) - 2*floor($code_s/16)
  let v = $vdd_now*b
  alter vrs3 dc = $&v
  let v = $vdd_now*(1 - b)
  alter vrsb3 dc = $&v
  let b = floor($code_s/16) - 2*floor($code_s/32)
  let v = $vdd_now*b
  alter vrs4 dc = $&v
  let v = $vdd_now*(1 - b)
  alter vrsb4 dc = $&v

  * run to the end of the next pass
  let at = ($pass + 1)*8u
  stop when time = $&at
  resume
end
echo "range_code_p = $code_p"
echo "range_code_n = $code_n"
echo "range_code_s = $code_s"
echo "search_passes = $pass"

* free the search and load the lane copy at the codes found
echo "progress: transient of the lane"
destroy all
remcirc
set vv = "$vdd_now"
set codes = ".param code_p=$code_p code_n=$code_n code_s=$code_s"
shell sh -c "sed -e '1s/.*/* deemph lane/' -e '/^.control/,/^.endc/d' -e 's/^.param code_p=.*/$codes/' run.sp > lane.sp"
source lane.sp

* transient through both settings
save v(TXP) v(TXN) v(xlane.vcp) v(xlane.vcn) v(xlane.vcs) v(xlane.xzcal.xwin.pw)
save v(xlane.xzcal.xwin.ps) v(xlane.xzcal.xwin.nw) v(xlane.xzcal.xwin.ns)
save v(xlane.xzcal.xwin.sw) v(xlane.xzcal.xwin.ss)
tran 2p 23.8n 0 10p

* control lines and window flags at the operating point of the lane
let vcp = v(xlane.vcp)[0]
echo "vcp = $&vcp"
let vcn = v(xlane.vcn)[0]
echo "vcn = $&vcn"
let vcs = v(xlane.vcs)[0]
echo "vcs = $&vcs"
let t = (v(xlane.xzcal.xwin.pw)[0] gt $vv/2) + (v(xlane.xzcal.xwin.ps)[0] gt $vv/2)
let t = t + (v(xlane.xzcal.xwin.nw)[0] gt $vv/2) + (v(xlane.xzcal.xwin.ns)[0] gt $vv/2)
let t = t + (v(xlane.xzcal.xwin.sw)[0] gt $vv/2) + (v(xlane.xzcal.xwin.ss)[0] gt $vv/2)
echo "window_flags = $&t"
let vd = v(TXP) - v(TXN)
wrdata deemph_pads.txt vd

* full swing with every slice main, in the zeros before the first mode change
* The bit before it must hold the same level, or the start-up bits are not yet flushed.
meas tran full avg vd from=11.446n to=11.646n
meas tran full_before avg vd from=11.046n to=11.246n
let full = -full
echo "full_v = $&full"
if abs(full + full_before) gt 0.01*full
  echo "deemph: the full swing is not settled before the first mode change"
  quit 1
end

* every level is the mean over the middle half of its bit
* The zeros level of a setting is taken from the bit before its rising transition, because the
* next mode change follows its falling transition bit. Each crossing is checked against its
* place, because a failed measurement keeps an older value.
let post_db = -100
let ratio_error_db = 0
let reached_min = 1
foreach k 1 2
  if $k = 1
    set tag = "4m8p"
    let main = 4
    let t_expect = 14.55n
  else
    set tag = "1m11p"
    let main = 1
    let t_expect = 20.15n
  end
  let a = t_expect - 1n
  let t_rise = 0
  let t_fall = 0
  meas tran t_rise when vd=0 rise=1 from=$&a
  meas tran t_fall when vd=0 fall=1 from=$&a
  if (abs(t_rise - t_expect) gt 0.3n) or (abs(t_fall - t_rise - 3.2n) gt 0.1n)
    echo "deemph: the transitions of $tag are not where the words put them"
    quit 1
  end
  let a = t_rise - 300e-12
  let b = t_rise - 100e-12
  meas tran run_fall avg vd from=$&a to=$&b
  let a = t_rise + 100e-12
  let b = t_rise + 300e-12
  meas tran trans_rise avg vd from=$&a to=$&b
  let a = t_rise + 2500e-12
  let b = t_rise + 2700e-12
  meas tran run_rise avg vd from=$&a to=$&b
  let a = t_fall + 100e-12
  let b = t_fall + 300e-12
  meas tran trans_fall avg vd from=$&a to=$&b
  let ratio = 20*log10(12/main)
  let db_rise = 20*log10(trans_rise/run_rise)
  let db_fall = 20*log10(trans_fall/run_fall)
  let reached_rise = trans_rise/full
  let reached_fall = -trans_fall/full
  let run_share = (run_rise - run_fall)/(2*full)
  let share_ideal = main/12
  let t = min(db_rise, db_fall)
  let post_db = max(post_db, t)
  let ratio_error_db = max(ratio_error_db, max(abs(db_rise - ratio), abs(db_fall - ratio)))
  let reached_min = min(reached_min, min(reached_rise, reached_fall))
  echo "t_rise_$tag = $&t_rise"
  echo "run_fall_v_$tag = $&run_fall"
  echo "trans_rise_v_$tag = $&trans_rise"
  echo "run_rise_v_$tag = $&run_rise"
  echo "trans_fall_v_$tag = $&trans_fall"
  echo "reached_rise_$tag = $&reached_rise"
  echo "reached_fall_$tag = $&reached_fall"
  echo "run_share_$tag = $&run_share"
  echo "run_share_ideal_$tag = $&share_ideal"
  echo "slice_ratio_db_$tag = $&ratio"
  echo "post_db_rise_$tag = $&db_rise"
  echo "post_db_fall_$tag = $&db_fall"
  if $k = 1
    let rise_a = t_rise
    let fall_a = t_fall
    let run_a = run_fall
  end
end

* each mode change must reach the pads between the bits that it separates
let t_mode_a = 0
let t_mode_b = 0
let level = (run_a - full)/2
meas tran t_mode_a when vd=$&level rise=1 from=11n
let a = fall_a + 350e-12
let level = (run_a + run_fall)/2
meas tran t_mode_b when vd=$&level rise=1 from=$&a
echo "t_mode_4m8p = $&t_mode_a"
echo "t_mode_1m11p = $&t_mode_b"
if (t_mode_a lt 11.7n) or (t_mode_a gt rise_a - 1.2n) or (t_mode_b lt fall_a) or (t_mode_b gt t_rise - 1.2n)
  echo "deemph: a mode change reached the pads outside its place"
  quit 1
end
echo "post_db = $&post_db"
echo "ratio_error_db = $&ratio_error_db"
echo "reached_min = $&reached_min"

* free the lane and load the ac copy at its codes and control lines
echo "progress: ac runs of the output stage"
set vac = ".param vac_p=$&vcp vac_n=$&vcn vac_s=$&vcs"
destroy all
remcirc
shell sh -c "sed -e '1s/.*/* deemph ac/' -e '/^.param lane_begin/,/^.param lane_end/d' -e '/^.subckt nh_ac_pair/,/^[^+]/s/^+.*//' -e '/^.subckt nh_ac_pair/d' -e '/^.ends nh_ac_pair/d' -e '/^.control/,/^.endc/d' -e 's/^.param code_p=.*/$codes/' -e 's/^.param vac_p=.*/$vac/' run.sp > ac.sp"
source ac.sp

* save the four pad voltages only
* Without a save list every ac run keeps a vector for each node and adds about 0.12 GB.
save v(ACP_P) v(ACP_N) v(ACN_P) v(ACN_N)

* load per pin and differential return loss in each drive state
* The 100 ohm load stays for the operating point and is taken out of the admittance matrix.
set names = ( up down shunt idle )
foreach k 1 2 3 4
  if $k = 1
    alter vpupb dc = 0
    alter vpdp dc = 0
    alter vpunb dc = $vv
    alter vpdn dc = $vv
    alter vsh dc = 0
    alter vshb dc = $vv
  end
  if $k = 2
    alter vpupb dc = $vv
    alter vpdp dc = $vv
    alter vpunb dc = 0
    alter vpdn dc = 0
  end
  if $k = 3
    alter vpdp dc = 0
    alter vpunb dc = $vv
    alter vsh dc = $vv
    alter vshb dc = 0
  end
  if $k = 4
    alter vsh dc = 0
    alter vshb dc = $vv
  end
  set state = $names[$k]
  ac lin 1 1.25g 1.25g
  let z11 = v(ACP_P)
  let z21 = v(ACP_N)
  let z12 = v(ACN_P)
  let z22 = v(ACN_N)
  let det = z11*z22 - z12*z21
  let y11 = z22/det - 0.01
  let y22 = z11/det - 0.01
  let y12 = -z12/det + 0.01
  let y21 = -z21/det + 0.01
  let ydet = y11*y22 - y12*y21
  let zdd = (y22 + y11 + y12 + y21)/ydet
  let gam = (zdd - 100)/(zdd + 100)
  let rl = -20*log10(mag(gam))
  let cp = imag(y11)/(2*pi*1.25e9)*1e15
  let cn = imag(y22)/(2*pi*1.25e9)*1e15
  let zm = mag(zdd)
  echo "txp_load_ff_$state = $&cp"
  echo "txn_load_ff_$state = $&cn"
  echo "zdd_ohm_$state = $&zm"
  echo "return_loss_db_$state = $&rl"
end

* CPU time of this run
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
