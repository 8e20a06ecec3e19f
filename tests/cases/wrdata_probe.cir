wrdata formats written by ngspice for the reader tests
V1 a 0 PULSE(0 1.2 0.2n 50p 50p 0.4n 1n)
R1 a b 1k
C1 b 0 100f
.control
set num_threads=1
tran 50p 2n
set wr_vecnames
set wr_singlescale
wrdata wrdata_single.txt v(a) v(b)
unset wr_singlescale
wrdata wrdata_pairs.txt v(a) v(b)
.endc
.end
