differential sine through wrdata, for the extractor's tests
vp tankp 0 sin(0.6 0.2 2.4e9)
vn tankn 0 sin(0.6 -0.2 2.4e9)
rp tankp 0 1k
rn tankn 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 5p 8n
wrdata ngspice_sine.txt v(tankp) v(tankn)
.endc
.end
