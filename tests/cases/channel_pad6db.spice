* matched 6.02 dB tee pad on each line
.subckt nh_channel NEAR_P NEAR_N FAR_P FAR_N
Rp1 NEAR_P mid_p 16.6667
Rp2 mid_p FAR_P 16.6667
Rp3 mid_p 0 66.6667
Rn1 NEAR_N mid_n 16.6667
Rn2 mid_n FAR_N 16.6667
Rn3 mid_n 0 66.6667
.ends nh_channel
