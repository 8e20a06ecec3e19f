closed loop on transistors, the analog top

.param tref={1/150e6} tref0=@tref0@ vlock=@vlock@ clear=@clear@ tclear=@tclear@

vdd vdd 0 {vdd}

* reference through kit inverters
* The operating point, or a divider edge before the first reference edge, can
* leave the down flop of the pfd set. A single reference pulse then clears it.
vclear refsrc refpulse pulse(0 {clear*vdd} {tclear} 40p 40p 150p 1)
vref refpulse 0 pulse(0 {vdd} {tref0} 40p 40p {tref/2-40p} {tref})
xref1 refb refsrc vdd 0 sg13g2_inv_2
xref2 ref refb vdd 0 sg13g2_inv_2

* modulator
vrst rstsrc 0 pwl(0 0 0.5n 0 0.54n {vdd})
xrst rst_n rstsrc vdd 0 sg13g2_buf_1
xmash vdd 0 ref rst_n m0 m1 m2 m3 mash

* band bits through kit inverters
vband bandsrc 0 {vdd}
xbandn bandn bandsrc vdd 0 sg13g2_inv_1
xb0 band0 @b0@ vdd 0 sg13g2_inv_1
xb1 band1 @b1@ vdd 0 sg13g2_inv_1
xb2 band2 @b2@ vdd 0 sg13g2_inv_1
xb3 band3 @b3@ vdd 0 sg13g2_inv_1

* Static controls: pump and bleed on, the filter switch open, trim code 32 and
* lean low. Source stepping finds no operating point when kit inverters drive
* these pins, so they are sources, as in the loop deck.
vhigh high 0 {vdd}
vlow low 0 0

* the ip
xtop vdd 0 ref clk_out clk_outb low fdiv lead cmp band0 band1 band2 band3 m0 m1 m2 m3
+ high high low low low low low low low low high low achillea_analog
ikick xtop.xblocks.outp xtop.xblocks.outn pulse(0 5m 0 20p 20p 100p 1)

* logic pins and the serializer
xlead leadb lead vdd 0 sg13g2_inv_1
xcmp cmp 0 cap_cmim w=1.2u l=1.2u m=1
xserial_p clk_out vdd 0 serializer_input
xserial_n clk_outb vdd 0 serializer_input

* the shunt that the transistor deck of the loop bench needs
.options rshunt=1e8 klu

* The output path sits at its switching points with the tank at rest, so its
* converter's outputs are held apart for the operating point, as in the power bench.
.ic v(xtop.xblocks.in)={vlock} v(xtop.xblocks.vctrl)={vlock} v(xtop.xblocks.xlpf.zero)={vlock} v(xtop.xblocks.xpc.up)=0 v(xtop.xblocks.xpc.dn)=0
.ic v(xtop.xblocks.clk)=0 v(xtop.xblocks.clkb)={vdd}

.control
* ngspice cuts trtol from 7 to 1 in any deck with an XSPICE device (here the
* modulator), which halves every transistor time step. 7 is its default.
set xtrtol=7
set dyngmin
set wr_singlescale
set wr_vecnames
set numdgt=15
save @save@
@pauses@
tran 5p @tstop@ 0 @tmax@
wrdata @output@ @save@
@resumes@
rusage totiter traniter tranpoints time
.endc
.end
