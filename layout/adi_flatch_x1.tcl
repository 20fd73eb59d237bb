adi::template adi_flatch_x1 5.28 {w_n 0.30 gamma 1 fingers 1 spacing 2}

foreach half {lower upper} {
    adi::ring ptap $half 0.54 4.23
    adi::ring ntap $half 0.54 4.23
}

# cross-coupled pair, sources of each kind on the inner columns
adi::device n_y nmos lower 1.26
adi::device p_y pmos lower 1.26
adi::device n_yn nmos lower 2.70
adi::device p_yn pmos lower 2.70
set footer [adi::info n_y pad]
set header [adi::info p_y pad]
adi::route metal1 $footer [adi::track 4] [adi::track 6]
adi::route metal1 $header [adi::track 4] [adi::track 6]

lassign [adi::column [adi::track 3] 0 n_y p_y] y0 y1
adi::pin Y metal2 [expr {[adi::track 3] - 0.10}] $y0 [expr {[adi::track 3] + 0.10}] $y1 inout
lassign [adi::column [adi::track 7] 1 n_yn p_yn] y0 y1
adi::pin Y_N metal2 [expr {[adi::track 7] - 0.10}] $y0 [expr {[adi::track 7] + 0.10}] $y1 inout

# gates of each side on one track, crossed over to the other side's output
set a0 [adi::gate n_y [adi::track 5]]
set a1 [adi::gate p_y [adi::track 5]]
adi::route metal2 [adi::track 5] $a0 $a1
set b0 [adi::gate n_yn [adi::track 8]]
set b1 [adi::gate p_yn [adi::track 8]]
adi::route metal2 [adi::track 8] $b0 $b1
foreach {from to y} [list 3 8 1.68 5 7 2.10] {
    adi::via [adi::track $from] $y
    adi::via [adi::track $to] $y
    adi::route metal1 $y [adi::track $from] [adi::track $to]
}

# footer and header in series, released by D1 and D2
adi::device n_d1 nmos upper 1.26
adi::device p_d1 pmos upper 1.26
adi::device n_d2 nmos upper 2.70
adi::device p_d2 pmos upper 2.70
adi::route metal1 [adi::info n_d1 pad] [adi::track 4] [adi::track 6]
adi::route metal1 [adi::info p_d1 pad] [adi::track 4] [adi::track 6]
adi::strap n_d2 1 7.56
adi::strap p_d2 1 3.78

# the footer node rises on track 1 and the header node beside the pair,
# both crossing over on metal3
set rise 2.01
adi::stack $rise $footer 0.11
adi::route metal3 $footer [adi::track 1] $rise
adi::via2 [adi::track 1] $footer
set top [adi::info n_d1 pad]
adi::route metal2 [adi::track 1] $footer $top
adi::via2 [adi::track 1] $top
adi::route metal3 $top [adi::track 1] [lindex [adi::info n_d1 columns] 0]
adi::stack [lindex [adi::info n_d1 columns] 0] $top 7.45

set upper [adi::info p_d1 pad]
adi::via $rise $header
adi::route metal2 $rise $header $upper
adi::via2 $rise $upper
adi::route metal3 $upper [lindex [adi::info p_d1 columns] 0] $rise
adi::stack [lindex [adi::info p_d1 columns] 0] $upper 3.78

set d1 [adi::gate p_d1 [adi::track 5]]
set d1n [adi::gate n_d1 [adi::track 5]]
set d2 [adi::gate p_d2 [adi::track 8]]
set d2n [adi::gate n_d2 [adi::track 8]]
foreach {name track low high} [list D1 5 [expr {$d1 - 0.145}] 5.60 D1_N 5 5.85 [expr {$d1n + 0.145}] \
        D2 8 [expr {$d2 - 0.145}] 5.60 D2_N 8 5.85 [expr {$d2n + 0.145}]] {
    adi::pin $name metal2 [expr {[adi::track $track] - 0.10}] $low [expr {[adi::track $track] + 0.10}] $high input
}
adi::rails
adi::ports {D1 D1_N D2 D2_N Y Y_N VDD VSS}
