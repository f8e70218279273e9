* Cupril bias
.subckt cupril_bias pd pd_b source_reference sink_reference source_cascode sink_cascode ready ready_b vdd vss

* beta multiplier, 1:8 PMOS pair with its well at VDD, so I R = kT/q ln 8
xm_pair_diode bias_p bias_p vdd vdd sg13_lv_pmos w=4u l=8u ng=4 ; 32 um2, short enough to keep bias_p light
xm_pair_wide bias_n bias_p bias_r vdd sg13_lv_pmos w=32u l=8u ng=32 ; 8 diode fingers
xr_bias vdd bias_r vss rhigh w=1u l=251u b=31 ; about 4.6 nA at 27 C, three times the line unit, for a fast loop; the length centres the trim reach, two codes at both process ends at 37 C
xm_mirror_diode bias_n bias_n vss vss sg13_hv_nmos w=300u l=2u ng=30 ; 10/2 um thick-oxide fingers at the lines' density
xm_mirror_out bias_p bias_n vss vss sg13_hv_nmos w=300u l=2u ng=30 ; matches the diode

* reference and cascode branches, copies of the multiplier's NMOS fingers
xm_source_reference source_reference bias_n vss vss sg13_hv_nmos w=90u l=2u ng=9 ; 0.3 diodes, sets the source packet
xm_sink_reference sink_reference bias_n vss vss sg13_hv_nmos w=170u l=2u ng=17 ; 0.57 diodes, for the 1:10.25 sink mirror
xm_source_cascode source_cascode bias_n vss vss sg13_hv_nmos w=140u l=2u ng=14 ; 0.47 diodes, 2.2 nA into the replica resistor
xm_sink_cascode sink_cascode bias_p vdd vdd sg13_lv_pmos w=2u l=8u ng=2 ; two pair fingers, 2.3 nA

* power-down pulls, thick oxide because a thin-oxide pull leaks 0.1 nA off bias_n at ff and 60 C
xs_pd_p bias_p pd_b vdd vdd sg13_hv_pmos w=0.3u l=0.4u ; minimum thick-oxide PMOS, only pulls bias_p to VDD
xs_pd_n bias_n pd vss vss sg13_hv_nmos w=1u l=0.45u ; wider, to empty the 0.9 pF of line copies on bias_n within a microsecond

* start-up: the injector kicks bias_n until a copy of the loop current fills the sense node.
* The sense capacitor sets how long the loop overshoots, and that overshoot charges the
* drained output-stage lines; a larger one would push bias_startup past 200 us at slow_cold.
xs_inject_supply inject_supply pd vdd vdd sg13_lv_pmos w=0.5u l=0.5u ; off in PD, long because a short switch leaks 0.8 nA at ff and 60 C
xm_inject bias_n startup_sense inject_supply vdd sg13_lv_pmos w=0.6u l=2u ; some 250 nA at slow_cold, so the loop starts within 5 us
xm_sense startup_sense bias_p vdd vdd sg13_lv_pmos w=1u l=8u ng=1 ; one pair finger
xs_sense_reset startup_sense pd vss vss sg13_hv_nmos w=1u l=0.45u ; empties the sense node in PD
xc_sense startup_sense vss cap_cmim w=24u l=24u ; 0.9 pF

* ready waits for two delays. The first follows the line current and covers the source
* line at slow_cold. The second ends when its node falls below an NMOS threshold, so it
* runs about as long at fast_hot as at typical and covers the cascode replicas' RC there.
xm_ready_source ready_delay bias_p startup_sense vdd sg13_lv_pmos w=1u l=8u ng=1 ; one pair finger, from the full sense node
xs_ready_reset ready_delay pd vss vss sg13_hv_nmos w=1u l=0.45u ; thick oxide leaks 1 pA at ff and 60 C
xc_ready ready_delay vss cap_cmim w=17u l=17u ; 0.45 pF

* second delay, preset to VDD until the sense node fills, then emptied by one NMOS finger
xs_settle_preset settle_delay startup_sense vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; logic unit, on while the sense node is low
xm_settle_sink settle_delay bias_n vss vss sg13_hv_nmos w=10u l=2u ng=1 ; one line finger
xc_settle settle_delay vss cap_cmim w=8.6u l=8.6u ; 0.11 pF
xm_settle_detect settled settle_delay vss vss sg13_lv_nmos w=0.15u l=0.13u ; its threshold ends the second delay, so it runs about as long at fast_hot as at typical
xm_settle_load settled bias_p vdd vdd sg13_lv_pmos w=1u l=8u ; one pair finger

* snap settled high once it starts to rise, so that ready keeps a sharp edge
xm_settle_invert_n settled_b settled vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit
xm_settle_invert_p settled_b settled vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; logic unit, L=0.5 leaks a fifth of L=0.13
xm_settle_snap settled settled_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; weaker than the detector, which still resets it

* Schmitt trigger on the first delay, enabled by the second, then an inverter
xm_schmitt_n0 schmitt_foot settled vss vss sg13_lv_nmos w=0.15u l=0.13u ; short NMOS leaks least
xm_schmitt_n1 schmitt_n ready_delay schmitt_foot vss sg13_lv_nmos w=0.15u l=0.13u ; as the foot
xm_schmitt_n2 ready_b ready_delay schmitt_n vss sg13_lv_nmos w=0.15u l=0.13u ; as the foot
xm_schmitt_nf vdd ready_b schmitt_n vss sg13_lv_nmos w=0.15u l=0.13u ; feedback raises the rising threshold
xm_schmitt_p1 schmitt_p ready_delay vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; long PMOS leaks least
xm_schmitt_p2 ready_b ready_delay schmitt_p vdd sg13_lv_pmos w=0.15u l=0.5u ; as p1
xm_schmitt_pf vss ready_b schmitt_p vdd sg13_lv_pmos w=0.15u l=0.5u ; feedback lowers the falling threshold
xm_settle_hold ready_b settled vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; holds ready_b high until the second delay has run
xm_ready_n ready ready_b vss vss sg13_lv_nmos w=0.3u l=0.13u ; twice the unit, for a sharp edge on the wire that carries ready across the macro
xm_ready_p ready ready_b vdd vdd sg13_lv_pmos w=0.6u l=0.5u ; as the NMOS, with the PMOS mobility

* wire estimates
cw_bias_n bias_n vss 3f
cw_bias_p bias_p vss 2f
cw_bias_r bias_r vss 2f
cw_startup_sense startup_sense vss 2f
cw_inject_supply inject_supply vss 1f
cw_ready_delay ready_delay vss 1f
cw_settle_delay settle_delay vss 1f
cw_settled settled vss 1f
cw_settled_b settled_b vss 1f
cw_schmitt_foot schmitt_foot vss 1f
cw_schmitt_n schmitt_n vss 1f
cw_schmitt_p schmitt_p vss 1f
cw_ready_b ready_b vss 10f
cw_ready ready vss 10f

.ends cupril_bias
