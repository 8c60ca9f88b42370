* output stage with every slice shunting

* supplies
vdd VDD 0 dc {vdd}
vss VSS 0 dc 0

* The replicas hold unscaled legs at 600 ohm and 1.2 kohm. The stage draws its poly 0.55 %
* longer, so its own legs are searched to 603 ohm and 1206 ohm here, on separate copies
* with their own sources so that the stage stays still during the searches.
vspu spu 0 dc {3*vdd/4}
xspu spu VSS vcp_s rp0_s rp1_s rp2_s rp3_s rp4_s VDD VSS nh_outstage_leg_pu
vspd spd 0 dc {vdd/4}
xspd spd VDD vcn_s rn0_s rn1_s rn2_s rn3_s rn4_s VDD VSS nh_outstage_leg_pd
vssa ssa 0 dc {vdd/2+vdd/12}
vssb ssb 0 dc {vdd/2-vdd/12}
xssh ssa ssb VDD VSS vcs_s rs0_s rs1_s rs2_s rs3_s rs4_s rsb0_s rsb1_s rsb2_s rsb3_s rsb4_s VDD VSS nh_outstage_leg_sh
vcp_s vcp_s 0 dc 0.9
vrp0_s rp0_s 0 dc 0
vrp1_s rp1_s 0 dc 0
vrp2_s rp2_s 0 dc 0
vrp3_s rp3_s 0 dc 0
vrp4_s rp4_s 0 dc 0
vcn_s vcn_s 0 dc 0.9
vrn0_s rn0_s 0 dc 0
vrn1_s rn1_s 0 dc 0
vrn2_s rn2_s 0 dc 0
vrn3_s rn3_s 0 dc 0
vrn4_s rn4_s 0 dc 0
vcs_s vcs_s 0 dc 0.9
vrs0_s rs0_s 0 dc 0
vrsb0_s rsb0_s 0 dc 0
vrs1_s rs1_s 0 dc 0
vrsb1_s rsb1_s 0 dc 0
vrs2_s rs2_s 0 dc 0
vrsb2_s rsb2_s 0 dc 0
vrs3_s rs3_s 0 dc 0
vrsb3_s rsb3_s 0 dc 0
vrs4_s rs4_s 0 dc 0
vrsb4_s rsb4_s 0 dc 0

* stage controls and range codes, set from the searches
vcp vcp 0 dc 0.9
vrp0 rp0 0 dc 0
vrp1 rp1 0 dc 0
vrp2 rp2 0 dc 0
vrp3 rp3 0 dc 0
vrp4 rp4 0 dc 0
vcn vcn 0 dc 0.9
vrn0 rn0 0 dc 0
vrn1 rn1 0 dc 0
vrn2 rn2 0 dc 0
vrn3 rn3 0 dc 0
vrn4 rn4 0 dc 0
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

* mode 00 on every slice: pull-ups and pull-downs open, shunts closed
vpub pub 0 dc {vdd}
vpd pd 0 dc 0
vsh sh 0 dc {vdd}
vshb shb 0 dc 0

xstage
+ pub pd pub pd sh shb pub pd pub pd sh shb pub pd pub pd sh shb
+ pub pd pub pd sh shb pub pd pub pd sh shb pub pd pub pd sh shb
+ pub pd pub pd sh shb pub pd pub pd sh shb pub pd pub pd sh shb
+ pub pd pub pd sh shb pub pd pub pd sh shb pub pd pub pd sh shb
+ vcp vcn vcs rp0 rp1 rp2 rp3 rp4 rn0 rn1 rn2 rn3 rn4
+ rs0 rs1 rs2 rs3 rs4 rsb0 rsb1 rsb2 rsb3 rsb4 TXP TXN VDDS VSS nh_outstage

* pads on their own supply source, no load, test currents for the impedance
vdds VDDS 0 dc {vdd}
xpadp PADP TXP VDDS VSS nh_pad
xpadn PADN TXN VDDS VSS nh_pad
iinp 0 PADP dc 0 ac 1
iinn PADN 0 dc 0 ac 1

.control
op
let t = v(VDD)
set vdd = "$&t"

* calibrate the pull-up control and copy it to the stage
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
    alter vrp0_s dc = $v
    let b = floor(c/2) - 2*floor(c/4)
    let t = $vdd*(1 - b)
    set v = "$&t"
    alter vrp1_s dc = $v
    let b = floor(c/4) - 2*floor(c/8)
    let t = $vdd*(1 - b)
    set v = "$&t"
    alter vrp2_s dc = $v
    let b = floor(c/8) - 2*floor(c/16)
    let t = $vdd*(1 - b)
    set v = "$&t"
    alter vrp3_s dc = $v
    let b = floor(c/16) - 2*floor(c/32)
    let t = $vdd*(1 - b)
    set v = "$&t"
    alter vrp4_s dc = $v
    let t = $vdd + 0.02
    set vtop = "$&t"
    dc vcp_s -0.02 $vtop 0.02
    let gg = abs(i(vspu))/(v(VDD)/4)
    let ghi = gg[1]
    let glo = gg[length(gg) - 2]
    if ghi < 0.0016583748
      * past the strong limit, less poly
      let step = 1
    else
      if glo > 0.0016583748
        * past the weak limit, more poly
        let step = -1
      else
        meas dc search_vc when gg=0.0016583748
        let vth = @m.xspu.xctl.msky130_fd_pr__pfet_01v8_lvt[vth]
        meas dc search_vth find vth when gg=0.0016583748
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
alter vcp_s dc = $mid
echo "pu_found = $found"
echo "pu_code = $code"
echo "pu_vc = $mid"
alter vcp dc = $mid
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

* calibrate the pull-down control and copy it to the stage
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
    alter vrn0_s dc = $v
    let b = floor(c/2) - 2*floor(c/4)
    let t = $vdd*b
    set v = "$&t"
    alter vrn1_s dc = $v
    let b = floor(c/4) - 2*floor(c/8)
    let t = $vdd*b
    set v = "$&t"
    alter vrn2_s dc = $v
    let b = floor(c/8) - 2*floor(c/16)
    let t = $vdd*b
    set v = "$&t"
    alter vrn3_s dc = $v
    let b = floor(c/16) - 2*floor(c/32)
    let t = $vdd*b
    set v = "$&t"
    alter vrn4_s dc = $v
    let t = $vdd + 0.02
    set vtop = "$&t"
    dc vcn_s $vtop -0.02 -0.02
    let gg = abs(i(vspd))/(v(VDD)/4)
    let ghi = gg[1]
    let glo = gg[length(gg) - 2]
    if ghi < 0.0016583748
      * past the strong limit, less poly
      let step = 1
    else
      if glo > 0.0016583748
        * past the weak limit, more poly
        let step = -1
      else
        meas dc search_vc when gg=0.0016583748
        let vth = @m.xspd.xctl.msky130_fd_pr__nfet_01v8[vth]
        meas dc search_vth find vth when gg=0.0016583748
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
alter vcn_s dc = $mid
echo "pd_found = $found"
echo "pd_code = $code"
echo "pd_vc = $mid"
alter vcn dc = $mid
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

* calibrate the shunt control and copy it to the stage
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
    alter vrs0_s dc = $v
    let t = $vdd*(1 - b)
    set v = "$&t"
    alter vrsb0_s dc = $v
    let b = floor(c/2) - 2*floor(c/4)
    let t = $vdd*b
    set v = "$&t"
    alter vrs1_s dc = $v
    let t = $vdd*(1 - b)
    set v = "$&t"
    alter vrsb1_s dc = $v
    let b = floor(c/4) - 2*floor(c/8)
    let t = $vdd*b
    set v = "$&t"
    alter vrs2_s dc = $v
    let t = $vdd*(1 - b)
    set v = "$&t"
    alter vrsb2_s dc = $v
    let b = floor(c/8) - 2*floor(c/16)
    let t = $vdd*b
    set v = "$&t"
    alter vrs3_s dc = $v
    let t = $vdd*(1 - b)
    set v = "$&t"
    alter vrsb3_s dc = $v
    let b = floor(c/16) - 2*floor(c/32)
    let t = $vdd*b
    set v = "$&t"
    alter vrs4_s dc = $v
    let t = $vdd*(1 - b)
    set v = "$&t"
    alter vrsb4_s dc = $v
    let t = $vdd + 0.02
    set vtop = "$&t"
    dc vcs_s -0.02 $vtop 0.02
    let gg = abs(i(vssa))/(v(VDD)/6)
    let ghi = gg[1]
    let glo = gg[length(gg) - 2]
    if ghi < 0.0008291874
      * past the strong limit, less poly
      let step = 1
    else
      if glo > 0.0008291874
        * past the weak limit, more poly
        let step = -1
      else
        meas dc search_vc when gg=0.0008291874
        let vth = @m.xssh.xctl.msky130_fd_pr__pfet_01v8_lvt[vth]
        meas dc search_vth find vth when gg=0.0008291874
        let vm = v(xssh.mid)
        meas dc search_mid find vm when gg=0.0008291874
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
alter vcs_s dc = $mid
echo "sh_found = $found"
echo "sh_code = $code"
echo "sh_vc = $mid"
alter vcs dc = $mid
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

* pads and supply with every slice shunting
op
let t = v(PADP)
echo "padp_v = $&t"
let t = v(PADN)
echo "padn_v = $&t"
let t = v(PADP) - v(PADN)
echo "pad_diff_v = $&t"
let t = -i(vdds)
echo "idd_a = $&t"

* differential impedance at 10 MHz
ac lin 1 10meg 10meg
let t = mag(v(PADP) - v(PADN))
echo "zdiff_ohm = $&t"
let t = ph(v(PADP) - v(PADN))*180/pi
echo "zdiff_deg = $&t"

* common-mode impedance at 10 MHz, both pads driven together
alter iinn ac = -1
ac lin 1 10meg 10meg
let t = mag(v(PADP) + v(PADN))/4
echo "zcm_ohm = $&t"
.endc

.end
