* cupril_dff static flip-flop with clear
.subckt cupril_dff d clk clr q qb vdd vss

* local clock phases and clear complement
xclrbp clrb clr vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; logic unit
xclrbn clrb clr vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit
xclkbp clkb clk vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; logic unit, L=0.5 leaks a fifth of L=0.13 (corner_current.csv Vgs=0)
xclkbn clkb clk vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit, minimum width, L=0.13 leaks least (corner_current.csv Vgs=0)
xclkip clki clkb vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; logic unit
xclkin clki clkb vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit

* master: transparent while clk is low; clear stores a 0, so the slave
* copies a 0 when clear falls while clk is high
xt1n d clkb m vss sg13_lv_nmos w=0.15u l=0.13u ; pass gate, logic unit
xt1p d clki m vdd sg13_lv_pmos w=0.15u l=0.5u ; pass gate, logic unit
xm1pa mb m vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; nand, logic unit
xm1pb mb clrb vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; nand, logic unit
xm1na mb m mx vss sg13_lv_nmos w=0.3u l=0.13u ; nand stack, twice the unit for two in series
xm1nb mx clrb vss vss sg13_lv_nmos w=0.3u l=0.13u ; nand stack, twice the unit for two in series
xm2p mf mb vdd vdd sg13_lv_pmos w=0.15u l=2u ; weak keeper, loses to the input pass gate at the falling edge
xm2n mf mb vss vss sg13_lv_nmos w=0.15u l=0.13u ; weak keeper, short L is the weak, low-leakage nmos here (corner_current.csv)
xt2n mf clki m vss sg13_lv_nmos w=0.15u l=0.13u ; feedback gate, closed while clk is high
xt2p mf clkb m vdd sg13_lv_pmos w=0.15u l=0.5u ; feedback gate

* slave: a clocked inverter loads it while clk is high. It drives one way
* only, so the slave's keeper cannot reach back into the master while both
* clock phases overlap at the rising edge (at ff, 60 C and 0.55 V a pass gate
* here let the slave flip the master).
xt3pa s3p mb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; clocked inverter, twice the unit for two in series
xt3pb s clkb s3p vdd sg13_lv_pmos w=0.3u l=0.5u ; clock device next to the output
xt3na s clki s3n vss sg13_lv_nmos w=0.3u l=0.13u ; clock device next to the output
xt3nb s3n mb vss vss sg13_lv_nmos w=0.3u l=0.13u ; clocked inverter, twice the unit for two in series
xs1pa qb s vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; nand, logic unit
xs1pb qb clrb vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; nand, logic unit
xs1na qb s sx vss sg13_lv_nmos w=0.3u l=0.13u ; nand stack, twice the unit for two in series
xs1nb sx clrb vss vss sg13_lv_nmos w=0.3u l=0.13u ; nand stack, twice the unit for two in series
xs2p sf qb vdd vdd sg13_lv_pmos w=0.15u l=2u ; weak keeper, loses to the clocked inverter at the rising edge
xs2n sf qb vss vss sg13_lv_nmos w=0.15u l=0.13u ; weak keeper, short L is the weak, low-leakage nmos here (corner_current.csv)
xt4n sf clkb s vss sg13_lv_nmos w=0.15u l=0.13u ; feedback gate, closed while clk is low
xt4p sf clki s vdd sg13_lv_pmos w=0.15u l=0.5u ; feedback gate

* true output
xqp q qb vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; logic unit
xqn q qb vss vss sg13_lv_nmos w=0.15u l=0.13u ; logic unit

* wire estimates
cw1 clkb vss 1f
cw2 clki vss 1f
cw3 m vss 0.5f
cw4 mb vss 0.5f
cw5 s vss 0.5f
cw6 q vss 0.5f
cw7 qb vss 0.5f
.ends cupril_dff
