yosys -import

set liberty $::env(LIBERTY)
set top issel_ctrl

# the lpflow cells belong to power-gated domains and the probe and delay cells
# are for debug and hold fixing, so none of them may be used as plain logic
set dont_use {}
foreach pattern {*lpflow* *probe* *dlygate* *dlymetal* *dlyb*} {
    lappend dont_use -dont_use $pattern
}

# elaborate
read_slang rtl/$top.sv --top $top
hierarchy -check -top $top
read_liberty -lib $liberty

# generic synthesis
synth -top $top -flatten

# map to sky130_fd_sc_hd
dfflibmap {*}$dont_use -liberty $liberty
opt -purge
abc {*}$dont_use -liberty $liberty
opt_clean -purge

# constants
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge

# checks and output
check -assert -mapped
stat -liberty $liberty
write_verilog -noattr -noexpr build/$top.v
write_json build/$top.json
