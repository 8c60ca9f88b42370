* range code headroom
.include $ROOT/spice/nh_zcal.spice

.param rngp=16 rngn=16 rngs=16 rcal=1.8k

* supplies and reference current
vdd VDD 0 {vdd}
vss VSS 0 0
iref VDD IREF 20u
riref VDD IREF 1meg

* range bits from the codes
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

* calibration enabled, window select parked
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
set vv = "$&t"

* step each code by one from mid-scale, as the sequencer does
* The window's flags of all three lines are read at once, so each step costs one operating point.
echo "progress: range code search"
set code_p = 16
set code_n = 16
set code_s = 16
set pass = 0
set moving = 1
while $moving > 0
  let lo_p = v(xzcal.xwin.pw) gt $vv/2
  let hi_p = v(xzcal.xwin.ps) gt $vv/2
  let lo_n = v(xzcal.xwin.nw) gt $vv/2
  let hi_n = v(xzcal.xwin.ns) gt $vv/2
  let lo_s = v(xzcal.xwin.sw) gt $vv/2
  let hi_s = v(xzcal.xwin.ss) gt $vv/2
  let step = hi_p*($code_p lt 31) - lo_p*($code_p gt 0)
  let t = $code_p + step
  set code_p = "$&t"
  let move_p = abs(step)
  let step = hi_n*($code_n lt 31) - lo_n*($code_n gt 0)
  let t = $code_n + step
  set code_n = "$&t"
  let move_n = abs(step)
  let step = hi_s*($code_s lt 31) - lo_s*($code_s gt 0)
  let t = $code_s + step
  set code_s = "$&t"
  let move_s = abs(step)
  let t = move_p + move_n + move_s
  set moving = "$&t"
  let t = $pass + 1
  set pass = "$&t"
  if $pass gt 40
    set moving = 0
  end
  if $moving > 0
    echo "progress: codes $code_p $code_n $code_s"
    let b = floor($code_p/1) - 2*floor($code_p/2)
    let v = $vv*(1 - b)
    alter vrp0 dc = $&v
    let b = floor($code_p/2) - 2*floor($code_p/4)
    let v = $vv*(1 - b)
    alter vrp1 dc = $&v
    let b = floor($code_p/4) - 2*floor($code_p/8)
    let v = $vv*(1 - b)
    alter vrp2 dc = $&v
    let b = floor($code_p/8) - 2*floor($code_p/16)
    let v = $vv*(1 - b)
    alter vrp3 dc = $&v
    let b = floor($code_p/16) - 2*floor($code_p/32)
    let v = $vv*(1 - b)
    alter vrp4 dc = $&v
    let b = floor($code_n/1) - 2*floor($code_n/2)
    let v = $vv*b
    alter vrn0 dc = $&v
    let b = floor($code_n/2) - 2*floor($code_n/4)
    let v = $vv*b
    alter vrn1 dc = $&v
    let b = floor($code_n/4) - 2*floor($code_n/8)
    let v = $vv*b
    alter vrn2 dc = $&v
    let b = floor($code_n/8) - 2*floor($code_n/16)
    let v = $vv*b
    alter vrn3 dc = $&v
    let b = floor($code_n/16) - 2*floor($code_n/32)
    let v = $vv*b
    alter vrn4 dc = $&v
    let b = floor($code_s/1) - 2*floor($code_s/2)
    let v = $vv*b
    alter vrs0 dc = $&v
    let v = $vv*(1 - b)
    alter vrsb0 dc = $&v
    let b = floor($code_s/2) - 2*floor($code_s/4)
    let v = $vv*b
    alter vrs1 dc = $&v
    let v = $vv*(1 - b)
    alter vrsb1 dc = $&v
    let b = floor($code_s/4) - 2*floor($code_s/8)
    let v = $vv*b
    alter vrs2 dc = $&v
    let v = $vv*(1 - b)
    alter vrsb2 dc = $&v
    let b = floor($code_s/8) - 2*floor($code_s/16)
    let v = $vv*b
    alter vrs3 dc = $&v
    let v = $vv*(1 - b)
    alter vrsb3 dc = $&v
    let b = floor($code_s/16) - 2*floor($code_s/32)
    let v = $vv*b
    alter vrs4 dc = $&v
    let v = $vv*(1 - b)
    alter vrsb4 dc = $&v
    op
  end
end

* landed codes and their distance from both ends
let flags = lo_p + hi_p + lo_n + hi_n + lo_s + hi_s
echo "window_flags = $&flags"
set worst = 31
echo "code_p = $code_p"
let t = 31 - $code_p
echo "headroom_p_high = $&t"
echo "headroom_p_low = $code_p"
let t = min(min($code_p, 31 - $code_p), $worst)
set worst = "$&t"
echo "code_n = $code_n"
let t = 31 - $code_n
echo "headroom_n_high = $&t"
echo "headroom_n_low = $code_n"
let t = min(min($code_n, 31 - $code_n), $worst)
set worst = "$&t"
echo "code_s = $code_s"
let t = 31 - $code_s
echo "headroom_s_high = $&t"
echo "headroom_s_low = $code_s"
let t = min(min($code_s, 31 - $code_s), $worst)
set worst = "$&t"
echo "headroom_min = $worst"
let t = v(vcp)
echo "vcp = $&t"
let t = v(vcn)
echo "vcn = $&t"
let t = v(vcs)
echo "vcs = $&t"

* CPU time of this run
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
