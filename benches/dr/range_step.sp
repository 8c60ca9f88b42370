* range step against analog trim under a poly sweep
.include $ROOT/spice/nh_ibias.spice
.include $ROOT/spice/nh_zcal_window.spice

* supplies
vdd VDD 0 dc {vdd}
vss VSS 0 dc 0

* window comparator for its own limits, on control lines and a supply of its own
* Its supply is switched off once the limits are read, because its comparators otherwise
* make every point of the sweeps several times slower.
vddw VDDW 0 dc {vdd}
iref VDDW iref 20u
riref VDDW iref 1meg
xbias iref VDDW ib0 ib1 ib2 ib3 ibw ib5 ib6 VDDW VSS nh_ibias
vcpw vcpw 0 dc 0.9
vcnw vcnw 0 dc 0.9
vcsw vcsw 0 dc 0.3
xwin vcpw vcnw vcsw VSS VSS VDDW ibw wlo whi VDDW VSS nh_zcal_window

* pull-up leg
vcp vcp 0 dc 0.9
vrp0 rp0 0 dc 0
vrp1 rp1 0 dc 0
vrp2 rp2 0 dc 0
vrp3 rp3 0 dc 0
vrp4 rp4 0 dc 0
vspu spu 0 dc {3*vdd/4}
xspu spu VSS vcp rp0 rp1 rp2 rp3 rp4 VDD VSS nh_outstage_leg_pu
* pull-down leg
vcn vcn 0 dc 0.9
vrn0 rn0 0 dc 0
vrn1 rn1 0 dc 0
vrn2 rn2 0 dc 0
vrn3 rn3 0 dc 0
vrn4 rn4 0 dc 0
vspd spd 0 dc {vdd/4}
xspd spd VDD vcn rn0 rn1 rn2 rn3 rn4 VDD VSS nh_outstage_leg_pd
* shunt leg
vcs vcs 0 dc 0.9
vrs0 rs0 0 dc 0
vrsb0 rsb0 0 dc 0
vrs1 rs1 0 dc 0
vrsb1 rsb1 0 dc 0
vrs2 rs2 0 dc 0
vrsb2 rsb2 0 dc 0
vrs3 rs3 0 dc 0
vrsb3 rsb3 0 dc 0
vrs4 rs4 0 dc 0
vrsb4 rsb4 0 dc 0
vssa ssa 0 dc {vdd/2+vdd/12}
vssb ssb 0 dc {vdd/2-vdd/12}
xssh ssa ssb VDD VSS vcs rs0 rs1 rs2 rs3 rs4 rsb0 rsb1 rsb2 rsb3 rsb4 VDD VSS nh_outstage_leg_sh

.control
op
let t = v(VDD)
set vdd = "$&t"

* read the window's limits, weak and strong for each line
let t = v(xwin.lim_wp)
set lim_pw = "$&t"
let t = v(xwin.lim_sp)
set lim_ps = "$&t"
let t = v(xwin.lim_wn)
set lim_nw = "$&t"
let t = v(xwin.lim_sn)
set lim_ns = "$&t"
let t = v(xwin.lim_ws)
set lim_sw = "$&t"
let t = v(xwin.lim_ss)
set lim_ss = "$&t"
echo "lim_vcp_weak = $lim_pw"
echo "lim_vcp_strong = $lim_ps"
echo "lim_vcn_weak = $lim_nw"
echo "lim_vcn_strong = $lim_ns"
echo "lim_vcs_weak = $lim_sw"
echo "lim_vcs_strong = $lim_ss"
alter vddw dc = 0
alter iref dc = 0
alter vcpw dc = 0
alter vcnw dc = 0
alter vcsw dc = 0

* Scale the body and head sheet resistance of every poly resistor in the legs together,
* because the kit's sheet parameters cannot be overridden after the corner header.

* sweep the pull-up leg's poly
let t = @xspu.xrf:rbody_model[rsh]
set rbody = "$&t"
let t = @xspu.xrf:rhead_model[rsh]
set rhead = "$&t"
set found_min = 1
set ratio_max = 0
set code_min = 31
set code_max = 0
foreach k 0.960 1.000 1.040
  let t = $k*$rbody
  set rb = "$&t"
  let t = $k*$rhead
  set rh = "$&t"
  foreach res xspu.xrf xspu.xu0_0 xspu.xu0_1 xspu.xu0_2 xspu.xu0_3 xspu.xu1_0 xspu.xu1_1 xspu.xu2_0 xspu.xu3 xspu.xu4
    altermod $res:rbody_model rsh = $rb
    altermod $res:rhead_model rsh = $rh
  end
  let t = 1000*$k
  set tag = "$&t"
  save all @m.xspu.xctl.msky130_fd_pr__pfet_01v8_lvt[vth]
  set code = 16
  set found = 0
  set dir = 0
  repeat 32
    if $found = 0
      * put the code on the range lines
      let c = $code
      let b = floor(c/1) - 2*floor(c/2)
      let t = $vdd*(1 - b)
      set v = "$&t"
      alter vrp0 dc = $v
      let b = floor(c/2) - 2*floor(c/4)
      let t = $vdd*(1 - b)
      set v = "$&t"
      alter vrp1 dc = $v
      let b = floor(c/4) - 2*floor(c/8)
      let t = $vdd*(1 - b)
      set v = "$&t"
      alter vrp2 dc = $v
      let b = floor(c/8) - 2*floor(c/16)
      let t = $vdd*(1 - b)
      set v = "$&t"
      alter vrp3 dc = $v
      let b = floor(c/16) - 2*floor(c/32)
      let t = $vdd*(1 - b)
      set v = "$&t"
      alter vrp4 dc = $v
      let t = $vdd + 0.02
      set vtop = "$&t"
      dc vcp -0.02 $vtop 0.02
      let gg = abs(i(vspu))/(v(VDD)/4)
      let ghi = gg[1]
      let glo = gg[length(gg) - 2]
      if ghi < 0.0016666667
        * past the strong limit, less poly
        let step = 1
      else
        if glo > 0.0016666667
          * past the weak limit, more poly
          let step = -1
        else
          meas dc search_vc when gg=0.0016666667
          let vth = @m.xspu.xctl.msky130_fd_pr__pfet_01v8_lvt[vth]
          meas dc search_vth find vth when gg=0.0016666667
          let ov = $vdd - search_vc - abs(search_vth)
          set mid = "$&search_vc"
          set ovs = "$&ov"
          if search_vc < $lim_ps
            let step = 1
          else
            if search_vc > $lim_pw
              let step = -1
            else
              let step = 0
            end
          end
        end
      end
      let t = step
      set s = "$&t"
      if step = 0
        set found = 1
      else
        * a reversal means the window falls between two codes
        let t = $dir*step
        if t < 0
          set found = -1
        end
        set dir = $s
        let t = $code + step
        set code = "$&t"
        if t < 0
          set found = -2
          set code = 0
        end
        if t > 31
          set found = -2
          set code = 31
        end
      end
    end
  end
  alter vcp dc = $mid
  echo "pu_found_k$tag = $found"
  echo "pu_code_k$tag = $code"
  if $found < $found_min
    set found_min = $found
  end
  if $code < $code_min
    set code_min = $code
  end
  if $code > $code_max
    set code_max = $code
  end

  * largest step to a neighbouring code against the trim span between the window's limits
  set landed = $code
  * put the code on the range lines
  let c = $code
  let b = floor(c/1) - 2*floor(c/2)
  let t = $vdd*(1 - b)
  set v = "$&t"
  alter vrp0 dc = $v
  let b = floor(c/2) - 2*floor(c/4)
  let t = $vdd*(1 - b)
  set v = "$&t"
  alter vrp1 dc = $v
  let b = floor(c/4) - 2*floor(c/8)
  let t = $vdd*(1 - b)
  set v = "$&t"
  alter vrp2 dc = $v
  let b = floor(c/8) - 2*floor(c/16)
  let t = $vdd*(1 - b)
  set v = "$&t"
  alter vrp3 dc = $v
  let b = floor(c/16) - 2*floor(c/32)
  let t = $vdd*(1 - b)
  set v = "$&t"
  alter vrp4 dc = $v
  let t = $vdd + 0.02
  set vtop = "$&t"
  dc vcp -0.02 $vtop 0.01
  let rr = v(VDD)/4/abs(i(vspu))
  meas dc weak_r find rr at=$lim_pw
  set c0w = "$&weak_r"
  meas dc strong_r find rr at=$lim_ps
  let t = strong_r
  set c0s = "$&t"
  let t = $landed - 1
  set code = "$&t"
  * put the code on the range lines
  let c = $code
  let b = floor(c/1) - 2*floor(c/2)
  let t = $vdd*(1 - b)
  set v = "$&t"
  alter vrp0 dc = $v
  let b = floor(c/2) - 2*floor(c/4)
  let t = $vdd*(1 - b)
  set v = "$&t"
  alter vrp1 dc = $v
  let b = floor(c/4) - 2*floor(c/8)
  let t = $vdd*(1 - b)
  set v = "$&t"
  alter vrp2 dc = $v
  let b = floor(c/8) - 2*floor(c/16)
  let t = $vdd*(1 - b)
  set v = "$&t"
  alter vrp3 dc = $v
  let b = floor(c/16) - 2*floor(c/32)
  let t = $vdd*(1 - b)
  set v = "$&t"
  alter vrp4 dc = $v
  let t = $vdd + 0.02
  set vtop = "$&t"
  dc vcp -0.02 $vtop 0.01
  let rr = v(VDD)/4/abs(i(vspu))
  meas dc weak_r find rr at=$lim_pw
  set cmw = "$&weak_r"
  meas dc strong_r find rr at=$lim_ps
  let t = strong_r
  set cms = "$&t"
  let t = $landed + 1
  set code = "$&t"
  * put the code on the range lines
  let c = $code
  let b = floor(c/1) - 2*floor(c/2)
  let t = $vdd*(1 - b)
  set v = "$&t"
  alter vrp0 dc = $v
  let b = floor(c/2) - 2*floor(c/4)
  let t = $vdd*(1 - b)
  set v = "$&t"
  alter vrp1 dc = $v
  let b = floor(c/4) - 2*floor(c/8)
  let t = $vdd*(1 - b)
  set v = "$&t"
  alter vrp2 dc = $v
  let b = floor(c/8) - 2*floor(c/16)
  let t = $vdd*(1 - b)
  set v = "$&t"
  alter vrp3 dc = $v
  let b = floor(c/16) - 2*floor(c/32)
  let t = $vdd*(1 - b)
  set v = "$&t"
  alter vrp4 dc = $v
  let t = $vdd + 0.02
  set vtop = "$&t"
  dc vcp -0.02 $vtop 0.01
  let rr = v(VDD)/4/abs(i(vspu))
  meas dc weak_r find rr at=$lim_pw
  set cpw = "$&weak_r"
  meas dc strong_r find rr at=$lim_ps
  let t = strong_r
  set cps = "$&t"
  compose steps values abs($cmw - $c0w) abs($c0w - $cpw)
  let t = vecmax(steps)/($c0w - $c0s)
  echo "pu_ratio_k$tag = $&t"
  if t > $ratio_max
    set ratio_max = "$&t"
  end
end
echo "pu_found_min = $found_min"
echo "pu_ratio_max = $ratio_max"
echo "pu_code_min = $code_min"
echo "pu_code_max = $code_max"
foreach res xspu.xrf xspu.xu0_0 xspu.xu0_1 xspu.xu0_2 xspu.xu0_3 xspu.xu1_0 xspu.xu1_1 xspu.xu2_0 xspu.xu3 xspu.xu4
  altermod $res:rbody_model rsh = $rbody
  altermod $res:rhead_model rsh = $rhead
end

* sweep the pull-down leg's poly
let t = @xspd.xrf:rbody_model[rsh]
set rbody = "$&t"
let t = @xspd.xrf:rhead_model[rsh]
set rhead = "$&t"
set found_min = 1
set ratio_max = 0
set code_min = 31
set code_max = 0
foreach k 0.960 1.000 1.040
  let t = $k*$rbody
  set rb = "$&t"
  let t = $k*$rhead
  set rh = "$&t"
  foreach res xspd.xrf xspd.xu0_0 xspd.xu0_1 xspd.xu0_2 xspd.xu0_3 xspd.xu1_0 xspd.xu1_1 xspd.xu2_0 xspd.xu3 xspd.xu4 xspd.xrc
    altermod $res:rbody_model rsh = $rb
    altermod $res:rhead_model rsh = $rh
  end
  let t = 1000*$k
  set tag = "$&t"
  save all @m.xspd.xctl.msky130_fd_pr__nfet_01v8[vth]
  set code = 16
  set found = 0
  set dir = 0
  repeat 32
    if $found = 0
      * put the code on the range lines
      let c = $code
      let b = floor(c/1) - 2*floor(c/2)
      let t = $vdd*b
      set v = "$&t"
      alter vrn0 dc = $v
      let b = floor(c/2) - 2*floor(c/4)
      let t = $vdd*b
      set v = "$&t"
      alter vrn1 dc = $v
      let b = floor(c/4) - 2*floor(c/8)
      let t = $vdd*b
      set v = "$&t"
      alter vrn2 dc = $v
      let b = floor(c/8) - 2*floor(c/16)
      let t = $vdd*b
      set v = "$&t"
      alter vrn3 dc = $v
      let b = floor(c/16) - 2*floor(c/32)
      let t = $vdd*b
      set v = "$&t"
      alter vrn4 dc = $v
      let t = $vdd + 0.02
      set vtop = "$&t"
      dc vcn $vtop -0.02 -0.02
      let gg = abs(i(vspd))/(v(VDD)/4)
      let ghi = gg[1]
      let glo = gg[length(gg) - 2]
      if ghi < 0.0016666667
        * past the strong limit, less poly
        let step = 1
      else
        if glo > 0.0016666667
          * past the weak limit, more poly
          let step = -1
        else
          meas dc search_vc when gg=0.0016666667
          let vth = @m.xspd.xctl.msky130_fd_pr__nfet_01v8[vth]
          meas dc search_vth find vth when gg=0.0016666667
          let ov = search_vc - search_vth
          set mid = "$&search_vc"
          set ovs = "$&ov"
          if search_vc > $lim_ns
            let step = 1
          else
            if search_vc < $lim_nw
              let step = -1
            else
              let step = 0
            end
          end
        end
      end
      let t = step
      set s = "$&t"
      if step = 0
        set found = 1
      else
        * a reversal means the window falls between two codes
        let t = $dir*step
        if t < 0
          set found = -1
        end
        set dir = $s
        let t = $code + step
        set code = "$&t"
        if t < 0
          set found = -2
          set code = 0
        end
        if t > 31
          set found = -2
          set code = 31
        end
      end
    end
  end
  alter vcn dc = $mid
  echo "pd_found_k$tag = $found"
  echo "pd_code_k$tag = $code"
  if $found < $found_min
    set found_min = $found
  end
  if $code < $code_min
    set code_min = $code
  end
  if $code > $code_max
    set code_max = $code
  end

  * largest step to a neighbouring code against the trim span between the window's limits
  set landed = $code
  * put the code on the range lines
  let c = $code
  let b = floor(c/1) - 2*floor(c/2)
  let t = $vdd*b
  set v = "$&t"
  alter vrn0 dc = $v
  let b = floor(c/2) - 2*floor(c/4)
  let t = $vdd*b
  set v = "$&t"
  alter vrn1 dc = $v
  let b = floor(c/4) - 2*floor(c/8)
  let t = $vdd*b
  set v = "$&t"
  alter vrn2 dc = $v
  let b = floor(c/8) - 2*floor(c/16)
  let t = $vdd*b
  set v = "$&t"
  alter vrn3 dc = $v
  let b = floor(c/16) - 2*floor(c/32)
  let t = $vdd*b
  set v = "$&t"
  alter vrn4 dc = $v
  let t = $vdd + 0.02
  set vtop = "$&t"
  dc vcn $vtop -0.02 -0.01
  let rr = v(VDD)/4/abs(i(vspd))
  meas dc weak_r find rr at=$lim_nw
  set c0w = "$&weak_r"
  meas dc strong_r find rr at=$lim_ns
  let t = strong_r
  set c0s = "$&t"
  let t = $landed - 1
  set code = "$&t"
  * put the code on the range lines
  let c = $code
  let b = floor(c/1) - 2*floor(c/2)
  let t = $vdd*b
  set v = "$&t"
  alter vrn0 dc = $v
  let b = floor(c/2) - 2*floor(c/4)
  let t = $vdd*b
  set v = "$&t"
  alter vrn1 dc = $v
  let b = floor(c/4) - 2*floor(c/8)
  let t = $vdd*b
  set v = "$&t"
  alter vrn2 dc = $v
  let b = floor(c/8) - 2*floor(c/16)
  let t = $vdd*b
  set v = "$&t"
  alter vrn3 dc = $v
  let b = floor(c/16) - 2*floor(c/32)
  let t = $vdd*b
  set v = "$&t"
  alter vrn4 dc = $v
  let t = $vdd + 0.02
  set vtop = "$&t"
  dc vcn $vtop -0.02 -0.01
  let rr = v(VDD)/4/abs(i(vspd))
  meas dc weak_r find rr at=$lim_nw
  set cmw = "$&weak_r"
  meas dc strong_r find rr at=$lim_ns
  let t = strong_r
  set cms = "$&t"
  let t = $landed + 1
  set code = "$&t"
  * put the code on the range lines
  let c = $code
  let b = floor(c/1) - 2*floor(c/2)
  let t = $vdd*b
  set v = "$&t"
  alter vrn0 dc = $v
  let b = floor(c/2) - 2*floor(c/4)
  let t = $vdd*b
  set v = "$&t"
  alter vrn1 dc = $v
  let b = floor(c/4) - 2*floor(c/8)
  let t = $vdd*b
  set v = "$&t"
  alter vrn2 dc = $v
  let b = floor(c/8) - 2*floor(c/16)
  let t = $vdd*b
  set v = "$&t"
  alter vrn3 dc = $v
  let b = floor(c/16) - 2*floor(c/32)
  let t = $vdd*b
  set v = "$&t"
  alter vrn4 dc = $v
  let t = $vdd + 0.02
  set vtop = "$&t"
  dc vcn $vtop -0.02 -0.01
  let rr = v(VDD)/4/abs(i(vspd))
  meas dc weak_r find rr at=$lim_nw
  set cpw = "$&weak_r"
  meas dc strong_r find rr at=$lim_ns
  let t = strong_r
  set cps = "$&t"
  compose steps values abs($cmw - $c0w) abs($c0w - $cpw)
  let t = vecmax(steps)/($c0w - $c0s)
  echo "pd_ratio_k$tag = $&t"
  if t > $ratio_max
    set ratio_max = "$&t"
  end
end
echo "pd_found_min = $found_min"
echo "pd_ratio_max = $ratio_max"
echo "pd_code_min = $code_min"
echo "pd_code_max = $code_max"
foreach res xspd.xrf xspd.xu0_0 xspd.xu0_1 xspd.xu0_2 xspd.xu0_3 xspd.xu1_0 xspd.xu1_1 xspd.xu2_0 xspd.xu3 xspd.xu4 xspd.xrc
  altermod $res:rbody_model rsh = $rbody
  altermod $res:rhead_model rsh = $rhead
end

* sweep the shunt leg's poly
let t = @xssh.xrfa:rbody_model[rsh]
set rbody = "$&t"
let t = @xssh.xrfa:rhead_model[rsh]
set rhead = "$&t"
set found_min = 1
set ratio_max = 0
set code_min = 31
set code_max = 0
foreach k 0.960 1.000 1.040
  let t = $k*$rbody
  set rb = "$&t"
  let t = $k*$rhead
  set rh = "$&t"
  foreach res xssh.xrfa xssh.xrfb xssh.xrc xssh.xua0_0 xssh.xua0_1 xssh.xua0_2 xssh.xua0_3 xssh.xua1_0 xssh.xua1_1 xssh.xua2_0 xssh.xua3 xssh.xua4 xssh.xub0_0 xssh.xub0_1 xssh.xub0_2 xssh.xub0_3 xssh.xub1_0 xssh.xub1_1 xssh.xub2_0 xssh.xub3 xssh.xub4
    altermod $res:rbody_model rsh = $rb
    altermod $res:rhead_model rsh = $rh
  end
  let t = 1000*$k
  set tag = "$&t"
  save all @m.xssh.xctl.msky130_fd_pr__pfet_01v8_lvt[vth] v(xssh.mid)
  set code = 16
  set found = 0
  set dir = 0
  repeat 32
    if $found = 0
      * put the code on the range lines
      let c = $code
      let b = floor(c/1) - 2*floor(c/2)
      let t = $vdd*b
      set v = "$&t"
      alter vrs0 dc = $v
      let t = $vdd*(1 - b)
      set v = "$&t"
      alter vrsb0 dc = $v
      let b = floor(c/2) - 2*floor(c/4)
      let t = $vdd*b
      set v = "$&t"
      alter vrs1 dc = $v
      let t = $vdd*(1 - b)
      set v = "$&t"
      alter vrsb1 dc = $v
      let b = floor(c/4) - 2*floor(c/8)
      let t = $vdd*b
      set v = "$&t"
      alter vrs2 dc = $v
      let t = $vdd*(1 - b)
      set v = "$&t"
      alter vrsb2 dc = $v
      let b = floor(c/8) - 2*floor(c/16)
      let t = $vdd*b
      set v = "$&t"
      alter vrs3 dc = $v
      let t = $vdd*(1 - b)
      set v = "$&t"
      alter vrsb3 dc = $v
      let b = floor(c/16) - 2*floor(c/32)
      let t = $vdd*b
      set v = "$&t"
      alter vrs4 dc = $v
      let t = $vdd*(1 - b)
      set v = "$&t"
      alter vrsb4 dc = $v
      let t = $vdd + 0.02
      set vtop = "$&t"
      dc vcs -0.02 $vtop 0.02
      let gg = abs(i(vssa))/(v(VDD)/6)
      let ghi = gg[1]
      let glo = gg[length(gg) - 2]
      if ghi < 0.00083333333
        * past the strong limit, less poly
        let step = 1
      else
        if glo > 0.00083333333
          * past the weak limit, more poly
          let step = -1
        else
          meas dc search_vc when gg=0.00083333333
          let vth = @m.xssh.xctl.msky130_fd_pr__pfet_01v8_lvt[vth]
          meas dc search_vth find vth when gg=0.00083333333
          let vm = v(xssh.mid)
          meas dc search_mid find vm when gg=0.00083333333
          let ov = search_mid - search_vc - abs(search_vth)
          set mid = "$&search_vc"
          set ovs = "$&ov"
          if search_vc < $lim_ss
            let step = 1
          else
            if search_vc > $lim_sw
              let step = -1
            else
              let step = 0
            end
          end
        end
      end
      let t = step
      set s = "$&t"
      if step = 0
        set found = 1
      else
        * a reversal means the window falls between two codes
        let t = $dir*step
        if t < 0
          set found = -1
        end
        set dir = $s
        let t = $code + step
        set code = "$&t"
        if t < 0
          set found = -2
          set code = 0
        end
        if t > 31
          set found = -2
          set code = 31
        end
      end
    end
  end
  alter vcs dc = $mid
  echo "sh_found_k$tag = $found"
  echo "sh_code_k$tag = $code"
  if $found < $found_min
    set found_min = $found
  end
  if $code < $code_min
    set code_min = $code
  end
  if $code > $code_max
    set code_max = $code
  end

  * largest step to a neighbouring code against the trim span between the window's limits
  set landed = $code
  * put the code on the range lines
  let c = $code
  let b = floor(c/1) - 2*floor(c/2)
  let t = $vdd*b
  set v = "$&t"
  alter vrs0 dc = $v
  let t = $vdd*(1 - b)
  set v = "$&t"
  alter vrsb0 dc = $v
  let b = floor(c/2) - 2*floor(c/4)
  let t = $vdd*b
  set v = "$&t"
  alter vrs1 dc = $v
  let t = $vdd*(1 - b)
  set v = "$&t"
  alter vrsb1 dc = $v
  let b = floor(c/4) - 2*floor(c/8)
  let t = $vdd*b
  set v = "$&t"
  alter vrs2 dc = $v
  let t = $vdd*(1 - b)
  set v = "$&t"
  alter vrsb2 dc = $v
  let b = floor(c/8) - 2*floor(c/16)
  let t = $vdd*b
  set v = "$&t"
  alter vrs3 dc = $v
  let t = $vdd*(1 - b)
  set v = "$&t"
  alter vrsb3 dc = $v
  let b = floor(c/16) - 2*floor(c/32)
  let t = $vdd*b
  set v = "$&t"
  alter vrs4 dc = $v
  let t = $vdd*(1 - b)
  set v = "$&t"
  alter vrsb4 dc = $v
  let t = $vdd + 0.02
  set vtop = "$&t"
  dc vcs -0.02 $vtop 0.01
  let rr = v(VDD)/6/abs(i(vssa))
  meas dc weak_r find rr at=$lim_sw
  set c0w = "$&weak_r"
  meas dc strong_r find rr at=$lim_ss
  let t = strong_r
  set c0s = "$&t"
  let t = $landed - 1
  set code = "$&t"
  * put the code on the range lines
  let c = $code
  let b = floor(c/1) - 2*floor(c/2)
  let t = $vdd*b
  set v = "$&t"
  alter vrs0 dc = $v
  let t = $vdd*(1 - b)
  set v = "$&t"
  alter vrsb0 dc = $v
  let b = floor(c/2) - 2*floor(c/4)
  let t = $vdd*b
  set v = "$&t"
  alter vrs1 dc = $v
  let t = $vdd*(1 - b)
  set v = "$&t"
  alter vrsb1 dc = $v
  let b = floor(c/4) - 2*floor(c/8)
  let t = $vdd*b
  set v = "$&t"
  alter vrs2 dc = $v
  let t = $vdd*(1 - b)
  set v = "$&t"
  alter vrsb2 dc = $v
  let b = floor(c/8) - 2*floor(c/16)
  let t = $vdd*b
  set v = "$&t"
  alter vrs3 dc = $v
  let t = $vdd*(1 - b)
  set v = "$&t"
  alter vrsb3 dc = $v
  let b = floor(c/16) - 2*floor(c/32)
  let t = $vdd*b
  set v = "$&t"
  alter vrs4 dc = $v
  let t = $vdd*(1 - b)
  set v = "$&t"
  alter vrsb4 dc = $v
  let t = $vdd + 0.02
  set vtop = "$&t"
  dc vcs -0.02 $vtop 0.01
  let rr = v(VDD)/6/abs(i(vssa))
  meas dc weak_r find rr at=$lim_sw
  set cmw = "$&weak_r"
  meas dc strong_r find rr at=$lim_ss
  let t = strong_r
  set cms = "$&t"
  let t = $landed + 1
  set code = "$&t"
  * put the code on the range lines
  let c = $code
  let b = floor(c/1) - 2*floor(c/2)
  let t = $vdd*b
  set v = "$&t"
  alter vrs0 dc = $v
  let t = $vdd*(1 - b)
  set v = "$&t"
  alter vrsb0 dc = $v
  let b = floor(c/2) - 2*floor(c/4)
  let t = $vdd*b
  set v = "$&t"
  alter vrs1 dc = $v
  let t = $vdd*(1 - b)
  set v = "$&t"
  alter vrsb1 dc = $v
  let b = floor(c/4) - 2*floor(c/8)
  let t = $vdd*b
  set v = "$&t"
  alter vrs2 dc = $v
  let t = $vdd*(1 - b)
  set v = "$&t"
  alter vrsb2 dc = $v
  let b = floor(c/8) - 2*floor(c/16)
  let t = $vdd*b
  set v = "$&t"
  alter vrs3 dc = $v
  let t = $vdd*(1 - b)
  set v = "$&t"
  alter vrsb3 dc = $v
  let b = floor(c/16) - 2*floor(c/32)
  let t = $vdd*b
  set v = "$&t"
  alter vrs4 dc = $v
  let t = $vdd*(1 - b)
  set v = "$&t"
  alter vrsb4 dc = $v
  let t = $vdd + 0.02
  set vtop = "$&t"
  dc vcs -0.02 $vtop 0.01
  let rr = v(VDD)/6/abs(i(vssa))
  meas dc weak_r find rr at=$lim_sw
  set cpw = "$&weak_r"
  meas dc strong_r find rr at=$lim_ss
  let t = strong_r
  set cps = "$&t"
  compose steps values abs($cmw - $c0w) abs($c0w - $cpw)
  let t = vecmax(steps)/($c0w - $c0s)
  echo "sh_ratio_k$tag = $&t"
  if t > $ratio_max
    set ratio_max = "$&t"
  end
end
echo "sh_found_min = $found_min"
echo "sh_ratio_max = $ratio_max"
echo "sh_code_min = $code_min"
echo "sh_code_max = $code_max"
foreach res xssh.xrfa xssh.xrfb xssh.xrc xssh.xua0_0 xssh.xua0_1 xssh.xua0_2 xssh.xua0_3 xssh.xua1_0 xssh.xua1_1 xssh.xua2_0 xssh.xua3 xssh.xua4 xssh.xub0_0 xssh.xub0_1 xssh.xub0_2 xssh.xub0_3 xssh.xub1_0 xssh.xub1_1 xssh.xub2_0 xssh.xub3 xssh.xub4
  altermod $res:rbody_model rsh = $rbody
  altermod $res:rhead_model rsh = $rhead
end
.endc

.end
