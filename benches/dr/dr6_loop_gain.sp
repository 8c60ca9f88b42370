* loop gain of every calibration loop

* calibration with its amplifier inputs brought out
* Two identical copies carry the voltage and the current injection of each probe, so that one
* ac run gives both halves of the double-injection loop gain.
.subckt h2_zcal_probed CAL_EN RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 RNGS0 RNGS1 RNGS2 RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 WSEL0 WSEL1 IREF RCAL VCP VCN VCS WLO WHI px_vcp px_pdcas pdc px_vcn pdr px_shcas shc px_vcs sht px_hold shb VDD VSS

* bias and references
xbias IREF CAL_EN ib_vcp ib_pdcas ib_shcas ib_vcs ib_win ib_vcn ib_hold VDD VSS nh_ibias
xref ref75 ref58 ref42 ref25 VDD VSS nh_zcal_ref

* replica stacks
xrep CAL_EN vcpa VCP VCN vcsa VCS pdcas shcas shsink RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 RNGS0 RNGS1 RNGS2 RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 RCAL pdc pdr shc sht shb shtref shbref VDD VSS nh_zcal_replica

* pull-up loop
xampp px_vcp ref75 CAL_EN ib_vcp vcpa VDD VSS nh_zcal_amp_n

* pull-down loop and its cascode
xampd ref75 px_pdcas CAL_EN ib_pdcas pdcas VDD VSS nh_zcal_amp_n
xampn px_vcn ref25 CAL_EN ib_vcn VCN VDD VSS nh_zcal_amp_p

* shunt loop, its cascode and the lower-end hold
xampc ref75 px_shcas CAL_EN ib_shcas shcas VDD VSS nh_zcal_amp_n
xamps shtref px_vcs CAL_EN ib_vcs vcsa VDD VSS nh_zcal_amp_n
xamph shbref px_hold CAL_EN ib_hold shsink VDD VSS nh_zcal_amp_p

* window comparator
xwin vcpa VCN vcsa WSEL0 WSEL1 CAL_EN ib_win WLO WHI VDD VSS nh_zcal_window

* wire loads
cw_ref75 ref75 VSS 30f ; 200 um, divider to three amplifiers
cw_ref58 ref58 VSS 15f ; 100 um
cw_ref42 ref42 VSS 15f ; 100 um
cw_ref25 ref25 VSS 15f ; 100 um
cw_shtref shtref VSS 15f ; 100 um, replica block to its amplifier
cw_shbref shbref VSS 15f ; 100 um
cw_pdc pdc VSS 15f ; 100 um, stack to its amplifier
cw_pdr pdr VSS 15f ; 100 um
cw_shc shc VSS 15f ; 100 um
cw_sht sht VSS 15f ; 100 um
cw_shb shb VSS 15f ; 100 um
cw_pdcas pdcas VSS 15f ; 100 um, amplifier to its cascode
cw_shcas shcas VSS 15f ; 100 um
cw_shsink shsink VSS 15f ; 100 um
cw_ib_vcp ib_vcp VSS 15f ; 100 um, bias to each amplifier
cw_ib_pdcas ib_pdcas VSS 15f ; 100 um
cw_ib_shcas ib_shcas VSS 15f ; 100 um
cw_ib_vcs ib_vcs VSS 15f ; 100 um
cw_ib_vcn ib_vcn VSS 15f ; 100 um
cw_ib_hold ib_hold VSS 15f ; 100 um
cw_ib_win ib_win VSS 15f ; 100 um
cw_rcal RCAL VSS 15f ; 100 um to the pad
cw_vcpa vcpa VSS 30f ; 200 um, amplifier to replicas and window
cw_vcn VCN VSS 30f ; 200 um
cw_vcsa vcsa VSS 30f ; 200 um

.ends h2_zcal_probed

* supplies, enable and window select
vdd VDD 0 {vdd}
vss VSS 0 0
ven CAL_EN 0 {vdd}
vws0 WSEL0 0 0
vws1 WSEL1 0 0

* range bits, set from the control section
vrp0 RNGP_B0 0 0
vrp1 RNGP_B1 0 0
vrp2 RNGP_B2 0 0
vrp3 RNGP_B3 0 0
vrp4 RNGP_B4 0 0
vrn0 RNGN0 0 0
vrn1 RNGN1 0 0
vrn2 RNGN2 0 0
vrn3 RNGN3 0 0
vrn4 RNGN4 0 0
vrs0 RNGS0 0 0
vrs1 RNGS1 0 0
vrs2 RNGS2 0 0
vrs3 RNGS3 0 0
vrs4 RNGS4 0 0
vrsb0 RNGS_B0 0 0
vrsb1 RNGS_B1 0 0
vrsb2 RNGS_B2 0 0
vrsb3 RNGS_B3 0 0
vrsb4 RNGS_B4 0 0

vshmid shmid 0 {vdd*7/12}

* copy a: reference current, RCAL pad and slice loads
irefa VDD IREF_a 20u
rirefa VDD IREF_a 1meg
xpada RCAL_PAD_a RCAL_a VDD VSS nh_pad
rcala RCAL_PAD_a 0 1.8k
xlpa VDD VCP_a VDD VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 m=24
xlna VSS VCN_a VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=24
xlsa shmid VCS_a shmid shmid sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 m=12
cw_vcp_a VCP_a VSS 60f
cw_vcn_a VCN_a VSS 60f
cw_vcs_a VCS_a VSS 60f

xzcala CAL_EN RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 RNGS0
+ RNGS1 RNGS2 RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 WSEL0 WSEL1 IREF_a
+ RCAL_a VCP_a VCN_a VCS_a WLO_a WHI_a px_vcp_a px_pdcas_a pdc_a px_vcn_a pdr_a px_shcas_a shc_a px_vcs_a sht_a px_hold_a shb_a VDD VSS h2_zcal_probed
vinja_vcp px_vcp_a RCAL_a dc 0 ac 0
iinja_vcp 0 px_vcp_a dc 0 ac 0
vinja_pdcas px_pdcas_a pdc_a dc 0 ac 0
iinja_pdcas 0 px_pdcas_a dc 0 ac 0
vinja_vcn px_vcn_a pdr_a dc 0 ac 0
iinja_vcn 0 px_vcn_a dc 0 ac 0
vinja_shcas px_shcas_a shc_a dc 0 ac 0
iinja_shcas 0 px_shcas_a dc 0 ac 0
vinja_vcs px_vcs_a sht_a dc 0 ac 0
iinja_vcs 0 px_vcs_a dc 0 ac 0
vinja_hold px_hold_a shb_a dc 0 ac 0
iinja_hold 0 px_hold_a dc 0 ac 0

* copy b: reference current, RCAL pad and slice loads
irefb VDD IREF_b 20u
rirefb VDD IREF_b 1meg
xpadb RCAL_PAD_b RCAL_b VDD VSS nh_pad
rcalb RCAL_PAD_b 0 1.8k
xlpb VDD VCP_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 m=24
xlnb VSS VCN_b VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=24
xlsb shmid VCS_b shmid shmid sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 m=12
cw_vcp_b VCP_b VSS 60f
cw_vcn_b VCN_b VSS 60f
cw_vcs_b VCS_b VSS 60f

xzcalb CAL_EN RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 RNGS0
+ RNGS1 RNGS2 RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 WSEL0 WSEL1 IREF_b
+ RCAL_b VCP_b VCN_b VCS_b WLO_b WHI_b px_vcp_b px_pdcas_b pdc_b px_vcn_b pdr_b px_shcas_b shc_b px_vcs_b sht_b px_hold_b shb_b VDD VSS h2_zcal_probed
vinjb_vcp px_vcp_b RCAL_b dc 0 ac 0
iinjb_vcp 0 px_vcp_b dc 0 ac 0
vinjb_pdcas px_pdcas_b pdc_b dc 0 ac 0
iinjb_pdcas 0 px_pdcas_b dc 0 ac 0
vinjb_vcn px_vcn_b pdr_b dc 0 ac 0
iinjb_vcn 0 px_vcn_b dc 0 ac 0
vinjb_shcas px_shcas_b shc_b dc 0 ac 0
iinjb_shcas 0 px_shcas_b dc 0 ac 0
vinjb_vcs px_vcs_b sht_b dc 0 ac 0
iinjb_vcs 0 px_vcs_b dc 0 ac 0
vinjb_hold px_hold_b shb_b dc 0 ac 0
iinjb_hold 0 px_hold_b dc 0 ac 0

.options method=gear

.control
op
let t = v(VDD)
set vdd_now = "$&t"
echo "progress: code search"
set code_p = 16
set code_n = 16
set code_s = 16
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
  let t = v(WLO_a) gt $vdd_now/2
  set lo_p = "$&t"
  let t = v(WHI_a) gt $vdd_now/2
  set hi_p = "$&t"
  alter vws0 dc = 1*$vdd_now
  alter vws1 dc = 0*$vdd_now
  op
  let t = v(WLO_a) gt $vdd_now/2
  set lo_n = "$&t"
  let t = v(WHI_a) gt $vdd_now/2
  set hi_n = "$&t"
  alter vws0 dc = 0*$vdd_now
  alter vws1 dc = 1*$vdd_now
  op
  let t = v(WLO_a) gt $vdd_now/2
  set lo_s = "$&t"
  let t = v(WHI_a) gt $vdd_now/2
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
alter vws0 dc = 0
alter vws1 dc = 0
echo "code_p = $code_p"
echo "code_n = $code_n"
echo "code_s = $code_s"
echo "progress: loop gain at the codes found"
op
alter vinja_vcp acmag = 1
alter iinjb_vcp acmag = 1
ac dec 10 100 1g
alter vinja_vcp acmag = 0
alter iinjb_vcp acmag = 0
let vv = v(px_vcp_a)
let iv = i(vinja_vcp)
let vi = v(px_vcp_b)
let ii = i(vinjb_vcp)
let t = -1/(1-1/(2*(iv*vi - vv*ii) + vv + ii))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac dcg find tdb at=100
meas ac fu when tdb=0
meas ac ph find tph when tdb=0
let pm = 180 + ph
let fu_mhz = fu/1e6
echo "vcp_found_gain_db = $&dcg"
echo "vcp_found_fu_mhz = $&fu_mhz"
echo "vcp_found_pm_deg = $&pm"
alter vinja_pdcas acmag = 1
alter iinjb_pdcas acmag = 1
ac dec 10 100 1g
alter vinja_pdcas acmag = 0
alter iinjb_pdcas acmag = 0
let vv = v(px_pdcas_a)
let iv = i(vinja_pdcas)
let vi = v(px_pdcas_b)
let ii = i(vinjb_pdcas)
let t = -1/(1-1/(2*(iv*vi - vv*ii) + vv + ii))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac dcg find tdb at=100
meas ac fu when tdb=0
meas ac ph find tph when tdb=0
let pm = 180 + ph
let fu_mhz = fu/1e6
echo "pdcas_found_gain_db = $&dcg"
echo "pdcas_found_fu_mhz = $&fu_mhz"
echo "pdcas_found_pm_deg = $&pm"
alter vinja_vcn acmag = 1
alter iinjb_vcn acmag = 1
ac dec 10 100 1g
alter vinja_vcn acmag = 0
alter iinjb_vcn acmag = 0
let vv = v(px_vcn_a)
let iv = i(vinja_vcn)
let vi = v(px_vcn_b)
let ii = i(vinjb_vcn)
let t = -1/(1-1/(2*(iv*vi - vv*ii) + vv + ii))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac dcg find tdb at=100
meas ac fu when tdb=0
meas ac ph find tph when tdb=0
let pm = 180 + ph
let fu_mhz = fu/1e6
echo "vcn_found_gain_db = $&dcg"
echo "vcn_found_fu_mhz = $&fu_mhz"
echo "vcn_found_pm_deg = $&pm"
alter vinja_shcas acmag = 1
alter iinjb_shcas acmag = 1
ac dec 10 100 1g
alter vinja_shcas acmag = 0
alter iinjb_shcas acmag = 0
let vv = v(px_shcas_a)
let iv = i(vinja_shcas)
let vi = v(px_shcas_b)
let ii = i(vinjb_shcas)
let t = -1/(1-1/(2*(iv*vi - vv*ii) + vv + ii))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac dcg find tdb at=100
meas ac fu when tdb=0
meas ac ph find tph when tdb=0
let pm = 180 + ph
let fu_mhz = fu/1e6
echo "shcas_found_gain_db = $&dcg"
echo "shcas_found_fu_mhz = $&fu_mhz"
echo "shcas_found_pm_deg = $&pm"
alter vinja_vcs acmag = 1
alter iinjb_vcs acmag = 1
ac dec 10 100 1g
alter vinja_vcs acmag = 0
alter iinjb_vcs acmag = 0
let vv = v(px_vcs_a)
let iv = i(vinja_vcs)
let vi = v(px_vcs_b)
let ii = i(vinjb_vcs)
let t = -1/(1-1/(2*(iv*vi - vv*ii) + vv + ii))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac dcg find tdb at=100
meas ac fu when tdb=0
meas ac ph find tph when tdb=0
let pm = 180 + ph
let fu_mhz = fu/1e6
echo "vcs_found_gain_db = $&dcg"
echo "vcs_found_fu_mhz = $&fu_mhz"
echo "vcs_found_pm_deg = $&pm"
alter vinja_hold acmag = 1
alter iinjb_hold acmag = 1
ac dec 10 100 1g
alter vinja_hold acmag = 0
alter iinjb_hold acmag = 0
let vv = v(px_hold_a)
let iv = i(vinja_hold)
let vi = v(px_hold_b)
let ii = i(vinjb_hold)
let t = -1/(1-1/(2*(iv*vi - vv*ii) + vv + ii))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac dcg find tdb at=100
meas ac fu when tdb=0
meas ac ph find tph when tdb=0
let pm = 180 + ph
let fu_mhz = fu/1e6
echo "hold_found_gain_db = $&dcg"
echo "hold_found_fu_mhz = $&fu_mhz"
echo "hold_found_pm_deg = $&pm"
* one code further into the window for every line
let t = $code_p + ($code_p gt 16) - ($code_p lt 16)
set code_p = "$&t"
let t = $code_n + ($code_n gt 16) - ($code_n lt 16)
set code_n = "$&t"
let t = $code_s + ($code_s gt 16) - ($code_s lt 16)
set code_s = "$&t"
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
echo "code_p_inner = $code_p"
echo "code_n_inner = $code_n"
echo "code_s_inner = $code_s"
echo "progress: loop gain one code further in"
op
alter vinja_vcp acmag = 1
alter iinjb_vcp acmag = 1
ac dec 10 100 1g
alter vinja_vcp acmag = 0
alter iinjb_vcp acmag = 0
let vv = v(px_vcp_a)
let iv = i(vinja_vcp)
let vi = v(px_vcp_b)
let ii = i(vinjb_vcp)
let t = -1/(1-1/(2*(iv*vi - vv*ii) + vv + ii))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac dcg find tdb at=100
meas ac fu when tdb=0
meas ac ph find tph when tdb=0
let pm = 180 + ph
let fu_mhz = fu/1e6
echo "vcp_inner_gain_db = $&dcg"
echo "vcp_inner_fu_mhz = $&fu_mhz"
echo "vcp_inner_pm_deg = $&pm"
alter vinja_pdcas acmag = 1
alter iinjb_pdcas acmag = 1
ac dec 10 100 1g
alter vinja_pdcas acmag = 0
alter iinjb_pdcas acmag = 0
let vv = v(px_pdcas_a)
let iv = i(vinja_pdcas)
let vi = v(px_pdcas_b)
let ii = i(vinjb_pdcas)
let t = -1/(1-1/(2*(iv*vi - vv*ii) + vv + ii))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac dcg find tdb at=100
meas ac fu when tdb=0
meas ac ph find tph when tdb=0
let pm = 180 + ph
let fu_mhz = fu/1e6
echo "pdcas_inner_gain_db = $&dcg"
echo "pdcas_inner_fu_mhz = $&fu_mhz"
echo "pdcas_inner_pm_deg = $&pm"
alter vinja_vcn acmag = 1
alter iinjb_vcn acmag = 1
ac dec 10 100 1g
alter vinja_vcn acmag = 0
alter iinjb_vcn acmag = 0
let vv = v(px_vcn_a)
let iv = i(vinja_vcn)
let vi = v(px_vcn_b)
let ii = i(vinjb_vcn)
let t = -1/(1-1/(2*(iv*vi - vv*ii) + vv + ii))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac dcg find tdb at=100
meas ac fu when tdb=0
meas ac ph find tph when tdb=0
let pm = 180 + ph
let fu_mhz = fu/1e6
echo "vcn_inner_gain_db = $&dcg"
echo "vcn_inner_fu_mhz = $&fu_mhz"
echo "vcn_inner_pm_deg = $&pm"
alter vinja_shcas acmag = 1
alter iinjb_shcas acmag = 1
ac dec 10 100 1g
alter vinja_shcas acmag = 0
alter iinjb_shcas acmag = 0
let vv = v(px_shcas_a)
let iv = i(vinja_shcas)
let vi = v(px_shcas_b)
let ii = i(vinjb_shcas)
let t = -1/(1-1/(2*(iv*vi - vv*ii) + vv + ii))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac dcg find tdb at=100
meas ac fu when tdb=0
meas ac ph find tph when tdb=0
let pm = 180 + ph
let fu_mhz = fu/1e6
echo "shcas_inner_gain_db = $&dcg"
echo "shcas_inner_fu_mhz = $&fu_mhz"
echo "shcas_inner_pm_deg = $&pm"
alter vinja_vcs acmag = 1
alter iinjb_vcs acmag = 1
ac dec 10 100 1g
alter vinja_vcs acmag = 0
alter iinjb_vcs acmag = 0
let vv = v(px_vcs_a)
let iv = i(vinja_vcs)
let vi = v(px_vcs_b)
let ii = i(vinjb_vcs)
let t = -1/(1-1/(2*(iv*vi - vv*ii) + vv + ii))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac dcg find tdb at=100
meas ac fu when tdb=0
meas ac ph find tph when tdb=0
let pm = 180 + ph
let fu_mhz = fu/1e6
echo "vcs_inner_gain_db = $&dcg"
echo "vcs_inner_fu_mhz = $&fu_mhz"
echo "vcs_inner_pm_deg = $&pm"
alter vinja_hold acmag = 1
alter iinjb_hold acmag = 1
ac dec 10 100 1g
alter vinja_hold acmag = 0
alter iinjb_hold acmag = 0
let vv = v(px_hold_a)
let iv = i(vinja_hold)
let vi = v(px_hold_b)
let ii = i(vinjb_hold)
let t = -1/(1-1/(2*(iv*vi - vv*ii) + vv + ii))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac dcg find tdb at=100
meas ac fu when tdb=0
meas ac ph find tph when tdb=0
let pm = 180 + ph
let fu_mhz = fu/1e6
echo "hold_inner_gain_db = $&dcg"
echo "hold_inner_fu_mhz = $&fu_mhz"
echo "hold_inner_pm_deg = $&pm"
.endc
