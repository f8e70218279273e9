* Cupril bias
.subckt cupril_bias pd pd_b source_reference sink_reference source_cascode sink_cascode ready ready_b vdd vss

* beta multiplier, 1:8 PMOS pair with its well at VDD, so I R = kT/q ln 8
xm_pair_diode bias_p bias_p vdd vdd sg13_lv_pmos w=4u l=16u ng=4 ; 64 um2, 0.29 mV sigma of the pair
xm_pair_wide bias_n bias_p bias_r vdd sg13_lv_pmos w=32u l=16u ng=32 ; 8 diode fingers
xr_bias vdd bias_r vss rhigh w=0.5u l=250u b=42 ; about 30 MOhm for 1.6 nA at 27 C, for a fast start-up
xm_mirror_diode bias_n bias_n vss vss sg13_hv_nmos w=100u l=2u ng=10 ; 10/2 um thick-oxide fingers, 200 um2, saturated as a diode
xm_mirror_out bias_p bias_n vss vss sg13_hv_nmos w=100u l=2u ng=10 ; matches the diode

* reference and cascode branches, copies of a multiplier branch
xm_source_reference source_reference bias_n vss vss sg13_hv_nmos w=90u l=2u ng=9 ; 0.9 diodes, sets the source packet
xm_sink_reference sink_reference bias_n vss vss sg13_hv_nmos w=170u l=2u ng=17 ; 1.7 diodes, for the 1:10.25 sink mirror
xm_source_cascode source_cascode bias_n vss vss sg13_hv_nmos w=140u l=2u ng=14 ; 1.4 diodes, 2.2 nA into the replica resistor
xm_sink_cascode sink_cascode bias_p vdd vdd sg13_lv_pmos w=6u l=16u ng=6 ; six pair fingers, 2.4 nA

* power-down pulls
xs_pd_p bias_p pd_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; PMOS gates to VDD
xs_pd_n bias_n pd vss vss sg13_lv_nmos w=0.15u l=0.13u ; NMOS gates to VSS

* start-up: the injector feeds bias_n until a copy of the loop current fills the sense node.
* Its supply switch keeps it off in PD, where the sense node is held empty.
xs_inject_supply inject_supply pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; off in PD
xm_inject bias_n startup_sense inject_supply vdd sg13_lv_pmos w=0.15u l=4u ; some 10 nA into bias_n while the sense node is low
xm_sense startup_sense bias_p vdd vdd sg13_lv_pmos w=2u l=16u ng=2 ; two pair fingers, twice the ready source
xs_sense_reset startup_sense pd vss vss sg13_lv_nmos w=0.15u l=0.13u ; empties the sense node in PD
xc_sense startup_sense vss cap_cmim w=5u l=5u ; 50 fF

* ready delay: a pair-finger copy charges the delay capacitor once the sense node is full,
* so the delay starts after the start-up and tracks the line currents
xm_ready_source ready_delay bias_p startup_sense vdd sg13_lv_pmos w=1u l=16u ; one pair finger
xs_ready_reset ready_delay pd vss vss sg13_lv_nmos w=0.15u l=0.13u ; empties the delay node in PD
xc_ready ready_delay vss cap_cmim w=20u l=20u ; 0.6 pF, ready after the lines have settled

* Schmitt trigger on the delay node, then an inverter
xm_schmitt_n1 schmitt_n ready_delay vss vss sg13_lv_nmos w=0.15u l=0.13u ; short NMOS leaks least
xm_schmitt_n2 ready_b ready_delay schmitt_n vss sg13_lv_nmos w=0.15u l=0.13u
xm_schmitt_nf vdd ready_b schmitt_n vss sg13_lv_nmos w=0.15u l=0.13u ; feedback raises the rising threshold
xm_schmitt_p1 schmitt_p ready_delay vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; long PMOS leaks least
xm_schmitt_p2 ready_b ready_delay schmitt_p vdd sg13_lv_pmos w=0.15u l=0.5u
xm_schmitt_pf vss ready_b schmitt_p vdd sg13_lv_pmos w=0.15u l=0.5u ; feedback lowers the falling threshold
xm_ready_n ready ready_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xm_ready_p ready ready_b vdd vdd sg13_lv_pmos w=0.6u l=0.5u

* wire estimates
cw_bias_n bias_n vss 2f
cw_bias_p bias_p vss 2f
cw_bias_r bias_r vss 2f
cw_startup_sense startup_sense vss 1f
cw_inject_supply inject_supply vss 1f
cw_ready_delay ready_delay vss 1f
cw_schmitt_n schmitt_n vss 1f
cw_schmitt_p schmitt_p vss 1f
cw_ready_b ready_b vss 10f
cw_ready ready vss 10f

.ends cupril_bias
