# Yosys: firdac_digital onto sg13g2_stdcell at the typical library
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out [expr {[info exists ::env(SYNTH_OUT)] ? $::env(SYNTH_OUT) : "build/synth"}]
file mkdir $out

read_liberty -lib $liberty
read_slang rtl/firdac_digital_pkg.sv rtl/firdac_sr.sv rtl/firdac_reset_sync.sv rtl/firdac_chop.sv \
    rtl/firdac_loop_logic.sv rtl/firdac_decimator.sv rtl/firdac_digital.sv --top firdac_digital
synth -top firdac_digital -flatten

# the shift register loads ones at reset, so it needs set flops or inverted reset flops
dfflibmap -liberty $liberty
opt_merge
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

tee -o $out/firdac_digital.stat stat -liberty $liberty
check -assert
write_verilog -noattr $out/firdac_digital.v
