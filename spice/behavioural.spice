* oscillator phase as the deviation from fc*time, in cycles (1 V a cycle)
.subckt phase_vco vss vctrl phi
+ fc=4.0532e9 f0=4.0532e9 k1=125e6 k2=0 v0=0.6
bint vss phi i = 1e-9*({f0} + {k1}*(v(vctrl,vss)-{v0}) + {k2}*(v(vctrl,vss)-{v0})**2 - {fc})
cint phi vss 1n
* dc path for the operating point only
rint phi vss 1e15
.ends

* divider on the oscillator phase
* The count state is kept modulo 64 in a digital register that reaches the
* threshold through a dac, so the threshold is an exact integer outside its
* 20 ps ramp. The edge itself is a smooth function of the phase alone.
.subckt phase_mmd vdd vss phi p0 p1 p2 p3 fdiv
+ fc=4.0532e9 phi0=0 delay=0 width=0.1

* next threshold
bthreshold threshold vss v = v(count0,vss) + 2*v(count1,vss) + 4*v(count2,vss) + 8*v(count3,vss)
+ + 16*v(count4,vss) + 32*v(count5,vss)

* phase past the next threshold, wrapped to -32..32 cycles
bdist dist vss v = (({fc}*(time-{delay}) + v(phi,vss) + {phi0} - v(threshold,vss))
+ - 64*floor(({fc}*(time-{delay}) + v(phi,vss) + {phi0} - v(threshold,vss) + 32)/64))

* edge and output
bedge edge vss v = 0.5*(1 + tanh(v(dist,vss)/{width}))
bout raw vss v = v(vdd,vss)*v(edge,vss)
* The edge is passed through a 10 ps RC with a large capacitor, because its
* charge is what holds the time step small enough to place the edge within 0.1 ps.
rrender raw rendered 1
crender rendered vss 10p
xbuf fdiv rendered vdd vss sg13g2_buf_2

* count loaded 1.5 ns after the edge, once the retimed word has settled
* The threshold's ramp through the phase is the falling edge of fdiv.
aedge [edge] [fired] div_adc
aload fired load div_load_delay
aword [p0 p1 p2 p3] [w0 w1 w2 w3] word_adc

* count plus 16 plus the word, modulo 64
as0 [n0 w0] s0 div_xor
ac1 [n0 w0] c1 div_and
ax1 [n1 w1] x1 div_xor
as1 [x1 c1] s1 div_xor
ag1 [n1 w1] g1 div_and
ak1 [x1 c1] k1 div_and
ac2 [g1 k1] c2 div_or
ax2 [n2 w2] x2 div_xor
as2 [x2 c2] s2 div_xor
ag2 [n2 w2] g2 div_and
ak2 [x2 c2] k2 div_and
ac3 [g2 k2] c3 div_or
ax3 [n3 w3] x3 div_xor
as3 [x3 c3] s3 div_xor
ag3 [n3 w3] g3 div_and
ak3 [x3 c3] k3 div_and
ac4 [g3 k3] c4 div_or
as4 [n4 c4] s4 div_xnor
ac5 [n4 c4] c5 div_or
as5 [n5 c5] s5 div_xor

* count register and its dac
aq0 s0 load null null n0 n0_n div_dff
aq1 s1 load null null n1 n1_n div_dff
aq2 s2 load null null n2 n2_n div_dff
aq3 s3 load null null n3 n3_n div_dff
aq4 s4 load null null n4 n4_n div_dff
aq5 s5 load null null n5 n5_n div_dff
acount [n0 n1 n2 n3 n4 n5] [count0 count1 count2 count3 count4 count5] div_dac

.model div_adc adc_bridge(in_low=0.3 in_high=0.7 rise_delay=1e-12 fall_delay=1e-12)
.model word_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model div_load_delay d_buffer(rise_delay=1500p fall_delay=1500p)
.model div_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model div_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model div_xor d_xor(rise_delay=1e-12 fall_delay=1e-12)
.model div_xnor d_xnor(rise_delay=1e-12 fall_delay=1e-12)
.model div_dff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model div_dac dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=20p t_fall=20p)
.ends

* retiming flops of the divider word, clocked by fdiv
* They start at 11 (a division by 27), the word that the modulator holds in reset.
.subckt phase_retime vdd vss clk d0 d1 d2 d3 q0 q1 q2 q3
ain [clk d0 d1 d2 d3] [clk_d d0_d d1_d d2_d d3_d] retime_adc
aq0 d0_d clk_d null null q0_d q0_n retime_one
aq1 d1_d clk_d null null q1_d q1_n retime_one
aq2 d2_d clk_d null null q2_d q2_n retime_zero
aq3 d3_d clk_d null null q3_d q3_n retime_one
aout [q0_d q1_d q2_d q3_d] [q0 q1 q2 q3] retime_dac
.model retime_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model retime_one d_dff(clk_delay=150p set_delay=150p reset_delay=150p rise_delay=1p fall_delay=1p ic=1)
.model retime_zero d_dff(clk_delay=150p set_delay=150p reset_delay=150p rise_delay=1p fall_delay=1p ic=0)
.model retime_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=30p t_fall=30p)
.ends
