* SCARLO top level: instances only
.subckt scarlo vdd18 vdd vss ref_in out_p out_n band4 band3 band2 band1 band0
+ tune9 tune8 tune7 tune6 tune5 tune4 tune3 tune2 tune1 tune0 p3 p2 p1 p0 div_hold pfd_rst bias_rst
+ ref_clk div_clk code6 code5 code4 code3 code2 code1 code0 vreg_ok

xregulator vdd18 vreg vref vreg_ok ibias_reg vss regulator
xbias vdd vss bias_rst vref ibias_reg ibias_vco ibias_cml1 ibias_cml2 ibias_buf ibias_int ibias_dac
+ vbias3 vbias2 vbias1 vbias0 bias

xvco tune9 tune8 tune7 tune6 tune5 tune4 tune3 tune2 tune1 tune0 band4 band3 band2 band1 band0
+ vbias3 vbias2 vbias1 vbias0 oscillator_p oscillator_n vtune ibias_vco vreg vdd vss vco
xdivider oscillator_p oscillator_n p3 p2 p1 p0 div_hold div_clk ibias_cml1 ibias_cml2 vreg vdd vss divider
xbuffer oscillator_p oscillator_n out_p out_n ibias_buf vreg vss output_buffer

xreference ref_in ref_clk vdd vss ref_buffer
xtdc ref_clk div_clk pfd_rst code6 code5 code4 code3 code2 code1 code0 ibias_int ibias_dac vdd vss tdc
.ends scarlo
