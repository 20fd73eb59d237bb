set top block_unknown
set netlist tests/cases/block_unknown.v
set cells {adi_esw_x1}
set out build/tests/block_unknown
set seed 42
set core {100.80 105.84}
set placed {}
set reserved {}
