* output stage states into 100 ohm

* supplies and calibrated controls
vdd VDD 0 dc {vdd}
vss VSS 0 dc 0
vcp VCP 0 dc 0.783
vcn VCN 0 dc 1.465
vcs VCS 0 dc 0.263

* range codes 14, 13 and 14, from the tt calibration
vrp0 RNGP_B0 0 dc {vdd}
vrp1 RNGP_B1 0 dc 0
vrp2 RNGP_B2 0 dc 0
vrp3 RNGP_B3 0 dc 0
vrp4 RNGP_B4 0 dc {vdd}
vrn0 RNGN0 0 dc {vdd}
vrn1 RNGN1 0 dc 0
vrn2 RNGN2 0 dc {vdd}
vrn3 RNGN3 0 dc {vdd}
vrn4 RNGN4 0 dc 0
vrs0 RNGS0 0 dc 0
vrs1 RNGS1 0 dc {vdd}
vrs2 RNGS2 0 dc {vdd}
vrs3 RNGS3 0 dc {vdd}
vrs4 RNGS4 0 dc 0
vrsb0 RNGS_B0 0 dc {vdd}
vrsb1 RNGS_B1 0 dc 0
vrsb2 RNGS_B2 0 dc 0
vrsb3 RNGS_B3 0 dc 0
vrsb4 RNGS_B4 0 dc {vdd}

* gate lines, every slice alike, down for 800 ps and then up in the transient
vpupb pupb 0 dc 0 pulse(0 {vdd} 0 50p 50p 775p 1.6n)
vpdp pdp 0 dc 0 pulse(0 {vdd} 0 50p 50p 775p 1.6n)
vpunb punb 0 dc {vdd} pulse({vdd} 0 0 50p 50p 775p 1.6n)
vpdn pdn 0 dc {vdd} pulse({vdd} 0 0 50p 50p 775p 1.6n)
vsh sh 0 dc 0
vshb shb 0 dc {vdd}

xstage
+ pupb pdp punb pdn sh shb pupb pdp punb pdn sh shb pupb pdp punb pdn sh shb
+ pupb pdp punb pdn sh shb pupb pdp punb pdn sh shb pupb pdp punb pdn sh shb
+ pupb pdp punb pdn sh shb pupb pdp punb pdn sh shb pupb pdp punb pdn sh shb
+ pupb pdp punb pdn sh shb pupb pdp punb pdn sh shb pupb pdp punb pdn sh shb
+ VCP VCN VCS RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 RNGN0 RNGN1 RNGN2 RNGN3 RNGN4
+ RNGS0 RNGS1 RNGS2 RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 TXP TXN VDD VSS nh_outstage

* pads and the 100 ohm load
xpadp PADP TXP VDD VSS nh_pad
xpadn PADN TXN VDD VSS nh_pad
rload PADP PADN 100

* test currents for the impedance runs, and a spare pad to take out its own capacitance
iinp 0 PADP dc 0 ac 0
iinn 0 PADN dc 0 ac 0
vref PADR 0 dc {3*vdd/4} ac 0
xpadr PADR CORER VDD VSS nh_pad

.control

* measure the up state
op
let t = v(VDD)
set vdd = "$&t"
let t = v(TXP)
echo "txp_up = $&t"
let t = v(TXN)
echo "txn_up = $&t"
let t = v(PADP) - v(PADN)
echo "vdiff_up = $&t"
let t = -i(vdd)
echo "idd_up = $&t"
alter rload = 1e9
alter iinp ac = 1
alter iinn ac = -1
ac lin 1 10meg 10meg
let t = mag(v(PADP) - v(PADN))
echo "zdiff_up = $&t"

* take the pad's own capacitance from the single-ended admittance
alter iinn ac = 0
alter vref ac = 1
ac lin 1 1.25g 1.25g
let y = 1/v(PADP)
let cpad = imag(-i(vref))/(2*pi*1.25e9)
let t = imag(y)/(2*pi*1.25e9) - cpad
echo "c_slices_txp = $&t"
echo "c_pad = $&cpad"
alter vref ac = 0
alter rload = 100

* measure the down state
alter iinp ac = 0
alter iinn ac = 0
alter vpupb dc = $vdd
alter vpdp dc = $vdd
alter vpunb dc = 0
alter vpdn dc = 0
op
let t = v(PADP) - v(PADN)
echo "vdiff_down = $&t"
let t = -i(vdd)
echo "idd_down = $&t"

* measure the shunt state
alter vpdp dc = 0
alter vpunb dc = $vdd
alter vsh dc = $vdd
alter vshb dc = 0
op
let t = v(TXP)
echo "txp_shunt = $&t"
let t = v(TXN)
echo "txn_shunt = $&t"
let t = -i(vdd)
echo "idd_shunt = $&t"
alter rload = 1e9
alter iinp ac = 1
alter iinn ac = -1
ac lin 1 10meg 10meg
let t = mag(v(PADP) - v(PADN))
echo "zdiff_shunt = $&t"
alter rload = 100

* run edges between up and down
alter iinp ac = 0
alter iinn ac = 0
alter vsh dc = 0
alter vshb dc = $vdd
tran 1p 1.6n
let vd = v(PADP) - v(PADN)
meas tran vhi find vd at=1.59n
meas tran vlo find vd at=0.8n
let v20 = vlo + 0.2*(vhi - vlo)
let v80 = vlo + 0.8*(vhi - vlo)
meas tran t20 when vd=v20 rise=1 from=0.8n
meas tran t80 when vd=v80 rise=1 from=0.8n
let t = t80 - t20
echo "rise_20_80 = $&t"
meas tran v100 find vd at=0.95n
let t = (v100 - vlo)/(vhi - vlo)
echo "settle_100p = $&t"
meas tran v200 find vd at=1.05n
let t = (v200 - vlo)/(vhi - vlo)
echo "settle_200p = $&t"
.endc

.end
