* cupril_logic receivers, phases and packet decode
.subckt cupril_logic clk_in pd_in trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3
+ q1 q1b q2 q2b pre pre_b clk_ff pd pd_b src src_b snk snk_b
+ tp0 tp1 tp2 tp3 tpb0 tpb1 tpb2 tpb3 tn0 tn1 tn2 tn3 tnb0 tnb1 tnb2 tnb3 vdd vss

* clock receiver gated by power-down, so nothing on VDD toggles in PD
xclkgatepa clkgate_x clk_in vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; two in series, twice the unit; a gate at VDDL turns it fully off
xclkgatepb clkn pd_in clkgate_x vdd sg13_lv_pmos w=0.3u l=0.5u ; two in series, twice the unit; a gate at VDDL turns it fully off
xclkgatena clkn clk_in vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit
xclkgatenb clkn pd_in vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit
xclkbufp clk_int clkn vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; logic unit, L=0.5 leaks a fifth of L=0.13 (corner_current.csv Vgs=0)
xclkbufn clk_int clkn vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit, minimum width, L=0.13 leaks least (corner_current.csv Vgs=0)

* flip-flop clock and detector phases; PD leaves the detectors in precharge
xffclk1p clk_ffb clk_int vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; logic unit, L=0.5 leaks a fifth of L=0.13 (corner_current.csv Vgs=0)
xffclk1n clk_ffb clk_int vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit, minimum width, L=0.13 leaks least (corner_current.csv Vgs=0)
xffclk2p clk_ff clk_ffb vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; logic unit, L=0.5 leaks a fifth of L=0.13 (corner_current.csv Vgs=0)
xffclk2n clk_ff clk_ffb vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit, minimum width, L=0.13 leaks least (corner_current.csv Vgs=0)
xpre1p pre_b clk_int vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; drives the detectors' switch gates, twice the unit
xpre1n pre_b clk_int vss vss sg13_lv_nmos w=0.3u l=0.13u ; twice the unit
xpre2p pre pre_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; drives the detectors' switch gates, twice the unit
xpre2n pre pre_b vss vss sg13_lv_nmos w=0.3u l=0.13u ; twice the unit

* power-down receiver
xpdrxp pd_b pd_in vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; logic unit, L=0.5 leaks a fifth of L=0.13 (corner_current.csv Vgs=0)
xpdrxn pd_b pd_in vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit, minimum width, L=0.13 leaks least (corner_current.csv Vgs=0)
xpdbufp pd pd_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; logic unit, L=0.5 leaks a fifth of L=0.13 (corner_current.csv Vgs=0)
xpdbufn pd pd_b vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit, minimum width, L=0.13 leaks least (corner_current.csv Vgs=0)

* trim receivers
xtprx0p tpb0 trim_p0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; logic unit, L=0.5 leaks a fifth of L=0.13 (corner_current.csv Vgs=0)
xtprx0n tpb0 trim_p0 vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit, minimum width, L=0.13 leaks least (corner_current.csv Vgs=0)
xtpbuf0p tp0 tpb0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; logic unit, L=0.5 leaks a fifth of L=0.13 (corner_current.csv Vgs=0)
xtpbuf0n tp0 tpb0 vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit, minimum width, L=0.13 leaks least (corner_current.csv Vgs=0)
xtprx1p tpb1 trim_p1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; logic unit, L=0.5 leaks a fifth of L=0.13 (corner_current.csv Vgs=0)
xtprx1n tpb1 trim_p1 vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit, minimum width, L=0.13 leaks least (corner_current.csv Vgs=0)
xtpbuf1p tp1 tpb1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; logic unit, L=0.5 leaks a fifth of L=0.13 (corner_current.csv Vgs=0)
xtpbuf1n tp1 tpb1 vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit, minimum width, L=0.13 leaks least (corner_current.csv Vgs=0)
xtprx2p tpb2 trim_p2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; logic unit, L=0.5 leaks a fifth of L=0.13 (corner_current.csv Vgs=0)
xtprx2n tpb2 trim_p2 vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit, minimum width, L=0.13 leaks least (corner_current.csv Vgs=0)
xtpbuf2p tp2 tpb2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; logic unit, L=0.5 leaks a fifth of L=0.13 (corner_current.csv Vgs=0)
xtpbuf2n tp2 tpb2 vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit, minimum width, L=0.13 leaks least (corner_current.csv Vgs=0)
xtprx3p tpb3 trim_p3 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; logic unit, L=0.5 leaks a fifth of L=0.13 (corner_current.csv Vgs=0)
xtprx3n tpb3 trim_p3 vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit, minimum width, L=0.13 leaks least (corner_current.csv Vgs=0)
xtpbuf3p tp3 tpb3 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; logic unit, L=0.5 leaks a fifth of L=0.13 (corner_current.csv Vgs=0)
xtpbuf3n tp3 tpb3 vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit, minimum width, L=0.13 leaks least (corner_current.csv Vgs=0)
xtnrx0p tnb0 trim_n0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; logic unit, L=0.5 leaks a fifth of L=0.13 (corner_current.csv Vgs=0)
xtnrx0n tnb0 trim_n0 vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit, minimum width, L=0.13 leaks least (corner_current.csv Vgs=0)
xtnbuf0p tn0 tnb0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; logic unit, L=0.5 leaks a fifth of L=0.13 (corner_current.csv Vgs=0)
xtnbuf0n tn0 tnb0 vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit, minimum width, L=0.13 leaks least (corner_current.csv Vgs=0)
xtnrx1p tnb1 trim_n1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; logic unit, L=0.5 leaks a fifth of L=0.13 (corner_current.csv Vgs=0)
xtnrx1n tnb1 trim_n1 vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit, minimum width, L=0.13 leaks least (corner_current.csv Vgs=0)
xtnbuf1p tn1 tnb1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; logic unit, L=0.5 leaks a fifth of L=0.13 (corner_current.csv Vgs=0)
xtnbuf1n tn1 tnb1 vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit, minimum width, L=0.13 leaks least (corner_current.csv Vgs=0)
xtnrx2p tnb2 trim_n2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; logic unit, L=0.5 leaks a fifth of L=0.13 (corner_current.csv Vgs=0)
xtnrx2n tnb2 trim_n2 vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit, minimum width, L=0.13 leaks least (corner_current.csv Vgs=0)
xtnbuf2p tn2 tnb2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; logic unit, L=0.5 leaks a fifth of L=0.13 (corner_current.csv Vgs=0)
xtnbuf2n tn2 tnb2 vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit, minimum width, L=0.13 leaks least (corner_current.csv Vgs=0)
xtnrx3p tnb3 trim_n3 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; logic unit, L=0.5 leaks a fifth of L=0.13 (corner_current.csv Vgs=0)
xtnrx3n tnb3 trim_n3 vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit, minimum width, L=0.13 leaks least (corner_current.csv Vgs=0)
xtnbuf3p tn3 tnb3 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; logic unit, L=0.5 leaks a fifth of L=0.13 (corner_current.csv Vgs=0)
xtnbuf3n tn3 tnb3 vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit, minimum width, L=0.13 leaks least (corner_current.csv Vgs=0)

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
cw5 pd vss 2f
cw6 pd_b vss 2f
cw7 src vss 1f
cw8 src_b vss 1f
cw9 snk vss 1f
cw10 snk_b vss 1f
.ends cupril_logic
