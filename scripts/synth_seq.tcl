set repo [file normalize [file join [file dirname [info script]] ..]]
set out  [expr {[info exists ::env(SEQ_BUILD)] ? $::env(SEQ_BUILD) : "$repo/build/seq"}]
set lib  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir $out

# READ
yosys read_liberty -lib $lib
yosys read_verilog -sv $repo/rtl/haspr_seq.sv
yosys hierarchy -check -top haspr_seq

# GENERIC SYNTHESIS
# No FSM recoding, because the state code is the output word and a new code
# would put decode logic behind the registers.
yosys synth -top haspr_seq -flatten -nofsm

# MAP TO KIT CELLS
# sg13g2_dfrbpq has no Q_N pin, so a register that resets high would get an
# inverter behind Q. The dfrbp Q_N pin drives those outputs directly.
yosys dfflibmap -liberty $lib -dont_use sg13g2_dfrbpq_*
yosys abc -liberty $lib
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# MERGE EQUAL REGISTERS
# The READY register holds the complement of WL_BLOCK and gets the same D
# logic from abc. Merging the two leaves one flip-flop whose Q drives READY
# and whose Q_N drives WL_BLOCK, and saves a register's leakage in sleep.
# Plain opt_merge skips library cells, hence -share_all.
yosys opt_merge -share_all
yosys opt_clean -purge
yosys rename -enumerate
yosys check -assert

# WRITE
yosys tee -o $out/haspr_seq.stat stat -liberty $lib
yosys write_verilog -noattr -noexpr $out/haspr_seq.v
yosys write_json $out/haspr_seq.json
