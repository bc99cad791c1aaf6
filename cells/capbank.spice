.subckt capbank p n band trim0 trim1 trim2 trim3 vdd vss c0=8.1p cpar=0.3p kband=4.51

* The band section is kband times c0, more than four, because the narrow node
* must be five times the whole wide node, parasitics and off-bit residue included.

* plate values
.param cunit = {0.0412*c0}                                      ; one trim step, 3.8% of the node at code 0
.param cbunit = {1.06*cunit}                                    ; narrow step as large as the wide one
.param cfix = {(c0-cpar)/2}                                     ; node less what its units and wires bring, two plates
.param cband = {kband*c0/8}                                     ; kband*c0 in eight plates, well inside MIM.g (5625 um2)

* square cmim sides
* Solves 1.5 w^2 + 0.16 w = C (fF, um) and snaps to the 5 nm grid. Typical cap_carea is written out
* so that the drawn size does not move with the corner.
.param wunit = {floor((sqrt(0.0256+6*cunit/1f)-0.16)/3/0.005+0.5)*5n}
.param wbunit = {floor((sqrt(0.0256+6*cbunit/1f)-0.16)/3/0.005+0.5)*5n}
.param wfix = {floor((sqrt(0.0256+6*cfix/1f)-0.16)/3/0.005+0.5)*5n}
.param wband = {floor((sqrt(0.0256+6*cband/1f)-0.16)/3/0.005+0.5)*5n}

* switch widths
.param wperf = {2.5u/1p}                                        ; near 620 ohm um, r*c about 0.25 ns on every plate
.param wsel = {kband*wperf*c0}                                  ; about 8 ohm for node 3, 0.16 deg lead at 2 MHz
.param wtrim0 = {max(0.5u, 1*wperf*cunit)}                      ; floor for node 1
.param wtrim1 = {max(0.5u, 2*wperf*cunit)}
.param wtrim2 = {max(0.5u, 4*wperf*cunit)}
.param wtrim3 = {max(0.5u, 8*wperf*cunit)}
.param wband_trim0 = {4*wperf*cbunit}                            ; same r*c as the wide bits
.param wband_trim1 = {8*wperf*cbunit}
.param wband_trim2 = {16*wperf*cbunit}
.param wband_trim3 = {32*wperf*cbunit}

* pin buffers
xn_band_n band_n band vss vss sg13_lv_nmos w=0.5u l=0.13u       ; static, so near minimum
xp_band_n band_n band vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_band_on band_on band_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xp_band_on band_on band_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_trim_n0 trim_n0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp_trim_n0 trim_n0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_trim_on0 trim_on0 trim_n0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp_trim_on0 trim_on0 trim_n0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_trim_n1 trim_n1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp_trim_n1 trim_n1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_trim_on1 trim_on1 trim_n1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp_trim_on1 trim_on1 trim_n1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_trim_n2 trim_n2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp_trim_n2 trim_n2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_trim_on2 trim_on2 trim_n2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp_trim_on2 trim_on2 trim_n2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_trim_n3 trim_n3 trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp_trim_n3 trim_n3 trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_trim_on3 trim_on3 trim_n3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp_trim_on3 trim_on3 trim_n3 vdd vdd sg13_lv_pmos w=1u l=0.13u

* band and trim gates
xn_nand_band0 band_trim_n0 band_on stack0 vss sg13_lv_nmos w=1u l=0.13u ; twice the inverter for the series pair
xn_nand_trim0 stack0 trim_on0 vss vss sg13_lv_nmos w=1u l=0.13u
xp_nand_band0 band_trim_n0 band_on vdd vdd sg13_lv_pmos w=1u l=0.13u
xp_nand_trim0 band_trim_n0 trim_on0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_band_trim_on0 band_trim_on0 band_trim_n0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp_band_trim_on0 band_trim_on0 band_trim_n0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_nand_band1 band_trim_n1 band_on stack1 vss sg13_lv_nmos w=1u l=0.13u
xn_nand_trim1 stack1 trim_on1 vss vss sg13_lv_nmos w=1u l=0.13u
xp_nand_band1 band_trim_n1 band_on vdd vdd sg13_lv_pmos w=1u l=0.13u
xp_nand_trim1 band_trim_n1 trim_on1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_band_trim_on1 band_trim_on1 band_trim_n1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp_band_trim_on1 band_trim_on1 band_trim_n1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_nand_band2 band_trim_n2 band_on stack2 vss sg13_lv_nmos w=1u l=0.13u
xn_nand_trim2 stack2 trim_on2 vss vss sg13_lv_nmos w=1u l=0.13u
xp_nand_band2 band_trim_n2 band_on vdd vdd sg13_lv_pmos w=1u l=0.13u
xp_nand_trim2 band_trim_n2 trim_on2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_band_trim_on2 band_trim_on2 band_trim_n2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp_band_trim_on2 band_trim_on2 band_trim_n2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_nand_band3 band_trim_n3 band_on stack3 vss sg13_lv_nmos w=1u l=0.13u
xn_nand_trim3 stack3 trim_on3 vss vss sg13_lv_nmos w=1u l=0.13u
xp_nand_band3 band_trim_n3 band_on vdd vdd sg13_lv_pmos w=1u l=0.13u
xp_nand_trim3 band_trim_n3 trim_on3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_band_trim_on3 band_trim_on3 band_trim_n3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp_band_trim_on3 band_trim_on3 band_trim_n3 vdd vdd sg13_lv_pmos w=1u l=0.13u

* fixed, p side
xfix_p0 p vss cap_cmim w={wfix} l={wfix}
xfix_p1 p vss cap_cmim w={wfix} l={wfix}

* wide trim, p side
xsw_p_trim0 p_trim0 trim_on0 vss vss sg13_lv_nmos w={wtrim0} l=0.13u ng={ceil(wtrim0/5u)} ; fingers of 5 um at most
xtrim_p0_0 p p_trim0 cap_cmim w={wunit} l={wunit}               ; repeated units for a common centroid
xsw_p_trim1 p_trim1 trim_on1 vss vss sg13_lv_nmos w={wtrim1} l=0.13u ng={ceil(wtrim1/5u)}
xtrim_p1_0 p p_trim1 cap_cmim w={wunit} l={wunit}
xtrim_p1_1 p p_trim1 cap_cmim w={wunit} l={wunit}
xsw_p_trim2 p_trim2 trim_on2 vss vss sg13_lv_nmos w={wtrim2} l=0.13u ng={ceil(wtrim2/5u)}
xtrim_p2_0 p p_trim2 cap_cmim w={wunit} l={wunit}
xtrim_p2_1 p p_trim2 cap_cmim w={wunit} l={wunit}
xtrim_p2_2 p p_trim2 cap_cmim w={wunit} l={wunit}
xtrim_p2_3 p p_trim2 cap_cmim w={wunit} l={wunit}
xsw_p_trim3 p_trim3 trim_on3 vss vss sg13_lv_nmos w={wtrim3} l=0.13u ng={ceil(wtrim3/5u)}
xtrim_p3_0 p p_trim3 cap_cmim w={wunit} l={wunit}
xtrim_p3_1 p p_trim3 cap_cmim w={wunit} l={wunit}
xtrim_p3_2 p p_trim3 cap_cmim w={wunit} l={wunit}
xtrim_p3_3 p p_trim3 cap_cmim w={wunit} l={wunit}
xtrim_p3_4 p p_trim3 cap_cmim w={wunit} l={wunit}
xtrim_p3_5 p p_trim3 cap_cmim w={wunit} l={wunit}
xtrim_p3_6 p p_trim3 cap_cmim w={wunit} l={wunit}
xtrim_p3_7 p p_trim3 cap_cmim w={wunit} l={wunit}

* band section, p side
xsw_p_band p_band band_on vss vss sg13_lv_nmos w={wsel} l=0.13u ng={ceil(wsel/5u)}
xband_p0 p p_band cap_cmim w={wband} l={wband}
xband_p1 p p_band cap_cmim w={wband} l={wband}
xband_p2 p p_band cap_cmim w={wband} l={wband}
xband_p3 p p_band cap_cmim w={wband} l={wband}
xband_p4 p p_band cap_cmim w={wband} l={wband}
xband_p5 p p_band cap_cmim w={wband} l={wband}
xband_p6 p p_band cap_cmim w={wband} l={wband}
xband_p7 p p_band cap_cmim w={wband} l={wband}
xsw_p_band_trim0 p_band_trim0 band_trim_on0 vss vss sg13_lv_nmos w={wband_trim0} l=0.13u ng={ceil(wband_trim0/5u)}
xband_trim_p0_0 p p_band_trim0 cap_cmim w={wbunit} l={wbunit}
xband_trim_p0_1 p p_band_trim0 cap_cmim w={wbunit} l={wbunit}
xband_trim_p0_2 p p_band_trim0 cap_cmim w={wbunit} l={wbunit}
xband_trim_p0_3 p p_band_trim0 cap_cmim w={wbunit} l={wbunit}
xsw_p_band_trim1 p_band_trim1 band_trim_on1 vss vss sg13_lv_nmos w={wband_trim1} l=0.13u ng={ceil(wband_trim1/5u)}
xband_trim_p1_0 p p_band_trim1 cap_cmim w={wbunit} l={wbunit}
xband_trim_p1_1 p p_band_trim1 cap_cmim w={wbunit} l={wbunit}
xband_trim_p1_2 p p_band_trim1 cap_cmim w={wbunit} l={wbunit}
xband_trim_p1_3 p p_band_trim1 cap_cmim w={wbunit} l={wbunit}
xband_trim_p1_4 p p_band_trim1 cap_cmim w={wbunit} l={wbunit}
xband_trim_p1_5 p p_band_trim1 cap_cmim w={wbunit} l={wbunit}
xband_trim_p1_6 p p_band_trim1 cap_cmim w={wbunit} l={wbunit}
xband_trim_p1_7 p p_band_trim1 cap_cmim w={wbunit} l={wbunit}
xsw_p_band_trim2 p_band_trim2 band_trim_on2 vss vss sg13_lv_nmos w={wband_trim2} l=0.13u ng={ceil(wband_trim2/5u)}
xband_trim_p2_0 p p_band_trim2 cap_cmim w={wbunit} l={wbunit}
xband_trim_p2_1 p p_band_trim2 cap_cmim w={wbunit} l={wbunit}
xband_trim_p2_2 p p_band_trim2 cap_cmim w={wbunit} l={wbunit}
xband_trim_p2_3 p p_band_trim2 cap_cmim w={wbunit} l={wbunit}
xband_trim_p2_4 p p_band_trim2 cap_cmim w={wbunit} l={wbunit}
xband_trim_p2_5 p p_band_trim2 cap_cmim w={wbunit} l={wbunit}
xband_trim_p2_6 p p_band_trim2 cap_cmim w={wbunit} l={wbunit}
xband_trim_p2_7 p p_band_trim2 cap_cmim w={wbunit} l={wbunit}
xband_trim_p2_8 p p_band_trim2 cap_cmim w={wbunit} l={wbunit}
xband_trim_p2_9 p p_band_trim2 cap_cmim w={wbunit} l={wbunit}
xband_trim_p2_10 p p_band_trim2 cap_cmim w={wbunit} l={wbunit}
xband_trim_p2_11 p p_band_trim2 cap_cmim w={wbunit} l={wbunit}
xband_trim_p2_12 p p_band_trim2 cap_cmim w={wbunit} l={wbunit}
xband_trim_p2_13 p p_band_trim2 cap_cmim w={wbunit} l={wbunit}
xband_trim_p2_14 p p_band_trim2 cap_cmim w={wbunit} l={wbunit}
xband_trim_p2_15 p p_band_trim2 cap_cmim w={wbunit} l={wbunit}
xsw_p_band_trim3 p_band_trim3 band_trim_on3 vss vss sg13_lv_nmos w={wband_trim3} l=0.13u ng={ceil(wband_trim3/5u)}
xband_trim_p3_0 p p_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_p3_1 p p_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_p3_2 p p_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_p3_3 p p_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_p3_4 p p_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_p3_5 p p_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_p3_6 p p_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_p3_7 p p_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_p3_8 p p_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_p3_9 p p_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_p3_10 p p_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_p3_11 p p_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_p3_12 p p_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_p3_13 p p_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_p3_14 p p_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_p3_15 p p_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_p3_16 p p_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_p3_17 p p_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_p3_18 p p_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_p3_19 p p_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_p3_20 p p_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_p3_21 p p_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_p3_22 p p_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_p3_23 p p_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_p3_24 p p_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_p3_25 p p_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_p3_26 p p_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_p3_27 p p_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_p3_28 p p_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_p3_29 p p_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_p3_30 p p_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_p3_31 p p_band_trim3 cap_cmim w={wbunit} l={wbunit}

* fixed, n side
xfix_n0 n vss cap_cmim w={wfix} l={wfix}
xfix_n1 n vss cap_cmim w={wfix} l={wfix}

* wide trim, n side
xsw_n_trim0 n_trim0 trim_on0 vss vss sg13_lv_nmos w={wtrim0} l=0.13u ng={ceil(wtrim0/5u)}
xtrim_n0_0 n n_trim0 cap_cmim w={wunit} l={wunit}
xsw_n_trim1 n_trim1 trim_on1 vss vss sg13_lv_nmos w={wtrim1} l=0.13u ng={ceil(wtrim1/5u)}
xtrim_n1_0 n n_trim1 cap_cmim w={wunit} l={wunit}
xtrim_n1_1 n n_trim1 cap_cmim w={wunit} l={wunit}
xsw_n_trim2 n_trim2 trim_on2 vss vss sg13_lv_nmos w={wtrim2} l=0.13u ng={ceil(wtrim2/5u)}
xtrim_n2_0 n n_trim2 cap_cmim w={wunit} l={wunit}
xtrim_n2_1 n n_trim2 cap_cmim w={wunit} l={wunit}
xtrim_n2_2 n n_trim2 cap_cmim w={wunit} l={wunit}
xtrim_n2_3 n n_trim2 cap_cmim w={wunit} l={wunit}
xsw_n_trim3 n_trim3 trim_on3 vss vss sg13_lv_nmos w={wtrim3} l=0.13u ng={ceil(wtrim3/5u)}
xtrim_n3_0 n n_trim3 cap_cmim w={wunit} l={wunit}
xtrim_n3_1 n n_trim3 cap_cmim w={wunit} l={wunit}
xtrim_n3_2 n n_trim3 cap_cmim w={wunit} l={wunit}
xtrim_n3_3 n n_trim3 cap_cmim w={wunit} l={wunit}
xtrim_n3_4 n n_trim3 cap_cmim w={wunit} l={wunit}
xtrim_n3_5 n n_trim3 cap_cmim w={wunit} l={wunit}
xtrim_n3_6 n n_trim3 cap_cmim w={wunit} l={wunit}
xtrim_n3_7 n n_trim3 cap_cmim w={wunit} l={wunit}

* band section, n side
xsw_n_band n_band band_on vss vss sg13_lv_nmos w={wsel} l=0.13u ng={ceil(wsel/5u)}
xband_n0 n n_band cap_cmim w={wband} l={wband}
xband_n1 n n_band cap_cmim w={wband} l={wband}
xband_n2 n n_band cap_cmim w={wband} l={wband}
xband_n3 n n_band cap_cmim w={wband} l={wband}
xband_n4 n n_band cap_cmim w={wband} l={wband}
xband_n5 n n_band cap_cmim w={wband} l={wband}
xband_n6 n n_band cap_cmim w={wband} l={wband}
xband_n7 n n_band cap_cmim w={wband} l={wband}
xsw_n_band_trim0 n_band_trim0 band_trim_on0 vss vss sg13_lv_nmos w={wband_trim0} l=0.13u ng={ceil(wband_trim0/5u)}
xband_trim_n0_0 n n_band_trim0 cap_cmim w={wbunit} l={wbunit}
xband_trim_n0_1 n n_band_trim0 cap_cmim w={wbunit} l={wbunit}
xband_trim_n0_2 n n_band_trim0 cap_cmim w={wbunit} l={wbunit}
xband_trim_n0_3 n n_band_trim0 cap_cmim w={wbunit} l={wbunit}
xsw_n_band_trim1 n_band_trim1 band_trim_on1 vss vss sg13_lv_nmos w={wband_trim1} l=0.13u ng={ceil(wband_trim1/5u)}
xband_trim_n1_0 n n_band_trim1 cap_cmim w={wbunit} l={wbunit}
xband_trim_n1_1 n n_band_trim1 cap_cmim w={wbunit} l={wbunit}
xband_trim_n1_2 n n_band_trim1 cap_cmim w={wbunit} l={wbunit}
xband_trim_n1_3 n n_band_trim1 cap_cmim w={wbunit} l={wbunit}
xband_trim_n1_4 n n_band_trim1 cap_cmim w={wbunit} l={wbunit}
xband_trim_n1_5 n n_band_trim1 cap_cmim w={wbunit} l={wbunit}
xband_trim_n1_6 n n_band_trim1 cap_cmim w={wbunit} l={wbunit}
xband_trim_n1_7 n n_band_trim1 cap_cmim w={wbunit} l={wbunit}
xsw_n_band_trim2 n_band_trim2 band_trim_on2 vss vss sg13_lv_nmos w={wband_trim2} l=0.13u ng={ceil(wband_trim2/5u)}
xband_trim_n2_0 n n_band_trim2 cap_cmim w={wbunit} l={wbunit}
xband_trim_n2_1 n n_band_trim2 cap_cmim w={wbunit} l={wbunit}
xband_trim_n2_2 n n_band_trim2 cap_cmim w={wbunit} l={wbunit}
xband_trim_n2_3 n n_band_trim2 cap_cmim w={wbunit} l={wbunit}
xband_trim_n2_4 n n_band_trim2 cap_cmim w={wbunit} l={wbunit}
xband_trim_n2_5 n n_band_trim2 cap_cmim w={wbunit} l={wbunit}
xband_trim_n2_6 n n_band_trim2 cap_cmim w={wbunit} l={wbunit}
xband_trim_n2_7 n n_band_trim2 cap_cmim w={wbunit} l={wbunit}
xband_trim_n2_8 n n_band_trim2 cap_cmim w={wbunit} l={wbunit}
xband_trim_n2_9 n n_band_trim2 cap_cmim w={wbunit} l={wbunit}
xband_trim_n2_10 n n_band_trim2 cap_cmim w={wbunit} l={wbunit}
xband_trim_n2_11 n n_band_trim2 cap_cmim w={wbunit} l={wbunit}
xband_trim_n2_12 n n_band_trim2 cap_cmim w={wbunit} l={wbunit}
xband_trim_n2_13 n n_band_trim2 cap_cmim w={wbunit} l={wbunit}
xband_trim_n2_14 n n_band_trim2 cap_cmim w={wbunit} l={wbunit}
xband_trim_n2_15 n n_band_trim2 cap_cmim w={wbunit} l={wbunit}
xsw_n_band_trim3 n_band_trim3 band_trim_on3 vss vss sg13_lv_nmos w={wband_trim3} l=0.13u ng={ceil(wband_trim3/5u)}
xband_trim_n3_0 n n_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_n3_1 n n_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_n3_2 n n_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_n3_3 n n_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_n3_4 n n_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_n3_5 n n_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_n3_6 n n_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_n3_7 n n_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_n3_8 n n_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_n3_9 n n_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_n3_10 n n_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_n3_11 n n_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_n3_12 n n_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_n3_13 n n_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_n3_14 n n_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_n3_15 n n_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_n3_16 n n_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_n3_17 n n_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_n3_18 n n_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_n3_19 n n_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_n3_20 n n_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_n3_21 n n_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_n3_22 n n_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_n3_23 n n_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_n3_24 n n_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_n3_25 n n_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_n3_26 n n_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_n3_27 n n_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_n3_28 n n_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_n3_29 n n_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_n3_30 n n_band_trim3 cap_cmim w={wbunit} l={wbunit}
xband_trim_n3_31 n n_band_trim3 cap_cmim w={wbunit} l={wbunit}

* wire estimates
* Bottom plates face the switches, so their metal5-to-substrate load (about 0.5% of the MIM, left
* to extraction by the cmim model) is counted here. It is shorted by an on switch and adds to the
* junction residue of an off one.
xwire_p p vss cparasitic c=20f
xwire_n n vss cparasitic c=20f
xwire_p_trim0 p_trim0 vss cparasitic c={2f+5m*1*cunit}
xwire_p_trim1 p_trim1 vss cparasitic c={2f+5m*2*cunit}
xwire_p_trim2 p_trim2 vss cparasitic c={2f+5m*4*cunit}
xwire_p_trim3 p_trim3 vss cparasitic c={2f+5m*8*cunit}
xwire_p_band p_band vss cparasitic c={2f+5m*kband*c0}
xwire_p_band_trim0 p_band_trim0 vss cparasitic c={2f+5m*4*cbunit}
xwire_p_band_trim1 p_band_trim1 vss cparasitic c={2f+5m*8*cbunit}
xwire_p_band_trim2 p_band_trim2 vss cparasitic c={2f+5m*16*cbunit}
xwire_p_band_trim3 p_band_trim3 vss cparasitic c={2f+5m*32*cbunit}
xwire_n_trim0 n_trim0 vss cparasitic c={2f+5m*1*cunit}
xwire_n_trim1 n_trim1 vss cparasitic c={2f+5m*2*cunit}
xwire_n_trim2 n_trim2 vss cparasitic c={2f+5m*4*cunit}
xwire_n_trim3 n_trim3 vss cparasitic c={2f+5m*8*cunit}
xwire_n_band n_band vss cparasitic c={2f+5m*kband*c0}
xwire_n_band_trim0 n_band_trim0 vss cparasitic c={2f+5m*4*cbunit}
xwire_n_band_trim1 n_band_trim1 vss cparasitic c={2f+5m*8*cbunit}
xwire_n_band_trim2 n_band_trim2 vss cparasitic c={2f+5m*16*cbunit}
xwire_n_band_trim3 n_band_trim3 vss cparasitic c={2f+5m*32*cbunit}

.ends capbank
