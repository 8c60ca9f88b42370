* output impedance after calibration
.include $ROOT/spice/nh_zcal.spice

.param rcal=1.8k

* supplies and reference current
* Ramp the supply and CAL_EN from zero and start the transient from uic, so that no operating
* point of the closed loops is solved. Away from tt and 27 C that point fell back to gmin stepping,
* and a 3 us ramp costs fewer Newton iterations than enabling the loops with a step.
vdd VDD 0 dc {vdd} pwl(0 0 3u {vdd})
vss VSS 0 0
iref VDD IREF 20u
riref VDD IREF 1meg
cw_iref IREF VSS 15f ; 100 um

* range bits from the logic's codes, which the search steps
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1))}
vcodep codep 0 dc 16
vcoden coden 0 dc 16
vcodes codes 0 dc 16
brp0 RNGP_B0 0 v = v(VDD)*(1 - bit(v(codep), 0))
brp1 RNGP_B1 0 v = v(VDD)*(1 - bit(v(codep), 1))
brp2 RNGP_B2 0 v = v(VDD)*(1 - bit(v(codep), 2))
brp3 RNGP_B3 0 v = v(VDD)*(1 - bit(v(codep), 3))
brp4 RNGP_B4 0 v = v(VDD)*(1 - bit(v(codep), 4))
brn0 RNGN0 0 v = v(VDD)*bit(v(coden), 0)
brn1 RNGN1 0 v = v(VDD)*bit(v(coden), 1)
brn2 RNGN2 0 v = v(VDD)*bit(v(coden), 2)
brn3 RNGN3 0 v = v(VDD)*bit(v(coden), 3)
brn4 RNGN4 0 v = v(VDD)*bit(v(coden), 4)
brs0 RNGS0 0 v = v(VDD)*bit(v(codes), 0)
brs1 RNGS1 0 v = v(VDD)*bit(v(codes), 1)
brs2 RNGS2 0 v = v(VDD)*bit(v(codes), 2)
brs3 RNGS3 0 v = v(VDD)*bit(v(codes), 3)
brs4 RNGS4 0 v = v(VDD)*bit(v(codes), 4)
brsb0 RNGS_B0 0 v = v(VDD)*(1 - bit(v(codes), 0))
brsb1 RNGS_B1 0 v = v(VDD)*(1 - bit(v(codes), 1))
brsb2 RNGS_B2 0 v = v(VDD)*(1 - bit(v(codes), 2))
brsb3 RNGS_B3 0 v = v(VDD)*(1 - bit(v(codes), 3))
brsb4 RNGS_B4 0 v = v(VDD)*(1 - bit(v(codes), 4))

* enable and window selects from the logic
ven CAL_EN 0 dc {vdd} pwl(0 0 3u {vdd})
vws0 WSEL0 0 dc 0
vws1 WSEL1 0 dc 0

* calibration and the RCAL pad
xzcal CAL_EN RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 RNGS0 RNGS1 RNGS2
+ RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 WSEL0 WSEL1 IREF rcal_core vcp vcn vcs WLO WHI
+ VDD VSS nh_zcal
xpadr RCAL rcal_core VDD VSS nh_pad
rcal RCAL 0 {rcal}
cw_rcal_core rcal_core VSS 15f ; 100 um
cw_vcp vcp VSS 15f ; 100 um to the output stage's edge
cw_vcn vcn VSS 15f ; 100 um to the output stage's edge
cw_vcs vcs VSS 15f ; 100 um to the output stage's edge
cw_rngp_b0 RNGP_B0 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_rngp_b1 RNGP_B1 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_rngp_b2 RNGP_B2 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_rngp_b3 RNGP_B3 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_rngp_b4 RNGP_B4 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_rngn0 RNGN0 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_rngn1 RNGN1 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_rngn2 RNGN2 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_rngn3 RNGN3 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_rngn4 RNGN4 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_rngs0 RNGS0 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_rngs1 RNGS1 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_rngs2 RNGS2 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_rngs3 RNGS3 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_rngs4 RNGS4 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_rngs_b0 RNGS_B0 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_rngs_b1 RNGS_B1 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_rngs_b2 RNGS_B2 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_rngs_b3 RNGS_B3 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_rngs_b4 RNGS_B4 VSS 15f ; 100 um to the replicas and the output stage's edge
cw_cal_en CAL_EN VSS 15f ; 100 um from the logic
cw_wsel0 WSEL0 VSS 15f ; 100 um from the logic
cw_wsel1 WSEL1 VSS 15f ; 100 um from the logic
cw_wlo WLO VSS 15f ; 100 um to the logic
cw_whi WHI VSS 15f ; 100 um to the logic

* slot states from the logic
* Slice 0 is the main slice and drives the data level of vdata. The other eleven follow it
* while vstate is 1 (main, or post or pre in a transition) and shunt while it is 0 (post or
* pre in a run, or off).
vdata dsrc 0 dc 0
vstate state 0 dc 1
edn0 dn0 0 VDD dsrc 1
bupr upr 0 v = v(state)*v(dsrc)
bdnr dnr 0 v = v(state)*(v(VDD) - v(dsrc))

* pre-drivers
xdrv0 dsrc dn0 pu_p_b0 pd_p0 pu_n_b0 pd_n0 sh0 sh_b0 VDD VSS nh_predrv
xdrv1 upr dnr pu_p_b1 pd_p1 pu_n_b1 pd_n1 sh1 sh_b1 VDD VSS nh_predrv
xdrv2 upr dnr pu_p_b2 pd_p2 pu_n_b2 pd_n2 sh2 sh_b2 VDD VSS nh_predrv
xdrv3 upr dnr pu_p_b3 pd_p3 pu_n_b3 pd_n3 sh3 sh_b3 VDD VSS nh_predrv
xdrv4 upr dnr pu_p_b4 pd_p4 pu_n_b4 pd_n4 sh4 sh_b4 VDD VSS nh_predrv
xdrv5 upr dnr pu_p_b5 pd_p5 pu_n_b5 pd_n5 sh5 sh_b5 VDD VSS nh_predrv
xdrv6 upr dnr pu_p_b6 pd_p6 pu_n_b6 pd_n6 sh6 sh_b6 VDD VSS nh_predrv
xdrv7 upr dnr pu_p_b7 pd_p7 pu_n_b7 pd_n7 sh7 sh_b7 VDD VSS nh_predrv
xdrv8 upr dnr pu_p_b8 pd_p8 pu_n_b8 pd_n8 sh8 sh_b8 VDD VSS nh_predrv
xdrv9 upr dnr pu_p_b9 pd_p9 pu_n_b9 pd_n9 sh9 sh_b9 VDD VSS nh_predrv
xdrv10 upr dnr pu_p_b10 pd_p10 pu_n_b10 pd_n10 sh10 sh_b10 VDD VSS nh_predrv
xdrv11 upr dnr pu_p_b11 pd_p11 pu_n_b11 pd_n11 sh11 sh_b11 VDD VSS nh_predrv
cw_dsrc dsrc VSS 3f ; 20 um from the slot mux
cw_dn0 dn0 VSS 3f ; 20 um from the slot mux
cw_upr upr VSS 33f ; 20 um from each of eleven slot muxes
cw_dnr dnr VSS 33f ; 20 um from each of eleven slot muxes
cw_pu_p_b0 pu_p_b0 VSS 22f ; 150 um to the output stage
cw_pd_p0 pd_p0 VSS 22f ; 150 um to the output stage
cw_pu_n_b0 pu_n_b0 VSS 22f ; 150 um to the output stage
cw_pd_n0 pd_n0 VSS 22f ; 150 um to the output stage
cw_sh0 sh0 VSS 22f ; 150 um to the output stage
cw_sh_b0 sh_b0 VSS 22f ; 150 um to the output stage
cw_pu_p_b1 pu_p_b1 VSS 22f ; 150 um to the output stage
cw_pd_p1 pd_p1 VSS 22f ; 150 um to the output stage
cw_pu_n_b1 pu_n_b1 VSS 22f ; 150 um to the output stage
cw_pd_n1 pd_n1 VSS 22f ; 150 um to the output stage
cw_sh1 sh1 VSS 22f ; 150 um to the output stage
cw_sh_b1 sh_b1 VSS 22f ; 150 um to the output stage
cw_pu_p_b2 pu_p_b2 VSS 22f ; 150 um to the output stage
cw_pd_p2 pd_p2 VSS 22f ; 150 um to the output stage
cw_pu_n_b2 pu_n_b2 VSS 22f ; 150 um to the output stage
cw_pd_n2 pd_n2 VSS 22f ; 150 um to the output stage
cw_sh2 sh2 VSS 22f ; 150 um to the output stage
cw_sh_b2 sh_b2 VSS 22f ; 150 um to the output stage
cw_pu_p_b3 pu_p_b3 VSS 22f ; 150 um to the output stage
cw_pd_p3 pd_p3 VSS 22f ; 150 um to the output stage
cw_pu_n_b3 pu_n_b3 VSS 22f ; 150 um to the output stage
cw_pd_n3 pd_n3 VSS 22f ; 150 um to the output stage
cw_sh3 sh3 VSS 22f ; 150 um to the output stage
cw_sh_b3 sh_b3 VSS 22f ; 150 um to the output stage
cw_pu_p_b4 pu_p_b4 VSS 22f ; 150 um to the output stage
cw_pd_p4 pd_p4 VSS 22f ; 150 um to the output stage
cw_pu_n_b4 pu_n_b4 VSS 22f ; 150 um to the output stage
cw_pd_n4 pd_n4 VSS 22f ; 150 um to the output stage
cw_sh4 sh4 VSS 22f ; 150 um to the output stage
cw_sh_b4 sh_b4 VSS 22f ; 150 um to the output stage
cw_pu_p_b5 pu_p_b5 VSS 22f ; 150 um to the output stage
cw_pd_p5 pd_p5 VSS 22f ; 150 um to the output stage
cw_pu_n_b5 pu_n_b5 VSS 22f ; 150 um to the output stage
cw_pd_n5 pd_n5 VSS 22f ; 150 um to the output stage
cw_sh5 sh5 VSS 22f ; 150 um to the output stage
cw_sh_b5 sh_b5 VSS 22f ; 150 um to the output stage
cw_pu_p_b6 pu_p_b6 VSS 22f ; 150 um to the output stage
cw_pd_p6 pd_p6 VSS 22f ; 150 um to the output stage
cw_pu_n_b6 pu_n_b6 VSS 22f ; 150 um to the output stage
cw_pd_n6 pd_n6 VSS 22f ; 150 um to the output stage
cw_sh6 sh6 VSS 22f ; 150 um to the output stage
cw_sh_b6 sh_b6 VSS 22f ; 150 um to the output stage
cw_pu_p_b7 pu_p_b7 VSS 22f ; 150 um to the output stage
cw_pd_p7 pd_p7 VSS 22f ; 150 um to the output stage
cw_pu_n_b7 pu_n_b7 VSS 22f ; 150 um to the output stage
cw_pd_n7 pd_n7 VSS 22f ; 150 um to the output stage
cw_sh7 sh7 VSS 22f ; 150 um to the output stage
cw_sh_b7 sh_b7 VSS 22f ; 150 um to the output stage
cw_pu_p_b8 pu_p_b8 VSS 22f ; 150 um to the output stage
cw_pd_p8 pd_p8 VSS 22f ; 150 um to the output stage
cw_pu_n_b8 pu_n_b8 VSS 22f ; 150 um to the output stage
cw_pd_n8 pd_n8 VSS 22f ; 150 um to the output stage
cw_sh8 sh8 VSS 22f ; 150 um to the output stage
cw_sh_b8 sh_b8 VSS 22f ; 150 um to the output stage
cw_pu_p_b9 pu_p_b9 VSS 22f ; 150 um to the output stage
cw_pd_p9 pd_p9 VSS 22f ; 150 um to the output stage
cw_pu_n_b9 pu_n_b9 VSS 22f ; 150 um to the output stage
cw_pd_n9 pd_n9 VSS 22f ; 150 um to the output stage
cw_sh9 sh9 VSS 22f ; 150 um to the output stage
cw_sh_b9 sh_b9 VSS 22f ; 150 um to the output stage
cw_pu_p_b10 pu_p_b10 VSS 22f ; 150 um to the output stage
cw_pd_p10 pd_p10 VSS 22f ; 150 um to the output stage
cw_pu_n_b10 pu_n_b10 VSS 22f ; 150 um to the output stage
cw_pd_n10 pd_n10 VSS 22f ; 150 um to the output stage
cw_sh10 sh10 VSS 22f ; 150 um to the output stage
cw_sh_b10 sh_b10 VSS 22f ; 150 um to the output stage
cw_pu_p_b11 pu_p_b11 VSS 22f ; 150 um to the output stage
cw_pd_p11 pd_p11 VSS 22f ; 150 um to the output stage
cw_pu_n_b11 pu_n_b11 VSS 22f ; 150 um to the output stage
cw_pd_n11 pd_n11 VSS 22f ; 150 um to the output stage
cw_sh11 sh11 VSS 22f ; 150 um to the output stage
cw_sh_b11 sh_b11 VSS 22f ; 150 um to the output stage

* output stage and pads
xout pu_p_b0 pd_p0 pu_n_b0 pd_n0 sh0 sh_b0 pu_p_b1 pd_p1 pu_n_b1 pd_n1 sh1 sh_b1 pu_p_b2 pd_p2
+ pu_n_b2 pd_n2 sh2 sh_b2 pu_p_b3 pd_p3 pu_n_b3 pd_n3 sh3 sh_b3 pu_p_b4 pd_p4 pu_n_b4 pd_n4 sh4
+ sh_b4 pu_p_b5 pd_p5 pu_n_b5 pd_n5 sh5 sh_b5 pu_p_b6 pd_p6 pu_n_b6 pd_n6 sh6 sh_b6 pu_p_b7 pd_p7
+ pu_n_b7 pd_n7 sh7 sh_b7 pu_p_b8 pd_p8 pu_n_b8 pd_n8 sh8 sh_b8 pu_p_b9 pd_p9 pu_n_b9 pd_n9 sh9
+ sh_b9 pu_p_b10 pd_p10 pu_n_b10 pd_n10 sh10 sh_b10 pu_p_b11 pd_p11 pu_n_b11 pd_n11 sh11 sh_b11 vcp
+ vcn vcs RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 RNGS0 RNGS1 RNGS2
+ RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 txp_core txn_core VDD VSS nh_outstage
xpadp PADP txp_core VDD VSS nh_pad
xpadn PADN txn_core VDD VSS nh_pad
cw_txp_core txp_core VSS 15f ; 50 um of wide metal to the pad
cw_txn_core txn_core VSS 15f ; 50 um of wide metal to the pad

* test currents between the pads, out of the high pad and into the low one
* btest draws 0, 0.75 or 1.3 mA a driving leg for vxs at 0, 1 and 2, plus a 10 MHz tone of
* vtone amperes a driving leg.
vxs xs 0 dc 0
vtone tone_on 0 dc 0
btest PADP PADN i = (2*v(dsrc)/{vdd} - 1)*(1 + 11*v(state))
+ *(pwl(v(xs), 0, 0, 1, 0.75m, 2, 1.3m) + v(tone_on)*sin(2*pi*10meg*time))

* Hold the time step short while the tone runs. The deck's loose truncation tolerance would
* otherwise sample the tone about six times a period and read its amplitude up to 0.6 % low. The
* marker's charge is large and four times the tone's frequency, so its truncation error sets
* the step. It starts with a step from 0 to 1 V, which cuts the time step at once, because a
* marker sampled coarsely from its start can alias and pass the truncation test.
bmark mark 0 v = (v(tone_on) > 0)*cos(2*pi*40meg*time)
cmark mark 0 1n

* DR9 test currents into the RCAL pad and the pull-down sense node
iinjp 0 RCAL dc 0
iinjn 0 xzcal.pdr dc 0

* Solve loosely, because every figure is read on a settled level, where each time point's Newton
* step starts from the last solution. The tolerances were checked against operating points at
* ss -40 C and tt 27 C (doc/notes/zout-run-time.rst). rshunt keeps Newton converging on the
* shunt legs' wells, which float between edges.
.options reltol=1e-3 klu method=gear trtol=30 rshunt=1e12

.control
let t = @vdd[dc]
set vdd_now = "$&t"
let t = $vdd_now/2
set half = "$&t"
save v(WLO) v(WHI) v(vcp) v(vcn) v(vcs) v(rcal_core) v(xzcal.pdr) v(xzcal.sht) v(xzcal.shb)
+ v(PADP) v(PADN)

* walk the codes from mid-scale as the sequencer does
* The selected line's code steps by one while its window bit is set, and the next line is
* selected once it is inside. The search ends after three lines in a row read inside. The
* sequencer waits 10 us after each step or select. The loops settle from one code step in
* under a microsecond, so the bench waits 4 us after a step and 2 us after a select. Note that a
* comparator with little overdrive is slower, and at ff and -40 C the flag of the pull-down line
* cleared 3.6 us after its last step.
echo "progress: code search"
set code_p = 16
set code_n = 16
set code_s = 16
set line = 0
set inside = 0
set reads = 0
set searching = 1
stop when time = 7.5u
tran 5n 400u 0 1u uic
let tread = 7.5u
while $searching gt 0
  * A stop that ngspice passes over lets the transient run on to its end, so check both ways.
  let now = time[length(time) - 1]
  if abs(now - tread) gt 1p
    echo "zout: the transient stopped at $&now in the code search, not at the read"
    quit 1
  end
  let last = length(time) - 1
  let lo = v(WLO)[last] gt $half
  let hi = v(WHI)[last] gt $half
  let t = $reads + 1
  set reads = "$&t"

  * fail as the sequencer does, with both bits set or a code at the end of its range
  if $line = 0
    set code = $code_p
  end
  if $line = 1
    set code = $code_n
  end
  if $line = 2
    set code = $code_s
  end
  let fail = (lo and hi) or (hi and ($code eq 31)) or (lo and ($code eq 0))
  if fail
    echo "zout: calibration failed on line $line at codes $code_p, $code_n and $code_s"
    quit 1
  end

  if lo or hi
    * step the selected code
    set inside = 0
    let t = $code + hi - lo
    if $line = 0
      set code_p = "$&t"
      alter vcodep dc = $code_p
    end
    if $line = 1
      set code_n = "$&t"
      alter vcoden dc = $code_n
    end
    if $line = 2
      set code_s = "$&t"
      alter vcodes dc = $code_s
    end
    let tread = tread + 4u
  else
    * select the next line, or end after three lines in a row inside
    let t = $inside + 1
    set inside = "$&t"
    if $inside ge 3
      set searching = 0
    else
      let t = $line + 1 - 3*($line eq 2)
      set line = "$&t"
      let t = $vdd_now*($line eq 1)
      alter vws0 dc = $&t
      let t = $vdd_now*($line eq 2)
      alter vws1 dc = $&t
      let tread = tread + 2u
    end
  end

  * A walk from mid-scale to an end takes 16 steps, so 56 reads cover all three lines.
  if $searching gt 0
    if $reads ge 56
      echo "zout: the code search ran out of reads at codes $code_p, $code_n and $code_s"
      quit 1
    end
    stop when time = $&tread
    resume
  end
end
echo "search_reads = $reads"

* codes found and their distance from both ends
echo "code_p = $code_p"
echo "code_n = $code_n"
echo "code_s = $code_s"
let t = min($code_p, 31 - $code_p)
echo "code_p_headroom = $&t"
let t = min($code_n, 31 - $code_n)
echo "code_n_headroom = $&t"
let t = min($code_s, 31 - $code_s)
echo "code_s_headroom = $&t"
echo "window_bits_set = 0"

* settled loops at the end of the search
let last = length(time) - 1
let t = v(vcp)[last]
echo "search_vcp = $&t"
let t = v(vcn)[last]
echo "search_vcn = $&t"
let t = v(vcs)[last]
echo "search_vcs = $&t"
let vr0 = v(rcal_core)[last]
let pdr0 = v(xzcal.pdr)[last]
let rup0 = ($vdd_now - vr0)/vr0

* measure each leg state in the same transient, with VCP selected
* Every mode code reduces to one of two states at the legs, drive (main, and post or pre in
* a transition) and shunt (post or pre in a run, and off), each with slice 0 as the main slice.
* Each state and data level is held for 300 ns with no test current and with 1.3 mA a leg, and
* then for 200 ns at 0.75 mA a leg with the tone. At ss -40 C the tone read 0.4 % low for 300 ns
* after the step from no current, so it always follows the larger current.
echo "progress: impedance of each state"
alter vws0 dc = 0
alter vws1 dc = 0
let tseg = 100n*ceil(time[length(time) - 1]/100n) + 4u
let tone = 75u
let vps = vector(12)
let vns = vector(12)
let zacp = vector(12)
let zacn = vector(12)
let zaco = vector(12)
set first = 1
foreach k 0 2 1 3 5 4 6 8 7 9 11 10
  let n = 12 - 11*($k ge 6)
  let d = floor($k/3) - 2*floor($k/6)
  let xs = $k - 3*floor($k/3)
  let t = (n eq 12)
  alter vstate dc = $&t
  let t = $vdd_now*d
  alter vdata dc = $&t
  alter vxs dc = $&xs
  let t = tone*(xs eq 1)
  alter vtone dc = $&t
  if $first = 0
    let tseg = tseg + 300n - 100n*(xs eq 1)
  end
  set first = 0

  * stop one tone period early too, to take the drift across the fitted period
  if xs eq 1
    let from = tseg - 100n
    stop when time = $&from
    resume
    if abs(time[length(time) - 1] - from) gt 1p
      echo "zout: the transient passed the start of the fitted tone period"
      quit 1
    end
    let ypstart = v(PADP)[length(time) - 1]
    let ynstart = v(PADN)[length(time) - 1]
  end
  stop when time = $&tseg
  resume
  let last = length(time) - 1
  if abs(time[last] - tseg) gt 1p
    echo "zout: the transient stopped away from the end of a leg state"
    quit 1
  end
  let vps[$k] = v(PADP)[last]
  let vns[$k] = v(PADN)[last]

  * fit offset and 10 MHz tone over the last period, less the drift across it
  if xs eq 1
    let mid = tseg - 50n
    let m = (time ge from) and (time le tseg)
    let wc = cos(2*pi*10meg*time)
    let ws = sin(2*pi*10meg*time)
    let s0 = mean(m)
    let sc = mean(m*wc)
    let ss = mean(m*ws)
    let scc = mean(m*wc*wc)
    let sss = mean(m*ws*ws)
    let scs = mean(m*wc*ws)
    let det = s0*(scc*sss - scs*scs) - sc*(sc*sss - scs*ss) + ss*(sc*scs - scc*ss)
    let y = v(PADP) - (v(PADP)[last] - ypstart)*(time - mid)/100n
    let y0 = mean(m*y)
    let yc = mean(m*y*wc)
    let ys = mean(m*y*ws)
    let dp = (y0*(scc*sss - scs*scs) - sc*(yc*sss - scs*ys) + ss*(yc*scs - scc*ys))/det
    let cp = (s0*(yc*sss - ys*scs) - y0*(sc*sss - scs*ss) + ss*(sc*ys - yc*ss))/det
    let sp = (s0*(scc*ys - scs*yc) - sc*(sc*ys - yc*ss) + y0*(sc*scs - scc*ss))/det
    let y = v(PADN) - (v(PADN)[last] - ynstart)*(time - mid)/100n
    let y0 = mean(m*y)
    let yc = mean(m*y*wc)
    let ys = mean(m*y*ws)
    let dn = (y0*(scc*sss - scs*scs) - sc*(yc*sss - scs*ys) + ss*(yc*scs - scc*ys))/det
    let cn = (s0*(yc*sss - ys*scs) - y0*(sc*sss - scs*ss) + ss*(sc*ys - yc*ss))/det
    let sn = (s0*(scc*ys - scs*yc) - sc*(sc*ys - yc*ss) + y0*(sc*scs - scc*ss))/det
    let vps[$k] = dp
    let vns[$k] = dn
    let amp = n*tone
    let zacp[$k] = sqrt(cp^2 + sp^2)/amp
    let zacn[$k] = sqrt(cn^2 + sn^2)/amp
    let zaco[$k] = sqrt((cp - cn)^2 + (sp - sn)^2)/(2*amp)
  end

  * loops and replicas in the drive state
  if $k = 0
    let t = v(vcp)[last]
    echo "vcp = $&t"
    let t = v(vcn)[last]
    echo "vcn = $&t"
    let t = v(vcs)[last]
    echo "vcs = $&t"
    let t = (v(rcal_core)[last] - 0.75*$vdd_now)*1000
    echo "rcal_err_mv = $&t"
    let t = (v(xzcal.pdr)[last] - 0.25*$vdd_now)*1000
    echo "pdr_err_mv = $&t"
    let t = (v(xzcal.sht)[last] - v(xzcal.shb)[last] - $vdd_now/6)*1000
    echo "shunt_drop_err_mv = $&t"
    let t = (v(xzcal.sht)[last] + v(xzcal.shb)[last])/2
    echo "shunt_replica_cm_v = $&t"
  end
end

* DC chords and 10 MHz resistance of each state and data level
foreach n 12 1
  if $n = 12
    set state = drive_
  else
    set state = shunt_
  end
  foreach d 0 1
    if $d = 1
      set pol = up
      set sidep = _pu
      set siden = _pd
    else
      set pol = down
      set sidep = _pd
      set siden = _pu
    end
    let k = 6*($n eq 1) + 3*$d
    let vp = vps[k, k + 2]
    let vn = vns[k, k + 2]
    let i075 = $n*0.75m
    let i130 = $n*1.3m
    let t = (vp[0] + vn[0])/2
    set f = _cm_v
    echo $state$pol$f = $&t
    if $n = 12
      let z1 = abs(vp[1] - vp[0])/i075
      let z2 = abs(vp[2] - vp[0])/i130
      let z3 = zacp[k + 1]
      let z4 = abs(vn[1] - vn[0])/i075
      let z5 = abs(vn[2] - vn[0])/i130
      let z6 = zacn[k + 1]
      set f = _p_dc075_ohm
      echo $state$pol$sidep$f = $&z1
      set f = _p_dc130_ohm
      echo $state$pol$sidep$f = $&z2
      set f = _p_ac_ohm
      echo $state$pol$sidep$f = $&z3
      set f = _n_dc075_ohm
      echo $state$pol$siden$f = $&z4
      set f = _n_dc130_ohm
      echo $state$pol$siden$f = $&z5
      set f = _n_ac_ohm
      echo $state$pol$siden$f = $&z6
      let t = max(max(abs(z1/z3 - 1), abs(z2/z3 - 1)), max(abs(z4/z6 - 1), abs(z5/z6 - 1)))*100
      set f = _dc_ac_pct
      echo $state$pol$f = $&t
      echo "leg_ohm = $&z1"
      echo "leg_ohm = $&z2"
      echo "leg_ohm = $&z3"
      echo "leg_ohm = $&z4"
      echo "leg_ohm = $&z5"
      echo "leg_ohm = $&z6"
    else
      let z1 = abs(vp[1] - vn[1] - vp[0] + vn[0])/(2*i075)
      let z2 = abs(vp[2] - vn[2] - vp[0] + vn[0])/(2*i130)
      let z3 = zaco[k + 1]
      set f = _odd_dc075_ohm
      echo $state$pol$f = $&z1
      set f = _odd_dc130_ohm
      echo $state$pol$f = $&z2
      set f = _odd_ac_ohm
      echo $state$pol$f = $&z3
      let t = max(abs(z1/z3 - 1), abs(z2/z3 - 1))*100
      set f = _dc_ac_pct
      echo $state$pol$f = $&t
      echo "leg_ohm = $&z1"
      echo "leg_ohm = $&z2"
      echo "leg_ohm = $&z3"
    end
  end
end

* DR9: one main and eleven shunting slices with the pull-up and pull-down legs split
* Test currents into the RCAL pad and the pull-down sense node move the loops as input
* offsets of their amplifiers would, so the replicas, their copies and the slices all move.
* The odd-mode impedance is taken at DC at 0.75 mA. The loops get 30 us to follow each split.
echo "progress: DR9 imbalance"
alter vstate dc = 0
alter vtone dc = 0
let ircal = vr0/@rcal[resistance]
let vp9 = vector(4)
let vn9 = vector(4)
foreach split 1 -1
  if $split = 1
    set name = dr9_pu_plus2_
    set order = ( 0 1 3 2 )
  else
    set name = dr9_pu_minus2_
    set order = ( 2 3 1 0 )
  end
  let fu = 1 + 0.02*$split
  let fd = 1 - 0.02*$split
  let injp = ircal*(1 - 1/fu)
  let injn = ircal*(1/fd - 1/fu)
  alter iinjp dc = $&injp
  alter iinjn dc = $&injn
  set first = 1
  foreach k $order
    let d = floor($k/2)
    let xs = $k - 2*d
    let t = $vdd_now*d
    alter vdata dc = $&t
    alter vxs dc = $&xs
    if $first = 1
      let tseg = tseg + 30u
    else
      let tseg = tseg + 300n
    end
    set first = 0
    stop when time = $&tseg
    resume
    let last = length(time) - 1
    if abs(time[last] - tseg) gt 1p
      echo "zout: the transient stopped away from the end of a DR9 level"
      quit 1
    end
    let vp9[$k] = v(PADP)[last]
    let vn9[$k] = v(PADN)[last]
    if $k = 0
      let vr = v(rcal_core)[last]
      let pdr = v(xzcal.pdr)[last]
      let sht = v(xzcal.sht)[last]
      let shb = v(xzcal.shb)[last]
    end
  end
  let gu = ($vdd_now - vr)/(vr/@rcal[resistance] - injp)/(rup0*@rcal[resistance])
  let gd = pdr/(1/gu + injn/ircal)/pdr0
  let t = (gu - 1)*100
  set f = pu_pct
  echo $name$f = $&t
  let t = (gd - 1)*100
  set f = pd_pct
  echo $name$f = $&t
  let t = (sht + shb)/2
  set f = shunt_replica_cm_v
  echo $name$f = $&t
  foreach d 1 0
    if $d = 1
      set pol = up
    else
      set pol = down
    end
    let k = 2*$d
    let t = (vp9[k] + vn9[k])/2
    set f = _cm_v
    echo $name$pol$f = $&t
    let t = abs(vp9[k + 1] - vn9[k + 1] - vp9[k] + vn9[k])/(2*0.75m)
    set f = _odd_dc075_ohm
    echo $name$pol$f = $&t
    echo "leg_ohm = $&t"
  end
end

* CPU time of this run
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
