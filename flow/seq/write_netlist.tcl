# routed netlist, fill and tap cells included
read_db $::env(SEQ_ODB)
write_verilog $::env(SEQ_VERILOG)
