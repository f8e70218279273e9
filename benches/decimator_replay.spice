* decimator replay of the loop's recorded clock, power-down and packet streams
* The streams are recorded as fractions of VDDL, so the bridges switch at half the rail.
* The packet streams are replayed 5 us late: a packet edge then lies between 5 us and
* 10 us after its clock edge, never in the replay step that holds the edge itself,
* and the next edge still samples it.
aclock %v([clk pd]) recorded_clock
.model recorded_clock filesource (file="replay_clock.dat" amploffset=[0 0] amplscale=[1 1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
apackets %v([dp dn]) recorded_packets
.model recorded_packets filesource (file="replay_packets.dat" amploffset=[0 0] amplscale=[1 1]
+ timeoffset=5u timescale=1 timerelative=false amplstep=false)
vm2 m2 0 0
vm1 m1 0 0
vm0 m0 0 0
aadc [clk pd dp dn m2 m1 m0] [dclk dpd ddp ddn dm2 dm1 dm0] logic_in
adec [dclk dpd ddp ddn dm2 dm1 dm0] [dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid] decimator_cosim
adac [dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid]
+ [c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid] logic_out
.model logic_in adc_bridge in_low=0.5 in_high=0.5
.model logic_out dac_bridge out_low=0 out_high=1 t_rise=10n t_fall=10n
.include build/cosim/decimator_cosim.spice
.end
