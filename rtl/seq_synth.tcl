# Yosys script (yosys -c rtl/seq_synth.tcl): synthesise rtl/jestr_seq.sv (WD_CYCLES = 2^16, the product's value)
# to sky130_fd_sc_hd cells, typical Liberty tt_025C_1v80. Environment: SEQ_RTL, SEQ_LIB, SEQ_OUT (gate-level Verilog).
yosys -import
set rtl $::env(SEQ_RTL)
set lib $::env(SEQ_LIB)
set out $::env(SEQ_OUT)

# the cells as black boxes with their pin directions (for check and the mapping)
read_liberty -lib $lib
# SYNTHESIS selects the kit's clock gate cell in place of its behavioural model
read_slang -D SYNTHESIS $rtl --top jestr_seq
hierarchy -check -top jestr_seq
synth -top jestr_seq -flatten
# flops to the kit's plain, async-reset and async-set flops (enables become logic), then the logic to its cells
dfflegalize -cell {$_DFF_P_} 01 -cell {$_DFF_PN0_} 01 -cell {$_DFF_PN1_} 01
dfflibmap -liberty $lib
opt
# plain logic cells only: no power-gating (lpflow), probe or clock-gating cells
abc -liberty $lib -dont_use *lpflow* -dont_use *probe* -dont_use *dlclkp* -dont_use *sdlclkp*
opt_clean -purge
# constants from tie cells, no undefined bits, one net per bit
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets -ports
opt_clean -purge
check -assert
stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $out
