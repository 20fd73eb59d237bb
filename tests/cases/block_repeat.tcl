source block/adi_block.tcl
set out build/tests/block_repeat
