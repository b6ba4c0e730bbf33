* Cells of the kit stress case
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt own_inverter a y vdd vss
xm1 y a vss vss sg13_lv_nmos w=1u l=0.13u
xm2 y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends

.subckt pair a y vdd vss
x1 a middle vdd vss own_inverter
x2 middle y vdd vss sg13g2_inv_1
.ends
