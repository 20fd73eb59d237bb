set top block_band
set netlist tests/cases/block_band.v
set cells {adi_sr6_x1 adi_none_x1}
set out build/tests/block_nolef
set seed 42
set core {100.80 105.84}
set placed {}
set reserved {}
