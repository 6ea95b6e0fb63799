yosys -import

set liberty $::env(VIEWS_LIBERTY)
set design $::env(VIEWS_DESIGN)
set top $::env(VIEWS_TOP)
set netlist $::env(VIEWS_NETLIST)
set here [file dirname [info script]]

# the cells as black boxes
read_liberty -lib $liberty
read_slang $design
hierarchy -check -top $top

# generic synthesis
synth -top $top -flatten -noabc

# full adders and three-state drivers
extract_fa
techmap -map $here/fa_map.v
tribuf
techmap -map $here/tribuf_map.v
simplemap

# abc -liberty is not used, because abc's mappers need a two-input nand or nor and a buffer in the library and
# this one has neither (map stops, and &nf and amap crash). abc maps to generic gates that each match a cell
# instead, and a second pass takes out the inverter pairs that o2bb2ai_1's inverted inputs leave. The script
# leaves out scorr, which warns on a network without registers.
set script {+strash;dc2;strash;dch,-f;map;topo}
abc -g NAND,NMUX,ORNOT,OAI4 -script $script
techmap -map $here/o2bb2ai_map.v
simplemap
abc -g NAND,NMUX -script $script {t:$_NOT_}
techmap -map $here/cells_map.v -map $here/o2bb2ai_map.v
splitnets
opt_clean -purge

# the library holds no tie cell, so hilomap has nothing to map to and a constant fails the check
yosys rename -enumerate -pattern cell_%
check -assert
stat
write_verilog -noattr -noexpr -nohex -nodec $netlist
