* leg DC resistance against small-signal resistance

* supplies
vdd VDD 0 dc {vdd}
vss VSS 0 dc 0

* pull-up leg, one copy for the search and one for the measurement
vcp vcp 0 dc 0.9
vrp0 rp0 0 dc 0
vrp1 rp1 0 dc 0
vrp2 rp2 0 dc 0
vrp3 rp3 0 dc 0
vrp4 rp4 0 dc 0
vspu spu 0 dc {3*vdd/4}
xspu spu VSS vcp rp0 rp1 rp2 rp3 rp4 VDD VSS nh_outstage_leg_pu
* pull-down leg, one copy for the search and one for the measurement
vcn vcn 0 dc 0.9
vrn0 rn0 0 dc 0
vrn1 rn1 0 dc 0
vrn2 rn2 0 dc 0
vrn3 rn3 0 dc 0
vrn4 rn4 0 dc 0
vspd spd 0 dc {vdd/4}
xspd spd VDD vcn rn0 rn1 rn2 rn3 rn4 VDD VSS nh_outstage_leg_pd
* shunt leg, one copy for the search and one for the measurement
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

* measurement copies driven by voltage, 600 ohm times 0.75 mA and 1.3 mA for the drivers,
* 1.2 kohm times 0.25 mA and 0.75 mA for the shunt
vpum pum 0 dc {vdd-0.45} ac 1
xmpu pum VSS vcp rp0 rp1 rp2 rp3 rp4 VDD VSS nh_outstage_leg_pu
vpdm pdm 0 dc 0.45 ac 1
xmpd pdm VDD vcn rn0 rn1 rn2 rn3 rn4 VDD VSS nh_outstage_leg_pd
vsma sma 0 dc {vdd/2+0.15} ac 0.5
vsmb smb 0 dc {vdd/2-0.15} ac -0.5
xmsh sma smb VDD VSS vcs rs0 rs1 rs2 rs3 rs4 rsb0 rsb1 rsb2 rsb3 rsb4 VDD VSS nh_outstage_leg_sh

.control
op
let t = v(VDD)
set vdd = "$&t"

* search the pull-up leg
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
        if ov < 0.5
          let step = -1
        else
          let step = 0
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
echo "pu_found = $found"
echo "pu_code = $code"
echo "pu_vc = $mid"
echo "pu_ov = $ovs"

* measure the pull-up leg
op
let t = (v(VDD) - v(pum))/abs(i(vpum))
set rlo = "$&t"
echo "pu_r_dc_075 = $rlo"
ac lin 1 10meg 10meg
let t = 1/mag(i(vpum))
set rac = "$&t"
echo "pu_r_ac = $rac"
let t = $vdd - 0.78
set v = "$&t"
alter vpum dc = $v
op
let t = (v(VDD) - v(pum))/abs(i(vpum))
set rhi = "$&t"
echo "pu_r_dc_130 = $rhi"
compose rall values $rlo $rhi $rac
let t = 100*(vecmax(rall) - vecmin(rall))/vecmin(rall)
echo "pu_spread_pct = $&t"

* search the pull-down leg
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
        if ov < 0.5
          let step = -1
        else
          let step = 0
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
echo "pd_found = $found"
echo "pd_code = $code"
echo "pd_vc = $mid"
echo "pd_ov = $ovs"

* measure the pull-down leg
op
let t = v(pdm)/abs(i(vpdm))
set rlo = "$&t"
echo "pd_r_dc_075 = $rlo"
ac lin 1 10meg 10meg
let t = 1/mag(i(vpdm))
set rac = "$&t"
echo "pd_r_ac = $rac"
let t = 0.78
set v = "$&t"
alter vpdm dc = $v
op
let t = v(pdm)/abs(i(vpdm))
set rhi = "$&t"
echo "pd_r_dc_130 = $rhi"
compose rall values $rlo $rhi $rac
let t = 100*(vecmax(rall) - vecmin(rall))/vecmin(rall)
echo "pd_spread_pct = $&t"

* search the shunt leg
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
        if ov < 0.15
          let step = -1
        else
          let step = 0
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
echo "sh_found = $found"
echo "sh_code = $code"
echo "sh_vc = $mid"
echo "sh_ov = $ovs"

* measure the shunt leg
op
let t = (v(sma) - v(smb))/abs(i(vsma))
set rlo = "$&t"
echo "sh_r_dc_025 = $rlo"
ac lin 1 10meg 10meg
let t = 1/mag(i(vsma))
set rac = "$&t"
echo "sh_r_ac = $rac"
let t = $vdd/2 + 0.45
set v = "$&t"
alter vsma dc = $v
let t = $vdd/2 - 0.45
set v = "$&t"
alter vsmb dc = $v
op
let t = (v(sma) - v(smb))/abs(i(vsma))
set rhi = "$&t"
echo "sh_r_dc_075 = $rhi"
compose rall values $rlo $rhi $rac
let t = 100*(vecmax(rall) - vecmin(rall))/vecmin(rall)
echo "sh_spread_pct = $&t"
.endc

.end
