* output impedance after calibration
.include $ROOT/spice/nh_zcal.spice

.param rcal=1.8k
.param ns_vcp={0.52*vdd} ns_vcn={0.66*vdd} ns_vcs={0.22*vdd} ns_pdcas={0.39*vdd}
+ ns_shcas={0.37*vdd} ns_shsink={0.21*vdd} ns_ib_vcp={0.4*vdd} ns_ib_vcs={0.4*vdd}
+ ns_ib_pdcas={0.4*vdd} ns_ib_shcas={0.4*vdd} ns_ib_win={0.4*vdd} ns_ib_vcn={0.4*vdd}
+ ns_ib_hold={0.4*vdd}

* supplies and reference current
vdd VDD 0 {vdd}
vss VSS 0 0
iref VDD IREF 20u
riref VDD IREF 1meg
cw_iref IREF VSS 15f ; 100 um

* range bits from the logic, set by the code search
vrp0 RNGP_B0 0 {vdd}
vrp1 RNGP_B1 0 {vdd}
vrp2 RNGP_B2 0 {vdd}
vrp3 RNGP_B3 0 {vdd}
vrp4 RNGP_B4 0 0
vrn0 RNGN0 0 0
vrn1 RNGN1 0 0
vrn2 RNGN2 0 0
vrn3 RNGN3 0 0
vrn4 RNGN4 0 {vdd}
vrs0 RNGS0 0 0
vrs1 RNGS1 0 0
vrs2 RNGS2 0 0
vrs3 RNGS3 0 0
vrs4 RNGS4 0 {vdd}
vrsb0 RNGS_B0 0 {vdd}
vrsb1 RNGS_B1 0 {vdd}
vrsb2 RNGS_B2 0 {vdd}
vrsb3 RNGS_B3 0 {vdd}
vrsb4 RNGS_B4 0 0

* enable and window selects from the logic
* The DC values hold for the whole deck's analyses. The search's transient raises CAL_EN at 1 us
* and selects VCN from 7.5 us and VCS from 8.5 us, repeating every 8.5 and 17 us, so its passes
* read VCP to VCS and VCS to VCP in turn.
ven CAL_EN 0 dc {vdd} pwl(0 0 1u 0 1.02u {vdd})
vws0 WSEL0 0 dc 0 pulse(0 {vdd} 7.5u 20n 20n 0.98u 8.5u)
vws1 WSEL1 0 dc 0 pulse(0 {vdd} 8.5u 20n 20n 7.48u 17u)

* calibration and the RCAL pad
xzcal CAL_EN RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 RNGS0 RNGS1 RNGS2
+ RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 WSEL0 WSEL1 IREF rcal_core vcp vcn vcs WLO WHI
+ VDD VSS nh_zcal
xpadr RCAL rcal_core VDD VSS nh_pad
rcal RCAL 0 {rcal}
cw_rcal_core rcal_core VSS 15f ; 100 um
cw_vcp vcp VSS 60f ; 400 um to the output stage
cw_vcn vcn VSS 60f ; 400 um
cw_vcs vcs VSS 60f ; 400 um
cw_rngp_b0 RNGP_B0 VSS 45f ; 300 um to the output stage and replicas
cw_rngp_b1 RNGP_B1 VSS 45f ; 300 um to the output stage and replicas
cw_rngp_b2 RNGP_B2 VSS 45f ; 300 um to the output stage and replicas
cw_rngp_b3 RNGP_B3 VSS 45f ; 300 um to the output stage and replicas
cw_rngp_b4 RNGP_B4 VSS 45f ; 300 um to the output stage and replicas
cw_rngn0 RNGN0 VSS 45f ; 300 um to the output stage and replicas
cw_rngn1 RNGN1 VSS 45f ; 300 um to the output stage and replicas
cw_rngn2 RNGN2 VSS 45f ; 300 um to the output stage and replicas
cw_rngn3 RNGN3 VSS 45f ; 300 um to the output stage and replicas
cw_rngn4 RNGN4 VSS 45f ; 300 um to the output stage and replicas
cw_rngs0 RNGS0 VSS 45f ; 300 um to the output stage and replicas
cw_rngs1 RNGS1 VSS 45f ; 300 um to the output stage and replicas
cw_rngs2 RNGS2 VSS 45f ; 300 um to the output stage and replicas
cw_rngs3 RNGS3 VSS 45f ; 300 um to the output stage and replicas
cw_rngs4 RNGS4 VSS 45f ; 300 um to the output stage and replicas
cw_rngs_b0 RNGS_B0 VSS 45f ; 300 um to the output stage and replicas
cw_rngs_b1 RNGS_B1 VSS 45f ; 300 um to the output stage and replicas
cw_rngs_b2 RNGS_B2 VSS 45f ; 300 um to the output stage and replicas
cw_rngs_b3 RNGS_B3 VSS 45f ; 300 um to the output stage and replicas
cw_rngs_b4 RNGS_B4 VSS 45f ; 300 um to the output stage and replicas
cw_cal_en CAL_EN VSS 15f ; 100 um from the logic
cw_wsel0 WSEL0 VSS 15f ; 100 um from the logic
cw_wsel1 WSEL1 VSS 15f ; 100 um from the logic
cw_wlo WLO VSS 15f ; 100 um to the logic
cw_whi WHI VSS 15f ; 100 um to the logic

* The code search runs on a copy of this deck without the lines from stage_begin to
* stage_end. The stage draws no current from the control lines, and without it each
* operating point of the search costs a fifth.
.param stage_begin=1

* slot states from the logic
* Slice 0 is the main slice and drives the data level of vdata. The other eleven follow it
* while vstate is 1 (main, or post or pre in a transition) and shunt while it is 0 (post or
* pre in a run, or off).
vdata dsrc 0 dc {vdd}
vstate state 0 dc 0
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

* test currents between the pads, out of PADP and into PADN
* btest draws the DC load of the driving legs, 0, 0.75 and 1.3 mA a leg for vxs at 0, 1
* and 2, out of the high pad. itest carries the 10 MHz excitation.
vxs xs 0 dc 0
btest PADP PADN i = (2*v(dsrc)/{vdd} - 1)*(1 + 11*v(state))*pwl(v(xs), 0, 0, 1, 0.75m, 2, 1.3m)
itest PADP PADN dc 0 ac 1

* DR9 test currents into the RCAL pad and the pull-down sense node
iinjp 0 RCAL dc 0
iinjn 0 xzcal.pdr dc 0

* Start the amplifiers' bias lines at the search result too. Left to start at 0 V, they make
* Newton fail on the whole deck away from tt and 27 C, even from the last point of a sweep.
* A fixed guess for them in the search copy does more harm than good.
.nodeset v(xzcal.ib_vcp)={ns_ib_vcp} v(xzcal.ib_vcs)={ns_ib_vcs} v(xzcal.ib_pdcas)={ns_ib_pdcas}
+ v(xzcal.ib_shcas)={ns_ib_shcas} v(xzcal.ib_win)={ns_ib_win} v(xzcal.ib_vcn)={ns_ib_vcn}
+ v(xzcal.ib_hold)={ns_ib_hold}

.param stage_end=1

.options reltol=1e-4 klu itl1=200 itl2=100

* Start the loops near their settled point, so that each operating point converges without
* gmin stepping. The search sets these to its own result before the stage is added.
.nodeset v(vcp)={ns_vcp} v(vcn)={ns_vcn} v(vcs)={ns_vcs} v(xzcal.vcpa)={ns_vcp}
+ v(xzcal.vcsa)={ns_vcs} v(xzcal.pdcas)={ns_pdcas} v(xzcal.shcas)={ns_shcas}
+ v(xzcal.shsink)={ns_shsink} v(rcal_core)={0.75*vdd} v(xzcal.pdc)={0.75*vdd}
+ v(xzcal.pdr)={0.25*vdd} v(xzcal.shc)={0.75*vdd} v(xzcal.sht)={7*vdd/12}
+ v(xzcal.shb)={5*vdd/12} v(xzcal.xrep.xcm.cm)={vdd/2}

.control
let t = @vdd[dc]
set vdd_now = "$&t"

* load the search copy
shell sh -c "sed -e '1s/.*/* zout code search/' -e '/^.param stage_begin/,/^.param stage_end/d' -e '/^.control/,/^.endc/d' -e 's/^.options /.options method=gear /' -e '/^ven /s/ dc [^ ]*//' -e '/^vws[01] /s/ dc [^ ]*//' run.sp > search.sp"
source search.sp

* search the codes in one transient, stepping them at a breakpoint after each pass
* Operating points with CAL_EN high fail Newton away from a solved code, so the loops settle
* from enable instead. Each pass steps every line by one code towards its window, as the
* sequencer does, and the search ends on the first pass with every line inside.
echo "progress: code search in one transient"
set code_p = 16
set code_n = 16
set code_s = 16
set pass = 0
set searching = 1
stop when time = 9.5u
tran 5n 350u 0 200n
while $searching gt 0
  let shift = $pass*8.5u
  let now = time[length(time) - 1]
  if now lt 9.5u + shift - 1p
    echo "zout: the search transient stopped at $&now"
    quit 1
  end

  * read the window bits of the pass
  let odd = $pass - 2*floor($pass/2)
  let at = 7.45u + shift + 2u*odd
  meas tran wlo_p find v(WLO) at=$&at
  meas tran whi_p find v(WHI) at=$&at
  let at = 8.45u + shift
  meas tran wlo_n find v(WLO) at=$&at
  meas tran whi_n find v(WHI) at=$&at
  let at = 9.45u + shift - 2u*odd
  meas tran wlo_s find v(WLO) at=$&at
  meas tran whi_s find v(WHI) at=$&at
  let half = $vdd_now/2
  let next_p = $code_p + (whi_p gt half)*($code_p lt 31) - (wlo_p gt half)*($code_p gt 0)
  let next_n = $code_n + (whi_n gt half)*($code_n lt 31) - (wlo_n gt half)*($code_n gt 0)
  let next_s = $code_s + (whi_s gt half)*($code_s lt 31) - (wlo_s gt half)*($code_s gt 0)
  let moved = abs(next_p - $code_p) + abs(next_n - $code_n) + abs(next_s - $code_s)
  let bits = (whi_p gt half) + (wlo_p gt half) + (whi_n gt half) + (wlo_n gt half) + (whi_s gt half) + (wlo_s gt half)
  set bits_set = "$&bits"
  set code_p = "$&next_p"
  set code_n = "$&next_n"
  set code_s = "$&next_s"
  let t = $pass + 1
  set pass = "$&t"
  if moved eq 0
    set searching = 0
  end
  if $pass gt 40
    set searching = 0
  end

  * step the range bits and run to the end of the next pass
  if $searching gt 0
    let b = floor(next_p/1) - 2*floor(next_p/2)
    let t = $vdd_now*(1 - b)
    alter vrp0 dc = $&t
    let b = floor(next_p/2) - 2*floor(next_p/4)
    let t = $vdd_now*(1 - b)
    alter vrp1 dc = $&t
    let b = floor(next_p/4) - 2*floor(next_p/8)
    let t = $vdd_now*(1 - b)
    alter vrp2 dc = $&t
    let b = floor(next_p/8) - 2*floor(next_p/16)
    let t = $vdd_now*(1 - b)
    alter vrp3 dc = $&t
    let b = floor(next_p/16) - 2*floor(next_p/32)
    let t = $vdd_now*(1 - b)
    alter vrp4 dc = $&t
    let b = floor(next_n/1) - 2*floor(next_n/2)
    let t = $vdd_now*b
    alter vrn0 dc = $&t
    let b = floor(next_n/2) - 2*floor(next_n/4)
    let t = $vdd_now*b
    alter vrn1 dc = $&t
    let b = floor(next_n/4) - 2*floor(next_n/8)
    let t = $vdd_now*b
    alter vrn2 dc = $&t
    let b = floor(next_n/8) - 2*floor(next_n/16)
    let t = $vdd_now*b
    alter vrn3 dc = $&t
    let b = floor(next_n/16) - 2*floor(next_n/32)
    let t = $vdd_now*b
    alter vrn4 dc = $&t
    let b = floor(next_s/1) - 2*floor(next_s/2)
    let t = $vdd_now*b
    alter vrs0 dc = $&t
    let t = $vdd_now*(1 - b)
    alter vrsb0 dc = $&t
    let b = floor(next_s/2) - 2*floor(next_s/4)
    let t = $vdd_now*b
    alter vrs1 dc = $&t
    let t = $vdd_now*(1 - b)
    alter vrsb1 dc = $&t
    let b = floor(next_s/4) - 2*floor(next_s/8)
    let t = $vdd_now*b
    alter vrs2 dc = $&t
    let t = $vdd_now*(1 - b)
    alter vrsb2 dc = $&t
    let b = floor(next_s/8) - 2*floor(next_s/16)
    let t = $vdd_now*b
    alter vrs3 dc = $&t
    let t = $vdd_now*(1 - b)
    alter vrsb3 dc = $&t
    let b = floor(next_s/16) - 2*floor(next_s/32)
    let t = $vdd_now*b
    alter vrs4 dc = $&t
    let t = $vdd_now*(1 - b)
    alter vrsb4 dc = $&t
    let at = 9.5u + $pass*8.5u
    stop when time = $&at
    resume
  end
end
delete all
echo "search_passes = $pass"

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
echo "window_bits_set = $bits_set"

* settled loops, 6 us after the last step of the search
let at = 7u + ($pass - 1)*8.5u
meas tran settled find v(vcp) at=$&at
echo "search_vcp = $&settled"
set ns_vcp = "$&settled"
meas tran settled find v(vcn) at=$&at
echo "search_vcn = $&settled"
set ns_vcn = "$&settled"
meas tran settled find v(vcs) at=$&at
echo "search_vcs = $&settled"
set ns_vcs = "$&settled"
meas tran settled find v(xzcal.pdcas) at=$&at
set ns_pdcas = "$&settled"
meas tran settled find v(xzcal.shcas) at=$&at
set ns_shcas = "$&settled"
meas tran settled find v(xzcal.shsink) at=$&at
set ns_shsink = "$&settled"
meas tran settled find v(xzcal.ib_vcp) at=$&at
set ns_ib_vcp = "$&settled"
meas tran settled find v(xzcal.ib_vcs) at=$&at
set ns_ib_vcs = "$&settled"
meas tran settled find v(xzcal.ib_pdcas) at=$&at
set ns_ib_pdcas = "$&settled"
meas tran settled find v(xzcal.ib_shcas) at=$&at
set ns_ib_shcas = "$&settled"
meas tran settled find v(xzcal.ib_win) at=$&at
set ns_ib_win = "$&settled"
meas tran settled find v(xzcal.ib_vcn) at=$&at
set ns_ib_vcn = "$&settled"
meas tran settled find v(xzcal.ib_hold) at=$&at
set ns_ib_hold = "$&settled"
meas tran settled find v(rcal_core) at=$&at
set vr0 = "$&settled"
meas tran settled find v(xzcal.pdr) at=$&at
set pdr0 = "$&settled"
let t = ($vdd_now - $vr0)/$vr0
set rup0 = "$&t"

* back to the whole deck, started from the search result, with the codes put back
echo "progress: output stage"
setcirc 2
alterparam ns_vcp=$ns_vcp
alterparam ns_vcn=$ns_vcn
alterparam ns_vcs=$ns_vcs
alterparam ns_pdcas=$ns_pdcas
alterparam ns_shcas=$ns_shcas
alterparam ns_shsink=$ns_shsink
alterparam ns_ib_vcp=$ns_ib_vcp
alterparam ns_ib_vcs=$ns_ib_vcs
alterparam ns_ib_pdcas=$ns_ib_pdcas
alterparam ns_ib_shcas=$ns_ib_shcas
alterparam ns_ib_win=$ns_ib_win
alterparam ns_ib_vcn=$ns_ib_vcn
alterparam ns_ib_hold=$ns_ib_hold
reset
let b = floor($code_p/1) - 2*floor($code_p/2)
let t = $vdd_now*(1 - b)
alter vrp0 dc = $&t
let b = floor($code_p/2) - 2*floor($code_p/4)
let t = $vdd_now*(1 - b)
alter vrp1 dc = $&t
let b = floor($code_p/4) - 2*floor($code_p/8)
let t = $vdd_now*(1 - b)
alter vrp2 dc = $&t
let b = floor($code_p/8) - 2*floor($code_p/16)
let t = $vdd_now*(1 - b)
alter vrp3 dc = $&t
let b = floor($code_p/16) - 2*floor($code_p/32)
let t = $vdd_now*(1 - b)
alter vrp4 dc = $&t
let b = floor($code_n/1) - 2*floor($code_n/2)
let t = $vdd_now*b
alter vrn0 dc = $&t
let b = floor($code_n/2) - 2*floor($code_n/4)
let t = $vdd_now*b
alter vrn1 dc = $&t
let b = floor($code_n/4) - 2*floor($code_n/8)
let t = $vdd_now*b
alter vrn2 dc = $&t
let b = floor($code_n/8) - 2*floor($code_n/16)
let t = $vdd_now*b
alter vrn3 dc = $&t
let b = floor($code_n/16) - 2*floor($code_n/32)
let t = $vdd_now*b
alter vrn4 dc = $&t
let b = floor($code_s/1) - 2*floor($code_s/2)
let t = $vdd_now*b
alter vrs0 dc = $&t
let t = $vdd_now*(1 - b)
alter vrsb0 dc = $&t
let b = floor($code_s/2) - 2*floor($code_s/4)
let t = $vdd_now*b
alter vrs1 dc = $&t
let t = $vdd_now*(1 - b)
alter vrsb1 dc = $&t
let b = floor($code_s/4) - 2*floor($code_s/8)
let t = $vdd_now*b
alter vrs2 dc = $&t
let t = $vdd_now*(1 - b)
alter vrsb2 dc = $&t
let b = floor($code_s/8) - 2*floor($code_s/16)
let t = $vdd_now*b
alter vrs3 dc = $&t
let t = $vdd_now*(1 - b)
alter vrsb3 dc = $&t
let b = floor($code_s/16) - 2*floor($code_s/32)
let t = $vdd_now*b
alter vrs4 dc = $&t
let t = $vdd_now*(1 - b)
alter vrsb4 dc = $&t

* Every mode code reduces to one of two states at the legs, drive (main, and post or pre in
* a transition) and shunt (post or pre in a run, and off), each with slice 0 as the main slice.
echo "progress: impedance of each state"
foreach n 12 1
  if $n = 12
    set state = drive_
    alter vstate dc = 1
  else
    set state = shunt_
    alter vstate dc = 0
  end

  * DC levels at 0, 0.75 and 1.3 mA a driving leg, both data levels
  alter vxs dc = 0
  dc vxs 0 2 1 vdata 0 $vdd_now $vdd_now
  if $n = 12
    let t = v(vcp)[0]
    echo "vcp = $&t"
    let t = v(vcn)[0]
    echo "vcn = $&t"
    let t = v(vcs)[0]
    echo "vcs = $&t"
    let t = (v(rcal_core)[0] - 0.75*$vdd_now)*1000
    echo "rcal_err_mv = $&t"
    let t = (v(xzcal.pdr)[0] - 0.25*$vdd_now)*1000
    echo "pdr_err_mv = $&t"
    let t = (v(xzcal.sht)[0] - v(xzcal.shb)[0] - $vdd_now/6)*1000
    echo "shunt_drop_err_mv = $&t"
    let t = (v(xzcal.sht)[0] + v(xzcal.shb)[0])/2
    echo "shunt_replica_cm_v = $&t"
  end
  let vp = v(PADP)
  let vn = v(PADN)
  let i075 = $n*0.75m
  let i130 = $n*1.3m
  let zp075 = abs(vp[1] - vp[0])/i075
  let zp130 = abs(vp[2] - vp[0])/i130
  let zn075 = abs(vn[1] - vn[0])/i075
  let zn130 = abs(vn[2] - vn[0])/i130
  let zo075 = abs(vp[1] - vn[1] - vp[0] + vn[0])/(2*i075)
  let zo130 = abs(vp[2] - vn[2] - vp[0] + vn[0])/(2*i130)
  let cm = (vp + vn)/2
  let zup075 = abs(vp[4] - vp[3])/i075
  let zup130 = abs(vp[5] - vp[3])/i130
  let znp075 = abs(vn[4] - vn[3])/i075
  let znp130 = abs(vn[5] - vn[3])/i130
  let zou075 = abs(vp[4] - vn[4] - vp[3] + vn[3])/(2*i075)
  let zou130 = abs(vp[5] - vn[5] - vp[3] + vn[3])/(2*i130)
  let t = cm[0]
  set cm_down = "$&t"
  let t = cm[3]
  set cm_up = "$&t"
  if $n = 12
    set dc_down = ( "$&zp075" "$&zp130" "$&zn075" "$&zn130" )
    set dc_up = ( "$&zup075" "$&zup130" "$&znp075" "$&znp130" )
  else
    set dc_down = ( "$&zo075" "$&zo130" )
    set dc_up = ( "$&zou075" "$&zou130" )
  end

  * 10 MHz small-signal resistance at the 0.75 mA point, each data level
  alter vxs dc = 1
  foreach d 0 1
    let t = $vdd_now*$d
    alter vdata dc = $&t
    ac lin 1 10meg 10meg
    if $d = 1
      set pol = up
      set cmv = $cm_up
      set dcz = ( $dc_up )
    else
      set pol = down
      set cmv = $cm_down
      set dcz = ( $dc_down )
    end
    set f = _cm_v
    echo $state$pol$f = $cmv
    if $n = 12
      let zpac = mag(v(PADP))
      let znac = mag(v(PADN))
      if $d = 1
        set sidep = _pu
        set siden = _pd
      else
        set sidep = _pd
        set siden = _pu
      end
      set f = _p_dc075_ohm
      echo $state$pol$sidep$f = $dcz[1]
      set f = _p_dc130_ohm
      echo $state$pol$sidep$f = $dcz[2]
      set f = _p_ac_ohm
      echo $state$pol$sidep$f = $&zpac
      set f = _n_dc075_ohm
      echo $state$pol$siden$f = $dcz[3]
      set f = _n_dc130_ohm
      echo $state$pol$siden$f = $dcz[4]
      set f = _n_ac_ohm
      echo $state$pol$siden$f = $&znac
      let t = max(max(abs($dcz[1]/zpac - 1), abs($dcz[2]/zpac - 1)), max(abs($dcz[3]/znac - 1), abs($dcz[4]/znac - 1)))*100
      set f = _dc_ac_pct
      echo $state$pol$f = $&t
      echo "leg_ohm = $dcz[1]"
      echo "leg_ohm = $dcz[2]"
      echo "leg_ohm = $&zpac"
      echo "leg_ohm = $dcz[3]"
      echo "leg_ohm = $dcz[4]"
      echo "leg_ohm = $&znac"
    else
      let zoac = mag(v(PADP) - v(PADN))/2
      set f = _odd_dc075_ohm
      echo $state$pol$f = $dcz[1]
      set f = _odd_dc130_ohm
      echo $state$pol$f = $dcz[2]
      set f = _odd_ac_ohm
      echo $state$pol$f = $&zoac
      let t = max(abs($dcz[1]/zoac - 1), abs($dcz[2]/zoac - 1))*100
      set f = _dc_ac_pct
      echo $state$pol$f = $&t
      echo "leg_ohm = $dcz[1]"
      echo "leg_ohm = $dcz[2]"
      echo "leg_ohm = $&zoac"
    end
  end
end

* DR9: one main and eleven shunting slices with the pull-up and pull-down legs split
* Test currents into the RCAL pad and the pull-down sense node move the loops as input
* offsets of their amplifiers would, so the replicas, their copies and the slices all move.
* The odd-mode impedance is taken at DC at 0.75 mA, where the pads' capacitance is 0.01 %
* of the 10 MHz value.
echo "progress: DR9 imbalance"
alter vstate dc = 0
alter vxs dc = 0
let t = $vr0/@rcal[resistance]
set ircal = "$&t"
foreach split 1 -1
  if $split = 1
    set name = dr9_pu_plus2_
  else
    set name = dr9_pu_minus2_
  end
  let fu = 1 + 0.02*$split
  let fd = 1 - 0.02*$split
  let t = $ircal*(1 - 1/fu)
  set injp = "$&t"
  alter iinjp dc = $injp
  let t = $ircal*(1/fd - 1/fu)
  set injn = "$&t"
  alter iinjn dc = $injn
  dc vxs 0 1 1 vdata 0 $vdd_now $vdd_now
  let vr = v(rcal_core)[0]
  let gu = ($vdd_now - vr)/(vr/@rcal[resistance] - $injp)/($rup0*@rcal[resistance])
  let gd = v(xzcal.pdr)[0]/(1/gu + $injn/$ircal)/$pdr0
  let t = (gu - 1)*100
  set f = pu_pct
  echo $name$f = $&t
  let t = (gd - 1)*100
  set f = pd_pct
  echo $name$f = $&t
  let t = (v(xzcal.sht)[0] + v(xzcal.shb)[0])/2
  set f = shunt_replica_cm_v
  echo $name$f = $&t
  let vp = v(PADP)
  let vn = v(PADN)
  foreach k 2 0
    if $k = 2
      set pol = up
    else
      set pol = down
    end
    let t = (vp[$k] + vn[$k])/2
    set f = _cm_v
    echo $name$pol$f = $&t
    let t = abs(vp[$k + 1] - vn[$k + 1] - vp[$k] + vn[$k])/(2*0.75m)
    set f = _odd_dc075_ohm
    echo $name$pol$f = $&t
    echo "leg_ohm = $&t"
  end
end
alter iinjp dc = 0
alter iinjn dc = 0

* CPU time of this run
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
