adi::template adi_tgsel_x2 4.32 {w_n 0.68 gamma 1 fingers 2 spacing 2}

lassign [adi::switch_half lower PH Y] n_lower p_lower
lassign [adi::switch_half upper PH_N Y_N] n_upper p_upper

# each gate its own pin: the true rail's nfet on CN and pfet on CP_N, the
# complement rail's pfet on CN_N and nfet on CP
foreach {name track y reach} [list CN 2 $n_lower 0.50 CP 2 $n_upper 7.06 \
        CP_N 6 $p_lower 3.40 CN_N 6 $p_upper 4.16] {
    set low [expr {min($y - 0.145, $reach)}]
    set high [expr {max($y + 0.145, $reach)}]
    adi::pin $name metal2 [expr {[adi::track $track] - 0.10}] $low [expr {[adi::track $track] + 0.10}] $high input
}
adi::rails
adi::ports {PH PH_N CN CN_N CP CP_N Y Y_N VDD VSS}
