* 100 ohm across the far end, 3.52 dB differential and 0 dB common
.subckt nh_channel NEAR_P NEAR_N FAR_P FAR_N
Rp NEAR_P FAR_P 1m
Rn NEAR_N FAR_N 1m
Racross FAR_P FAR_N 100
.ends nh_channel
