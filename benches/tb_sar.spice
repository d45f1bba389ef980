* ----------------------------------------------------------------------------
* tb_sar.spice: trim logic through d_cosim bridges
* ----------------------------------------------------------------------------
* tb_sar: the trim logic in a bench, through d_cosim (bench part: XSPICE
* bridges and ideal sources, never a cell).
* The logic is rtl/britia_sar.sv behind its one-vector wrapper
* britia_sar_cosim (i = {clk, rst_n, cmp}, o = {done, clkc, dac[5:0]}), built
* by Verilator into build/britia_sar_cosim.so ('make'). The deck that
* includes this file defines the model sar_cosim with that library's path
* ($ROOT is expanded in the deck only). On an XSPICE vector of a d_cosim
* instance the first node is the highest bit.
* clk_a and rstn_a are 0/1 V bench waveforms; q is the comparator's output
* (0/vdd), scaled to 0/1 before its bridge. The logic's outputs leave the
* bridges at 0/1 V with 1 ns edges and are scaled to 0/vdd, so the digital
* levels follow the supply through a power-up ramp.
.subckt tb_sar clk_a rstn_a q d5 d4 d3 d2 d1 d0 clkc done vdd
Bqn qn 0 V = v(q)/max(v(vdd), 0.1)
aadc [clk_a rstn_a qn] [clk rstn cmp] tb_adc
asar [clk rstn cmp] [o7 o6 o5 o4 o3 o2 o1 o0] sar_cosim
adac [o7 o6 o5 o4 o3 o2 o1 o0] [n7 n6 n5 n4 n3 n2 n1 n0] tb_dac
Bdone done 0 V = v(n7)*v(vdd)
Bclkc clkc 0 V = v(n6)*v(vdd)
Bd5 d5 0 V = v(n5)*v(vdd)
Bd4 d4 0 V = v(n4)*v(vdd)
Bd3 d3 0 V = v(n3)*v(vdd)
Bd2 d2 0 V = v(n2)*v(vdd)
Bd1 d1 0 V = v(n1)*v(vdd)
Bd0 d0 0 V = v(n0)*v(vdd)
.model tb_adc adc_bridge(in_low=0.5 in_high=0.5)
.model tb_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)
.ends tb_sar
