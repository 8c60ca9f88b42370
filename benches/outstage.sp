* output stage leg impedance after calibration
.include $ROOT/spice/nh_zcal.spice
.include $ROOT/spice/nh_ibias.spice
.include $ROOT/spice/nh_zcal_ref.spice
.include $ROOT/spice/nh_zcal_replica.spice
.include $ROOT/spice/nh_zcal_amp_n.spice
.include $ROOT/spice/nh_zcal_amp_p.spice
.include $ROOT/spice/nh_zcal_window.spice
.include $ROOT/spice/nh_pad.spice

.param rcal=1.8k

* supplies and reference current
vdd VDD 0 {vdd}
vss VSS 0 0
iref VDD IREF 20u
riref VDD IREF 1meg
cw_iref IREF VSS 15f ; 100 um

* range bits from the codes that the search steps
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1))}
vcodep codep 0 dc 16
vcoden coden 0 dc 16
vcodes codes 0 dc 16
brp0 RNGP_B0 0 v = v(VDD)*(1 - bit(v(codep), 0))
brp1 RNGP_B1 0 v = v(VDD)*(1 - bit(v(codep), 1))
brp2 RNGP_B2 0 v = v(VDD)*(1 - bit(v(codep), 2))
brp3 RNGP_B3 0 v = v(VDD)*(1 - bit(v(codep), 3))
brp4 RNGP_B4 0 v = v(VDD)*(1 - bit(v(codep), 4))
brn0 RNGN0 0 v = v(VDD)*bit(v(coden), 0)
brn1 RNGN1 0 v = v(VDD)*bit(v(coden), 1)
brn2 RNGN2 0 v = v(VDD)*bit(v(coden), 2)
brn3 RNGN3 0 v = v(VDD)*bit(v(coden), 3)
brn4 RNGN4 0 v = v(VDD)*bit(v(coden), 4)
brs0 RNGS0 0 v = v(VDD)*bit(v(codes), 0)
brs1 RNGS1 0 v = v(VDD)*bit(v(codes), 1)
brs2 RNGS2 0 v = v(VDD)*bit(v(codes), 2)
brs3 RNGS3 0 v = v(VDD)*bit(v(codes), 3)
brs4 RNGS4 0 v = v(VDD)*bit(v(codes), 4)
brsb0 RNGS_B0 0 v = v(VDD)*(1 - bit(v(codes), 0))
brsb1 RNGS_B1 0 v = v(VDD)*(1 - bit(v(codes), 1))
brsb2 RNGS_B2 0 v = v(VDD)*(1 - bit(v(codes), 2))
brsb3 RNGS_B3 0 v = v(VDD)*(1 - bit(v(codes), 3))
brsb4 RNGS_B4 0 v = v(VDD)*(1 - bit(v(codes), 4))

* enable and window selects from the logic
ven CAL_EN 0 pwl(0 0 1u 0 1.02u {vdd})
vws0 WSEL0 0 dc 0
vws1 WSEL1 0 dc 0

* calibration and the RCAL pad
xzcal CAL_EN RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 RNGS0 RNGS1 RNGS2
+ RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 WSEL0 WSEL1 IREF rcal_core vcp vcn vcs WLO WHI
+ VDD VSS nh_zcal
xpadr RCAL rcal_core VDD VSS nh_pad
rcal RCAL 0 {rcal}

* wires outside the stage
* The stage's own distribution of the control lines and range bits comes with its extraction,
* so only the routes from nh_zcal and the logic to its edge are loaded here.
cw_rcal_core rcal_core VSS 15f ; 100 um
cw_vcp vcp VSS 15f ; 100 um from nh_zcal to the stage
cw_vcn vcn VSS 15f ; 100 um from nh_zcal to the stage
cw_vcs vcs VSS 15f ; 100 um from nh_zcal to the stage
cw_rngp_b0 RNGP_B0 VSS 15f ; 100 um from the logic to the stage and replicas
cw_rngp_b1 RNGP_B1 VSS 15f ; 100 um from the logic to the stage and replicas
cw_rngp_b2 RNGP_B2 VSS 15f ; 100 um from the logic to the stage and replicas
cw_rngp_b3 RNGP_B3 VSS 15f ; 100 um from the logic to the stage and replicas
cw_rngp_b4 RNGP_B4 VSS 15f ; 100 um from the logic to the stage and replicas
cw_rngn0 RNGN0 VSS 15f ; 100 um from the logic to the stage and replicas
cw_rngn1 RNGN1 VSS 15f ; 100 um from the logic to the stage and replicas
cw_rngn2 RNGN2 VSS 15f ; 100 um from the logic to the stage and replicas
cw_rngn3 RNGN3 VSS 15f ; 100 um from the logic to the stage and replicas
cw_rngn4 RNGN4 VSS 15f ; 100 um from the logic to the stage and replicas
cw_rngs0 RNGS0 VSS 15f ; 100 um from the logic to the stage and replicas
cw_rngs1 RNGS1 VSS 15f ; 100 um from the logic to the stage and replicas
cw_rngs2 RNGS2 VSS 15f ; 100 um from the logic to the stage and replicas
cw_rngs3 RNGS3 VSS 15f ; 100 um from the logic to the stage and replicas
cw_rngs4 RNGS4 VSS 15f ; 100 um from the logic to the stage and replicas
cw_rngs_b0 RNGS_B0 VSS 15f ; 100 um from the logic to the stage and replicas
cw_rngs_b1 RNGS_B1 VSS 15f ; 100 um from the logic to the stage and replicas
cw_rngs_b2 RNGS_B2 VSS 15f ; 100 um from the logic to the stage and replicas
cw_rngs_b3 RNGS_B3 VSS 15f ; 100 um from the logic to the stage and replicas
cw_rngs_b4 RNGS_B4 VSS 15f ; 100 um from the logic to the stage and replicas
cw_cal_en CAL_EN VSS 15f ; 100 um from the logic
cw_wsel0 WSEL0 VSS 15f ; 100 um from the logic
cw_wsel1 WSEL1 VSS 15f ; 100 um from the logic
cw_wlo WLO VSS 15f ; 100 um to the logic
cw_whi WHI VSS 15f ; 100 um to the logic

* output stage, every slice driving up
* The gate lines sit at the levels that the pre-drivers hold for data up (PU_P_B and PD_P low,
* PU_N_B and PD_N high, SH low, SH_B high), so TXP is pulled up and TXN down by twelve legs each.
xout
+ VSS VSS VDD VDD VSS VDD VSS VSS VDD VDD VSS VDD
+ VSS VSS VDD VDD VSS VDD VSS VSS VDD VDD VSS VDD
+ VSS VSS VDD VDD VSS VDD VSS VSS VDD VDD VSS VDD
+ VSS VSS VDD VDD VSS VDD VSS VSS VDD VDD VSS VDD
+ VSS VSS VDD VDD VSS VDD VSS VSS VDD VDD VSS VDD
+ VSS VSS VDD VDD VSS VDD VSS VSS VDD VDD VSS VDD
+ vcp vcn vcs RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 RNGN0 RNGN1 RNGN2 RNGN3 RNGN4
+ RNGS0 RNGS1 RNGS2 RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 TXP TXN VDD VSS nh_outstage

* test current out of TXP and into TXN, 0.75 mA a leg once stepped
itest TXP TXN dc 0

* Solve loosely, because every figure is read on a settled level. rshunt keeps Newton converging
* on the shunt legs' wells, which float while the shunts are open.
.options reltol=1e-3 klu method=gear trtol=30 rshunt=1e12

.control
let t = @vdd[dc]
set vdd_now = "$&t"
let t = $vdd_now/2
set half = "$&t"
save v(WLO) v(WHI) v(vcp) v(vcn) v(vcs) v(TXP) v(TXN) v(rcal_core)

* walk the codes from mid-scale as the sequencer does
* The selected line's code steps by one while a window bit is set, and the next line is
* selected once it reads inside. The search ends after three lines in a row read inside. The
* bench reads 4 us after a step and 2 us after a select, against the sequencer's 10 us.
echo "progress: code search"
set code_p = 16
set code_n = 16
set code_s = 16
set line = 0
set inside = 0
set reads = 0
set searching = 1
stop when time = 7.5u
tran 5n 400u 0 200n
let tread = 7.5u
while $searching gt 0
  let now = time[length(time) - 1]
  if abs(now - tread) gt 1p
    echo "outstage: the transient stopped at $&now in the code search, not at the read"
    quit 1
  end
  let last = length(time) - 1
  let lo = v(WLO)[last] gt $half
  let hi = v(WHI)[last] gt $half
  let t = $reads + 1
  set reads = "$&t"

  * fail as the sequencer does, with both bits set or a code at the end of its range
  if $line = 0
    set code = $code_p
  end
  if $line = 1
    set code = $code_n
  end
  if $line = 2
    set code = $code_s
  end
  let fail = (lo and hi) or (hi and ($code eq 31)) or (lo and ($code eq 0))
  if fail
    echo "outstage: calibration failed on line $line at codes $code_p, $code_n and $code_s"
    quit 1
  end

  if lo or hi
    * step the selected code
    set inside = 0
    let t = $code + hi - lo
    if $line = 0
      set code_p = "$&t"
      alter vcodep dc = $code_p
    end
    if $line = 1
      set code_n = "$&t"
      alter vcoden dc = $code_n
    end
    if $line = 2
      set code_s = "$&t"
      alter vcodes dc = $code_s
    end
    let tread = tread + 4u
  else
    * select the next line, or end after three lines in a row inside
    let t = $inside + 1
    set inside = "$&t"
    if $inside ge 3
      set searching = 0
    else
      let t = $line + 1 - 3*($line eq 2)
      set line = "$&t"
      let t = $vdd_now*($line eq 1)
      alter vws0 dc = $&t
      let t = $vdd_now*($line eq 2)
      alter vws1 dc = $&t
      let tread = tread + 2u
    end
  end

  * A walk from mid-scale to an end takes 16 steps, so 56 reads cover all three lines.
  if $searching gt 0
    if $reads ge 56
      echo "outstage: the code search ran out of reads at codes $code_p, $code_n and $code_s"
      quit 1
    end
    stop when time = $&tread
    resume
  end
end
echo "search_reads = $reads"
echo "code_p = $code_p"
echo "code_n = $code_n"
echo "code_s = $code_s"

* settled loops and open-circuit pads at the end of the search
let last = length(time) - 1
let tend = time[last]
let t = v(vcp)[last]
echo "vcp = $&t"
let t = v(vcn)[last]
echo "vcn = $&t"
let t = v(vcs)[last]
echo "vcs = $&t"
let t = (v(rcal_core)[last] - 0.75*$vdd_now)*1000
echo "rcal_err_mv = $&t"
let vp0 = v(TXP)[last]
let vn0 = v(TXN)[last]
echo "txp_open_v = $&vp0"
echo "txn_open_v = $&vn0"

* step the test current to 0.75 mA a leg and read the pads 300 ns later
echo "progress: drive state at 0.75 mA a leg"
let i_test = 12*0.75m
alter itest dc = $&i_test
let at = tend + 300n
stop when time = $&at
resume
let last = length(time) - 1
if abs(time[last] - at) gt 1p
  echo "outstage: the transient stopped away from the end of the test current's hold"
  quit 1
end
let vp1 = v(TXP)[last]
let vn1 = v(TXN)[last]

* DC chords of twelve legs in parallel, TXP's pull-ups and TXN's pull-downs
let leg = (vp0 - vp1)/i_test
let down = (vn1 - vn0)/i_test
echo "leg_ohm = $&leg"
echo "pull_down_ohm = $&down"

* CPU time of this run
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
