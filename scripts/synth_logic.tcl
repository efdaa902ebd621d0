# ------------------------------------------------------------------------------
# synth_logic.tcl   map the control logic to sg13g2 cells
# ------------------------------------------------------------------------------

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out     $::env(LOGIC_OUT)

yosys read_slang rtl/dither.sv rtl/dwa.sv rtl/mod_logic.sv --top mod_logic
yosys synth -top mod_logic -flatten

# cells the transistor runs can afford, mapped for the fewest MOS
# ABC's area recovery keeps sg13g2_mux4_1 (26 MOS) where smaller cells cost fewer, so it is left out.
yosys dfflibmap -liberty $liberty
yosys opt -full
yosys abc -liberty $out/mos_area.lib -dont_use sg13g2_mux4_1 -dont_use sg13g2_sdfbbp_1 -dont_use sg13g2_sighold
yosys opt_clean -purge
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys splitnets -ports
yosys opt_clean -purge

yosys tee -o $out/mod_logic.stat stat -liberty $liberty
yosys write_verilog -noattr -noexpr $out/mod_logic.v
