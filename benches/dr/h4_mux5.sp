* five-phase 5:1 muxes against the half-rate clock

* S0 edge, CKP rising after S0 rising, D after CLK250 in ps, CLK250 delay set by the run
.param ts0=2n offset=0.3n dly=200 tclk=0.1n
.param tdata={ts0+tclk+dly*1p-25p}

* supply the clock buffers, the muxes with their phase buffers, and the kit buffers apart
vvdd vdd 0 {vdd}
vck vck 0 {vdd}
vmx vmx 0 {vdd}
vdl vdl 0 {vdd}

* drive the half-rate clock through 50 ohm
vckp ckp_src 0 pulse(0 {vdd} {ts0+offset-25p} 50p 50p 350p 800p)
vckn ckn_src 0 pulse({vdd} 0 {ts0+offset-25p} 50p 50p 350p 800p)
rckp ckp_src ckp 50
rckn ckn_src ckn 50

* buffer it in the root and three leaves
xroot ckp ckn ck0 ckb0 vck 0 nh_ckbuf_hr
xleaf0 ck0 ckb0 ck1 ckb1 vck 0 nh_ckbuf_hr
xleaf1 ck0 ckb0 ck2 ckb2 vck 0 nh_ckbuf_hr
xleaf2 ck0 ckb0 ck3 ckb3 vck 0 nh_ckbuf_hr

* load the root with six FFE latch pins and 500 um of wire
cl_ck0 ck0 0 30f
cl_ckb0 ckb0 0 30f
cw_ck0 ck0 0 75f
cw_ckb0 ckb0 0 75f

* load each leaf with four nh_mux2 pins and 300 um of wire
cl_ck1 ck1 0 100f
cl_ckb1 ckb1 0 100f
cw_ck1 ck1 0 45f
cw_ckb1 ckb1 0 45f
cl_ck2 ck2 0 100f
cl_ckb2 ckb2 0 100f
cw_ck2 ck2 0 45f
cw_ckb2 ckb2 0 45f
cl_ck3 ck3 0 100f
cl_ckb3 ckb3 0 100f
cw_ck3 ck3 0 45f
cw_ckb3 ckb3 0 45f

* drive the five phases through 50 ohm, S<k> 800 ps after S<k-1>
vs0 s0_src 0 pulse(0 {vdd} {ts0-25p} 50p 50p 1950p 4n)
vs1 s1_src 0 pulse(0 {vdd} {ts0-25p+0.8n} 50p 50p 1950p 4n)
vs2 s2_src 0 pulse(0 {vdd} {ts0-25p+1.6n} 50p 50p 1950p 4n)
vs3 s3_src 0 pulse(0 {vdd} {ts0-25p+2.4n} 50p 50p 1950p 4n)
vs4 s4_src 0 pulse(0 {vdd} {ts0-25p+3.2n} 50p 50p 1950p 4n)
rs0 s0_src s0 50
rs1 s1_src s1 50
rs2 s2_src s2 50
rs3 s3_src s3 50
rs4 s4_src s4 50

* buffer them, with 200 um of wire on every phase and on CLK250
x5ph s0 s1 s2 s3 s4 p0 p1 p2 p3 p4 pb0 pb1 pb2 pb3 pb4 clk250 vmx 0 nh_ckbuf_5ph
cw_p0 p0 0 30f
cw_pb0 pb0 0 30f
cw_p1 p1 0 30f
cw_pb1 pb1 0 30f
cw_p2 p2 0 30f
cw_pb2 pb2 0 30f
cw_p3 p3 0 30f
cw_pb3 pb3 0 30f
cw_p4 p4 0 30f
cw_pb4 pb4 0 30f
cw_clk250 clk250 0 30f
cl_clk250 clk250 0 10f

* send the PRBS7 words from the logic, dly after CLK250 rising, through kit buffers and 200 um of wire
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
vd0 d0_logic 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 8n 0 8.05n {vdd} 12n {vdd} 12.05n 0 16n 0 16.05n 0 20n 0 20.05n 0 24n 0 24.05n {vdd} 28n {vdd} 28.05n 0 32n 0 32.05n {vdd}) td={tdata}
vd1 d1_logic 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 8n 0 8.05n 0 12n 0 12.05n {vdd} 16n {vdd} 16.05n {vdd} 20n {vdd} 20.05n {vdd} 24n {vdd} 24.05n 0 28n 0 28.05n 0 32n 0 32.05n 0) td={tdata}
vd2 d2_logic 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 8n 0 8.05n 0 12n 0 12.05n {vdd} 16n {vdd} 16.05n 0 20n 0 20.05n 0 24n 0 24.05n {vdd} 28n {vdd} 28.05n 0 32n 0 32.05n {vdd}) td={tdata}
vd3 d3_logic 0 pwl(0 {vdd} 4n {vdd} 4.05n {vdd} 8n {vdd} 8.05n 0 12n 0 12.05n {vdd} 16n {vdd} 16.05n {vdd} 20n {vdd} 20.05n {vdd} 24n {vdd} 24.05n 0 28n 0 28.05n {vdd} 32n {vdd} 32.05n {vdd}) td={tdata}
vd4 d4_logic 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 8n 0 8.05n 0 12n 0 12.05n {vdd} 16n {vdd} 16.05n {vdd} 20n {vdd} 20.05n 0 24n 0 24.05n 0 28n 0 28.05n 0 32n 0 32.05n 0) td={tdata}
vd5 d5_logic 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 8n 0 8.05n {vdd} 12n {vdd} 12.05n 0 16n 0 16.05n 0 20n 0 20.05n 0 24n 0 24.05n 0 28n 0 28.05n 0 32n 0 32.05n {vdd}) td={tdata}
vd6 d6_logic 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 8n 0 8.05n 0 12n 0 12.05n 0 16n 0 16.05n 0 20n 0 20.05n {vdd} 24n {vdd} 24.05n 0 28n 0 28.05n {vdd} 32n {vdd} 32.05n 0) td={tdata}
vd7 d7_logic 0 pwl(0 0 4n 0 4.05n 0 8n 0 8.05n {vdd} 12n {vdd} 12.05n {vdd} 16n {vdd} 16.05n {vdd} 20n {vdd} 20.05n {vdd} 24n {vdd} 24.05n {vdd} 28n {vdd} 28.05n 0 32n 0 32.05n {vdd}) td={tdata}
vd8 d8_logic 0 pwl(0 0 4n 0 4.05n 0 8n 0 8.05n 0 12n 0 12.05n 0 16n 0 16.05n {vdd} 20n {vdd} 20.05n {vdd} 24n {vdd} 24.05n {vdd} 28n {vdd} 28.05n 0 32n 0 32.05n {vdd}) td={tdata}
vd9 d9_logic 0 pwl(0 0 4n 0 4.05n {vdd} 8n {vdd} 8.05n 0 12n 0 12.05n 0 16n 0 16.05n {vdd} 20n {vdd} 20.05n {vdd} 24n {vdd} 24.05n {vdd} 28n {vdd} 28.05n {vdd} 32n {vdd} 32.05n 0) td={tdata}
xbd0 d0_logic 0 0 vdl vdl d0 sky130_fd_sc_hd__buf_2
xbd1 d1_logic 0 0 vdl vdl d1 sky130_fd_sc_hd__buf_2
xbd2 d2_logic 0 0 vdl vdl d2 sky130_fd_sc_hd__buf_2
xbd3 d3_logic 0 0 vdl vdl d3 sky130_fd_sc_hd__buf_2
xbd4 d4_logic 0 0 vdl vdl d4 sky130_fd_sc_hd__buf_2
xbd5 d5_logic 0 0 vdl vdl d5 sky130_fd_sc_hd__buf_2
xbd6 d6_logic 0 0 vdl vdl d6 sky130_fd_sc_hd__buf_2
xbd7 d7_logic 0 0 vdl vdl d7 sky130_fd_sc_hd__buf_2
xbd8 d8_logic 0 0 vdl vdl d8 sky130_fd_sc_hd__buf_2
xbd9 d9_logic 0 0 vdl vdl d9 sky130_fd_sc_hd__buf_2
cw_d0 d0 0 30f
cw_d1 d1 0 30f
cw_d2 d2 0 30f
cw_d3 d3 0 30f
cw_d4 d4 0 30f
cw_d5 d5 0 30f
cw_d6 d6 0 30f
cw_d7 d7 0 30f
cw_d8 d8 0 30f
cw_d9 d9 0 30f

* serialise even and odd bits, the odd mux on the complement phases rotated by three
xmuxe d0 d2 d4 d6 d8 p0 p1 p2 p3 p4 pb0 pb1 pb2 pb3 pb4 even vmx 0 nh_mux5
xmuxo d1 d3 d5 d7 d9 pb3 pb4 pb0 pb1 pb2 p3 p4 p0 p1 p2 odd vmx 0 nh_mux5

* load E and O with an FFE latch input and 100 um of wire
cl_even even 0 7f
cl_odd odd 0 7f
cw_even even 0 15f
cw_odd odd 0 15f

.control
* Meas lines go to /dev/null so that only the figures below are printed.
compose serial values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0
let tframe = 4n
let tck = 0.8n
let ts0 = 2n
let tcheck = ts0 + 2 * tframe
let tlast = ts0 + 9 * tframe - tck

* find the logic clock delay behind S0
tran 2p 8n
let half = 0.5 * v(vdd)[0]
meas tran t_s0 when v(s0)=$&half rise=1 > /dev/null
meas tran t_clk when v(clk250)=$&half rise=1 > /dev/null
let clk_delay = t_clk - t_s0
echo "clk250_delay = $&clk_delay"
alterparam tclk = $&clk_delay

* run with D early and late after CLK250
foreach dly 200 2000
  alterparam dly = $dly
  reset
  tran 5p 40n
  let half = 0.5 * v(vdd)[0]
  let solid = 0.25 * v(vdd)[0]
  let errors = 0
  let checked = 0

  * Check E at every rising CK edge of the root. Window j after the first frame
  * carries serial bit 2j on E and 2j+1 on O. A failed meas keeps its old value,
  * so t is set past the end before each one.
  let k = 1
  dowhile k lt 80
    let t = 1
    meas tran t when v(ck0)=$&half rise=$&k td=$&tcheck > /dev/null
    if t gt tlast
      break
    end
    meas tran level find v(even) at=$&t > /dev/null
    let m = 2 * floor((t - ts0 - tframe) / tck)
    let bit = level gt half
    if bit ne serial[m]
      let errors = errors + 1
    end
    if abs(level - half) lt solid
      let errors = errors + 1
    end
    let checked = checked + 1
    let k = k + 1
  end

  * time every E transition against the falling CK edge before it
  meas tran tref when v(ck0)=$&half fall=1 td=$&tcheck > /dev/null
  let k = 1
  let dmin = 1
  let dmax = -1
  dowhile k lt 80
    let t = 1
    meas tran t when v(even)=$&half cross=$&k td=$&tcheck > /dev/null
    if t gt tlast
      break
    end
    let d = t - tref - tck * floor((t - tref) / tck)
    if d lt dmin
      let dmin = d
    end
    if d gt dmax
      let dmax = d
    end
    let k = k + 1
  end
  echo "delta_e_min_d$dly = $&dmin"
  echo "delta_e_max_d$dly = $&dmax"

  * check O at every falling CK edge of the root
  let k = 1
  dowhile k lt 80
    let t = 1
    meas tran t when v(ck0)=$&half fall=$&k td=$&tcheck > /dev/null
    if t gt tlast
      break
    end
    meas tran level find v(odd) at=$&t > /dev/null
    let m = 2 * floor((t - ts0 - tframe - tck / 2) / tck) + 1
    let bit = level gt half
    if bit ne serial[m]
      let errors = errors + 1
    end
    if abs(level - half) lt solid
      let errors = errors + 1
    end
    let checked = checked + 1
    let k = k + 1
  end

  * time every O transition against the rising CK edge before it
  meas tran tref when v(ck0)=$&half rise=1 td=$&tcheck > /dev/null
  let k = 1
  let dmin = 1
  let dmax = -1
  dowhile k lt 80
    let t = 1
    meas tran t when v(odd)=$&half cross=$&k td=$&tcheck > /dev/null
    if t gt tlast
      break
    end
    let d = t - tref - tck * floor((t - tref) / tck)
    if d lt dmin
      let dmin = d
    end
    if d gt dmax
      let dmax = d
    end
    let k = k + 1
  end
  echo "delta_o_min_d$dly = $&dmin"
  echo "delta_o_max_d$dly = $&dmax"

  * measure the 10 to 90 % edges of the first E and O transitions checked
  let lo = 0.1 * v(vdd)[0]
  let hi = 0.9 * v(vdd)[0]
  meas tran edge_e_rise trig v(even) val=$&lo rise=1 td=$&tcheck targ v(even) val=$&hi rise=1 td=$&tcheck > /dev/null
  meas tran edge_e_fall trig v(even) val=$&hi fall=1 td=$&tcheck targ v(even) val=$&lo fall=1 td=$&tcheck > /dev/null
  meas tran edge_o_rise trig v(odd) val=$&lo rise=1 td=$&tcheck targ v(odd) val=$&hi rise=1 td=$&tcheck > /dev/null
  meas tran edge_o_fall trig v(odd) val=$&hi fall=1 td=$&tcheck targ v(odd) val=$&lo fall=1 td=$&tcheck > /dev/null
  echo "edge_e_rise_d$dly = $&edge_e_rise"
  echo "edge_e_fall_d$dly = $&edge_e_fall"
  echo "edge_o_rise_d$dly = $&edge_o_rise"
  echo "edge_o_fall_d$dly = $&edge_o_fall"
  echo "bits_checked_d$dly = $&checked"
  echo "bit_errors_d$dly = $&errors"

  * measure the supply power over six frames
  let tpower = tcheck + 6 * tframe
  meas tran i_mx avg i(vmx) from=$&tcheck to=$&tpower > /dev/null
  meas tran i_ck avg i(vck) from=$&tcheck to=$&tpower > /dev/null
  let p_mx = -i_mx * v(vdd)[0]
  let p_ck = -i_ck * v(vdd)[0]
  echo "power_mux5_5ph_d$dly = $&p_mx"
  echo "power_ckbuf_hr_d$dly = $&p_ck"
end

* measure delay, duty cycle and skew of all five phases in the last run
let dmin = 1
let dmax = -1
let umin = 1
let umax = -1
let kmin = 1
let kmax = -1
foreach k 0 1 2 3 4
  meas tran sr when v(s$k)=$&half rise=1 td=$&tcheck > /dev/null
  meas tran sf when v(s$k)=$&half fall=1 td=$&sr > /dev/null
  meas tran pr when v(p$k)=$&half rise=1 td=$&sr > /dev/null
  meas tran pf when v(p$k)=$&half fall=1 td=$&pr > /dev/null
  meas tran pbf when v(pb$k)=$&half fall=1 td=$&sr > /dev/null
  meas tran pbr when v(pb$k)=$&half rise=1 td=$&pbf > /dev/null
  meas tran pbf2 when v(pb$k)=$&half fall=1 td=$&pbr > /dev/null
  compose delays values 0 0 0 0
  let delays[0] = pr - sr
  let delays[1] = pf - sf
  let delays[2] = pbf - sr
  let delays[3] = pbr - sf
  compose duties values 0 0
  let duties[0] = pf - pr - 2n
  let duties[1] = pbf2 - pbr - 2n
  compose skews values 0 0
  let skews[0] = pr - pbf
  let skews[1] = pf - pbr
  let dmin = min(dmin, minimum(delays))
  let dmax = max(dmax, maximum(delays))
  let umin = min(umin, minimum(duties))
  let umax = max(umax, maximum(duties))
  let kmin = min(kmin, minimum(skews))
  let kmax = max(kmax, maximum(skews))
end
echo "phase_delay_min = $&dmin"
echo "phase_delay_max = $&dmax"
echo "phase_duty_error_min = $&umin"
echo "phase_duty_error_max = $&umax"
echo "phase_skew_min = $&kmin"
echo "phase_skew_max = $&kmax"
.endc
.end
