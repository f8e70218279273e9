* cupril_logic receivers, phases and packet decode
.subckt cupril_logic clk_in pd_in q1 q1b q2 q2b pre pre_b clk_ff pd pd_b src src_b snk snk_b vdd vss

* clock receiver gated by power-down, so nothing on VDD toggles in PD
xclkgatepa clkgate_x clk_in vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; two in series, twice the unit; a gate at VDDL turns it fully off
xclkgatepb clkn pd_in clkgate_x vdd sg13_lv_pmos w=0.3u l=0.5u ; two in series, twice the unit; a gate at VDDL turns it fully off
xclkgatena clkn clk_in vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit
xclkgatenb clkn pd_in vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit
xclkbufp clk_int clkn vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; logic unit, L=0.5 leaks a fifth of L=0.13 (corner_current.csv Vgs=0)
xclkbufn clk_int clkn vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit, minimum width, L=0.13 leaks least (corner_current.csv Vgs=0)

* flip-flop clock
xffclk1p clk_ffb clk_int vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; logic unit, L=0.5 leaks a fifth of L=0.13 (corner_current.csv Vgs=0)
xffclk1n clk_ffb clk_int vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit, minimum width, L=0.13 leaks least (corner_current.csv Vgs=0)
xffclk2p clk_ff clk_ffb vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; logic unit, L=0.5 leaks a fifth of L=0.13 (corner_current.csv Vgs=0)
xffclk2n clk_ff clk_ffb vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit, minimum width, L=0.13 leaks least (corner_current.csv Vgs=0)

* detector phases; PD leaves the detectors in precharge
* pre switches first and pre_b follows from it, on both edges. In the reverse
* order the reservoir's bottom plate joined while the resets still held the
* inverter outputs, which moved the sink edge to +9 mV at fast_hot.
xpre1p pre_x clk_int vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; taper stage, twice the unit; off in PD, so long
xpre1n pre_x clk_int vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit
xpre2p pre pre_x vdd vdd sg13_lv_pmos w=1.12u l=0.13u ; kit inverter size against about 62 fF of drawn gates and wiring; on in PD
xpre2n pre pre_x vss vss sg13_lv_nmos w=0.5u l=0.13u ; the falling edge that starts evaluation, a few ns into 62 fF; leaks 5 pA in PD at typical
xpre3p pre_b pre vdd vdd sg13_lv_pmos w=2.24u l=0.5u ; pre_b 1.8 ns after pre at fast_hot into about 35 fF (detector bench); at 3.3 ns the source detector stopped firing there (ramp deck). Off in PD, so L=0.5 (0.11 nA/um at fast_hot against 0.77 at L=0.13)
xpre3n pre_b pre vss vss sg13_lv_nmos w=0.3u l=0.13u ; twice the unit, on in PD

* power-down receiver
xpdrxp pd_b pd_in vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; logic unit, L=0.5 leaks a fifth of L=0.13 (corner_current.csv Vgs=0)
xpdrxn pd_b pd_in vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit, minimum width, L=0.13 leaks least (corner_current.csv Vgs=0)
xpdbufp pd pd_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; logic unit, L=0.5 leaks a fifth of L=0.13 (corner_current.csv Vgs=0)
xpdbufn pd pd_b vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit, minimum width, L=0.13 leaks least (corner_current.csv Vgs=0)

* packet decode: source on D1 = 0 and D2 = 1, sink on D1 = 1 and D2 = 0
xsrcdecpa srcdec_x q1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; two in series, twice the unit
xsrcdecpb src q2b srcdec_x vdd sg13_lv_pmos w=0.3u l=0.5u ; two in series, twice the unit
xsrcdecna src q1 vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit
xsrcdecnb src q2b vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit
xsrcinvp src_b src vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; logic unit, L=0.5 leaks a fifth of L=0.13 (corner_current.csv Vgs=0)
xsrcinvn src_b src vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit, minimum width, L=0.13 leaks least (corner_current.csv Vgs=0)
xsnkdecpa snkdec_x q1b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; two in series, twice the unit
xsnkdecpb snk q2 snkdec_x vdd sg13_lv_pmos w=0.3u l=0.5u ; two in series, twice the unit
xsnkdecna snk q1b vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit
xsnkdecnb snk q2 vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit
xsnkinvp snk_b snk vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; logic unit, L=0.5 leaks a fifth of L=0.13 (corner_current.csv Vgs=0)
xsnkinvn snk_b snk vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit, minimum width, L=0.13 leaks least (corner_current.csv Vgs=0)

* wire estimates
cw0 clkn vss 1f
cw1 clk_int vss 1f
cw2 clk_ff vss 1f
cw3 pre vss 2f
cw4 pre_b vss 2f
cw11 pre_x vss 1f
cw5 pd vss 2f
cw6 pd_b vss 2f
cw7 src vss 1f
cw8 src_b vss 1f
cw9 snk vss 1f
cw10 snk_b vss 1f
.ends cupril_logic
