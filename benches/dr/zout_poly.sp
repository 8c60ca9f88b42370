* calibration codes under a poly sweep
.include $ROOT/spice/nh_zcal.spice

.param rcal=1.8k
.param ns_vcp={0.52*vdd} ns_vcn={0.66*vdd} ns_vcs={0.22*vdd} ns_pdcas={0.39*vdd}
+ ns_shcas={0.37*vdd} ns_shsink={0.21*vdd}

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
ven CAL_EN 0 {vdd}
vws0 WSEL0 0 0
vws1 WSEL1 0 0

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

* poly resistors of every replica and copy leg
set legpoly = ( )
set legpoly = ( $legpoly xzcal.xrep.xup.xrf xzcal.xrep.xup.xu0_0 xzcal.xrep.xup.xu0_1 xzcal.xrep.xup.xu0_2 xzcal.xrep.xup.xu0_3 xzcal.xrep.xup.xu1_0 )
set legpoly = ( $legpoly xzcal.xrep.xup.xu1_1 xzcal.xrep.xup.xu2_0 xzcal.xrep.xup.xu3 xzcal.xrep.xup.xu4 xzcal.xrep.xupd.xrf xzcal.xrep.xupd.xu0_0 )
set legpoly = ( $legpoly xzcal.xrep.xupd.xu0_1 xzcal.xrep.xupd.xu0_2 xzcal.xrep.xupd.xu0_3 xzcal.xrep.xupd.xu1_0 xzcal.xrep.xupd.xu1_1 xzcal.xrep.xupd.xu2_0 )
set legpoly = ( $legpoly xzcal.xrep.xupd.xu3 xzcal.xrep.xupd.xu4 xzcal.xrep.xups.xrf xzcal.xrep.xups.xu0_0 xzcal.xrep.xups.xu0_1 xzcal.xrep.xups.xu0_2 )
set legpoly = ( $legpoly xzcal.xrep.xups.xu0_3 xzcal.xrep.xups.xu1_0 xzcal.xrep.xups.xu1_1 xzcal.xrep.xups.xu2_0 xzcal.xrep.xups.xu3 xzcal.xrep.xups.xu4 )
set legpoly = ( $legpoly xzcal.xrep.xcm.xup.xrf xzcal.xrep.xcm.xup.xu0_0 xzcal.xrep.xcm.xup.xu0_1 xzcal.xrep.xcm.xup.xu0_2 xzcal.xrep.xcm.xup.xu0_3 xzcal.xrep.xcm.xup.xu1_0 )
set legpoly = ( $legpoly xzcal.xrep.xcm.xup.xu1_1 xzcal.xrep.xcm.xup.xu2_0 xzcal.xrep.xcm.xup.xu3 xzcal.xrep.xcm.xup.xu4 xzcal.xrep.xdown.xrc xzcal.xrep.xdown.xrf )
set legpoly = ( $legpoly xzcal.xrep.xdown.xu0_0 xzcal.xrep.xdown.xu0_1 xzcal.xrep.xdown.xu0_2 xzcal.xrep.xdown.xu0_3 xzcal.xrep.xdown.xu1_0 xzcal.xrep.xdown.xu1_1 )
set legpoly = ( $legpoly xzcal.xrep.xdown.xu2_0 xzcal.xrep.xdown.xu3 xzcal.xrep.xdown.xu4 xzcal.xrep.xcm.xdown.xrc xzcal.xrep.xcm.xdown.xrf xzcal.xrep.xcm.xdown.xu0_0 )
set legpoly = ( $legpoly xzcal.xrep.xcm.xdown.xu0_1 xzcal.xrep.xcm.xdown.xu0_2 xzcal.xrep.xcm.xdown.xu0_3 xzcal.xrep.xcm.xdown.xu1_0 xzcal.xrep.xcm.xdown.xu1_1 xzcal.xrep.xcm.xdown.xu2_0 )
set legpoly = ( $legpoly xzcal.xrep.xcm.xdown.xu3 xzcal.xrep.xcm.xdown.xu4 xzcal.xrep.xshunt0.xrfa xzcal.xrep.xshunt0.xua0_0 xzcal.xrep.xshunt0.xua0_1 xzcal.xrep.xshunt0.xua0_2 )
set legpoly = ( $legpoly xzcal.xrep.xshunt0.xua0_3 xzcal.xrep.xshunt0.xua1_0 xzcal.xrep.xshunt0.xua1_1 xzcal.xrep.xshunt0.xua2_0 xzcal.xrep.xshunt0.xua3 xzcal.xrep.xshunt0.xua4 )
set legpoly = ( $legpoly xzcal.xrep.xshunt0.xrfb xzcal.xrep.xshunt0.xub0_0 xzcal.xrep.xshunt0.xub0_1 xzcal.xrep.xshunt0.xub0_2 xzcal.xrep.xshunt0.xub0_3 xzcal.xrep.xshunt0.xub1_0 )
set legpoly = ( $legpoly xzcal.xrep.xshunt0.xub1_1 xzcal.xrep.xshunt0.xub2_0 xzcal.xrep.xshunt0.xub3 xzcal.xrep.xshunt0.xub4 xzcal.xrep.xshunt0.xrc xzcal.xrep.xshunt1.xrfa )
set legpoly = ( $legpoly xzcal.xrep.xshunt1.xua0_0 xzcal.xrep.xshunt1.xua0_1 xzcal.xrep.xshunt1.xua0_2 xzcal.xrep.xshunt1.xua0_3 xzcal.xrep.xshunt1.xua1_0 xzcal.xrep.xshunt1.xua1_1 )
set legpoly = ( $legpoly xzcal.xrep.xshunt1.xua2_0 xzcal.xrep.xshunt1.xua3 xzcal.xrep.xshunt1.xua4 xzcal.xrep.xshunt1.xrfb xzcal.xrep.xshunt1.xub0_0 xzcal.xrep.xshunt1.xub0_1 )
set legpoly = ( $legpoly xzcal.xrep.xshunt1.xub0_2 xzcal.xrep.xshunt1.xub0_3 xzcal.xrep.xshunt1.xub1_0 xzcal.xrep.xshunt1.xub1_1 xzcal.xrep.xshunt1.xub2_0 xzcal.xrep.xshunt1.xub3 )
set legpoly = ( $legpoly xzcal.xrep.xshunt1.xub4 xzcal.xrep.xshunt1.xrc xzcal.xrep.xshunt2.xrfa xzcal.xrep.xshunt2.xua0_0 xzcal.xrep.xshunt2.xua0_1 xzcal.xrep.xshunt2.xua0_2 )
set legpoly = ( $legpoly xzcal.xrep.xshunt2.xua0_3 xzcal.xrep.xshunt2.xua1_0 xzcal.xrep.xshunt2.xua1_1 xzcal.xrep.xshunt2.xua2_0 xzcal.xrep.xshunt2.xua3 xzcal.xrep.xshunt2.xua4 )
set legpoly = ( $legpoly xzcal.xrep.xshunt2.xrfb xzcal.xrep.xshunt2.xub0_0 xzcal.xrep.xshunt2.xub0_1 xzcal.xrep.xshunt2.xub0_2 xzcal.xrep.xshunt2.xub0_3 xzcal.xrep.xshunt2.xub1_0 )
set legpoly = ( $legpoly xzcal.xrep.xshunt2.xub1_1 xzcal.xrep.xshunt2.xub2_0 xzcal.xrep.xshunt2.xub3 xzcal.xrep.xshunt2.xub4 xzcal.xrep.xshunt2.xrc )

* Scale the body and head sheet resistance of every leg poly together, with altermod,
* because the kit's sheet parameters cannot be overridden after the corner header. The
* dividers set only ratios and keep their corner value.
let t = @xzcal.xrep.xup.xrf:rbody_model[rsh]
set rbody = "$&t"
let t = @xzcal.xrep.xup.xrf:rhead_model[rsh]
set rhead = "$&t"
set outside = 0
foreach k 0.990 0.994 0.998 1.002 1.006 1.010 1.014 1.018 1.022 1.026 1.030
  let t = $k*$rbody
  set rb = "$&t"
  let t = $k*$rhead
  set rh = "$&t"
  foreach res $legpoly
    altermod $res:rbody_model rsh = $rb
    altermod $res:rhead_model rsh = $rh
  end
  echo "progress: poly at $k of its corner value"

  * search each line in turn, as the sequencer selects them
  * The sequencer steps a code by one from mid-scale until its line is inside the window. The
  * window bits are monotonic in the code, so the code that walk ends on is found by bisection.
  set code_p = 16
  set code_n = 16
  set code_s = 16
  set evals = 0
  set bits_set = 0
  foreach line 0 1 2
    let t = $vdd_now*($line eq 1)
    alter vws0 dc = $&t
    let t = $vdd_now*($line eq 2)
    alter vws1 dc = $&t
    set cur = 16
    set dir = 0
    set low = 16
    set high = 16
    set searching = 1
    set final = 0
    while $searching > 0
      if $line = 0
        set code_p = $cur
      end
      if $line = 1
        set code_n = $cur
      end
      if $line = 2
        set code_s = $cur
      end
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
      op
      let t = $evals + 1
      set evals = "$&t"
      let t = v(WLO) gt $vdd_now/2
      set lo = "$&t"
      let t = v(WHI) gt $vdd_now/2
      set hi = "$&t"

      * first look at mid-scale sets the direction of the walk
      if $final > 0
        set searching = 0
      else
        if $dir = 0
          if $hi > 0
            set dir = 1
            set low = 17
            set high = 31
          else
            if $lo > 0
              set dir = -1
              set low = 0
              set high = 15
            else
              set searching = 0
            end
          end
        else
          if $dir > 0
            if $hi > 0
              let t = min($cur + 1, $high)
              set low = "$&t"
            else
              set high = $cur
            end
          else
            if $lo > 0
              let t = max($cur - 1, $low)
              set high = "$&t"
            else
              set low = $cur
            end
          end
        end
      end

      * next code to look at, or the last one once the bounds meet
      if $searching > 0
        if $low = $high
          if $low = $cur
            set searching = 0
          else
            set cur = $low
            set final = 1
          end
        else
          if $dir > 0
            let t = floor(($low + $high)/2)
          else
            let t = ceil(($low + $high)/2)
          end
          set cur = "$&t"
        end
      end
    end
    let t = $bits_set + $lo + $hi
    set bits_set = "$&t"
  end

  let t = 1000*$k
  set tag = "$&t"
  set f = _code_p
  echo poly$tag$f = $code_p
  set f = _code_n
  echo poly$tag$f = $code_n
  set f = _code_s
  echo poly$tag$f = $code_s
  set f = _window_bits_set
  echo poly$tag$f = $bits_set
  let t = $outside + ($bits_set gt 0)
  set outside = "$&t"
end
echo "poly_points_outside_window = $outside"

* CPU time of this run
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
