* decimator in Icarus through d_cosim, sampling the macro's packet streams
* Both bridge thresholds sit at VDDL/2: unequal ones pass every clock edge
* through X, and Icarus then sees two rising edges a clock.
aadc [clk pd dp dn m2 m1 m0] [dclk dpd ddp ddn dm2 dm1 dm0] logic_in
adec [dclk dpd ddp ddn dm2 dm1 dm0] [dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid] decimator_cosim
adac [dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid]
+ [c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid] logic_out
.model logic_in adc_bridge in_low={vddl/2} in_high={vddl/2}
.model logic_out dac_bridge out_low=0 out_high={vddl} t_rise=10n t_fall=10n
.include $ROOT/build/cosim/decimator_cosim.spice
