* Sign detector pair
.subckt cupril_dbamp vref re pre pre_b clear s1 s2 vdd vss

* Input filters
xfilter_vref vref vss cap_cmim w=16.5u l=80u ; 2 pF holds both inputs against the detectors' kickback, so that the edges do not follow the source resistance (at fast_hot 10 kOhm on VREF and 18.5 kOhm on RE moved the band's centre by +1.25 mV in a ramp deck)
xfilter_re re vss cap_cmim w=16.5u l=80u ; as on VREF

* Sink detector, reference side
xres_ref_sink b_sink a_sink cap_cmim w=4.5u l=4.5u ; half of 60 fF, 36 fC at 0.6 V: the latch must resolve before the drawn load drains it at fast_hot
xcharge_ref_sink b_sink pre_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u ; L=0.5 for low off-current while B floats (corner_current.csv fast_hot pmos L=0.5 Vgs=0: 0.11 nA/um, 0.77 at L=0.13)
xclear_ref_sink a_sink pre vss vss sg13_lv_nmos w=0.3u l=0.13u ; short NMOS leaks least (corner_current.csv typical nmos L=0.13 Vgs=0: 10 pA/um)
xfeedp_ref_sink sp_sink pre b_sink vdd sg13_lv_pmos w=0.5u l=0.5u ; with its mirror 1 um, a few mV at the inverters' peak current; L=0.5 for low off-current
xfeedn_ref_sink sn_sink pre_b a_sink vss sg13_lv_nmos w=0.5u l=0.13u ; off in precharge with the least leakage, Vgs near VDD when on
xp_ref_sink x_ref_sink vref sp_sink vdd sg13_lv_pmos w=4u l=2u ; 8 um2, sigma(Vth) 0.8 mV; 40 times weaker than the NMOS (gmid_pmos.csv L=2 Vgs=0.3: 15 nA/um), so the reservoir floats up
xn_ref_sink x_ref_sink vref sn_sink vss sg13_lv_nmos w=8u l=4u ; 32 um2, sigma(Vth) 0.7 mV, because the NMOS leads the decision (gmid_nmos.csv L=2 Vgs=0.3: 0.64 uA/um at W/L 1)
xrst_ref_sink x_ref_sink pre vref vss sg13_lv_nmos w=0.3u l=0.5u ; L=0.5 conducts at Vgs = VDD - 0.3 V (gmid_nmos.csv L=0.5 Vgs=0.25: 0.24 uA/um, 8.9 nA at L=0.13)
xlimit_ref_sink lt_sink pre sp_sink vdd sg13_lv_pmos w=0.15u l=6u ; with its mirror W/L 1/20 in triode, which caps the latch current at fast_hot and costs little at slow_cold
xin_ref_sink m_ref_sink x_ref_sink lt_sink vdd sg13_lv_pmos w=1u l=1u ; fed from the floating top so that its speed follows the inverters'; 1 um2, sigma(Vth) 2.2 mV
xcp_ref_sink o_ref_sink o_re_sink m_ref_sink vdd sg13_lv_pmos w=0.3u l=0.5u ; L=0.5 for low off-current after the decision
xcn_ref_sink o_ref_sink o_re_sink vss vss sg13_lv_nmos w=0.3u l=0.13u ; regenerates once o reaches about 0.3 V
xclr_o_ref_sink o_ref_sink pre vss vss sg13_lv_nmos w=0.3u l=0.13u ; reset, minimum load
xclr_m_ref_sink m_ref_sink pre vss vss sg13_lv_nmos w=0.3u l=0.13u ; reset, minimum load
xhp_clear_ref_sink u0_ref_sink clear vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; clear opens the pull-up, so the hold latch has one state before ready
xhp_in_ref_sink u1_ref_sink o_ref_sink u0_ref_sink vdd sg13_lv_pmos w=0.3u l=0.5u ; L=0.5 for low off-current at full VDD
xhp_fb_ref_sink s1 hold_sink u1_ref_sink vdd sg13_lv_pmos w=0.3u l=0.5u ; as above
xhn_in_ref_sink s1 o_ref_sink vss vss sg13_lv_nmos w=0.3u l=0.13u ; short NMOS leaks least
xhn_fb_ref_sink s1 hold_sink vss vss sg13_lv_nmos w=0.3u l=0.13u ; as above
xhn_clear_ref_sink s1 clear vss vss sg13_lv_nmos w=0.3u l=0.13u ; clear holds the output low in power-down and until ready

* Sink detector, RE side
xres_re_sink b_sink a_sink cap_cmim w=4.5u l=4.5u ; as the sink detector's reference side
xcharge_re_sink b_sink pre_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u ; as the sink detector's reference side
xclear_re_sink a_sink pre vss vss sg13_lv_nmos w=0.3u l=0.13u ; as the sink detector's reference side
xfeedp_re_sink sp_sink pre b_sink vdd sg13_lv_pmos w=0.5u l=0.5u ; as the sink detector's reference side
xfeedn_re_sink sn_sink pre_b a_sink vss sg13_lv_nmos w=0.5u l=0.13u ; as the sink detector's reference side
xp_re_sink x_re_sink re sp_sink vdd sg13_lv_pmos w=4.2u l=2u ; 1.050 wider: the sink edge sits between 2.1 and 3.4 mV over corners, schematic and drawn
xn_re_sink x_re_sink re sn_sink vss sg13_lv_nmos w=7.62u l=4u ; 1.050 narrower, with the PMOS above
xrst_re_sink x_re_sink pre vref vss sg13_lv_nmos w=0.3u l=0.5u ; as the sink detector's reference side
xlimit_re_sink lt_sink pre sp_sink vdd sg13_lv_pmos w=0.15u l=6u ; as the sink detector's reference side
xin_re_sink m_re_sink x_re_sink lt_sink vdd sg13_lv_pmos w=1u l=1u ; as the sink detector's reference side
xcp_re_sink o_re_sink o_ref_sink m_re_sink vdd sg13_lv_pmos w=0.3u l=0.5u ; as the sink detector's reference side
xcn_re_sink o_re_sink o_ref_sink vss vss sg13_lv_nmos w=0.3u l=0.13u ; as the sink detector's reference side
xclr_o_re_sink o_re_sink pre vss vss sg13_lv_nmos w=0.3u l=0.13u ; as the sink detector's reference side
xclr_m_re_sink m_re_sink pre vss vss sg13_lv_nmos w=0.3u l=0.13u ; as the sink detector's reference side
xhp_clear_re_sink u0_re_sink vss vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; always on, so that both sides of the hold latch pull up through two devices
xhp_in_re_sink u1_re_sink o_re_sink u0_re_sink vdd sg13_lv_pmos w=0.3u l=0.5u ; as the sink detector's reference side
xhp_fb_re_sink hold_sink s1 u1_re_sink vdd sg13_lv_pmos w=0.3u l=0.5u ; as the sink detector's reference side
xhn_in_re_sink hold_sink o_re_sink vss vss sg13_lv_nmos w=0.3u l=0.13u ; as the sink detector's reference side
xhn_fb_re_sink hold_sink s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ; as the sink detector's reference side
xhn_clear_re_sink hold_sink vss vss vss sg13_lv_nmos w=0.3u l=0.13u ; always off, the load and wiring of the clear device on the other side

* Source detector, reference side
xres_ref_source b_source a_source cap_cmim w=4.5u l=4.5u ; as the sink detector's reference side
xcharge_ref_source b_source pre_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u ; as the sink detector's reference side
xclear_ref_source a_source pre vss vss sg13_lv_nmos w=0.3u l=0.13u ; as the sink detector's reference side
xfeedp_ref_source sp_source pre b_source vdd sg13_lv_pmos w=0.5u l=0.5u ; as the sink detector's reference side
xfeedn_ref_source sn_source pre_b a_source vss sg13_lv_nmos w=0.5u l=0.13u ; as the sink detector's reference side
xp_ref_source x_ref_source vref sp_source vdd sg13_lv_pmos w=4.255u l=2u ; 1.0638 wider: the source edge sits between -2.1 and -2.9 mV over corners, schematic and drawn
xn_ref_source x_ref_source vref sn_source vss sg13_lv_nmos w=7.52u l=4u ; 1.0638 narrower, with the PMOS above
xrst_ref_source x_ref_source pre vref vss sg13_lv_nmos w=0.3u l=0.5u ; as the sink detector's reference side
xlimit_ref_source lt_source pre sp_source vdd sg13_lv_pmos w=0.15u l=6u ; as the sink detector's reference side
xin_ref_source m_ref_source x_ref_source lt_source vdd sg13_lv_pmos w=1u l=1u ; as the sink detector's reference side
xcp_ref_source o_ref_source o_re_source m_ref_source vdd sg13_lv_pmos w=0.3u l=0.5u ; as the sink detector's reference side
xcn_ref_source o_ref_source o_re_source vss vss sg13_lv_nmos w=0.3u l=0.13u ; as the sink detector's reference side
xclr_o_ref_source o_ref_source pre vss vss sg13_lv_nmos w=0.3u l=0.13u ; as the sink detector's reference side
xclr_m_ref_source m_ref_source pre vss vss sg13_lv_nmos w=0.3u l=0.13u ; as the sink detector's reference side
xhp_clear_ref_source u0_ref_source vss vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; always on, so that both sides of the hold latch pull up through two devices
xhp_in_ref_source u1_ref_source o_ref_source u0_ref_source vdd sg13_lv_pmos w=0.3u l=0.5u ; as the sink detector's reference side
xhp_fb_ref_source hold_source s2 u1_ref_source vdd sg13_lv_pmos w=0.3u l=0.5u ; as the sink detector's reference side
xhn_in_ref_source hold_source o_ref_source vss vss sg13_lv_nmos w=0.3u l=0.13u ; as the sink detector's reference side
xhn_fb_ref_source hold_source s2 vss vss sg13_lv_nmos w=0.3u l=0.13u ; as the sink detector's reference side
xhn_clear_ref_source hold_source vss vss vss sg13_lv_nmos w=0.3u l=0.13u ; always off, the load and wiring of the clear device on the other side

* Source detector, RE side
xres_re_source b_source a_source cap_cmim w=4.5u l=4.5u ; as the sink detector's reference side
xcharge_re_source b_source pre_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u ; as the sink detector's reference side
xclear_re_source a_source pre vss vss sg13_lv_nmos w=0.3u l=0.13u ; as the sink detector's reference side
xfeedp_re_source sp_source pre b_source vdd sg13_lv_pmos w=0.5u l=0.5u ; as the sink detector's reference side
xfeedn_re_source sn_source pre_b a_source vss sg13_lv_nmos w=0.5u l=0.13u ; as the sink detector's reference side
xp_re_source x_re_source re sp_source vdd sg13_lv_pmos w=4u l=2u ; as the sink detector's reference side
xn_re_source x_re_source re sn_source vss sg13_lv_nmos w=8u l=4u ; as the sink detector's reference side
xrst_re_source x_re_source pre vref vss sg13_lv_nmos w=0.3u l=0.5u ; as the sink detector's reference side
xlimit_re_source lt_source pre sp_source vdd sg13_lv_pmos w=0.15u l=6u ; as the sink detector's reference side
xin_re_source m_re_source x_re_source lt_source vdd sg13_lv_pmos w=1u l=1u ; as the sink detector's reference side
xcp_re_source o_re_source o_ref_source m_re_source vdd sg13_lv_pmos w=0.3u l=0.5u ; as the sink detector's reference side
xcn_re_source o_re_source o_ref_source vss vss sg13_lv_nmos w=0.3u l=0.13u ; as the sink detector's reference side
xclr_o_re_source o_re_source pre vss vss sg13_lv_nmos w=0.3u l=0.13u ; as the sink detector's reference side
xclr_m_re_source m_re_source pre vss vss sg13_lv_nmos w=0.3u l=0.13u ; as the sink detector's reference side
xhp_clear_re_source u0_re_source clear vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; clear opens the pull-up, so the hold latch has one state before ready
xhp_in_re_source u1_re_source o_re_source u0_re_source vdd sg13_lv_pmos w=0.3u l=0.5u ; as the sink detector's reference side
xhp_fb_re_source s2 hold_source u1_re_source vdd sg13_lv_pmos w=0.3u l=0.5u ; as the sink detector's reference side
xhn_in_re_source s2 o_re_source vss vss sg13_lv_nmos w=0.3u l=0.13u ; as the sink detector's reference side
xhn_fb_re_source s2 hold_source vss vss sg13_lv_nmos w=0.3u l=0.13u ; as the sink detector's reference side
xhn_clear_re_source s2 clear vss vss sg13_lv_nmos w=0.3u l=0.13u ; clear holds the output low in power-down and until ready

* wire loads of the drawn cell (generated by layout/wire_loads.py from its extraction at typical)
cw_a_sink a_sink vss 5.60f
cw_a_source a_source vss 5.53f
cw_b_sink b_sink vss 3.71f
cw_b_source b_source vss 3.72f
cw_clear clear vss 11.38f
cw_hold_sink hold_sink vss 4.90f
cw_hold_source hold_source vss 5.03f
cw_lt_sink lt_sink vss 1.79f
cw_lt_source lt_source vss 1.79f
cw_m_re_sink m_re_sink vss 0.92f
cw_m_re_source m_re_source vss 0.92f
cw_m_ref_sink m_ref_sink vss 0.92f
cw_m_ref_source m_ref_source vss 0.92f
cw_o_re_sink o_re_sink vss 4.82f
cw_o_re_source o_re_source vss 4.42f
cw_o_ref_sink o_ref_sink vss 4.38f
cw_o_ref_source o_ref_source vss 4.77f
cw_pre pre vss 15.34f
cw_pre_b pre_b vss 9.99f
cw_re re vss 26.65f
cw_s1 s1 vss 4.50f
cw_s2 s2 vss 4.67f
cw_sn_sink sn_sink vss 6.07f
cw_sn_source sn_source vss 6.06f
cw_sp_sink sp_sink vss 3.17f
cw_sp_source sp_source vss 3.17f
cw_u0_re_sink u0_re_sink vss 0.27f
cw_u0_re_source u0_re_source vss 0.25f
cw_u0_ref_sink u0_ref_sink vss 0.26f
cw_u0_ref_source u0_ref_source vss 0.27f
cw_u1_re_sink u1_re_sink vss 0.26f
cw_u1_re_source u1_re_source vss 0.26f
cw_u1_ref_sink u1_ref_sink vss 0.26f
cw_u1_ref_source u1_ref_source vss 0.26f
cw_vdd vdd vss 18.72f
cw_vref vref vss 41.64f
cw_x_re_sink x_re_sink vss 2.75f
cw_x_re_source x_re_source vss 2.75f
cw_x_ref_sink x_ref_sink vss 2.75f
cw_x_ref_source x_ref_source vss 2.75f
cw_a_sink__b_sink a_sink b_sink 2.63f
cw_a_sink__pre a_sink pre 0.30f
cw_a_sink__pre_b a_sink pre_b 0.95f
cw_a_sink__sn_sink a_sink sn_sink 1.36f
cw_a_sink__sp_sink a_sink sp_sink 0.26f
cw_a_sink__vdd a_sink vdd 1.62f
cw_a_sink__x_re_sink a_sink x_re_sink 0.85f
cw_a_sink__x_ref_sink a_sink x_ref_sink 0.85f
cw_a_source__b_source a_source b_source 2.63f
cw_a_source__pre a_source pre 0.29f
cw_a_source__pre_b a_source pre_b 0.94f
cw_a_source__sn_source a_source sn_source 1.36f
cw_a_source__sp_source a_source sp_source 0.26f
cw_a_source__vdd a_source vdd 1.62f
cw_a_source__x_re_source a_source x_re_source 0.85f
cw_a_source__x_ref_source a_source x_ref_source 0.85f
cw_b_sink__pre_b b_sink pre_b 0.39f
cw_b_sink__sp_sink b_sink sp_sink 0.74f
cw_b_sink__vdd b_sink vdd 2.73f
cw_b_sink__x_re_sink b_sink x_re_sink 0.23f
cw_b_sink__x_ref_sink b_sink x_ref_sink 0.23f
cw_b_source__pre_b b_source pre_b 0.39f
cw_b_source__sp_source b_source sp_source 0.74f
cw_b_source__vdd b_source vdd 2.73f
cw_b_source__x_re_source b_source x_re_source 0.23f
cw_b_source__x_ref_source b_source x_ref_source 0.23f
cw_clear__hold_sink clear hold_sink 0.24f
cw_clear__o_re_source clear o_re_source 0.45f
cw_clear__o_ref_sink clear o_ref_sink 0.45f
cw_clear__pre clear pre 1.54f
cw_clear__s1 clear s1 0.55f
cw_clear__s2 clear s2 0.55f
cw_clear__vdd clear vdd 1.04f
cw_clear__vref clear vref 3.48f
cw_hold_sink__lt_sink hold_sink lt_sink 1.17f
cw_hold_sink__m_re_sink hold_sink m_re_sink 0.20f
cw_hold_sink__o_re_sink hold_sink o_re_sink 1.29f
cw_hold_sink__o_ref_sink hold_sink o_ref_sink 1.26f
cw_hold_sink__pre hold_sink pre 0.55f
cw_hold_sink__s1 hold_sink s1 3.42f
cw_hold_sink__sp_sink hold_sink sp_sink 0.45f
cw_hold_sink__vdd hold_sink vdd 0.48f
cw_hold_sink__x_ref_sink hold_sink x_ref_sink 0.33f
cw_hold_source__lt_source hold_source lt_source 1.15f
cw_hold_source__m_ref_source hold_source m_ref_source 0.20f
cw_hold_source__o_re_source hold_source o_re_source 1.30f
cw_hold_source__o_ref_source hold_source o_ref_source 1.47f
cw_hold_source__pre hold_source pre 0.59f
cw_hold_source__s2 hold_source s2 3.42f
cw_hold_source__sp_source hold_source sp_source 0.44f
cw_hold_source__vdd hold_source vdd 0.51f
cw_hold_source__x_re_source hold_source x_re_source 0.33f
cw_lt_sink__s1 lt_sink s1 1.15f
cw_lt_sink__vdd lt_sink vdd 2.94f
cw_lt_source__s2 lt_source s2 1.17f
cw_lt_source__vdd lt_source vdd 2.94f
cw_m_re_sink__o_re_sink m_re_sink o_re_sink 1.18f
cw_m_re_sink__o_ref_sink m_re_sink o_ref_sink 0.56f
cw_m_re_source__o_re_source m_re_source o_re_source 1.18f
cw_m_re_source__o_ref_source m_re_source o_ref_source 0.56f
cw_m_re_source__s2 m_re_source s2 0.20f
cw_m_ref_sink__o_re_sink m_ref_sink o_re_sink 0.56f
cw_m_ref_sink__o_ref_sink m_ref_sink o_ref_sink 1.18f
cw_m_ref_sink__s1 m_ref_sink s1 0.20f
cw_m_ref_source__o_re_source m_ref_source o_re_source 0.56f
cw_m_ref_source__o_ref_source m_ref_source o_ref_source 1.18f
cw_o_re_sink__o_ref_sink o_re_sink o_ref_sink 1.26f
cw_o_re_sink__pre o_re_sink pre 2.37f
cw_o_re_sink__s1 o_re_sink s1 1.30f
cw_o_re_sink__vdd o_re_sink vdd 0.52f
cw_o_re_source__o_ref_source o_re_source o_ref_source 1.26f
cw_o_re_source__pre o_re_source pre 2.37f
cw_o_re_source__s2 o_re_source s2 1.29f
cw_o_re_source__vdd o_re_source vdd 0.52f
cw_o_ref_sink__pre o_ref_sink pre 2.37f
cw_o_ref_sink__s1 o_ref_sink s1 1.47f
cw_o_ref_sink__vdd o_ref_sink vdd 0.52f
cw_o_ref_source__pre o_ref_source pre 2.37f
cw_o_ref_source__s2 o_ref_source s2 1.26f
cw_o_ref_source__vdd o_ref_source vdd 0.52f
cw_pre__pre_b pre pre_b 5.66f
cw_pre__re pre re 0.74f
cw_pre__s1 pre s1 0.55f
cw_pre__s2 pre s2 0.59f
cw_pre__sp_sink pre sp_sink 2.96f
cw_pre__sp_source pre sp_source 2.96f
cw_pre__vdd pre vdd 16.28f
cw_pre__vref pre vref 2.26f
cw_pre__x_re_sink pre x_re_sink 0.27f
cw_pre__x_re_source pre x_re_source 0.27f
cw_pre__x_ref_sink pre x_ref_sink 0.27f
cw_pre__x_ref_source pre x_ref_source 0.27f
cw_pre_b__re pre_b re 2.33f
cw_pre_b__sp_sink pre_b sp_sink 1.15f
cw_pre_b__sp_source pre_b sp_source 1.15f
cw_pre_b__vdd pre_b vdd 2.20f
cw_pre_b__vref pre_b vref 7.98f
cw_pre_b__x_re_sink pre_b x_re_sink 0.54f
cw_pre_b__x_re_source pre_b x_re_source 0.54f
cw_pre_b__x_ref_sink pre_b x_ref_sink 0.54f
cw_pre_b__x_ref_source pre_b x_ref_source 0.54f
cw_re__sn_sink re sn_sink 0.34f
cw_re__sn_source re sn_source 0.36f
cw_re__sp_sink re sp_sink 0.31f
cw_re__sp_source re sp_source 0.31f
cw_re__vdd re vdd 2.24f
cw_re__vref re vref 3.18f
cw_re__x_re_sink re x_re_sink 0.67f
cw_re__x_re_source re x_re_source 0.68f
cw_s1__sp_sink s1 sp_sink 0.44f
cw_s1__vdd s1 vdd 0.47f
cw_s1__x_re_sink s1 x_re_sink 0.33f
cw_s2__sp_source s2 sp_source 0.45f
cw_s2__vdd s2 vdd 0.52f
cw_s2__x_ref_source s2 x_ref_source 0.33f
cw_sn_sink__vref sn_sink vref 0.52f
cw_sn_sink__x_re_sink sn_sink x_re_sink 0.49f
cw_sn_sink__x_ref_sink sn_sink x_ref_sink 0.50f
cw_sn_source__vref sn_source vref 0.50f
cw_sn_source__x_re_source sn_source x_re_source 0.50f
cw_sn_source__x_ref_source sn_source x_ref_source 0.48f
cw_sp_sink__vdd sp_sink vdd 3.33f
cw_sp_sink__vref sp_sink vref 0.40f
cw_sp_sink__x_re_sink sp_sink x_re_sink 0.45f
cw_sp_sink__x_ref_sink sp_sink x_ref_sink 0.44f
cw_sp_source__vdd sp_source vdd 3.33f
cw_sp_source__vref sp_source vref 0.41f
cw_sp_source__x_re_source sp_source x_re_source 0.44f
cw_sp_source__x_ref_source sp_source x_ref_source 0.45f
cw_vdd__vref vdd vref 2.34f
cw_vdd__x_re_sink vdd x_re_sink 0.58f
cw_vdd__x_re_source vdd x_re_source 0.57f
cw_vdd__x_ref_sink vdd x_ref_sink 0.57f
cw_vdd__x_ref_source vdd x_ref_source 0.58f
cw_vref__x_re_sink vref x_re_sink 0.59f
cw_vref__x_re_source vref x_re_source 0.59f
cw_vref__x_ref_sink vref x_ref_sink 1.27f
cw_vref__x_ref_source vref x_ref_source 1.25f
.ends cupril_dbamp
