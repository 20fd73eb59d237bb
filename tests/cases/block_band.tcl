set top block_band
set netlist tests/cases/block_band.v
set cells {adi_sr6_x1}
set out build/tests/block_band
set seed 42
set core {100.80 105.84}

# across the first pair of stripes, whose centres lie at 13.6 and 19.8 um
set placed {
    stage {9.60 0 R0}
}
set reserved {}
