adi::template adi_tgsel_x2 4.32 {w_n 0.68 gamma 1 fingers 2 spacing 2}

foreach {half ph y} {lower PH Y upper PH_N Y_N} {
    adi::ring ptap $half 0.78 3.54
    adi::ring ntap $half 0.78 3.54
    adi::device n_$half nmos $half 1.50
    adi::device p_$half pmos $half 1.50

    # phase on both outer columns, joined under the pfet heads
    lassign [adi::column [adi::track 3] 0 n_$half p_$half] a0 a1
    adi::column [adi::track 5] 2 n_$half p_$half
    set join [adi::mirror $half 2.10]
    adi::via [adi::track 3] $join
    adi::via [adi::track 5] $join
    adi::route metal1 $join [adi::track 3] [adi::track 5]
    adi::pin $ph metal2 [expr {[adi::track 3] - 0.10}] $a0 [expr {[adi::track 3] + 0.10}] $a1 input

    lassign [adi::column [adi::track 4] 1 n_$half p_$half] y0 y1
    adi::pin $y metal2 [expr {[adi::track 4] - 0.10}] $y0 [expr {[adi::track 4] + 0.10}] $y1 output

    set n_gate($half) [adi::gate n_$half [adi::track 2]]
    set p_gate($half) [adi::gate p_$half [adi::track 6]]
}

# each gate its own pin: the true rail's nfet on CN and pfet on CP_N, the
# complement rail's pfet on CN_N and nfet on CP
foreach {name track y reach} [list CN 2 $n_gate(lower) 0.50 CP 2 $n_gate(upper) 7.06 \
        CP_N 6 $p_gate(lower) 3.40 CN_N 6 $p_gate(upper) 4.16] {
    set low [expr {min($y - 0.145, $reach)}]
    set high [expr {max($y + 0.145, $reach)}]
    adi::pin $name metal2 [expr {[adi::track $track] - 0.10}] $low [expr {[adi::track $track] + 0.10}] $high input
}
adi::rails
adi::ports {PH PH_N CN CN_N CP CP_N Y Y_N VDD VSS}
