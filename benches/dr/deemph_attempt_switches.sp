* output stage de-emphasis with halved data switches

* changed output stage
.include $ROOT/benches/dr/outstage_halved_switches.spice

* supplies and controls at the ss 125 C calibration of the deemph bench on the stage before
* the change. The lines are fixed here, so the deck runs at ss only.
* The legs' poly is shortened so that each leg keeps its DC resistance at these lines.
vdd VDD 0 dc {vdd}
vss VSS 0 dc 0
vcp VCP 0 dc 0.760
vcn VCN 0 dc 1.359
vcs VCS 0 dc 0.073

* range codes 28, 28 and 24
vrp0 RNGP_B0 0 dc {vdd*1}
vrp1 RNGP_B1 0 dc {vdd*1}
vrp2 RNGP_B2 0 dc {vdd*0}
vrp3 RNGP_B3 0 dc {vdd*0}
vrp4 RNGP_B4 0 dc {vdd*0}
vrn0 RNGN0 0 dc {vdd*0}
vrn1 RNGN1 0 dc {vdd*0}
vrn2 RNGN2 0 dc {vdd*1}
vrn3 RNGN3 0 dc {vdd*1}
vrn4 RNGN4 0 dc {vdd*1}
vrs0 RNGS0 0 dc {vdd*0}
vrsb0 RNGS_B0 0 dc {vdd*1}
vrs1 RNGS1 0 dc {vdd*0}
vrsb1 RNGS_B1 0 dc {vdd*1}
vrs2 RNGS2 0 dc {vdd*0}
vrsb2 RNGS_B2 0 dc {vdd*1}
vrs3 RNGS3 0 dc {vdd*1}
vrsb3 RNGS_B3 0 dc {vdd*0}
vrs4 RNGS4 0 dc {vdd*1}
vrsb4 RNGS_B4 0 dc {vdd*0}

* slot states through 100 ohm with 60 ps edges
* Four main and eight post first: six zeros, ten ones, fifteen zeros. Slices 1 to 3 then turn
* from main to post within the zeros, for one main and eleven post: eight more zeros, ten ones,
* ten zeros. Every slice then drives ones, for the full swing.
vmu mu_src 0 pwl(0p {vdd*0} 2870p {vdd*0} 2930p {vdd*1} 6870p {vdd*1} 6930p {vdd*0} 12870p {vdd*0} 12930p {vdd*1} 16870p {vdd*1} 16930p {vdd*0} 20870p {vdd*0} 20930p {vdd*1})
vmd md_src 0 pwl(0p {vdd*1} 2870p {vdd*1} 2930p {vdd*0} 6870p {vdd*0} 6930p {vdd*1} 12870p {vdd*1} 12930p {vdd*0} 16870p {vdd*0} 16930p {vdd*1} 20870p {vdd*1} 20930p {vdd*0})
vsu su_src 0 pwl(0p {vdd*0} 2870p {vdd*0} 2930p {vdd*1} 6870p {vdd*1} 6930p {vdd*0} 12870p {vdd*0} 12930p {vdd*1} 13270p {vdd*1} 13330p {vdd*0} 20870p {vdd*0} 20930p {vdd*1})
vsd sd_src 0 pwl(0p {vdd*1} 2870p {vdd*1} 2930p {vdd*0} 6870p {vdd*0} 6930p {vdd*1} 9670p {vdd*1} 9730p {vdd*0} 16870p {vdd*0} 16930p {vdd*1} 17270p {vdd*1} 17330p {vdd*0})
vpu pu_src 0 pwl(0p {vdd*0} 2870p {vdd*0} 2930p {vdd*1} 3270p {vdd*1} 3330p {vdd*0} 12870p {vdd*0} 12930p {vdd*1} 13270p {vdd*1} 13330p {vdd*0} 20870p {vdd*0} 20930p {vdd*1})
vpd pd_src 0 pwl(0p {vdd*0} 6870p {vdd*0} 6930p {vdd*1} 7270p {vdd*1} 7330p {vdd*0} 16870p {vdd*0} 16930p {vdd*1} 17270p {vdd*1} 17330p {vdd*0})
rmu mu_src mu 100
rmd md_src md 100
rsu su_src su 100
rsd sd_src sd 100
rpu pu_src pu 100
rpd pd_src pd 100

* pre-drivers, slice 0 main, slices 1 to 3 main then post, slices 4 to 11 post
xdrv0 mu md pu_p_b0 pd_p0 pu_n_b0 pd_n0 sh0 sh_b0 VDD VSS nh_predrv
xdrv1 su sd pu_p_b1 pd_p1 pu_n_b1 pd_n1 sh1 sh_b1 VDD VSS nh_predrv
xdrv2 su sd pu_p_b2 pd_p2 pu_n_b2 pd_n2 sh2 sh_b2 VDD VSS nh_predrv
xdrv3 su sd pu_p_b3 pd_p3 pu_n_b3 pd_n3 sh3 sh_b3 VDD VSS nh_predrv
xdrv4 pu pd pu_p_b4 pd_p4 pu_n_b4 pd_n4 sh4 sh_b4 VDD VSS nh_predrv
xdrv5 pu pd pu_p_b5 pd_p5 pu_n_b5 pd_n5 sh5 sh_b5 VDD VSS nh_predrv
xdrv6 pu pd pu_p_b6 pd_p6 pu_n_b6 pd_n6 sh6 sh_b6 VDD VSS nh_predrv
xdrv7 pu pd pu_p_b7 pd_p7 pu_n_b7 pd_n7 sh7 sh_b7 VDD VSS nh_predrv
xdrv8 pu pd pu_p_b8 pd_p8 pu_n_b8 pd_n8 sh8 sh_b8 VDD VSS nh_predrv
xdrv9 pu pd pu_p_b9 pd_p9 pu_n_b9 pd_n9 sh9 sh_b9 VDD VSS nh_predrv
xdrv10 pu pd pu_p_b10 pd_p10 pu_n_b10 pd_n10 sh10 sh_b10 VDD VSS nh_predrv
xdrv11 pu pd pu_p_b11 pd_p11 pu_n_b11 pd_n11 sh11 sh_b11 VDD VSS nh_predrv

* gate lines, 150 um each as in the lane
cw_pu_p_b0 pu_p_b0 VSS 22f
cw_pd_p0 pd_p0 VSS 22f
cw_pu_n_b0 pu_n_b0 VSS 22f
cw_pd_n0 pd_n0 VSS 22f
cw_sh0 sh0 VSS 22f
cw_sh_b0 sh_b0 VSS 22f
cw_pu_p_b1 pu_p_b1 VSS 22f
cw_pd_p1 pd_p1 VSS 22f
cw_pu_n_b1 pu_n_b1 VSS 22f
cw_pd_n1 pd_n1 VSS 22f
cw_sh1 sh1 VSS 22f
cw_sh_b1 sh_b1 VSS 22f
cw_pu_p_b2 pu_p_b2 VSS 22f
cw_pd_p2 pd_p2 VSS 22f
cw_pu_n_b2 pu_n_b2 VSS 22f
cw_pd_n2 pd_n2 VSS 22f
cw_sh2 sh2 VSS 22f
cw_sh_b2 sh_b2 VSS 22f
cw_pu_p_b3 pu_p_b3 VSS 22f
cw_pd_p3 pd_p3 VSS 22f
cw_pu_n_b3 pu_n_b3 VSS 22f
cw_pd_n3 pd_n3 VSS 22f
cw_sh3 sh3 VSS 22f
cw_sh_b3 sh_b3 VSS 22f
cw_pu_p_b4 pu_p_b4 VSS 22f
cw_pd_p4 pd_p4 VSS 22f
cw_pu_n_b4 pu_n_b4 VSS 22f
cw_pd_n4 pd_n4 VSS 22f
cw_sh4 sh4 VSS 22f
cw_sh_b4 sh_b4 VSS 22f
cw_pu_p_b5 pu_p_b5 VSS 22f
cw_pd_p5 pd_p5 VSS 22f
cw_pu_n_b5 pu_n_b5 VSS 22f
cw_pd_n5 pd_n5 VSS 22f
cw_sh5 sh5 VSS 22f
cw_sh_b5 sh_b5 VSS 22f
cw_pu_p_b6 pu_p_b6 VSS 22f
cw_pd_p6 pd_p6 VSS 22f
cw_pu_n_b6 pu_n_b6 VSS 22f
cw_pd_n6 pd_n6 VSS 22f
cw_sh6 sh6 VSS 22f
cw_sh_b6 sh_b6 VSS 22f
cw_pu_p_b7 pu_p_b7 VSS 22f
cw_pd_p7 pd_p7 VSS 22f
cw_pu_n_b7 pu_n_b7 VSS 22f
cw_pd_n7 pd_n7 VSS 22f
cw_sh7 sh7 VSS 22f
cw_sh_b7 sh_b7 VSS 22f
cw_pu_p_b8 pu_p_b8 VSS 22f
cw_pd_p8 pd_p8 VSS 22f
cw_pu_n_b8 pu_n_b8 VSS 22f
cw_pd_n8 pd_n8 VSS 22f
cw_sh8 sh8 VSS 22f
cw_sh_b8 sh_b8 VSS 22f
cw_pu_p_b9 pu_p_b9 VSS 22f
cw_pd_p9 pd_p9 VSS 22f
cw_pu_n_b9 pu_n_b9 VSS 22f
cw_pd_n9 pd_n9 VSS 22f
cw_sh9 sh9 VSS 22f
cw_sh_b9 sh_b9 VSS 22f
cw_pu_p_b10 pu_p_b10 VSS 22f
cw_pd_p10 pd_p10 VSS 22f
cw_pu_n_b10 pu_n_b10 VSS 22f
cw_pd_n10 pd_n10 VSS 22f
cw_sh10 sh10 VSS 22f
cw_sh_b10 sh_b10 VSS 22f
cw_pu_p_b11 pu_p_b11 VSS 22f
cw_pd_p11 pd_p11 VSS 22f
cw_pu_n_b11 pu_n_b11 VSS 22f
cw_pd_n11 pd_n11 VSS 22f
cw_sh11 sh11 VSS 22f
cw_sh_b11 sh_b11 VSS 22f

* output stage, pads and the 100 ohm far end
xstage pu_p_b0 pd_p0 pu_n_b0 pd_n0 sh0 sh_b0 pu_p_b1 pd_p1 pu_n_b1 pd_n1 sh1 sh_b1
+ pu_p_b2 pd_p2 pu_n_b2 pd_n2 sh2 sh_b2 pu_p_b3 pd_p3 pu_n_b3 pd_n3 sh3 sh_b3
+ pu_p_b4 pd_p4 pu_n_b4 pd_n4 sh4 sh_b4 pu_p_b5 pd_p5 pu_n_b5 pd_n5 sh5 sh_b5
+ pu_p_b6 pd_p6 pu_n_b6 pd_n6 sh6 sh_b6 pu_p_b7 pd_p7 pu_n_b7 pd_n7 sh7 sh_b7
+ pu_p_b8 pd_p8 pu_n_b8 pd_n8 sh8 sh_b8 pu_p_b9 pd_p9 pu_n_b9 pd_n9 sh9 sh_b9
+ pu_p_b10 pd_p10 pu_n_b10 pd_n10 sh10 sh_b10 pu_p_b11 pd_p11 pu_n_b11 pd_n11 sh11 sh_b11
+ VCP VCN VCS RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 RNGN0 RNGN1 RNGN2 RNGN3 RNGN4
+ RNGS0 RNGS1 RNGS2 RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 txp_core txn_core VDD VSS nh_outstage
xpadp TXP txp_core VDD VSS nh_pad
xpadn TXN txn_core VDD VSS nh_pad
cw_txp_core txp_core VSS 15f
cw_txn_core txn_core VSS 15f
rload TXP TXN 100

.control
save v(TXP) v(TXN)
tran 2p 23.5n 0 10p
let vd = v(TXP) - v(TXN)
let vc = (v(TXP) + v(TXN))/2
meas tran full avg vd from=23.0n to=23.2n
echo "full = $&full"

* each level is the mean over the middle half of its bit
* The run level is the seventh bit of the run that the transition bit starts.
let worst_reached = 1
let worst_error = 0
foreach k 1 2
  if $k = 1
    set tag = "4m8p"
    let main = 4
  else
    set tag = "1m11p"
    let main = 1
  end
  let edge = 2.9n + ($k - 1)*10n

  * check both crossings, because a failed measurement keeps the value of the setting before
  let t_rise = 0
  let t_fall = 0
  meas tran t_rise when vd=0 rise=$k td=1n
  meas tran t_fall when vd=0 fall=$k td=1n
  if (t_rise lt edge) or (t_rise gt edge + 1n) or (t_fall lt edge + 4n) or (t_fall gt edge + 5n)
    echo "h1_stage_deemph: no transition of setting $tag where expected"
    quit 1
  end
  let a = t_rise + 100e-12
  let b = t_rise + 300e-12
  meas tran trans_rise avg vd from=$&a to=$&b
  let a = t_rise + 500e-12
  let b = t_rise + 700e-12
  meas tran second_rise avg vd from=$&a to=$&b
  meas tran cm_second_rise avg vc from=$&a to=$&b
  let a = t_rise + 2500e-12
  let b = t_rise + 2700e-12
  meas tran run_rise avg vd from=$&a to=$&b
  meas tran cm_run_rise avg vc from=$&a to=$&b
  let a = t_fall + 100e-12
  let b = t_fall + 300e-12
  meas tran trans_fall avg vd from=$&a to=$&b
  let a = t_fall + 2500e-12
  let b = t_fall + 2700e-12
  meas tran run_fall avg vd from=$&a to=$&b
  let ratio_db = 20*log10(12/main)
  let post_db_rise = 20*log10(trans_rise/run_rise)
  let post_db_fall = 20*log10(trans_fall/run_fall)
  let reached_rise = trans_rise/full
  let reached_fall = -trans_fall/full
  let run_share = (run_rise - run_fall)/(2*full)
  let error_db = max(abs(post_db_rise - ratio_db), abs(post_db_fall - ratio_db))
  let worst_reached = min(worst_reached, min(reached_rise, reached_fall))
  let worst_error = max(worst_error, error_db)
  echo "trans_rise_$tag = $&trans_rise"
  echo "second_rise_$tag = $&second_rise"
  echo "run_rise_$tag = $&run_rise"
  echo "cm_second_rise_$tag = $&cm_second_rise"
  echo "cm_run_rise_$tag = $&cm_run_rise"
  echo "trans_fall_$tag = $&trans_fall"
  echo "run_fall_$tag = $&run_fall"
  echo "reached_rise_$tag = $&reached_rise"
  echo "reached_fall_$tag = $&reached_fall"
  echo "run_share_$tag = $&run_share"
  echo "ratio_db_$tag = $&ratio_db"
  echo "post_db_rise_$tag = $&post_db_rise"
  echo "post_db_fall_$tag = $&post_db_fall"
  echo "error_db_$tag = $&error_db"
end
echo "reached_min = $&worst_reached"
echo "error_db_max = $&worst_error"

* CPU time of this run
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
