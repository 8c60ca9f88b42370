* 100 ohm in series with each line, 6.02 dB
.subckt nh_channel NEAR_P NEAR_N FAR_P FAR_N
Rp NEAR_P FAR_P 100
Rn NEAR_N FAR_N 100
.ends nh_channel
