MASH d_cosim models on a 150 MHz reference

.include spice/mash.spice
.param vdd=1.2
.param period=6.6667n

vdd vdd 0 {vdd}
vss vss 0 0

* reference from a pulse through a kit inverter
vclock clock_in 0 pulse(0 {vdd} 0 40p 40p {period/2-40p} {period})
xclock ref clock_in vdd vss sg13g2_inv_1

* reset released 1 ns after the sixth rising edge of ref
vreset reset_in 0 pwl(0 0 {5.5*period+1n} 0 {5.5*period+1n+40p} {vdd})
rreset reset_in rst_n 1k

* libvvp holds one simulation a process, so a deck takes one word
xmash vdd vss ref rst_n p0 p1 p2 p3 mash

* retiming flop inputs as the load
cp0 p0 vss 3f
cp1 p1 vss 3f
cp2 p2 vss 3f
cp3 p3 vss 3f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* the words are read at mid-period, so a step limit of the word edges' 50 ps serves
tran 10p 715n 0 50p
wrdata mash_cosim.txt v(ref) v(rst_n) v(p0) v(p1) v(p2) v(p3)
quit
.endc
.end
