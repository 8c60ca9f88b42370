* wrdata layout case
vdata a 0 pulse(0 1 0 50p 50p 150p 400p)
rdata a b 1k
cdata b 0 100f
vsupply rail 0 1.8
rload rail 0 180

.control
set num_threads=1
tran 20p 1n
set wr_vecnames
wrdata measure_wrdata_pairs.txt v(a) v(b) i(vsupply)
set wr_singlescale
wrdata measure_wrdata_single.txt v(a) v(b) i(vsupply)
.endc
.end
