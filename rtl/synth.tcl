yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# cells kept out of the netlist
# Flip-flops with Q_N would leave that pin open, and the others are the flow's own exclusions.
set dont_use {}
foreach cell {sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1} {
    lappend dont_use -dont_use $cell
}

read_liberty -lib $liberty
read_slang rtl/tuner.sv --top tuner

# The state register keeps its binary code. Recoded one-hot, a register that powers up all zero
# is never left, even through reset, because reset only moves between legal states.
synth -flatten -top tuner -nofsm
opt_clean -purge

# mapping
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
stat -liberty $liberty

file mkdir build/tuner
write_verilog -noattr -noexpr -nohex -nodec build/tuner/tuner.v
