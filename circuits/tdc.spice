* TDC, first-order continuous-time sigma-delta
.subckt tdc ref_clk div rst code6 code5 code4 code3 code2 code1 code0 ibias_int ibias_dac vdd vss
xpfd ref_clk div rst up dn vdd vss pfd
xstrobe ref_clk strobe vdd vss tdc_strobe
xint up dn rst vg_p vg_n out_p out_n ibias_int vdd vss tdc_integrator
xladder vdd vss tap6 tap5 tap4 tap3 tap2 tap1 tap0 tdc_ladder

* comparator k compares against (k - 3) x 50 mV
xcmp6 out_p out_n tap6 tap0 strobe code6 vdd vss tdc_comparator
xcmp5 out_p out_n tap5 tap1 strobe code5 vdd vss tdc_comparator
xcmp4 out_p out_n tap4 tap2 strobe code4 vdd vss tdc_comparator
xcmp3 out_p out_n tap3 tap3 strobe code3 vdd vss tdc_comparator
xcmp2 out_p out_n tap2 tap4 strobe code2 vdd vss tdc_comparator
xcmp1 out_p out_n tap1 tap5 strobe code1 vdd vss tdc_comparator
xcmp0 out_p out_n tap0 tap6 strobe code0 vdd vss tdc_comparator

xdac code6 code5 code4 code3 code2 code1 code0 vg_p vg_n ibias_dac vdd vss tdc_dac
.ends tdc
