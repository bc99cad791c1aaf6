* flat integrator1 as an extraction gives it, devices renumbered, inner nets joined by underscores
.subckt integrator1 ina_p ina_n inb_p inb_n p n vcm vbp vbpc vbn vbnc band trim0 trim1 trim2 trim3 vdd vss
x17 p vbnc xua_fp vss sg13_lv_nmos w=45u l=0.75u ng=6
x18 p vbnc xua_fp vss sg13_lv_nmos w=45u l=0.75u ng=6
x19 xua_fn vbnc n vss sg13_lv_nmos w=90u l=0.75u ng=12
x20 p vbnc xub_fp vss sg13_lv_nmos w=90u l=0.75u ng=12
x21 n vbnc xub_fn vss sg13_lv_nmos w=90u l=0.75u ng=12
x22 xua_sp ina_p xua_fn xua_sp sg13_lv_pmos w=30u l=0.5u ng=6
x23 xua_sn ina_n xua_fp xua_sn sg13_lv_pmos w=30u l=0.5u ng=6
x24 xub_sp inb_p xub_fn xub_sp sg13_lv_pmos w=30u l=0.5u ng=6
x25 xub_sn inb_n xub_fp xub_sn sg13_lv_pmos w=30u l=0.5u ng=6
x26 xua_tp vbpc p vdd sg13_lv_pmos w=20u l=0.5u ng=4
x27 xua_tn vbpc n vdd sg13_lv_pmos w=20u l=0.5u ng=4
x28 xub_tp vbpc p vdd sg13_lv_pmos w=20u l=0.5u ng=4
+ m=1
x29 xub_tn vbpc n vdd sg13_lv_pmos w=20u l=0.5u ng=4
c1 p vss 1.2e-15
.ends integrator1
