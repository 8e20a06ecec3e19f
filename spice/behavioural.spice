* oscillator phase as the deviation from fc*time, in cycles (1 V a cycle)
.subckt phase_vco vss vctrl phi
+ fc=4.0532e9 f0=4.0532e9 k1=125e6 k2=0 v0=0.6
bint vss phi i = 1e-9*({f0} + {k1}*(v(vctrl,vss)-{v0}) + {k2}*(v(vctrl,vss)-{v0})**2 - {fc})
cint phi vss 1n
* dc path for the operating point only
rint phi vss 1e15
.ends

* divider on the oscillator phase
* The count state is kept modulo 64 in two windowed track-and-hold nodes and
* rounded on every use, so its small analog error never reaches the edge time.
* The edge itself is a smooth function of the phase alone.
.subckt phase_mmd vdd vss phi p0 p1 p2 p3 fdiv
+ fc=4.0532e9 phi0=0 delay=0 width=0.1

* next threshold: rounded, but smooth in its update window, because a rounded step
* there is a falling edge the solver must find (it once stopped a run, "timestep too small")
bthreshold threshold vss v = v(win2,vss) > 0.5 ? v(next,vss) : nint(v(next,vss))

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

* update windows timed from the edge
aedge [edge] [fired] div_adc
adly1 fired d1 div_dly500
adly2 d1 d2 div_dly500
adly3 d2 d3 div_dly300
adly4 d3 d4 div_dly200
adly5 d4 d5 div_dly300
aw1 [d2 ~d3] w1 div_and
aw2 [d4 ~d5] w2 div_and
adac [w1 w2] [win1 win2] div_dac

* next count: last threshold plus the modulus, then copied back
bsum vss sum i = 1e-9*3e10*v(win1,vss)*(nint(v(next,vss)) + 16
+ + (v(p0,vss) > 0.5*v(vdd,vss) ? 1 : 0) + (v(p1,vss) > 0.5*v(vdd,vss) ? 2 : 0)
+ + (v(p2,vss) > 0.5*v(vdd,vss) ? 4 : 0) + (v(p3,vss) > 0.5*v(vdd,vss) ? 8 : 0)
+ - (nint(v(next,vss)) + 16 + (v(p0,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+ + (v(p1,vss) > 0.5*v(vdd,vss) ? 2 : 0) + (v(p2,vss) > 0.5*v(vdd,vss) ? 4 : 0)
+ + (v(p3,vss) > 0.5*v(vdd,vss) ? 8 : 0) >= 64 ? 64 : 0) - v(sum,vss))
csum sum vss 1n
rsum sum vss 1e15
bnext vss next i = 1e-9*3e10*v(win2,vss)*(nint(v(sum,vss)) - v(next,vss))
cnext next vss 1n
rnext next vss 1e15

.model div_adc adc_bridge(in_low=0.3 in_high=0.7 rise_delay=1e-12 fall_delay=1e-12)
.model div_dly500 d_buffer(rise_delay=500p fall_delay=500p)
.model div_dly300 d_buffer(rise_delay=300p fall_delay=300p)
.model div_dly200 d_buffer(rise_delay=200p fall_delay=200p)
.model div_and d_and(rise_delay=1e-12 fall_delay=1e-12)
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
