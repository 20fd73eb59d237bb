set points {
    {w_n 0.68 gamma 1 fingers 2 spacing 2 amplitude 1.2}
    {w_n 0.68 gamma 1 fingers 2 spacing 2 amplitude 0.8}
    {w_n 1.36 gamma 1.25 fingers 4 spacing 2 amplitude 1.2}
    {w_n 1.36 gamma 1.25 fingers 4 spacing 2 amplitude 0.8}
}
