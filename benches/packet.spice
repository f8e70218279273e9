* One source and one sink packet at code 9

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* power-down released at 10 us, packets once the lines have settled
vpd pd_in 0 pwl(0 {vdd} 10u {vdd} 10.01u 0)
vsrc src_in 0 pwl(0 0 400u 0 400.01u {vdd} 420u {vdd} 420.01u 0)
vsnk snk_in 0 pwl(0 0 430u 0 430.01u {vdd} 450u {vdd} 450.01u 0)
vtrim_high trim_high_in 0 {vddl}
rpd pd_in pd_r 4.7k
rsrc src_in src_r 4.7k
rsnk snk_in snk_r 4.7k
rtrim_high trim_high_in trim_high 4.7k
rtrim_low trim_low 0 4.7k

* kit inverters (sg13g2_inv_1 devices) on VDD
xn_pd1 pd_b pd_r vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_pd1 pd_b pd_r vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_pd2 pd pd_b vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_pd2 pd pd_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_src1 src_b src_r vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_src1 src_b src_r vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_src2 src src_b vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_src2 src src_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_snk1 snk_b snk_r vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_snk1 snk_b snk_r vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_snk2 snk snk_b vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_snk2 snk snk_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u

* device under test at code 9 on both paths
xbias pd pd_b source_reference sink_reference source_cascode sink_cascode ready ready_b vdd vss cupril_bias
xstage ce src src_b snk snk_b pd pd_b ready ready_b trim_high trim_low trim_low trim_high trim_high trim_low trim_low trim_high
+ source_reference sink_reference source_cascode sink_cascode vdd vss cupril_outstage

* CE forced at 0.3 V
vforce force 0 0.3
rforce ce force 100

.options method=gear reltol=1e-3

.control
set num_threads=1
save i(vforce)
echo "packet: one source and one sink packet"
tran 0.1u 460u 0 1u
meas tran q integ i(vforce) from=399u to=425u
let value = abs(q) / 20u * 1e9
echo "ip_na = $&value"
meas tran q integ i(vforce) from=429u to=455u
let value = abs(q) / 20u * 1e9
echo "in_na = $&value"
.endc
.end
