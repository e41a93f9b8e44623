yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_liberty -lib $liberty
read_slang rtl/porlune_sequencer.sv

# -nofsm keeps the step encoding as written, with its recovery of unvisited steps
synth -top porlune_sequencer -flatten -nofsm

# MAPPING
dfflibmap -liberty $liberty
opt -purge
abc -liberty $liberty
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
opt_clean -purge
stat -liberty $liberty
check -assert

write_json build/rtl/porlune_sequencer_cells.json
