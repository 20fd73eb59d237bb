# AdiabaticSwitchSizer

AdiabaticSwitchSizer is a cell library for dual-rail adiabatic switch logic on IHP SG13G2, with a Tcl sizing and layout loop. Every switch is a pair of CMOS transmission gates of sg13_lv_nmos and sg13_lv_pmos devices, after the electroid switch of Frank and Solomon (Electroid-Oriented Adiabatic Switching Circuits, sections I to IV), and every signal is a dual-rail pair. Cells are double height (7.56 um) on a 0.48 um site and sit in two rows of sg13g2_stdcell.

Each cell is drawn by Tcl procedures in Magic from a sizing record, and the kit's Magic device generators draw every transistor. No kit cell is read, copied or renamed.

## Cells

| Cell | FETs | Function | Size (um) |
|---|---|---|---|
| adi_esw_x1 | 4 | electroid switch, Y = A and Y_N = A_N while C = 1, else both float | 3.84 by 7.56 |
| adi_esw_x2 | 4 | adi_esw_x1 at twice the nFET width | 6.24 by 7.56 |
| adi_esw_x4 | 4 | adi_esw_x1 at four times the nFET width | 7.20 by 7.56 |
| adi_hsw0_x1 | 2 | half switch to logic 0, Y to VSS and Y_N to VDD while C = 1 | 3.84 by 7.56 |
| adi_hsw1_x1 | 2 | half switch to logic 1, Y to VDD and Y_N to VSS while C = 1 | 3.84 by 7.56 |
| adi_flatch_x1 | 8 | floating latch on Y and Y_N, held while D1 = 0 and D2 = 0 | 5.28 by 7.56 |
| adi_sr6_x1 | 18 | one stage of the six-phase chain, with its latch and reset | 16.80 by 7.56 |
| adi_tff_x1 | 52 | reversible toggle flip-flop, a quadrature divide-by-two, with its reset | 41.28 by 7.56 |
| adi_tff_x2 | 52 | adi_tff_x1 with the output switches S1 to S4 at twice the width | 45.12 by 7.56 |
| adi_tgsel_x2 | 4 | single-edge selector, Y = PH and Y_N = PH_N while CN = 1 and CP = 1, else both float | 3.84 by 7.56 |
| adi_and2s_x1 | 8 | series pair, M = A while C1 = 1 and Y = M while C2 = 1 | 7.68 by 7.56 |
| adi_or2p_x1 | 8 | parallel pair, Y = A while C1 = 1 or C2 = 1 | 7.68 by 7.56 |

Each cell has a layout source (layout/), a hand-written schematic (cdl/), LEF (lef/), Liberty at typ_1p20V_25C and slow_1p08V_125C (lib/) and a Verilog model (verilog/). The reference manual is in doc/.

| Page | Covers |
|---|---|
| doc/template.rst | the template, band plan, sizing record and placement procedures |
| doc/cells.rst | the cell list of the library, drawn and planned |
| doc/characterisation.rst | how the Liberty views and specify blocks are made |
| doc/energy.rst | the switch energy model and its proof on adi_esw_x1 |
| doc/chain.rst | the six-phase chain bench and its results |
| doc/counter.rst | the four-bit ripple counter, its deck writer, the counter_energy bench and the loss per count |
| doc/loop.rst | the sizing loop, its point lists, runs on one or several hosts, and the results of the sweep |
| doc/mc.rst | the Monte Carlo (loop/mc.tcl), its mismatch sources, the counter4 yield bench and the results of 200 samples |
| doc/block.rst | the routed block, its flow and its figures |
| doc/design_review.rst | the findings of the review of the plan and what covers each |
| doc/cells/ | datasheets, made by `make datasheets LOOP_RUN=...` from the last signoff run and the sizing loop's points |

The cells, views, benches and faults still to be built are listed in signoff/pending. The planted faults in tests/faults/ are applied to a copy of the project by the faults check of `signoff run`, which must fail the item each one names.

## Set-up

```
make
make test
```

`make` draws every cell, writes its GDS, LEF and Magic view into build/, extracts it with wire resistance and capacitance by `signoff extract` and characterises it at both corners into build/lib and build/verilog. `make block` places and routes the block of doc/block.rst into build/block. `make views` copies the rebuilt LEF, Liberty and Verilog files over the committed ones. `make test` builds all of that, runs the unit tests under tests/, runs `signoff run signoff/adi.toml` whole, prints signoff/pending and ends with a line of the form 'tests: N passed, N failed'. It fails when a test fails or when `signoff run` exits with a status other than 0. Failing test cases that are kept in are listed with their reason in tests/misses and do not fail the run. CI runs `.ci/run`, which installs the Debian packages it needs, runs the loop's smoke run and the sign-off of its end points (`make loop-smoke loop-ends`) and then runs `make test`. The full sweep of the sizing loop is `make loop JOBS=N`, with N workers, and is not run by CI. Nor is the Monte Carlo, `tclsh loop/mc.tcl run -samples N -jobs N`, nor the energy comparison of the two counters of the block, `tclsh benches/kit_energy.tcl -jobs N` after `make block` (doc/block.rst, Energy per count). Under `signoff run` the yield row counter_yield is judged on signoff's own mismatch samples of the counter4 bench.

## Tools

| Tool | Used for |
|---|---|
| Magic with the kit's ihp-sg13g2.magicrc | layout from the layout sources, GDS and LEF |
| ngspice with the kit's compiled models | characterisation, the benches and the Monte Carlo (loop/mc.tcl) |
| KLayout's Python module, named by PYTHON_EXE | layout measurements in the tests |
| tclsh with tcllib (tcltest, json, csv) | the `adi` package and the tests |
| GNU parallel (Debian's parallel) | the loop's smoke run, and its points on several hosts |
| gnuplot (Debian's gnuplot-nox) | the loop's figures |
| OpenROAD | the routed block, and OpenRCX extraction of its routed nets for the block bench |
| Icarus Verilog (iverilog, vvp) | the models' own tests |
| `signoff` | the project's sign-off |

The kit is taken from PDK_ROOT (default /opt/pdk). `signoff` is the sign-off of this library. It checks DRC in the kit's KLayout deck, LVS, extraction, LEF, originality, abutment with kit cells, the cells' logic and Liberty, and every specification row of signoff/adi.limits.toml, which is a locked copy of the specification. Only a run whose last line is SIGNOFF PASS is signed off. Until then the verdict is SIGNOFF OPEN, and everything not met or not built stands in signoff/pending. No tool named in the plan has been replaced by another.

## Repository

| Folder | Holds |
|---|---|
| tcl/ | the `adi` package: sizing records, template and placement procedures, the switch generator, the flip-flop drawing, layout and wiring probes, LEF reader and the router's view of a cell, the counter's deck writer and reader, the kit counter's deck, supply search and Liberty sum, the block's netlist and parasitics reader, the pattern judge, corners, ngspice sessions, energy references, Liberty reader and writer, loop points, the Pareto pick and the Monte Carlo |
| loop/ | the sizing loop, its point lists, its Magic batch script, the generator of its figures and the Monte Carlo (loop/mc.tcl) |
| char/ | the characteriser and the specify generator |
| benches/ | the sign-off benches, the energy comparison of the block's two counters and the generators of their figures |
| block/ | the routed block: netlist, settings, OpenROAD flow, extraction, antenna check, wiring report, GDS and picture scripts |
| layout/ | one layout source a cell |
| cdl/ | one hand-written schematic a cell |
| lef/ | committed LEF views and the DoubleCoreSite |
| lib/ | committed Liberty views |
| verilog/ | functional models with generated specify blocks |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | the reference manual and the design review table |
| tests/ | tcltest files, cases/, fixtures/ and the planted faults in faults/ |
