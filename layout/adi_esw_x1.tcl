adi::template adi_esw_x1 4.32 {w_n 0.68 gamma 1 fingers 2 spacing 2}

lassign [adi::switch_half lower A Y] c_lower cn_lower
lassign [adi::switch_half upper A_N Y_N] c_upper cn_upper

# both nfets on C and both pfets on C_N, each through the cell on one track
adi::pin C metal2 [expr {[adi::track 2] - 0.10}] [expr {$c_lower - 0.145}] \
    [expr {[adi::track 2] + 0.10}] [expr {$c_upper + 0.145}] input
adi::pin C_N metal2 [expr {[adi::track 6] - 0.10}] [expr {$cn_lower - 0.145}] \
    [expr {[adi::track 6] + 0.10}] [expr {$cn_upper + 0.145}] input
adi::rails
adi::ports {A A_N C C_N Y Y_N VDD VSS}
