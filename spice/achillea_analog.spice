.subckt achillea_analog vdd vss ref_in clk_out clk_outb pd fdiv lead cmp band0 band1 band2 band3
+ p0 p1 p2 p3 pump_en bleed_en cal sel0 sel1 trim0 trim1 trim2 trim3 trim4 trim5 lean
xblocks vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss ref_in clk_out clk_outb pd fdiv lead cmp
+ band0 band1 band2 band3 p0 p1 p2 p3 pump_en bleed_en cal sel0 sel1 trim0 trim1 trim2 trim3 trim4 trim5
+ lean achillea_analog_blocks
.ends achillea_analog

* every block on its own supply net, which the power bench meters and the top ties to vdd
.subckt achillea_analog_blocks vdd_bias vdd_oscillator vdd_divider_buffer vdd_output_buffer
+ vdd_divider vdd_retiming vdd_pfd_pump vdd_filter vdd_converter vdd_corrector vdd_duty_detector
+ vss ref_in clk_out clk_outb pd fdiv lead cmp band0 band1 band2 band3 p0 p1 p2 p3 pump_en bleed_en
+ cal sel0 sel1 trim0 trim1 trim2 trim3 trim4 trim5 lean

* bias
xbias vdd_bias vss pd ib_vco ib_cp ib_cml1 ib_cml2 ib_cml3 vlo vmid vhi bias

* oscillator and its two buffers
xvco vdd_oscillator vss outp outn vctrl ib_vco band0 band1 band2 band3 pd vco
xbufdiv vdd_divider_buffer vss outp outn clkp clkn ib_cml1 cml_buf
xbufout vdd_output_buffer vss outp outn outbp outbn ib_cml3 cml_buf

* divider, with the word retimed on its own output
xr0 vdd_retiming vss p0 fdiv word0 retime_dff
xr1 vdd_retiming vss p1 fdiv word1 retime_dff
xr2 vdd_retiming vss p2 fdiv word2 retime_dff
xr3 vdd_retiming vss p3 fdiv word3 retime_dff
xmmd vdd_divider vss clkp clkn word0 word1 word2 word3 fdiv ib_cml2 pd mmd

* pfd, pump and filter
xpc vdd_pfd_pump vss ref_in fdiv lead in ib_cp pump_en bleed_en pfd_cp
xlpf vdd_filter vss in vctrl cal sel0 sel1 vlo vmid vhi lpf

* output path
xconverter vdd_converter vss outbp outbn clk clkb pd output_converter
xdcc vdd_corrector vss clk clkb clk_out clk_outb trim0 trim1 trim2 trim3 trim4 trim5 dcc
xdet vdd_duty_detector vss clk_out clk_outb lean cmp pd duty_det

.ends achillea_analog_blocks
