yosys -import

set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)
set dont_use {-dont_use sg13g2_lgcp_1 -dont_use sg13g2_sighold -dont_use sg13g2_slgcp_1 -dont_use sg13g2_dfrbp_2}

read_liberty -lib $liberty
read_slang -D SYNTHESIS --top hibsar_ctrl {*}$::env(SOURCES)
hierarchy -check -top hibsar_ctrl
synth -top hibsar_ctrl -flatten

# flops, then logic
dfflibmap -liberty $liberty {*}$dont_use
opt_clean
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# constants through tie cells, and a buffer where one net drives two ports
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert

tee -o [file rootname $netlist].stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $netlist
