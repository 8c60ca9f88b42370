* input common-mode range of every calibration amplifier

* supplies and bias
vdd VDD 0 {vdd}
vss VSS 0 0
ven EN 0 {vdd}
iref VDD IREF 20u
riref VDD IREF 1meg
xbias IREF EN SRC0 SRC1 SRC2 SRC3 SRC4 SNK0 SNK1 VDD VSS nh_ibias
rwin SRC4 VSS 10k

* sweep, 0 to 1 across each range
* Each amplifier runs as a follower on its own bias output, its input swept from 0.05 VDD below
* to 0.05 VDD above the tap its loop senses.
vsw sw 0 0

* vcp amplifier, 0.70 to 0.80 of VDD
bcm_vcp cm_vcp 0 v=(0.7 + 0.10*v(sw))*{vdd}
xamp_vcp cm_vcp out_vcp EN SRC0 out_vcp VDD VSS nh_zcal_amp_n

* pdcas amplifier, 0.70 to 0.80 of VDD
bcm_pdcas cm_pdcas 0 v=(0.7 + 0.10*v(sw))*{vdd}
xamp_pdcas cm_pdcas out_pdcas EN SRC1 out_pdcas VDD VSS nh_zcal_amp_n

* shcas amplifier, 0.70 to 0.80 of VDD
bcm_shcas cm_shcas 0 v=(0.7 + 0.10*v(sw))*{vdd}
xamp_shcas cm_shcas out_shcas EN SRC2 out_shcas VDD VSS nh_zcal_amp_n

* vcs amplifier, 0.53 to 0.64 of VDD
bcm_vcs cm_vcs 0 v=(0.53 + 0.11*v(sw))*{vdd}
xamp_vcs cm_vcs out_vcs EN SRC3 out_vcs VDD VSS nh_zcal_amp_n

* vcn amplifier, 0.20 to 0.30 of VDD
bcm_vcn cm_vcn 0 v=(0.2 + 0.10*v(sw))*{vdd}
xamp_vcn cm_vcn out_vcn EN SNK0 out_vcn VDD VSS nh_zcal_amp_p

* hold amplifier, 0.36 to 0.47 of VDD
bcm_hold cm_hold 0 v=(0.36 + 0.11*v(sw))*{vdd}
xamp_hold cm_hold out_hold EN SNK1 out_hold VDD VSS nh_zcal_amp_p

.control
save all @m.xamp_vcp.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xamp_vcp.xmt.msky130_fd_pr__nfet_01v8[vdsat] @m.xamp_pdcas.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xamp_pdcas.xmt.msky130_fd_pr__nfet_01v8[vdsat] @m.xamp_shcas.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xamp_shcas.xmt.msky130_fd_pr__nfet_01v8[vdsat] @m.xamp_vcs.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xamp_vcs.xmt.msky130_fd_pr__nfet_01v8[vdsat] @m.xamp_vcn.xmt.msky130_fd_pr__pfet_01v8[vds] @m.xamp_vcn.xmt.msky130_fd_pr__pfet_01v8[vdsat] @m.xamp_hold.xmt.msky130_fd_pr__pfet_01v8[vds] @m.xamp_hold.xmt.msky130_fd_pr__pfet_01v8[vdsat]
echo "progress: common-mode sweep"
dc vsw 0 1 0.02
let margin = (abs(@m.xamp_vcp.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xamp_vcp.xmt.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let worst = vecmin(margin)
let cm_lo = v(cm_vcp)[0]
let cm_hi = v(cm_vcp)[length(v(cm_vcp)) - 1]
let follow = vecmax(abs(v(out_vcp) - v(cm_vcp)))*1000
echo "vcp_cm_lo = $&cm_lo"
echo "vcp_cm_hi = $&cm_hi"
echo "vcp_tail_margin_min_mv = $&worst"
echo "vcp_follower_error_max_mv = $&follow"
let margin = (abs(@m.xamp_pdcas.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xamp_pdcas.xmt.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let worst = vecmin(margin)
let cm_lo = v(cm_pdcas)[0]
let cm_hi = v(cm_pdcas)[length(v(cm_pdcas)) - 1]
let follow = vecmax(abs(v(out_pdcas) - v(cm_pdcas)))*1000
echo "pdcas_cm_lo = $&cm_lo"
echo "pdcas_cm_hi = $&cm_hi"
echo "pdcas_tail_margin_min_mv = $&worst"
echo "pdcas_follower_error_max_mv = $&follow"
let margin = (abs(@m.xamp_shcas.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xamp_shcas.xmt.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let worst = vecmin(margin)
let cm_lo = v(cm_shcas)[0]
let cm_hi = v(cm_shcas)[length(v(cm_shcas)) - 1]
let follow = vecmax(abs(v(out_shcas) - v(cm_shcas)))*1000
echo "shcas_cm_lo = $&cm_lo"
echo "shcas_cm_hi = $&cm_hi"
echo "shcas_tail_margin_min_mv = $&worst"
echo "shcas_follower_error_max_mv = $&follow"
let margin = (abs(@m.xamp_vcs.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xamp_vcs.xmt.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let worst = vecmin(margin)
let cm_lo = v(cm_vcs)[0]
let cm_hi = v(cm_vcs)[length(v(cm_vcs)) - 1]
let follow = vecmax(abs(v(out_vcs) - v(cm_vcs)))*1000
echo "vcs_cm_lo = $&cm_lo"
echo "vcs_cm_hi = $&cm_hi"
echo "vcs_tail_margin_min_mv = $&worst"
echo "vcs_follower_error_max_mv = $&follow"
let margin = (abs(@m.xamp_vcn.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp_vcn.xmt.msky130_fd_pr__pfet_01v8[vdsat]))*1000
let worst = vecmin(margin)
let cm_lo = v(cm_vcn)[0]
let cm_hi = v(cm_vcn)[length(v(cm_vcn)) - 1]
let follow = vecmax(abs(v(out_vcn) - v(cm_vcn)))*1000
echo "vcn_cm_lo = $&cm_lo"
echo "vcn_cm_hi = $&cm_hi"
echo "vcn_tail_margin_min_mv = $&worst"
echo "vcn_follower_error_max_mv = $&follow"
let margin = (abs(@m.xamp_hold.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp_hold.xmt.msky130_fd_pr__pfet_01v8[vdsat]))*1000
let worst = vecmin(margin)
let cm_lo = v(cm_hold)[0]
let cm_hi = v(cm_hold)[length(v(cm_hold)) - 1]
let follow = vecmax(abs(v(out_hold) - v(cm_hold)))*1000
echo "hold_cm_lo = $&cm_lo"
echo "hold_cm_hi = $&cm_hi"
echo "hold_tail_margin_min_mv = $&worst"
echo "hold_follower_error_max_mv = $&follow"
.endc
