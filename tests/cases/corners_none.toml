kind = "cells"
kit = "nokit"

[[spec]]
name = "row"
figure = "bench.value"
max = 1
