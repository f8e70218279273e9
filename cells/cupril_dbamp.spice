* Sign detector pair
.subckt cupril_dbamp vref re pre pre_b clear s1 s2 vdd vss

* Sink detector reservoir
xres_sink b_sink a_sink cap_cmim w=4.5u l=4.5u ; 30 fF, 18 fC at 0.6 V; a clock takes about 13 fC of it at typical
xcharge_sink b_sink pre_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u ; L=0.5 for low off-current while B floats (corner_current.csv fast_hot pmos L=0.5 Vgs=0: 0.11 nA/um, 0.77 at L=0.13)
xclear_sink a_sink pre vss vss sg13_lv_nmos w=0.3u l=0.13u ; short NMOS leaks least (corner_current.csv typical nmos L=0.13 Vgs=0: 10 pA/um)
xfeedp_sink sp_sink pre b_sink vdd sg13_lv_pmos w=1u l=0.5u ; a few mV drop at the inverters' peak current, L=0.5 for low off-current
xfeedn_sink sn_sink pre_b a_sink vss sg13_lv_nmos w=1u l=0.13u ; off in precharge with the least leakage, Vgs near VDD when on

* Sink detector floating inverters
xp_ref_sink x_ref_sink vref sp_sink vdd sg13_lv_pmos w=4u l=2u ; 8 um2, sigma(Vth) 0.8 mV; 40 times weaker than the NMOS (gmid_pmos.csv L=2 Vgs=0.3: 15 nA/um), so the reservoir floats up
xn_ref_sink x_ref_sink vref sn_sink vss sg13_lv_nmos w=8u l=4u ; 32 um2, sigma(Vth) 0.7 mV, because the NMOS leads the decision (gmid_nmos.csv L=2 Vgs=0.3: 0.64 uA/um at W/L 1)
xp_re_sink x_re_sink re sp_sink vdd sg13_lv_pmos w=4.195u l=2u ; 1.049 wider: threshold at RE - VREF = +2.6 mV at typical, +2.1 to +3.6 mV over the corners
xn_re_sink x_re_sink re sn_sink vss sg13_lv_nmos w=7.625u l=4u ; 1.049 narrower, with the PMOS above
xrst_ref_sink x_ref_sink pre vref vss sg13_lv_nmos w=0.3u l=0.5u ; L=0.5 conducts at Vgs = VDD - 0.3 V (gmid_nmos.csv L=0.5 Vgs=0.25: 0.24 uA/um, 8.9 nA at L=0.13)
xrst_re_sink x_re_sink pre vref vss sg13_lv_nmos w=0.3u l=0.5u ; as above

* Sink detector latch
xlimit_sink lt_sink pre sp_sink vdd sg13_lv_pmos w=0.15u l=3u ; W/L 1/20 in triode caps the latch current at fast_hot and costs little at slow_cold
xin_ref_sink m_ref_sink x_ref_sink lt_sink vdd sg13_lv_pmos w=1u l=1u ; fed from the floating top so that its speed follows the inverters'; 1 um2, sigma(Vth) 2.2 mV
xin_re_sink m_re_sink x_re_sink lt_sink vdd sg13_lv_pmos w=1u l=1u ; as above
xcp_ref_sink o_ref_sink o_re_sink m_ref_sink vdd sg13_lv_pmos w=0.3u l=0.5u ; L=0.5 for low off-current after the decision
xcp_re_sink o_re_sink o_ref_sink m_re_sink vdd sg13_lv_pmos w=0.3u l=0.5u ; as above
xcn_ref_sink o_ref_sink o_re_sink vss vss sg13_lv_nmos w=0.3u l=0.13u ; regenerates once o reaches about 0.3 V
xcn_re_sink o_re_sink o_ref_sink vss vss sg13_lv_nmos w=0.3u l=0.13u ; as above
xclr_oref_sink o_ref_sink pre vss vss sg13_lv_nmos w=0.3u l=0.13u ; reset, minimum load
xclr_ore_sink o_re_sink pre vss vss sg13_lv_nmos w=0.3u l=0.13u ; reset, minimum load
xclr_mref_sink m_ref_sink pre vss vss sg13_lv_nmos w=0.3u l=0.13u ; reset, minimum load
xclr_mre_sink m_re_sink pre vss vss sg13_lv_nmos w=0.3u l=0.13u ; reset, minimum load

* Sink detector hold latch
xsp5_sink u0_sink clear vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; clear opens the pull-up, so the latch has one state before ready
xsp1_sink u1_sink o_ref_sink u0_sink vdd sg13_lv_pmos w=0.3u l=0.5u ; L=0.5 for low off-current at full VDD
xsp2_sink s1 hold_sink u1_sink vdd sg13_lv_pmos w=0.3u l=0.5u ; as above
xsn1_sink s1 o_ref_sink vss vss sg13_lv_nmos w=0.3u l=0.13u ; short NMOS leaks least
xsn2_sink s1 hold_sink vss vss sg13_lv_nmos w=0.3u l=0.13u ; as above
xsn5_sink s1 clear vss vss sg13_lv_nmos w=0.3u l=0.13u ; clear holds the output low in power-down and until ready
xsp3_sink u2_sink o_re_sink vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; as xsp1
xsp4_sink hold_sink s1 u2_sink vdd sg13_lv_pmos w=0.3u l=0.5u ; as xsp1
xsn3_sink hold_sink o_re_sink vss vss sg13_lv_nmos w=0.3u l=0.13u ; as xsn1
xsn4_sink hold_sink s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ; as xsn1

* Sink detector wire estimates
cw_b_sink b_sink vss 1f
cw_a_sink a_sink vss 1f
cw_sp_sink sp_sink vss 1f
cw_sn_sink sn_sink vss 1f
cw_xref_sink x_ref_sink vss 1f
cw_xre_sink x_re_sink vss 1f
cw_lt_sink lt_sink vss 1f
cw_mref_sink m_ref_sink vss 1f
cw_mre_sink m_re_sink vss 1f
cw_oref_sink o_ref_sink vss 1f
cw_ore_sink o_re_sink vss 1f
cw_hold_sink hold_sink vss 1f

* Source detector reservoir
xres_source b_source a_source cap_cmim w=4.5u l=4.5u ; as the sink detector
xcharge_source b_source pre_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u ; as the sink detector
xclear_source a_source pre vss vss sg13_lv_nmos w=0.3u l=0.13u ; as the sink detector
xfeedp_source sp_source pre b_source vdd sg13_lv_pmos w=1u l=0.5u ; as the sink detector
xfeedn_source sn_source pre_b a_source vss sg13_lv_nmos w=1u l=0.13u ; as the sink detector

* Source detector floating inverters
xp_ref_source x_ref_source vref sp_source vdd sg13_lv_pmos w=4.255u l=2u ; 1.0638 wider: threshold at -2.6 mV at typical; larger than the sink ratio because RE recovers slower through 18.5 kOhm
xn_ref_source x_ref_source vref sn_source vss sg13_lv_nmos w=7.52u l=4u ; 1.0638 narrower, with the PMOS above
xp_re_source x_re_source re sp_source vdd sg13_lv_pmos w=4u l=2u ; as the sink detector
xn_re_source x_re_source re sn_source vss sg13_lv_nmos w=8u l=4u ; as the sink detector
xrst_ref_source x_ref_source pre vref vss sg13_lv_nmos w=0.3u l=0.5u ; as the sink detector
xrst_re_source x_re_source pre vref vss sg13_lv_nmos w=0.3u l=0.5u ; as the sink detector

* Source detector latch
xlimit_source lt_source pre sp_source vdd sg13_lv_pmos w=0.15u l=3u ; as the sink detector
xin_ref_source m_ref_source x_ref_source lt_source vdd sg13_lv_pmos w=1u l=1u ; as the sink detector
xin_re_source m_re_source x_re_source lt_source vdd sg13_lv_pmos w=1u l=1u ; as the sink detector
xcp_ref_source o_ref_source o_re_source m_ref_source vdd sg13_lv_pmos w=0.3u l=0.5u ; as the sink detector
xcp_re_source o_re_source o_ref_source m_re_source vdd sg13_lv_pmos w=0.3u l=0.5u ; as the sink detector
xcn_ref_source o_ref_source o_re_source vss vss sg13_lv_nmos w=0.3u l=0.13u ; as the sink detector
xcn_re_source o_re_source o_ref_source vss vss sg13_lv_nmos w=0.3u l=0.13u ; as the sink detector
xclr_oref_source o_ref_source pre vss vss sg13_lv_nmos w=0.3u l=0.13u ; as the sink detector
xclr_ore_source o_re_source pre vss vss sg13_lv_nmos w=0.3u l=0.13u ; as the sink detector
xclr_mref_source m_ref_source pre vss vss sg13_lv_nmos w=0.3u l=0.13u ; as the sink detector
xclr_mre_source m_re_source pre vss vss sg13_lv_nmos w=0.3u l=0.13u ; as the sink detector

* Source detector hold latch
xsp5_source u0_source clear vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; as the sink detector
xsp1_source u1_source o_re_source u0_source vdd sg13_lv_pmos w=0.3u l=0.5u ; as the sink detector
xsp2_source s2 hold_source u1_source vdd sg13_lv_pmos w=0.3u l=0.5u ; as the sink detector
xsn1_source s2 o_re_source vss vss sg13_lv_nmos w=0.3u l=0.13u ; as the sink detector
xsn2_source s2 hold_source vss vss sg13_lv_nmos w=0.3u l=0.13u ; as the sink detector
xsn5_source s2 clear vss vss sg13_lv_nmos w=0.3u l=0.13u ; as the sink detector
xsp3_source u2_source o_ref_source vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; as the sink detector
xsp4_source hold_source s2 u2_source vdd sg13_lv_pmos w=0.3u l=0.5u ; as the sink detector
xsn3_source hold_source o_ref_source vss vss sg13_lv_nmos w=0.3u l=0.13u ; as the sink detector
xsn4_source hold_source s2 vss vss sg13_lv_nmos w=0.3u l=0.13u ; as the sink detector

* Source detector wire estimates
cw_b_source b_source vss 1f
cw_a_source a_source vss 1f
cw_sp_source sp_source vss 1f
cw_sn_source sn_source vss 1f
cw_xref_source x_ref_source vss 1f
cw_xre_source x_re_source vss 1f
cw_lt_source lt_source vss 1f
cw_mref_source m_ref_source vss 1f
cw_mre_source m_re_source vss 1f
cw_oref_source o_ref_source vss 1f
cw_ore_source o_re_source vss 1f
cw_hold_source hold_source vss 1f
.ends cupril_dbamp
