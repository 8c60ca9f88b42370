* half-rate clock buffers, root and three leaves

* supply the buffers on their own rail
vvdd vdd 0 {vdd}
vck vck 0 {vdd}

* drive the bench clock through 50 ohm
vckp ckp_src 0 pulse(0 {vdd} 1n 50p 50p 350p 800p)
vckn ckn_src 0 pulse({vdd} 0 1n 50p 50p 350p 800p)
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

.control
* Meas lines go to /dev/null so that only the figures below are printed.
tran 1p 14n 6n
let half = 0.5 * v(vdd)[0]
let ui = 400p

* take one CKP period after five of settling
meas tran in_r when v(ckp)=$&half rise=1 > /dev/null
meas tran in_f when v(ckp)=$&half fall=1 td=$&in_r > /dev/null

* measure the root, from CKP and CKN to ck0 and ckb0
meas tran ck_r when v(ck0)=$&half rise=1 td=$&in_r > /dev/null
meas tran ck_f when v(ck0)=$&half fall=1 td=$&ck_r > /dev/null
meas tran ckb_f when v(ckb0)=$&half fall=1 td=$&in_r > /dev/null
meas tran ckb_r when v(ckb0)=$&half rise=1 td=$&ckb_f > /dev/null
meas tran ckb_f2 when v(ckb0)=$&half fall=1 td=$&ckb_r > /dev/null
let delay_rise = ck_r - in_r
let delay_fall = ck_f - in_f
let duty_ck = ck_f - ck_r - ui
let duty_ckb = ckb_f2 - ckb_r - ui
let skew_rise = ck_r - ckb_f
let skew_fall = ck_f - ckb_r
echo "root_delay_rise = $&delay_rise"
echo "root_delay_fall = $&delay_fall"
echo "root_duty_error_ck = $&duty_ck"
echo "root_duty_error_ckb = $&duty_ckb"
echo "root_skew_rise = $&skew_rise"
echo "root_skew_fall = $&skew_fall"

* measure a leaf, from ck0 and ckb0 to ck1 and ckb1
let in_r = ck_r
let in_f = ck_f
meas tran ck_r when v(ck1)=$&half rise=1 td=$&in_r > /dev/null
meas tran ck_f when v(ck1)=$&half fall=1 td=$&ck_r > /dev/null
meas tran ckb_f when v(ckb1)=$&half fall=1 td=$&in_r > /dev/null
meas tran ckb_r when v(ckb1)=$&half rise=1 td=$&ckb_f > /dev/null
meas tran ckb_f2 when v(ckb1)=$&half fall=1 td=$&ckb_r > /dev/null
let delay_rise = ck_r - in_r
let delay_fall = ck_f - in_f
let duty_ck = ck_f - ck_r - ui
let duty_ckb = ckb_f2 - ckb_r - ui
let skew_rise = ck_r - ckb_f
let skew_fall = ck_f - ckb_r
echo "leaf_delay_rise = $&delay_rise"
echo "leaf_delay_fall = $&delay_fall"
echo "leaf_duty_error_ck = $&duty_ck"
echo "leaf_duty_error_ckb = $&duty_ckb"
echo "leaf_skew_rise = $&skew_rise"
echo "leaf_skew_fall = $&skew_fall"

* measure the supply power of all four buffers over ten periods
meas tran i_ck avg i(vck) from=6n to=14n > /dev/null
let power = -i_ck * v(vdd)[0]
echo "power_ckbuf_hr = $&power"
.endc
.end
