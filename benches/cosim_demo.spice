Decimator in d_cosim with bridged 1.2 V logic

.param vddl=1.2
.param period=20u

* Logic rail sources
vclk clk 0 pulse(0 {vddl} {period} 100n 100n {period/2 - 100n} {period})
vpd pd 0 pwl(0 {vddl} 50u {vddl} 50.1u 0)
vms2 m2 0 0
vms1 m1 0 0
vms0 m0 0 0

* Packet streams, launched 1 us after each edge
vdp dp 0 pulse(0 {vddl} {period + 1u} 100n 100n {period - 200n} {2 * period})
vdn dn 0 pulse(0 {vddl} {2 * period + 1u} 100n 100n {period - 200n} {8 * period})

* Decimator through the bridges
aadc [clk pd dp dn m2 m1 m0] [dclk dpd ddp ddn dm2 dm1 dm0] logic_in
adut [dclk dpd ddp ddn dm2 dm1 dm0] [dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid] decimator_cosim
adac [dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid]
+ [c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid] logic_out
.model logic_in adc_bridge in_low={vddl/2} in_high={vddl/2}
.model logic_out dac_bridge out_low=0 out_high={vddl} t_rise=10n t_fall=10n
.include $ROOT/build/cosim/decimator_cosim.spice

* Output loads
rc13 c13 0 1meg
rc12 c12 0 1meg
rc11 c11 0 1meg
rc10 c10 0 1meg
rc9 c9 0 1meg
rc8 c8 0 1meg
rc7 c7 0 1meg
rc6 c6 0 1meg
rc5 c5 0 1meg
rc4 c4 0 1meg
rc3 c3 0 1meg
rc2 c2 0 1meg
rc1 c1 0 1meg
rc0 c0 0 1meg
rvalid valid 0 1meg

.control
set num_threads=1
tran 200n 8.1m

* Clock of the first valid, counted from the first edge after release
meas tran release when v(pd)=0.6 fall=1
meas tran valid_time when v(valid)=0.6 rise=1
let first_valid_clock = floor((valid_time - release) / 20u) + 1

* Read the count bits at the end
let n = length(time) - 1
let high = 8192 * (v(c13)[n] gt 0.6)
let low = 4096 * (v(c12)[n] gt 0.6) + 2048 * (v(c11)[n] gt 0.6) + 1024 * (v(c10)[n] gt 0.6)
let low = low + 512 * (v(c9)[n] gt 0.6) + 256 * (v(c8)[n] gt 0.6) + 128 * (v(c7)[n] gt 0.6)
let low = low + 64 * (v(c6)[n] gt 0.6) + 32 * (v(c5)[n] gt 0.6) + 16 * (v(c4)[n] gt 0.6)
let low = low + 8 * (v(c3)[n] gt 0.6) + 4 * (v(c2)[n] gt 0.6) + 2 * (v(c1)[n] gt 0.6) + (v(c0)[n] gt 0.6)
let final_count = low - high
print first_valid_clock
print final_count
.endc

.end
