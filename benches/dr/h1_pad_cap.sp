* pad capacitance at mid-rail

* supplies
vdd VDD 0 dc {vdd}
vss VSS 0 dc 0

* pad with its core side open, driven at mid-rail
vpad PAD 0 dc {vdd/2} ac 1
xpad PAD CORE VDD VSS nh_pad
rcore CORE 0 1e9

.control
ac lin 1 10meg 10meg
let t = imag(-i(vpad))/(2*pi*10e6)
echo "c_pad = $&t"
.endc

.end
