# ============================================================================
# synth.tcl  synthesis of vq_testreg to sg13g2_stdcell
# ============================================================================

# ABC writes its scratch files under TMPDIR, which must be writable.
if {![info exists ::env(TMPDIR)]} { set ::env(TMPDIR) /tmp }

set liberty "$::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# Read and elaborate
yosys read_liberty -lib $liberty
yosys read_verilog -sv logic/vq_testreg.sv
yosys hierarchy -check -top vq_testreg
yosys synth -top vq_testreg -flatten

# Map to the kit's cells
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys setundef -zero
yosys opt_clean -purge

# Reports and netlist
yosys check -assert
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec build/logic/vq_testreg.v
