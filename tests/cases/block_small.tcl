set top block_band
set netlist tests/cases/block_band.v
set cells {adi_sr6_x1}
set out build/tests/block_small
set seed 42

# one site under the ring's 100 um
set core {99.84 105.84}
set placed {}
set reserved {}
