# Synthesis of the SAR controller onto the kit's standard cells, for the power-down bench.
yosys read_slang rtl/sar_ctrl.sv rtl/clock_gate.sv --top sar_ctrl
yosys synth -top sar_ctrl -flatten
yosys dfflibmap -liberty $::env(STDCELL_LIB)
yosys abc -liberty $::env(STDCELL_LIB)
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys stat -liberty $::env(STDCELL_LIB)
yosys write_verilog -noattr -noexpr $::env(OUT).v
yosys tee -q -o $::env(OUT).json stat -json
