* calibration settling at the codes the sequencer finds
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

* enable at 1 us, then each line selected for 1 us after 7.5 us
* The code search takes 8.5 us a pass and reads VCP to VCS on even passes and VCS to VCP on odd
* ones, so the selects repeat every 17 us. Up to 9.5 us they are the bench's own.
ven CAL_EN 0 pwl(0 0 1u 0 1.02u {vdd})
vws0 WSEL0 0 pulse(0 {vdd} 7.5u 20n 20n 0.98u 8.5u)
vws1 WSEL1 0 pulse(0 {vdd} 8.5u 20n 20n 7.48u 17u)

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

.tran 5n 9.5u
.options method=gear reltol=1e-4 klu

.control
* code search in one transient, stepping the codes at a breakpoint every 8.5 us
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
    echo "zcal: the search transient stopped at $&now"
    quit 1
  end

  * read the window bits of the pass
  let at = 7u + shift
  meas tran vdd_now find v(VDD) at=$&at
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
  let next_p = $code_p + (whi_p gt vdd_now/2)*($code_p lt 31) - (wlo_p gt vdd_now/2)*($code_p gt 0)
  let next_n = $code_n + (whi_n gt vdd_now/2)*($code_n lt 31) - (wlo_n gt vdd_now/2)*($code_n gt 0)
  let next_s = $code_s + (whi_s gt vdd_now/2)*($code_s lt 31) - (wlo_s gt vdd_now/2)*($code_s gt 0)
  let moved = abs(next_p - $code_p) + abs(next_n - $code_n) + abs(next_s - $code_s)
  set code_p = "$&next_p"
  set code_n = "$&next_n"
  set code_s = "$&next_s"
  let t = $pass + 1
  set pass = "$&t"
  if moved eq 0
    set searching = 0
  end
  if $pass gt 40
    if moved gt 0
      echo "zcal: the code search ran out of passes at codes $code_p $code_n $code_s"
      quit 1
    end
    set searching = 0
  end

  * step the range bits and run to the end of the next pass
  if $searching gt 0
    let b = floor(next_p/1) - 2*floor(next_p/2)
    let v = vdd_now*(1 - b)
    alter vrp0 dc = $&v
    let b = floor(next_p/2) - 2*floor(next_p/4)
    let v = vdd_now*(1 - b)
    alter vrp1 dc = $&v
    let b = floor(next_p/4) - 2*floor(next_p/8)
    let v = vdd_now*(1 - b)
    alter vrp2 dc = $&v
    let b = floor(next_p/8) - 2*floor(next_p/16)
    let v = vdd_now*(1 - b)
    alter vrp3 dc = $&v
    let b = floor(next_p/16) - 2*floor(next_p/32)
    let v = vdd_now*(1 - b)
    alter vrp4 dc = $&v
    let b = floor(next_n/1) - 2*floor(next_n/2)
    let v = vdd_now*b
    alter vrn0 dc = $&v
    let b = floor(next_n/2) - 2*floor(next_n/4)
    let v = vdd_now*b
    alter vrn1 dc = $&v
    let b = floor(next_n/4) - 2*floor(next_n/8)
    let v = vdd_now*b
    alter vrn2 dc = $&v
    let b = floor(next_n/8) - 2*floor(next_n/16)
    let v = vdd_now*b
    alter vrn3 dc = $&v
    let b = floor(next_n/16) - 2*floor(next_n/32)
    let v = vdd_now*b
    alter vrn4 dc = $&v
    let b = floor(next_s/1) - 2*floor(next_s/2)
    let v = vdd_now*b
    alter vrs0 dc = $&v
    let v = vdd_now*(1 - b)
    alter vrsb0 dc = $&v
    let b = floor(next_s/2) - 2*floor(next_s/4)
    let v = vdd_now*b
    alter vrs1 dc = $&v
    let v = vdd_now*(1 - b)
    alter vrsb1 dc = $&v
    let b = floor(next_s/4) - 2*floor(next_s/8)
    let v = vdd_now*b
    alter vrs2 dc = $&v
    let v = vdd_now*(1 - b)
    alter vrsb2 dc = $&v
    let b = floor(next_s/8) - 2*floor(next_s/16)
    let v = vdd_now*b
    alter vrs3 dc = $&v
    let v = vdd_now*(1 - b)
    alter vrsb3 dc = $&v
    let b = floor(next_s/16) - 2*floor(next_s/32)
    let v = vdd_now*b
    alter vrs4 dc = $&v
    let v = vdd_now*(1 - b)
    alter vrsb4 dc = $&v
    let at = 9.5u + $pass*8.5u
    stop when time = $&at
    resume
  end
end
echo "code_p = $code_p"
echo "code_n = $code_n"
echo "code_s = $code_s"
delete all
echo "progress: transient from enable through the three window selects"
tran 5n 9.5u

* final values before the window selects
meas tran vcp_f find v(vcp) at=7u
meas tran vcn_f find v(vcn) at=7u
meas tran vcs_f find v(vcs) at=7u
meas tran vrcal find v(rcal_core) at=7u
meas tran vpdr find v(xzcal.pdr) at=7u
meas tran vsht find v(xzcal.sht) at=7u
meas tran vshb find v(xzcal.shb) at=7u
meas tran vdd_now find v(VDD) at=7u
meas tran idd find i(vdd) at=7u

* settling, the last time each line sits outside 1 % of its final value
let late = time le 7.2u
let out_vcp = abs(v(vcp) - vcp_f) gt 0.01*abs(vcp_f)
let out_vcn = abs(v(vcn) - vcn_f) gt 0.01*abs(vcn_f)
let out_vcs = abs(v(vcs) - vcs_f) gt 0.01*abs(vcs_f)
let settle_vcp_us = (vecmax(time*out_vcp*late) - 1u)*1e6
let settle_vcn_us = (vecmax(time*out_vcn*late) - 1u)*1e6
let settle_vcs_us = (vecmax(time*out_vcs*late) - 1u)*1e6
let settle_us = max(max(settle_vcp_us, settle_vcn_us), settle_vcs_us)

* sense-node errors against the references
let rcal_err_mv = (vrcal - 0.75*vdd_now)*1000
let pdr_err_mv = (vpdr - 0.25*vdd_now)*1000
let shunt_drop_err_mv = (vsht - vshb - vdd_now/6)*1000
let power_mw = -idd*vdd_now*1000

* window bits for each select
meas tran v_wlo_vcp find v(WLO) at=7.45u
meas tran v_whi_vcp find v(WHI) at=7.45u
meas tran v_wlo_vcn find v(WLO) at=8.45u
meas tran v_whi_vcn find v(WHI) at=8.45u
meas tran v_wlo_vcs find v(WLO) at=9.45u
meas tran v_whi_vcs find v(WHI) at=9.45u
let wlo_p = v_wlo_vcp gt vdd_now/2
let whi_p = v_whi_vcp gt vdd_now/2
let wlo_n = v_wlo_vcn gt vdd_now/2
let whi_n = v_whi_vcn gt vdd_now/2
let wlo_s = v_wlo_vcs gt vdd_now/2
let whi_s = v_whi_vcs gt vdd_now/2

echo "settle_us = $&settle_us"
echo "settle_vcp_us = $&settle_vcp_us"
echo "settle_vcn_us = $&settle_vcn_us"
echo "settle_vcs_us = $&settle_vcs_us"
echo "vcp = $&vcp_f"
echo "vcn = $&vcn_f"
echo "vcs = $&vcs_f"
echo "wlo_vcp = $&wlo_p"
echo "whi_vcp = $&whi_p"
echo "wlo_vcn = $&wlo_n"
echo "whi_vcn = $&whi_n"
echo "wlo_vcs = $&wlo_s"
echo "whi_vcs = $&whi_s"
echo "rcal_err_mv = $&rcal_err_mv"
echo "pdr_err_mv = $&pdr_err_mv"
echo "shunt_drop_err_mv = $&shunt_drop_err_mv"
echo "power_mw = $&power_mw"

* CPU time of this run
shell sh $ROOT/benches/cpu_seconds.sh
.endc
