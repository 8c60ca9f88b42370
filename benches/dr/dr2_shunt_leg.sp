* calibrated shunt leg over common mode and differential voltage

* supplies
vdd VDD 0 dc {vdd}
vss VSS 0 dc 0

* shunt leg, one copy for the search and one for the sweep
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
vsa swa 0 dc 0.9 ac 0.5
vsb swb 0 dc 0.9 ac -0.5
xwsh swa swb VDD VSS vcs rs0 rs1 rs2 rs3 rs4 rsb0 rsb1 rsb2 rsb3 rsb4 VDD VSS nh_outstage_leg_sh

.control
op
let t = v(VDD)
set vdd = "$&t"

* calibrate at VDD/6 across and mid-rail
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
echo "sh_vcs = $mid"
echo "sh_ov = $ovs"
set lo_all = 1e9
set hi_all = 0
set lo_mid = 1e9
set hi_mid = 0

* small-signal resistance at zero differential voltage
alter vsa dc = 0.43
alter vsb dc = 0.43
ac lin 1 10meg 10meg
let t = 1/mag(i(vsa))
echo "r_cm0430_d0000 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
alter vsa dc = 0.6
alter vsb dc = 0.6
ac lin 1 10meg 10meg
let t = 1/mag(i(vsa))
echo "r_cm0600_d0000 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
alter vsa dc = 0.75
alter vsb dc = 0.75
ac lin 1 10meg 10meg
let t = 1/mag(i(vsa))
echo "r_cm0750_d0000 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
let t = $vdd/2 + 0/2
set v = "$&t"
alter vsa dc = $v
let t = $vdd/2 - 0/2
set v = "$&t"
alter vsb dc = $v
ac lin 1 10meg 10meg
let t = 1/mag(i(vsa))
echo "r_cmmid_d0000 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
if t < $lo_mid
  set lo_mid = "$&t"
end
if t > $hi_mid
  set hi_mid = "$&t"
end
alter vsa dc = 1.05
alter vsb dc = 1.05
ac lin 1 10meg 10meg
let t = 1/mag(i(vsa))
echo "r_cm1050_d0000 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
alter vsa dc = 1.2
alter vsb dc = 1.2
ac lin 1 10meg 10meg
let t = 1/mag(i(vsa))
echo "r_cm1200_d0000 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
alter vsa dc = 1.28
alter vsb dc = 1.28
ac lin 1 10meg 10meg
let t = 1/mag(i(vsa))
echo "r_cm1280_d0000 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end

* DC resistance with the differential voltage split about the common mode
alter vsa dc = 0.505
alter vsb dc = 0.355
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cm0430_d0150 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
alter vsa dc = 0.58
alter vsb dc = 0.28
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cm0430_d0300 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
alter vsa dc = 0.655
alter vsb dc = 0.205
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cm0430_d0450 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
alter vsa dc = 0.73
alter vsb dc = 0.13
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cm0430_d0600 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
alter vsa dc = 0.805
alter vsb dc = 0.055
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cm0430_d0750 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
alter vsa dc = 0.88
alter vsb dc = -0.02
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cm0430_d0900 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
alter vsa dc = 0.675
alter vsb dc = 0.525
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cm0600_d0150 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
alter vsa dc = 0.75
alter vsb dc = 0.45
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cm0600_d0300 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
alter vsa dc = 0.825
alter vsb dc = 0.375
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cm0600_d0450 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
alter vsa dc = 0.9
alter vsb dc = 0.3
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cm0600_d0600 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
alter vsa dc = 0.975
alter vsb dc = 0.225
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cm0600_d0750 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
alter vsa dc = 1.05
alter vsb dc = 0.15
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cm0600_d0900 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
alter vsa dc = 0.825
alter vsb dc = 0.675
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cm0750_d0150 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
alter vsa dc = 0.9
alter vsb dc = 0.6
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cm0750_d0300 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
alter vsa dc = 0.975
alter vsb dc = 0.525
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cm0750_d0450 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
alter vsa dc = 1.05
alter vsb dc = 0.45
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cm0750_d0600 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
alter vsa dc = 1.125
alter vsb dc = 0.375
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cm0750_d0750 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
alter vsa dc = 1.2
alter vsb dc = 0.3
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cm0750_d0900 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
let t = $vdd/2 + 0.15/2
set v = "$&t"
alter vsa dc = $v
let t = $vdd/2 - 0.15/2
set v = "$&t"
alter vsb dc = $v
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cmmid_d0150 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
if t < $lo_mid
  set lo_mid = "$&t"
end
if t > $hi_mid
  set hi_mid = "$&t"
end
let t = $vdd/2 + 0.3/2
set v = "$&t"
alter vsa dc = $v
let t = $vdd/2 - 0.3/2
set v = "$&t"
alter vsb dc = $v
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cmmid_d0300 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
if t < $lo_mid
  set lo_mid = "$&t"
end
if t > $hi_mid
  set hi_mid = "$&t"
end
let t = $vdd/2 + 0.45/2
set v = "$&t"
alter vsa dc = $v
let t = $vdd/2 - 0.45/2
set v = "$&t"
alter vsb dc = $v
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cmmid_d0450 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
if t < $lo_mid
  set lo_mid = "$&t"
end
if t > $hi_mid
  set hi_mid = "$&t"
end
let t = $vdd/2 + 0.6/2
set v = "$&t"
alter vsa dc = $v
let t = $vdd/2 - 0.6/2
set v = "$&t"
alter vsb dc = $v
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cmmid_d0600 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
if t < $lo_mid
  set lo_mid = "$&t"
end
if t > $hi_mid
  set hi_mid = "$&t"
end
let t = $vdd/2 + 0.75/2
set v = "$&t"
alter vsa dc = $v
let t = $vdd/2 - 0.75/2
set v = "$&t"
alter vsb dc = $v
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cmmid_d0750 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
if t < $lo_mid
  set lo_mid = "$&t"
end
if t > $hi_mid
  set hi_mid = "$&t"
end
let t = $vdd/2 + 0.9/2
set v = "$&t"
alter vsa dc = $v
let t = $vdd/2 - 0.9/2
set v = "$&t"
alter vsb dc = $v
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cmmid_d0900 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
if t < $lo_mid
  set lo_mid = "$&t"
end
if t > $hi_mid
  set hi_mid = "$&t"
end
alter vsa dc = 1.125
alter vsb dc = 0.975
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cm1050_d0150 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
alter vsa dc = 1.2
alter vsb dc = 0.9
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cm1050_d0300 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
alter vsa dc = 1.275
alter vsb dc = 0.825
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cm1050_d0450 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
alter vsa dc = 1.35
alter vsb dc = 0.75
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cm1050_d0600 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
alter vsa dc = 1.425
alter vsb dc = 0.675
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cm1050_d0750 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
alter vsa dc = 1.5
alter vsb dc = 0.6
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cm1050_d0900 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
alter vsa dc = 1.275
alter vsb dc = 1.125
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cm1200_d0150 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
alter vsa dc = 1.35
alter vsb dc = 1.05
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cm1200_d0300 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
alter vsa dc = 1.425
alter vsb dc = 0.975
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cm1200_d0450 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
alter vsa dc = 1.5
alter vsb dc = 0.9
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cm1200_d0600 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
alter vsa dc = 1.575
alter vsb dc = 0.825
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cm1200_d0750 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
alter vsa dc = 1.65
alter vsb dc = 0.75
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cm1200_d0900 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
alter vsa dc = 1.355
alter vsb dc = 1.205
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cm1280_d0150 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
alter vsa dc = 1.43
alter vsb dc = 1.13
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cm1280_d0300 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
alter vsa dc = 1.505
alter vsb dc = 1.055
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cm1280_d0450 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
alter vsa dc = 1.58
alter vsb dc = 0.98
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cm1280_d0600 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
alter vsa dc = 1.655
alter vsb dc = 0.905
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cm1280_d0750 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end
alter vsa dc = 1.73
alter vsb dc = 0.83
op
let t = (v(swa) - v(swb))/abs(i(vsa))
echo "r_cm1280_d0900 = $&t"
if t < $lo_all
  set lo_all = "$&t"
end
if t > $hi_all
  set hi_all = "$&t"
end

* summary over the grid and over the mid-rail row
echo "r_min_all = $lo_all"
echo "r_max_all = $hi_all"
echo "r_min_mid = $lo_mid"
echo "r_max_mid = $hi_mid"
.endc

.end
