# openroad -exit -no_init -threads N flow/first_block/first_block.tcl, run from the repository;
# the first release's block is placed and routed as the row block is, from its own netlist
set block_name first_block
source flow/row_block/row_block.tcl
