* window bits against range code in one transient
.include $ROOT/spice/nh_zcal.spice

.param rcal=1.8k
.param rngp=16 rngn=16 rngs=16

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

* enable at 1 us and window select
ven CAL_EN 0 pwl(0 0 1u 0 1.02u {vdd})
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

.options method=gear reltol=1e-4 klu

.control
* settle times
* A code is read once its line has moved by less than 1 mV and neither window bit has toggled over
* the last microsecond. A read that fails the check runs on by 2 us, up to four times, and one
* whose bits still toggle is printed as unsettled.
set settle = 4u
set jump_settle = 8u
set enable_settle = 6.5u
set extra = 2u
set extensions_max = 4
set line_mv = 1

* start at mid-scale on the pull-up line
save vcp vcn vcs WLO WHI VDD
set code_p = 16
set code_n = 16
set code_s = 16
set line = 0
set node = vcp
set cur_p = 16
set cur_n = 16
set cur_s = 16
set code = 16
set lowest = 16
set highest = 16
set steps = 0
set walking = 1
set running = 1
set reads = 0
set extended = 0
set unsettled = 0

* settle from enable with every code at mid-scale
echo "progress: line 0 from enable, codes 16 16 16"
let t = 1u + $enable_settle
set target = "$&t"
set stepped = 1u
stop when time = $target
tran 5n 2m 0 200n
let vdd_now = v(VDD)[length(time) - 1]

while $running > 0
  * check the last microsecond, and run on while the line or a bit still moves
  set extensions = 0
  set checking = 1
  while $checking > 0
    let now = time[length(time) - 1]
    if now lt $target - 1p
      echo "zcal_windows: the transient stopped at $&now, short of $target"
      quit 1
    end
    let from = now - 1u
    meas tran line_pp pp v($node) from=$&from to=$&now
    meas tran wlo_max max v(WLO) from=$&from to=$&now
    meas tran wlo_min min v(WLO) from=$&from to=$&now
    meas tran whi_max max v(WHI) from=$&from to=$&now
    meas tran whi_min min v(WHI) from=$&from to=$&now
    let half = vdd_now/2
    let toggled = ((wlo_max gt half) ne (wlo_min gt half)) + ((whi_max gt half) ne (whi_min gt half))
    let moving = line_pp*1000 gt $line_mv
    let t = ((toggled + moving) gt 0)*($extensions lt $extensions_max)
    if t > 0
      let t = $extensions + 1
      set extensions = "$&t"
      let t = now + $extra
      set target = "$&t"
      stop when time = $target
      resume
    else
      set checking = 0
    end
  end

  * read the window bits and the line at the end of the settle
  * The read vectors must not be named after a saved node, because a let over wlo would
  * replace that node's waveform in the transient's plot.
  let last = length(time) - 1
  let bit_lo = v(WLO)[last] gt half
  let bit_hi = v(WHI)[last] gt half
  let vc = v($node)[last]
  echo "window $line $code $&bit_lo $&bit_hi $&vc"
  let t = $reads + 1
  set reads = "$&t"
  let t = $extended + ($extensions gt 0)
  set extended = "$&t"
  if toggled > 0
    let t = $unsettled + 1
    set unsettled = "$&t"
    let pp_mv = line_pp*1000
    echo "unsettled $line $code $&pp_mv"
  end
  if moving > 0
    let pp_mv = line_pp*1000
    echo "creeping $line $code $&pp_mv"
  end

  * measure the time from the step to the line's last excursion of 1 mV and to the last bit flip
  let after = time gt $stepped
  let off = abs(v($node) - vc) gt 1m
  let line_us = max(0, vecmax(time*off*after) - $stepped)*1e6
  let flips = ((v(WLO) gt half) ne bit_lo) + ((v(WHI) gt half) ne bit_hi)
  let bits_us = max(0, vecmax(time*(flips gt 0)*after) - $stepped)*1e6
  echo "settle $line $code $&line_us $&bits_us"

  * walk from mid-scale as the sequencer does, up on WHI and down on WLO
  set next = -1
  if $walking > 0
    let step = bit_hi*(1 - bit_lo)*($code lt 31) - bit_lo*(1 - bit_hi)*($code gt 0)
    let t = $steps + 1
    set steps = "$&t"
    let t = abs(step)*($steps lt 40)
    if t > 0
      let t = $code + step
      set next = "$&t"
    else
      set walking = 0
      if $line eq 0
        set code_p = $code
      end
      if $line eq 1
        set code_n = $code
      end
      if $line eq 2
        set code_s = $code
      end
    end
  end

  * sweep the codes the walk did not reach, on from its end, then from the other end
  if $walking eq 0
    let t = ($code eq $highest)*($highest lt 31)*($highest + 2)
    let t = t + (t eq 0)*($lowest gt 0)*$lowest
    let t = t + (t eq 0)*($highest lt 31)*($highest + 2)
    let t = t - 1
    set next = "$&t"
  end

  * step the code, or go to the next line with this one at its found code
  if $next ge 0
    let t = abs($next - $code) gt 1
    set jumped = "$&t"
    set code = $next
    let t = min($lowest, $code)
    set lowest = "$&t"
    let t = max($highest, $code)
    set highest = "$&t"
    if $line eq 0
      set cur_p = $code
    end
    if $line eq 1
      set cur_n = $code
    end
    if $line eq 2
      set cur_s = $code
    end
    let t = now + $settle + $jumped*($jump_settle - $settle)
  else
    set cur_p = $code_p
    set cur_n = $code_n
    set cur_s = $code_s
    let t = $line + 1
    set line = "$&t"
    set running = 0
    if $line lt 3
      set running = 1
      echo "progress: line $line, codes $code_p $code_n $code_s"
    end
    let level = ($line eq 1)*vdd_now
    alter vws0 dc = $&level
    let level = ($line eq 2)*vdd_now
    alter vws1 dc = $&level
    if $line eq 1
      set node = vcn
    end
    if $line eq 2
      set node = vcs
    end
    set code = 16
    set lowest = 16
    set highest = 16
    set steps = 0
    set walking = 1
    let t = now + $jump_settle
  end
  if $running > 0
    set target = "$&t"

    * set the range bits of the three codes, the pull-up and shunt bits also inverted
    set bit = 0
    set weight = 1
    while $bit lt 5
      let b = floor($cur_p/$weight) - 2*floor($cur_p/(2*$weight))
      let level = vdd_now*(1 - b)
      alter vrp$bit dc = $&level
      let b = floor($cur_n/$weight) - 2*floor($cur_n/(2*$weight))
      let level = vdd_now*b
      alter vrn$bit dc = $&level
      let b = floor($cur_s/$weight) - 2*floor($cur_s/(2*$weight))
      let level = vdd_now*b
      alter vrs$bit dc = $&level
      let level = vdd_now*(1 - b)
      alter vrsb$bit dc = $&level
      let t2 = $bit + 1
      set bit = "$&t2"
      let t2 = 2*$weight
      set weight = "$&t2"
    end
    set stepped = "$&now"
    stop when time = $target
    resume
  end
end
* print the found codes and the read counts
echo "code_p = $code_p"
echo "code_n = $code_n"
echo "code_s = $code_s"
echo "reads = $reads"
echo "extended_reads = $extended"
echo "unsettled_reads = $unsettled"
let t = time[length(time) - 1]*1e6
echo "simulated_us = $&t"

* CPU time of this run
shell sh $ROOT/benches/cpu_seconds.sh
.endc
