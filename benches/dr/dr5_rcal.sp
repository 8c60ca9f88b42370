* RCAL fault cases and the window bits
.include $ROOT/spice/nh_zcal.spice

.param rngp=16 rngn=16 rngs=16 rcal=1.8k

* supplies and reference current
vdd VDD 0 {vdd}
vss VSS 0 0
iref VDD IREF 20u
riref VDD IREF 1meg

* range bits, set again from the control section
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1))}
vrp0 RNGP_B0 0 {vdd*(1-bit(rngp, 0))}
vrp1 RNGP_B1 0 {vdd*(1-bit(rngp, 1))}
vrp2 RNGP_B2 0 {vdd*(1-bit(rngp, 2))}
vrp3 RNGP_B3 0 {vdd*(1-bit(rngp, 3))}
vrp4 RNGP_B4 0 {vdd*(1-bit(rngp, 4))}
vrn0 RNGN0 0 {vdd*bit(rngn, 0)}
vrn1 RNGN1 0 {vdd*bit(rngn, 1)}
vrn2 RNGN2 0 {vdd*bit(rngn, 2)}
vrn3 RNGN3 0 {vdd*bit(rngn, 3)}
vrn4 RNGN4 0 {vdd*bit(rngn, 4)}
vrs0 RNGS0 0 {vdd*bit(rngs, 0)}
vrs1 RNGS1 0 {vdd*bit(rngs, 1)}
vrs2 RNGS2 0 {vdd*bit(rngs, 2)}
vrs3 RNGS3 0 {vdd*bit(rngs, 3)}
vrs4 RNGS4 0 {vdd*bit(rngs, 4)}
vrsb0 RNGS_B0 0 {vdd*(1-bit(rngs, 0))}
vrsb1 RNGS_B1 0 {vdd*(1-bit(rngs, 1))}
vrsb2 RNGS_B2 0 {vdd*(1-bit(rngs, 2))}
vrsb3 RNGS_B3 0 {vdd*(1-bit(rngs, 3))}
vrsb4 RNGS_B4 0 {vdd*(1-bit(rngs, 4))}

* enable and window select
ven CAL_EN 0 {vdd}
vws0 WSEL0 0 0
vws1 WSEL1 0 0

* calibration and the RCAL pad
xzcal CAL_EN RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 RNGN0 RNGN1 RNGN2 RNGN3 RNGN4
+ RNGS0 RNGS1 RNGS2 RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4
+ WSEL0 WSEL1 IREF rcal_core vcp vcn vcs WLO WHI VDD VSS nh_zcal
xpad RCAL rcal_core VDD VSS nh_pad
rcal RCAL 0 {rcal}
cw_rcal_core rcal_core 0 15f

* slice loads, the control devices of twelve slices and 400 um of wire
xlp VDD vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 m=24
xln VSS vcn VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=24
xls shmid vcs shmid shmid sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 m=12
vshmid shmid 0 {vdd*7/12}
cw_vcp vcp 0 60f
cw_vcn vcn 0 60f
cw_vcs vcs 0 60f

.control
op
let t = v(VDD)
set vdd_now = "$&t"

* step the codes as the sequencer does, one step a pass, with RCAL at 1.8 kohm
echo "progress: code search with RCAL at 1.8 kohm"
set code_p = 16
set code_n = 16
set code_s = 16
set pass = 0
set moving = 1
while $moving > 0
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
  let v = $vdd_now*(b)
  alter vrn0 dc = $&v
  let b = floor($code_n/2) - 2*floor($code_n/4)
  let v = $vdd_now*(b)
  alter vrn1 dc = $&v
  let b = floor($code_n/4) - 2*floor($code_n/8)
  let v = $vdd_now*(b)
  alter vrn2 dc = $&v
  let b = floor($code_n/8) - 2*floor($code_n/16)
  let v = $vdd_now*(b)
  alter vrn3 dc = $&v
  let b = floor($code_n/16) - 2*floor($code_n/32)
  let v = $vdd_now*(b)
  alter vrn4 dc = $&v
  let b = floor($code_s/1) - 2*floor($code_s/2)
  let v = $vdd_now*(b)
  alter vrs0 dc = $&v
  let v = $vdd_now*(1 - b)
  alter vrsb0 dc = $&v
  let b = floor($code_s/2) - 2*floor($code_s/4)
  let v = $vdd_now*(b)
  alter vrs1 dc = $&v
  let v = $vdd_now*(1 - b)
  alter vrsb1 dc = $&v
  let b = floor($code_s/4) - 2*floor($code_s/8)
  let v = $vdd_now*(b)
  alter vrs2 dc = $&v
  let v = $vdd_now*(1 - b)
  alter vrsb2 dc = $&v
  let b = floor($code_s/8) - 2*floor($code_s/16)
  let v = $vdd_now*(b)
  alter vrs3 dc = $&v
  let v = $vdd_now*(1 - b)
  alter vrsb3 dc = $&v
  let b = floor($code_s/16) - 2*floor($code_s/32)
  let v = $vdd_now*(b)
  alter vrs4 dc = $&v
  let v = $vdd_now*(1 - b)
  alter vrsb4 dc = $&v
  alter vws0 dc = 0*$vdd_now
  alter vws1 dc = 0*$vdd_now
  op
  let t = v(WLO) gt $vdd_now/2
  set lo_p = "$&t"
  let t = v(WHI) gt $vdd_now/2
  set hi_p = "$&t"
  alter vws0 dc = 1*$vdd_now
  alter vws1 dc = 0*$vdd_now
  op
  let t = v(WLO) gt $vdd_now/2
  set lo_n = "$&t"
  let t = v(WHI) gt $vdd_now/2
  set hi_n = "$&t"
  alter vws0 dc = 0*$vdd_now
  alter vws1 dc = 1*$vdd_now
  op
  let t = v(WLO) gt $vdd_now/2
  set lo_s = "$&t"
  let t = v(WHI) gt $vdd_now/2
  set hi_s = "$&t"
  let step = $hi_p*($code_p lt 31) - $lo_p*($code_p gt 0)
  let newcode = $code_p + step
  set code_p = "$&newcode"
  let mp = abs(step)
  let step = $hi_n*($code_n lt 31) - $lo_n*($code_n gt 0)
  let newcode = $code_n + step
  set code_n = "$&newcode"
  let mn = abs(step)
  let step = $hi_s*($code_s lt 31) - $lo_s*($code_s gt 0)
  let newcode = $code_s + step
  set code_s = "$&newcode"
  let ms = abs(step)
  let t = mp + mn + ms
  set moving = "$&t"
  let t = $pass + 1
  set pass = "$&t"
  if $pass gt 40
    set moving = 0
  end
end

let vov_p = abs(@m.xzcal.xrep.xup.xctl.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xzcal.xrep.xup.xctl.msky130_fd_pr__pfet_01v8_lvt[vth])
let vov_n = @m.xzcal.xrep.xdown.xctl.msky130_fd_pr__nfet_01v8[vgs] - @m.xzcal.xrep.xdown.xctl.msky130_fd_pr__nfet_01v8[vth]
let vov_s = abs(@m.xzcal.xrep.xshunt0.xctl.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xzcal.xrep.xshunt0.xctl.msky130_fd_pr__pfet_01v8_lvt[vth])
echo "rcal_1k8_code_p = $code_p"
echo "rcal_1k8_code_n = $code_n"
echo "rcal_1k8_code_s = $code_s"
echo "rcal_1k8_vcp = $&v(vcp)"
echo "rcal_1k8_vcn = $&v(vcn)"
echo "rcal_1k8_vcs = $&v(vcs)"
echo "rcal_1k8_vov_p = $&vov_p"
echo "rcal_1k8_vov_n = $&vov_n"
echo "rcal_1k8_vov_s = $&vov_s"
echo "rcal_1k8_wlo_p = $lo_p"
echo "rcal_1k8_whi_p = $hi_p"
echo "rcal_1k8_wlo_n = $lo_n"
echo "rcal_1k8_whi_n = $hi_n"
echo "rcal_1k8_wlo_s = $lo_s"
echo "rcal_1k8_whi_s = $hi_s"

* RCAL at 0k9, codes at the end of their range
echo "progress: RCAL 0k9"
alter rcal = 900
set code_p = 31
set code_n = 31
set code_s = 31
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
let v = $vdd_now*(b)
alter vrn0 dc = $&v
let b = floor($code_n/2) - 2*floor($code_n/4)
let v = $vdd_now*(b)
alter vrn1 dc = $&v
let b = floor($code_n/4) - 2*floor($code_n/8)
let v = $vdd_now*(b)
alter vrn2 dc = $&v
let b = floor($code_n/8) - 2*floor($code_n/16)
let v = $vdd_now*(b)
alter vrn3 dc = $&v
let b = floor($code_n/16) - 2*floor($code_n/32)
let v = $vdd_now*(b)
alter vrn4 dc = $&v
let b = floor($code_s/1) - 2*floor($code_s/2)
let v = $vdd_now*(b)
alter vrs0 dc = $&v
let v = $vdd_now*(1 - b)
alter vrsb0 dc = $&v
let b = floor($code_s/2) - 2*floor($code_s/4)
let v = $vdd_now*(b)
alter vrs1 dc = $&v
let v = $vdd_now*(1 - b)
alter vrsb1 dc = $&v
let b = floor($code_s/4) - 2*floor($code_s/8)
let v = $vdd_now*(b)
alter vrs2 dc = $&v
let v = $vdd_now*(1 - b)
alter vrsb2 dc = $&v
let b = floor($code_s/8) - 2*floor($code_s/16)
let v = $vdd_now*(b)
alter vrs3 dc = $&v
let v = $vdd_now*(1 - b)
alter vrsb3 dc = $&v
let b = floor($code_s/16) - 2*floor($code_s/32)
let v = $vdd_now*(b)
alter vrs4 dc = $&v
let v = $vdd_now*(1 - b)
alter vrsb4 dc = $&v
alter vws0 dc = 0*$vdd_now
alter vws1 dc = 0*$vdd_now
op
let t = v(WLO) gt $vdd_now/2
set lo_p = "$&t"
let t = v(WHI) gt $vdd_now/2
set hi_p = "$&t"
alter vws0 dc = 1*$vdd_now
alter vws1 dc = 0*$vdd_now
op
let t = v(WLO) gt $vdd_now/2
set lo_n = "$&t"
let t = v(WHI) gt $vdd_now/2
set hi_n = "$&t"
alter vws0 dc = 0*$vdd_now
alter vws1 dc = 1*$vdd_now
op
let t = v(WLO) gt $vdd_now/2
set lo_s = "$&t"
let t = v(WHI) gt $vdd_now/2
set hi_s = "$&t"
let vov_p = abs(@m.xzcal.xrep.xup.xctl.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xzcal.xrep.xup.xctl.msky130_fd_pr__pfet_01v8_lvt[vth])
let vov_n = @m.xzcal.xrep.xdown.xctl.msky130_fd_pr__nfet_01v8[vgs] - @m.xzcal.xrep.xdown.xctl.msky130_fd_pr__nfet_01v8[vth]
let vov_s = abs(@m.xzcal.xrep.xshunt0.xctl.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xzcal.xrep.xshunt0.xctl.msky130_fd_pr__pfet_01v8_lvt[vth])
echo "rcal_0k9_code_p = $code_p"
echo "rcal_0k9_code_n = $code_n"
echo "rcal_0k9_code_s = $code_s"
echo "rcal_0k9_vcp = $&v(vcp)"
echo "rcal_0k9_vcn = $&v(vcn)"
echo "rcal_0k9_vcs = $&v(vcs)"
echo "rcal_0k9_vov_p = $&vov_p"
echo "rcal_0k9_vov_n = $&vov_n"
echo "rcal_0k9_vov_s = $&vov_s"
echo "rcal_0k9_wlo_p = $lo_p"
echo "rcal_0k9_whi_p = $hi_p"
echo "rcal_0k9_wlo_n = $lo_n"
echo "rcal_0k9_whi_n = $hi_n"
echo "rcal_0k9_wlo_s = $lo_s"
echo "rcal_0k9_whi_s = $hi_s"

* RCAL at 3k6, codes at the end of their range
echo "progress: RCAL 3k6"
alter rcal = 3600
set code_p = 0
set code_n = 0
set code_s = 0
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
let v = $vdd_now*(b)
alter vrn0 dc = $&v
let b = floor($code_n/2) - 2*floor($code_n/4)
let v = $vdd_now*(b)
alter vrn1 dc = $&v
let b = floor($code_n/4) - 2*floor($code_n/8)
let v = $vdd_now*(b)
alter vrn2 dc = $&v
let b = floor($code_n/8) - 2*floor($code_n/16)
let v = $vdd_now*(b)
alter vrn3 dc = $&v
let b = floor($code_n/16) - 2*floor($code_n/32)
let v = $vdd_now*(b)
alter vrn4 dc = $&v
let b = floor($code_s/1) - 2*floor($code_s/2)
let v = $vdd_now*(b)
alter vrs0 dc = $&v
let v = $vdd_now*(1 - b)
alter vrsb0 dc = $&v
let b = floor($code_s/2) - 2*floor($code_s/4)
let v = $vdd_now*(b)
alter vrs1 dc = $&v
let v = $vdd_now*(1 - b)
alter vrsb1 dc = $&v
let b = floor($code_s/4) - 2*floor($code_s/8)
let v = $vdd_now*(b)
alter vrs2 dc = $&v
let v = $vdd_now*(1 - b)
alter vrsb2 dc = $&v
let b = floor($code_s/8) - 2*floor($code_s/16)
let v = $vdd_now*(b)
alter vrs3 dc = $&v
let v = $vdd_now*(1 - b)
alter vrsb3 dc = $&v
let b = floor($code_s/16) - 2*floor($code_s/32)
let v = $vdd_now*(b)
alter vrs4 dc = $&v
let v = $vdd_now*(1 - b)
alter vrsb4 dc = $&v
alter vws0 dc = 0*$vdd_now
alter vws1 dc = 0*$vdd_now
op
let t = v(WLO) gt $vdd_now/2
set lo_p = "$&t"
let t = v(WHI) gt $vdd_now/2
set hi_p = "$&t"
alter vws0 dc = 1*$vdd_now
alter vws1 dc = 0*$vdd_now
op
let t = v(WLO) gt $vdd_now/2
set lo_n = "$&t"
let t = v(WHI) gt $vdd_now/2
set hi_n = "$&t"
alter vws0 dc = 0*$vdd_now
alter vws1 dc = 1*$vdd_now
op
let t = v(WLO) gt $vdd_now/2
set lo_s = "$&t"
let t = v(WHI) gt $vdd_now/2
set hi_s = "$&t"
let vov_p = abs(@m.xzcal.xrep.xup.xctl.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xzcal.xrep.xup.xctl.msky130_fd_pr__pfet_01v8_lvt[vth])
let vov_n = @m.xzcal.xrep.xdown.xctl.msky130_fd_pr__nfet_01v8[vgs] - @m.xzcal.xrep.xdown.xctl.msky130_fd_pr__nfet_01v8[vth]
let vov_s = abs(@m.xzcal.xrep.xshunt0.xctl.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xzcal.xrep.xshunt0.xctl.msky130_fd_pr__pfet_01v8_lvt[vth])
echo "rcal_3k6_code_p = $code_p"
echo "rcal_3k6_code_n = $code_n"
echo "rcal_3k6_code_s = $code_s"
echo "rcal_3k6_vcp = $&v(vcp)"
echo "rcal_3k6_vcn = $&v(vcn)"
echo "rcal_3k6_vcs = $&v(vcs)"
echo "rcal_3k6_vov_p = $&vov_p"
echo "rcal_3k6_vov_n = $&vov_n"
echo "rcal_3k6_vov_s = $&vov_s"
echo "rcal_3k6_wlo_p = $lo_p"
echo "rcal_3k6_whi_p = $hi_p"
echo "rcal_3k6_wlo_n = $lo_n"
echo "rcal_3k6_whi_n = $hi_n"
echo "rcal_3k6_wlo_s = $lo_s"
echo "rcal_3k6_whi_s = $hi_s"

* RCAL at open, codes at the end of their range
echo "progress: RCAL open"
alter rcal = 1e+12
set code_p = 0
set code_n = 0
set code_s = 0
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
let v = $vdd_now*(b)
alter vrn0 dc = $&v
let b = floor($code_n/2) - 2*floor($code_n/4)
let v = $vdd_now*(b)
alter vrn1 dc = $&v
let b = floor($code_n/4) - 2*floor($code_n/8)
let v = $vdd_now*(b)
alter vrn2 dc = $&v
let b = floor($code_n/8) - 2*floor($code_n/16)
let v = $vdd_now*(b)
alter vrn3 dc = $&v
let b = floor($code_n/16) - 2*floor($code_n/32)
let v = $vdd_now*(b)
alter vrn4 dc = $&v
let b = floor($code_s/1) - 2*floor($code_s/2)
let v = $vdd_now*(b)
alter vrs0 dc = $&v
let v = $vdd_now*(1 - b)
alter vrsb0 dc = $&v
let b = floor($code_s/2) - 2*floor($code_s/4)
let v = $vdd_now*(b)
alter vrs1 dc = $&v
let v = $vdd_now*(1 - b)
alter vrsb1 dc = $&v
let b = floor($code_s/4) - 2*floor($code_s/8)
let v = $vdd_now*(b)
alter vrs2 dc = $&v
let v = $vdd_now*(1 - b)
alter vrsb2 dc = $&v
let b = floor($code_s/8) - 2*floor($code_s/16)
let v = $vdd_now*(b)
alter vrs3 dc = $&v
let v = $vdd_now*(1 - b)
alter vrsb3 dc = $&v
let b = floor($code_s/16) - 2*floor($code_s/32)
let v = $vdd_now*(b)
alter vrs4 dc = $&v
let v = $vdd_now*(1 - b)
alter vrsb4 dc = $&v
alter vws0 dc = 0*$vdd_now
alter vws1 dc = 0*$vdd_now
op
let t = v(WLO) gt $vdd_now/2
set lo_p = "$&t"
let t = v(WHI) gt $vdd_now/2
set hi_p = "$&t"
alter vws0 dc = 1*$vdd_now
alter vws1 dc = 0*$vdd_now
op
let t = v(WLO) gt $vdd_now/2
set lo_n = "$&t"
let t = v(WHI) gt $vdd_now/2
set hi_n = "$&t"
alter vws0 dc = 0*$vdd_now
alter vws1 dc = 1*$vdd_now
op
let t = v(WLO) gt $vdd_now/2
set lo_s = "$&t"
let t = v(WHI) gt $vdd_now/2
set hi_s = "$&t"
let vov_p = abs(@m.xzcal.xrep.xup.xctl.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xzcal.xrep.xup.xctl.msky130_fd_pr__pfet_01v8_lvt[vth])
let vov_n = @m.xzcal.xrep.xdown.xctl.msky130_fd_pr__nfet_01v8[vgs] - @m.xzcal.xrep.xdown.xctl.msky130_fd_pr__nfet_01v8[vth]
let vov_s = abs(@m.xzcal.xrep.xshunt0.xctl.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xzcal.xrep.xshunt0.xctl.msky130_fd_pr__pfet_01v8_lvt[vth])
echo "rcal_open_code_p = $code_p"
echo "rcal_open_code_n = $code_n"
echo "rcal_open_code_s = $code_s"
echo "rcal_open_vcp = $&v(vcp)"
echo "rcal_open_vcn = $&v(vcn)"
echo "rcal_open_vcs = $&v(vcs)"
echo "rcal_open_vov_p = $&vov_p"
echo "rcal_open_vov_n = $&vov_n"
echo "rcal_open_vov_s = $&vov_s"
echo "rcal_open_wlo_p = $lo_p"
echo "rcal_open_whi_p = $hi_p"
echo "rcal_open_wlo_n = $lo_n"
echo "rcal_open_whi_n = $hi_n"
echo "rcal_open_wlo_s = $lo_s"
echo "rcal_open_whi_s = $hi_s"

.endc
