adi::assembly adi_tff_x1 72.96

# parts left to right; the half switches to logic 1 are flipped so that
# their Y_N reaches the complement lines of the upper half, and the reset
# takes half switches of twice the width, which clear the cell from the
# state it sticks in at full supply
set x 0
foreach {name child orientation} {
    R2 adi_hsw0_x2 upright     H7 adi_hsw0_x1 upright     H3 adi_hsw1_x1 flip
    S7 adi_esw_x1 upright      S5 adi_esw_x1 upright      H5 adi_hsw0_x1 upright
    H4 adi_hsw0_x1 upright     R1 adi_hsw0_x2 upright     S3 adi_esw_x1 upright
    S1 adi_esw_x1 upright      S2 adi_esw_x1 upright      S4 adi_esw_x1 upright
    H1 adi_hsw1_x1 flip        H6 adi_hsw0_x1 upright     S6 adi_esw_x1 upright
    S8 adi_esw_x1 upright      H2 adi_hsw0_x1 upright     H8 adi_hsw0_x1 upright
} {
    adi::place $child $name $x $orientation
    set x [expr {$x + ($child eq "adi_esw_x1" ? 4.32 : 3.84)}]
}

# clock risers on free tracks, joining each clock's lower and upper lines
set risers {CK1 39.36 CK1_N 39.84 CK2 36.48 CK2_N 35.52}

# metal3 lines on the router's tracks, y = 0.42k: true rails in the lower
# half, complements in the upper half, placed so that the outputs run
# beside few other switching lines
set lines {
    QB      1 {R2 Y H7 C_N H3 Y S7 C S5 C_N H5 C H4 Y S2 Y S4 Y}
    SD      2 {S4 C S8 Y H2 C H8 Y}
    CK1_N   2 {S3 A S2 A}
    SC      3 {H7 Y H3 C S7 Y S3 C}
    SB      3 {S2 C H1 C H6 Y S6 Y}
    SA      4 {S5 Y H5 Y H4 C S1 C}
    Q       5 {R1 Y S3 Y S1 Y H1 Y H6 C_N S6 C S8 C_N H2 Y H8 C}
    RST     5 {R2 C R1 C}
    CK2_N   7 {S7 A S5 A}
    CK2     7 {S6 A S8 A}
    CK1     8 {S1 A S4 A}
    RST_N   9 {R2 C_N R1 C_N}
    CK1     9 {S3 A_N S2 A_N}
    CK2_N  10 {S6 A_N S8 A_N}
    CK2    11 {S7 A_N S5 A_N}
    Q_N    12 {R1 Y_N S3 Y_N S1 Y_N H1 Y_N H6 C S6 C_N S8 C H2 Y_N H8 C_N}
    QB_N   14 {R2 Y_N H7 C H3 Y_N S7 C_N S5 C H5 C_N H4 Y_N S2 Y_N S4 Y_N}
    SD_N   15 {S4 C_N S8 Y_N H2 C_N H8 Y_N}
    SC_N   16 {H7 Y_N H3 C_N S7 Y_N S3 C_N}
    CK1_N  16 {S1 A_N S4 A_N}
    SB_N   17 {S2 C_N H1 C_N H6 Y_N S6 Y_N}
    SA_N   17 {S5 Y_N H5 Y_N H4 C_N S1 C_N}
}
set ends {}
foreach {net k taps} $lines {
    set y [expr {0.42 * $k}]
    set xs {}
    foreach {instance pin} $taps {
        lappend xs [adi::reach $instance $pin $y]
    }
    if {[dict exists $risers $net]} {
        set riser [dict get $risers $net]
        adi::via2 $riser $y
        lappend xs $riser
        dict lappend ends $net $y
    }
    adi::line $y $xs
}

# clock pins on their risers, each at least 0.8 um long for M2.d, the
# others on the parts' own pins
dict for {net ys} $ends {
    set riser [dict get $risers $net]
    lassign [lsort -real $ys] low high
    set top [expr {max($high + 0.145, $low + 0.655)}]
    adi::pin $net metal2 [expr {$riser - 0.10}] [expr {$low - 0.145}] [expr {$riser + 0.10}] $top input
}
foreach {instance pin port direction} {
    S1 Y Q output S1 Y_N Q_N output S2 Y QB output S2 Y_N QB_N output
    R1 C RST input R1 C_N RST_N input
} {
    adi::promote $instance $pin $port $direction
}
adi::rails
adi::ports {CK1 CK1_N CK2 CK2_N RST RST_N Q Q_N QB QB_N VDD VSS}
