adi::template adi_esw_x1 4.32 {w_n 0.68 gamma 1 fingers 2 spacing 2}

foreach {half a y} {lower A Y upper A_N Y_N} {
    adi::ring ptap $half 0.78 3.54
    adi::ring ntap $half 0.78 3.54
    adi::device n_$half nmos $half 1.50
    adi::device p_$half pmos $half 1.50

    # sources on both outer columns, joined under the pfet heads
    lassign [adi::column [adi::track 3] 0 n_$half p_$half] a0 a1
    adi::column [adi::track 5] 2 n_$half p_$half
    set join [adi::mirror $half 2.10]
    adi::via [adi::track 3] $join
    adi::via [adi::track 5] $join
    adi::route metal1 $join [adi::track 3] [adi::track 5]
    adi::pin $a metal2 [expr {[adi::track 3] - 0.10}] $a0 [expr {[adi::track 3] + 0.10}] $a1 input

    lassign [adi::column [adi::track 4] 1 n_$half p_$half] y0 y1
    adi::pin $y metal2 [expr {[adi::track 4] - 0.10}] $y0 [expr {[adi::track 4] + 0.10}] $y1 output

    set c_$half [adi::gate n_$half [adi::track 2]]
    set cn_$half [adi::gate p_$half [adi::track 6]]
}

adi::pin C metal2 [expr {[adi::track 2] - 0.10}] [expr {$c_lower - 0.145}] \
    [expr {[adi::track 2] + 0.10}] [expr {$c_upper + 0.145}] input
adi::pin C_N metal2 [expr {[adi::track 6] - 0.10}] [expr {$cn_lower - 0.145}] \
    [expr {[adi::track 6] + 0.10}] [expr {$cn_upper + 0.145}] input
adi::rails
adi::ports {A A_N C C_N Y Y_N VDD VSS}
