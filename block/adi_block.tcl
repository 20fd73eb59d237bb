set top adi_block
set netlist block/adi_block.v
set cells {adi_esw_x1 adi_hsw0_x1 adi_hsw1_x1 adi_flatch_x1 adi_sr6_x1 adi_tff_x1 adi_tff_x2 adi_tgsel_x2 adi_and2s_x1 adi_or2p_x1}
set out build/block
set seed 42

# core in um, 252 sites by 14 double rows
set core {120.96 105.84}

# spare row: the top double row, which holds these cells alone
set placed {
    spare_esw {4.80 98.28 MX}
    spare_hsw0 {24.96 98.28 MX}
    spare_hsw1 {45.12 98.28 MX}
    spare_flatch {65.28 98.28 MX}
    spare_tgsel {79.68 98.28 MX}
    spare_and2s {92.16 98.28 MX}
    spare_or2p {109.44 98.28 MX}
}
set reserved {98.28}
