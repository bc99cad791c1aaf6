* a divider, a switch and a held node, for the path check
.subckt leaf a b en vdd vss
xr1 vdd a vss rppd w=0.5u l=10u
xr2 a vss vss rppd w=0.5u l=10u
xsw b en a vss sg13_lv_nmos w=0.5u l=0.13u
xc b vss cap_cmim w=5u l=5u
.ends leaf

.subckt top out en vdd vss
xleaf mid out en vdd vss leaf
xp top_s en vdd vdd sg13_lv_pmos w=1u l=0.13u
xw top_s vss cparasitic c=1f
.ends top
