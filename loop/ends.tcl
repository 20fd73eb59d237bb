# gamma 0.5 and 3 at the widest nfet fingers of the sweep (0.34 um) and
# at the narrowest (0.30 um)
set points {
    {w_n 0.68 gamma 0.5 fingers 2 spacing 2 amplitude 1.2}
    {w_n 0.68 gamma 3 fingers 2 spacing 2 amplitude 1.2}
    {w_n 2.72 gamma 0.5 fingers 9 spacing 2 amplitude 1.2}
    {w_n 2.72 gamma 3 fingers 9 spacing 2 amplitude 1.2}
}
