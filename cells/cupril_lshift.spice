* cupril_lshift level shifter to the logic rail
.subckt cupril_lshift in out vdd vddl vss

* input complement on VDD
xinp inb in vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; logic unit
xinn inb in vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit

* pull-downs, strong enough at 0.55 V on ss to win against the limited pull-ups
xn1 x in vss vss sg13_lv_nmos w=0.6u l=0.13u ; 1.4 uA at ss 0 C Vgs 0.55 (corner_current.csv), twice the limiter at 0.55 V against 1.32 V
xn2 y inb vss vss sg13_lv_nmos w=0.6u l=0.13u ; mirror of xn1

* cross-coupled pull-ups, each limited by a series device that its own input weakens
xl1 xa in vddl vddl sg13_lv_pmos w=0.15u l=1u ; limiter, gate at VDD leaves 0.5 to 0.8 V of drive on the side being pulled down
xp1 x y xa vddl sg13_lv_pmos w=0.15u l=0.5u ; latch device, narrow so the limiter sets the fight
xl2 ya inb vddl vddl sg13_lv_pmos w=0.15u l=1u ; limiter, mirror of xl1
xp2 y x ya vddl sg13_lv_pmos w=0.15u l=0.5u ; latch device, mirror of xp1

* output buffer on the logic rail
xop out x vddl vddl sg13_lv_pmos w=0.3u l=0.5u ; drives the decimator input, long to cut leakage at 1.2 V
xon out x vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum, at 1.2 V it has ample drive

* wire estimates
cw1 x vss 0.5f
cw2 y vss 0.5f
cw3 out vss 2f
.ends cupril_lshift
