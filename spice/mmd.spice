.subckt mmd vdd vss clkp clkn p0 p1 p2 p3 fdiv ib pd

* first cell and level shift
xc0 vdd vss clkp clkn mo1 p0 ib f0p f0n div23_cml
xl0 vdd vss f0p f0n c1 c1b pd cml2cmos

* ripple cells
xt1 vdd vss c1 c1b p1 mo2 c2 c2b mo1 div23_tspc
xt2 vdd vss c2 c2b p2 mo3 c3 c3b mo2 div23_tspc
xt3 vdd vss c3 c3b p3 vdd fo3 fo3b mo3 div23_tspc

* output, held high in power-down
* fo3 on the inner input, next to the output, so the series device does not slow the edge
* that fdiv times. nor and inverter keep the drive and the delay of sg13g2_buf_4.
xn0 fo3n pd fo3 vdd vss sg13g2_nor2_1
xb0 fdiv fo3n vdd vss sg13g2_inv_4

.ends mmd
