# Synthesis of the wake sequencer to sky130_fd_sc_hd cells (tt Liberty).
# Run from the project's root by rtl/synth.ys (TMPDIR=/tmp yosys -s rtl/synth.ys), or: yosys -c rtl/synth.tcl
# Writes build/rtl/sbpa_seq.json; rtl/to_spice.py turns it into build/rtl/sbpa_seq.spice.
yosys -import
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build/rtl

# the kit cells as black boxes (the clock gate is instantiated as sky130_fd_sc_hd__dlclkp_1)
read_liberty -lib $lib
read_slang -D SYNTHESIS rtl/sbpa_seq.sv
hierarchy -check -top sbpa_seq
synth -top sbpa_seq -flatten
# low-power (lpflow) cells need rails of their own and probe cells are for test: keep both out
dfflibmap -liberty $lib -dont_use *lpflow* -dont_use *probe*
abc -liberty $lib -dont_use *lpflow* -dont_use *probe*
opt_clean -purge
# constants from tie cells, direct port-to-port connections through buffers
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
check -assert
tee -o build/rtl/sbpa_seq.stat stat -liberty $lib
write_json build/rtl/sbpa_seq.json
write_verilog -noattr build/rtl/sbpa_seq.v
