* gate-line skew at the legs
.include $ROOT/spice/nh_slice.spice

.param vcp_dc=0.94 vcn_dc=1.22 vcs_dc=0.35 rngp=16 rngn=15 rngs=15

* supplies
vdd VDD 0 {vdd}
vss VSS 0 0

* leaf clock through 50 ohm, first rising edge at 1 ns
vck ck_src 0 pulse(0 {vdd} 975p 50p 50p 350p 800p)
vckb ckb_src 0 pulse({vdd} 0 975p 50p 50p 350p 800p)
rck ck_src ck 50
rckb ckb_src ckb 50
cw_ck ck 0 45f ; 300 um, leaf to four slices
cw_ckb ckb 0 45f ; 300 um

* main cursor taps, each bit 100 ps after the clock edge that opens its slot latch
vev ev_unit 0 pwl(0 0 1500p 0 1550p 1 3100p 1 3150p 0 3900p 0 3950p 1 4700p 1 4750p 0 5500p 0
+ 5550p 1 6300p 1 6350p 0 8700p 0 8750p 1 11100p 1 11150p 0)
vevb evb_unit 0 pwl(0 1 1500p 1 1550p 0 3100p 0 3150p 1 3900p 1 3950p 0 4700p 0 4750p 1 5500p 1
+ 5550p 0 6300p 0 6350p 1 8700p 1 8750p 0 11100p 0 11150p 1)
vod od_unit 0 pwl(0 0 2700p 0 2750p 1 3500p 1 3550p 0 5100p 0 5150p 1 7500p 1 7550p 0 8300p 0
+ 8350p 1 9100p 1 9150p 0 10700p 0 10750p 1 11500p 1 11550p 0)
vodb odb_unit 0 pwl(0 1 2700p 1 2750p 0 3500p 0 3550p 1 5100p 1 5150p 0 7500p 0 7550p 1 8300p 1
+ 8350p 0 9100p 0 9150p 1 10700p 1 10750p 0 11500p 0 11550p 1)
eev ev_src 0 ev_unit 0 {vdd}
eevb evb_src 0 evb_unit 0 {vdd}
eod od_src 0 od_unit 0 {vdd}
eodb odb_src 0 odb_unit 0 {vdd}
rev ev_src main_e 50
revb evb_src main_eb 50
rod od_src main_o 50
rodb odb_src main_ob 50
cw_main_e main_e 0 60f ; 400 um to twelve slices
cw_main_eb main_eb 0 60f ; 400 um
cw_main_o main_o 0 60f ; 400 um to twelve slices
cw_main_ob main_ob 0 60f ; 400 um

* one main slice, pre and post taps idle
xslice 0 VDD main_e main_eb 0 VDD 0 VDD main_o main_ob 0 VDD VDD 0 ck ckb
+ pu_p_b pd_p pu_n_b pd_n sh sh_b VDD 0 nh_slice

* gate lines to the output stage
cw_pu_p_b pu_p_b 0 22f ; 150 um to the output stage
cw_pd_p pd_p 0 22f ; 150 um to the output stage
cw_pu_n_b pu_n_b 0 22f ; 150 um to the output stage
cw_pd_n pd_n 0 22f ; 150 um to the output stage
cw_sh sh 0 22f ; 150 um to the output stage
cw_sh_b sh_b 0 22f ; 150 um to the output stage

* control voltages and range codes of a settled typical calibration
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1))}
vcp vcp 0 {vcp_dc}
vcn vcn 0 {vcn_dc}
vcs vcs 0 {vcs_dc}
vrp0 rngp_b0 0 {vdd*(1-bit(rngp, 0))}
vrp1 rngp_b1 0 {vdd*(1-bit(rngp, 1))}
vrp2 rngp_b2 0 {vdd*(1-bit(rngp, 2))}
vrp3 rngp_b3 0 {vdd*(1-bit(rngp, 3))}
vrp4 rngp_b4 0 {vdd*(1-bit(rngp, 4))}
vrn0 rngn0 0 {vdd*bit(rngn, 0)}
vrn1 rngn1 0 {vdd*bit(rngn, 1)}
vrn2 rngn2 0 {vdd*bit(rngn, 2)}
vrn3 rngn3 0 {vdd*bit(rngn, 3)}
vrn4 rngn4 0 {vdd*bit(rngn, 4)}
vrs0 rngs0 0 {vdd*bit(rngs, 0)}
vrs1 rngs1 0 {vdd*bit(rngs, 1)}
vrs2 rngs2 0 {vdd*bit(rngs, 2)}
vrs3 rngs3 0 {vdd*bit(rngs, 3)}
vrs4 rngs4 0 {vdd*bit(rngs, 4)}
vrsb0 rngs_b0 0 {vdd*(1-bit(rngs, 0))}
vrsb1 rngs_b1 0 {vdd*(1-bit(rngs, 1))}
vrsb2 rngs_b2 0 {vdd*(1-bit(rngs, 2))}
vrsb3 rngs_b3 0 {vdd*(1-bit(rngs, 3))}
vrsb4 rngs_b4 0 {vdd*(1-bit(rngs, 4))}

* this slice's five legs of the output stage
xpup txp pu_p_b vcp rngp_b0 rngp_b1 rngp_b2 rngp_b3 rngp_b4 VDD 0 nh_outstage_leg_pu
xpdp txp pd_p vcn rngn0 rngn1 rngn2 rngn3 rngn4 VDD 0 nh_outstage_leg_pd
xpun txn pu_n_b vcp rngp_b0 rngp_b1 rngp_b2 rngp_b3 rngp_b4 VDD 0 nh_outstage_leg_pu
xpdn txn pd_n vcn rngn0 rngn1 rngn2 rngn3 rngn4 VDD 0 nh_outstage_leg_pd
xsh txp txn sh sh_b vcs rngs0 rngs1 rngs2 rngs3 rngs4 rngs_b0 rngs_b1 rngs_b2 rngs_b3 rngs_b4
+ VDD 0 nh_outstage_leg_sh

* The other eleven slices and the channel hold each pad near mid-rail, so each pad
* sees 50 ohm to VDD/2, its own pad and the 2.4 pF of idle legs as a bench load.
vmid mid 0 {vdd/2}
rtp txp mid 50
rtn txn mid 50
cpadp txp 0 2.6p
cpadn txn 0 2.6p

.control
* expected mux output, one bit a UI from the first rising edge
compose bits values 0 0 1 0 1 1 0 0 1 0 0 1 1 1 0 1 0 0 0 1 1 0 1 0 1 1 0 0
let count = length(bits)
let first = 1n
let ui = 400p

save v(VDD) v(ck) v(pu_p_b) v(pd_p) v(pu_n_b) v(pd_n) v(sh) v(sh_b) v(xslice.up) v(xslice.dn)
tran 2p 12.4n
echo "progress: transient done, measuring"

* vectors for the crossings
let vsup = vecmax(v(VDD))
let half = vsup/2
let n = length(time)
let ta = time[0,n-2]
let tb = time[1,n-1]
let dt = tb - ta

* clock edge that passes each UI to the mux output
let ca = v(ck)[0,n-2]
let cb = v(ck)[1,n-1]
let ckx = ((ca lt half) and (cb ge half)) or ((ca ge half) and (cb lt half))
let ckt = ta + (half - ca)*dt/(cb - ca + (cb eq ca))
let tclk = unitvec(count)
let u = 0
while u < count
let ideal = first + u*ui
let m = ckx*(ckt gt ideal - 100p)*(ckt lt ideal + 100p)
let tclk[u] = vecmin(m*ckt + (1 - m))
let u = u + 1
end

* 50 % crossing of every gate line after each clock edge
foreach line pu_p_b pd_p pu_n_b pd_n
let la = v({$line})[0,n-2]
let lb = v({$line})[1,n-1]
let x = ((la lt half) and (lb ge half)) or ((la ge half) and (lb lt half))
let t50 = ta + (half - la)*dt/(lb - la + (lb eq la))
let t_{$line} = unitvec(count)
let u = 0
while u < count
let m = x*(t50 gt tclk[u])*(t50 lt tclk[u] + ui)
let t_{$line}[u] = vecmin(m*t50 + (1 - m))
let u = u + 1
end
end

* pull-up line minus pull-down line, turn-on and turn-off, both data directions
let on_up = 0
let off_up = 0
let on_down = 0
let off_down = 0
let n_up = 0
let n_down = 0
let worst = 0
let missing = 0
let delay = 0
let u = 1
while u < count
if bits[u] ne bits[u - 1]
let a = t_pu_p_b[u]
let b = t_pd_n[u]
let c = t_pu_n_b[u]
let d = t_pd_p[u]
if vecmax(a + b + c + d) > 1
let missing = missing + 1
else
if bits[u] > 0.5
let on = a - b
let off = c - d
let on_up = on_up + on
let off_up = off_up + off
let n_up = n_up + 1
else
let on = c - d
let off = a - b
let on_down = on_down + on
let off_down = off_down + off
let n_down = n_down + 1
end
if abs(on) > worst
let worst = abs(on)
end
if abs(off) > worst
let worst = abs(off)
end
let late = a
if b > late
let late = b
end
if c > late
let late = c
end
if d > late
let late = d
end
if late - tclk[u] > delay
let delay = late - tclk[u]
end
end
end
let u = u + 1
end
let skew_turn_on_up_ps = on_up/n_up*1e12
let skew_turn_off_up_ps = off_up/n_up*1e12
let skew_turn_on_down_ps = on_down/n_down*1e12
let skew_turn_off_down_ps = off_down/n_down*1e12
let skew_worst_ps = worst*1e12
let clock_to_gate_line_max_ps = delay*1e12
echo "transitions_up = $&n_up"
echo "transitions_down = $&n_down"
echo "missing_edges = $&missing"
echo "skew_turn_on_up_ps = $&skew_turn_on_up_ps"
echo "skew_turn_off_up_ps = $&skew_turn_off_up_ps"
echo "skew_turn_on_down_ps = $&skew_turn_on_down_ps"
echo "skew_turn_off_down_ps = $&skew_turn_off_down_ps"
echo "skew_worst_ps = $&skew_worst_ps"
echo "clock_to_gate_line_max_ps = $&clock_to_gate_line_max_ps"

* slowest 20 to 80 % edge of the four drive lines
let edge = 0
foreach line pu_p_b pd_p pu_n_b pd_n
let la = v({$line})[0,n-2]
let lb = v({$line})[1,n-1]
let x20 = ((la lt 0.2*vsup) and (lb ge 0.2*vsup)) or ((la ge 0.2*vsup) and (lb lt 0.2*vsup))
let x80 = ((la lt 0.8*vsup) and (lb ge 0.8*vsup)) or ((la ge 0.8*vsup) and (lb lt 0.8*vsup))
let t20 = ta + (0.2*vsup - la)*dt/(lb - la + (lb eq la))
let t80 = ta + (0.8*vsup - la)*dt/(lb - la + (lb eq la))
let u = 1
while u < count
let mid = t_{$line}[u]
if mid < 1
let m = x20*(t20 gt mid - 150p)*(t20 lt mid + 150p)
let first20 = vecmin(m*t20 + (1 - m))
let m = x80*(t80 gt mid - 150p)*(t80 lt mid + 150p)
let first80 = vecmin(m*t80 + (1 - m))
if first20 < 1
if first80 < 1
if abs(first80 - first20) > edge
let edge = abs(first80 - first20)
end
end
end
end
let u = u + 1
end
end
let gate_line_edge_2080_max_ps = edge*1e12
echo "gate_line_edge_2080_max_ps = $&gate_line_edge_2080_max_ps"

* shunt lines must stay put while the slice drives
let after = time gt first
let sh_glitch_mv = vecmax(after*v(sh))*1e3
let sh_b_glitch_mv = (vsup - vecmin(after*v(sh_b) + (1 - after)*10))*1e3
echo "sh_glitch_mv = $&sh_glitch_mv"
echo "sh_b_glitch_mv = $&sh_b_glitch_mv"

shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
