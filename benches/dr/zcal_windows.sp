* window bits against range code on operating points
.include $ROOT/spice/nh_zcal.spice

.param rcal=1.8k

* supplies and reference current
vdd VDD 0 {vdd}
vss VSS 0 0
iref VDD IREF 20u
riref VDD IREF 1meg

* range codes as voltages, one volt a step, decoded into range bits
* One alter then sets a whole code, and the pull-up and shunt bits are inverted here as in the lane.
.func code(x) {floor(x + 0.5)}
.func bit(x, k) {floor(code(x)/pow(2, k)) - 2*floor(code(x)/pow(2, k + 1))}
vcp_code cp 0 16
vcn_code cn 0 16
vcs_code cs 0 16
brp0 RNGP_B0 0 v={vdd*(1 - bit(v(cp), 0))}
brp1 RNGP_B1 0 v={vdd*(1 - bit(v(cp), 1))}
brp2 RNGP_B2 0 v={vdd*(1 - bit(v(cp), 2))}
brp3 RNGP_B3 0 v={vdd*(1 - bit(v(cp), 3))}
brp4 RNGP_B4 0 v={vdd*(1 - bit(v(cp), 4))}
brn0 RNGN0 0 v={vdd*bit(v(cn), 0)}
brn1 RNGN1 0 v={vdd*bit(v(cn), 1)}
brn2 RNGN2 0 v={vdd*bit(v(cn), 2)}
brn3 RNGN3 0 v={vdd*bit(v(cn), 3)}
brn4 RNGN4 0 v={vdd*bit(v(cn), 4)}
brs0 RNGS0 0 v={vdd*bit(v(cs), 0)}
brs1 RNGS1 0 v={vdd*bit(v(cs), 1)}
brs2 RNGS2 0 v={vdd*bit(v(cs), 2)}
brs3 RNGS3 0 v={vdd*bit(v(cs), 3)}
brs4 RNGS4 0 v={vdd*bit(v(cs), 4)}
brsb0 RNGS_B0 0 v={vdd*(1 - bit(v(cs), 0))}
brsb1 RNGS_B1 0 v={vdd*(1 - bit(v(cs), 1))}
brsb2 RNGS_B2 0 v={vdd*(1 - bit(v(cs), 2))}
brsb3 RNGS_B3 0 v={vdd*(1 - bit(v(cs), 3))}
brsb4 RNGS_B4 0 v={vdd*(1 - bit(v(cs), 4))}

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

.options klu
.control
* Vectors made by let belong to the plot of the last op, so the state
* between operating points is kept in variables.
set code_p = 16
set code_n = 16
set code_s = 16
set line = 0
while $line < 3
  echo "progress: line $line, codes $code_p $code_n $code_s"
  let v = ($line eq 1)*@vdd[dc]
  alter vws0 dc = $&v
  let v = ($line eq 2)*@vdd[dc]
  alter vws1 dc = $&v

  * walk from mid-scale as the sequencer does, up on WHI and down on WLO
  set code = 16
  set lowest = 16
  set highest = 16
  set steps = 0
  set walking = 1
  while $walking > 0
    alter vcp_code dc = $code_p
    alter vcn_code dc = $code_n
    alter vcs_code dc = $code_s
    if $line eq 0
      alter vcp_code dc = $code
    end
    if $line eq 1
      alter vcn_code dc = $code
    end
    if $line eq 2
      alter vcs_code dc = $code
    end
    op
    let wlo = v(WLO) gt v(VDD)/2
    let whi = v(WHI) gt v(VDD)/2
    let vc = ($line eq 0)*v(vcp) + ($line eq 1)*v(vcn) + ($line eq 2)*v(vcs)
    echo "window $line $code $&wlo $&whi $&vc"
    let step = whi*(1 - wlo)*($code lt 31) - wlo*(1 - whi)*($code gt 0)
    let t = $code + step
    set code = "$&t"
    let t = min($lowest, $code)
    set lowest = "$&t"
    let t = max($highest, $code)
    set highest = "$&t"
    let t = $steps + 1
    set steps = "$&t"
    let t = abs(step)*($steps lt 40)
    set walking = "$&t"
  end
  if $line eq 0
    set code_p = $code
  end
  if $line eq 1
    set code_n = $code
  end
  if $line eq 2
    set code_s = $code
  end

  * sweep the codes the walk did not reach
  set sweep = 0
  while $sweep < 32
    let t = ($sweep lt $lowest) + ($sweep gt $highest)
    set outside = "$&t"
    if $outside > 0
      set code = $sweep
      alter vcp_code dc = $code_p
      alter vcn_code dc = $code_n
      alter vcs_code dc = $code_s
      if $line eq 0
        alter vcp_code dc = $code
      end
      if $line eq 1
        alter vcn_code dc = $code
      end
      if $line eq 2
        alter vcs_code dc = $code
      end
      op
      let wlo = v(WLO) gt v(VDD)/2
      let whi = v(WHI) gt v(VDD)/2
      let vc = ($line eq 0)*v(vcp) + ($line eq 1)*v(vcn) + ($line eq 2)*v(vcs)
      echo "window $line $code $&wlo $&whi $&vc"
    end
    let t = $sweep + 1
    set sweep = "$&t"
  end
  let t = $line + 1
  set line = "$&t"
end
echo "code_p = $code_p"
echo "code_n = $code_n"
echo "code_s = $code_s"

* CPU time of this run
shell sh $ROOT/benches/cpu_seconds.sh
.endc
