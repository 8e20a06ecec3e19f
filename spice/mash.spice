* Icarus models of rtl/mash.sv at 27 + 700/2^15 (mash) and 27 + 150/2^15
* (mash_150), compiled by make rtl. libvvp runs one simulation a process, so
* a deck may hold only one of them.

* The routed logic's word settles 1.06 to 1.22 ns after the falling edge at
* ref_in at the flow's slow corner and 0.45 to 0.52 ns at its fast corner. Every
* corner takes the latest, 1.22 ns, as the d_cosim delay of 1.12 ns and the
* sg13g2_buf_1 on each bit (about 0.1 ns).
.model mash_ref_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model mash_word_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
.model mash_model_700 d_cosim simulation="ivlng" delay=1.12n sim_args=["$ROOT/build/cosim/mash_700.vvp"]
.model mash_model_150 d_cosim simulation="ivlng" delay=1.12n sim_args=["$ROOT/build/cosim/mash_150.vvp"]

* bit order of the model vectors is [ref rst_n] and [p3 p2 p1 p0]
.subckt mash vdd vss ref rst_n p0 p1 p2 p3
aref [%vd(ref vss) %vd(rst_n vss)] [ref_d rst_n_d] mash_ref_adc
acore [ref_d rst_n_d] [p3_d p2_d p1_d p0_d] mash_model_700
aword [p0_d p1_d p2_d p3_d] [p0_a p1_a p2_a p3_a] mash_word_dac
x0 p0 p0_a vdd vss sg13g2_buf_1
x1 p1 p1_a vdd vss sg13g2_buf_1
x2 p2 p2_a vdd vss sg13g2_buf_1
x3 p3 p3_a vdd vss sg13g2_buf_1
* clock and reset pin loads of the logic, with wire
cref ref vss 5f
crst rst_n vss 3f
.ends

.subckt mash_150 vdd vss ref rst_n p0 p1 p2 p3
aref [%vd(ref vss) %vd(rst_n vss)] [ref_d rst_n_d] mash_ref_adc
acore [ref_d rst_n_d] [p3_d p2_d p1_d p0_d] mash_model_150
aword [p0_d p1_d p2_d p3_d] [p0_a p1_a p2_a p3_a] mash_word_dac
x0 p0 p0_a vdd vss sg13g2_buf_1
x1 p1 p1_a vdd vss sg13g2_buf_1
x2 p2 p2_a vdd vss sg13g2_buf_1
x3 p3 p3_a vdd vss sg13g2_buf_1
cref ref vss 5f
crst rst_n vss 3f
.ends
