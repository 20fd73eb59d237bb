Cell template
=============

Every cell is 7.56 um tall, two rows of sg13g2_stdcell, and a whole number of 0.48 um sites wide. It is placed on DoubleCoreSite (lef/adi_site.lef). VSS runs on both outer Metal1 rails and VDD on the middle one. The rails are 0.44 um wide, centred on y = 0, 3.78 and 7.56 um, and run the full width of the cell. The two VSS rails are joined by the level above, so the sign-off treats VSS as a port in two labelled pieces.

The lower half holds the NMOS band above the VSS rail and the PMOS band below the VDD rail. The upper half is its mirror about y = 3.78 um. Every NMOS group sits in a closed ptap ring and every PMOS group in a closed ntap ring, so each cell is tapped on its own.

Band plan
---------

The bands follow from the nFET finger width h_n, the pFET finger width h_p and the diffusion space d, which is the record's spacing times Act.b (0.42 um at spacing 2). The table gives the lower half at spacing 2.

.. list-table::
   :header-rows: 1

   * - Band
     - y (um)
     - At h_n = h_p = 0.34 um
   * - ptap outer leg, under the VSS rail
     - -0.15 to 0.15
     - -0.15 to 0.15
   * - NMOS fingers
     - 0.57 to 0.57 + h_n
     - 0.57 to 0.91
   * - NMOS gate heads, facing up
     - 0.44 above the fingers
     - 0.91 to 1.28
   * - ptap inner leg
     - 1.01 + h_n to 1.31 + h_n
     - 1.35 to 1.65
   * - NWell edge
     - 1.55 + h_n
     - 1.89
   * - ntap outer leg
     - 1.79 + h_n to 2.09 + h_n
     - 2.13 to 2.43
   * - PMOS gate heads, facing down
     - 0.44 below the fingers
     - 2.50 to 2.87
   * - PMOS fingers
     - 2.53 + h_n to 2.53 + h_n + h_p
     - 2.87 to 3.21
   * - ntap middle leg, under the VDD rail
     - 3.63 to 3.93
     - 3.63 to 3.93

The gate head takes 0.37 um of GatPoly from the kit's generator and Gat.d adds 0.07 um, which together make the 0.44 um gap. Both bands must then fit 1.52 - 2d um, which is h_n + h_p <= 0.68 um at spacing 2 and 1.10 um at spacing 1. No gate head faces a rail. Its Metal1 would sit 0.07 um from the rail where M1.b asks for 0.18 um.

NWell runs from the NWell edge of the lower half to that of the upper half and 0.24 um past both side edges, as in the kit's cells. A neighbour's NWell therefore reaches 0.24 um into the cell from about y = 1.75 um, so the ptap ring is kept 0.46 um or more from each side edge (NW.f, 0.24 um, taken diagonally over the 0.10 um between the inner leg and that well).

Sizing record
-------------

A sizing record is a Tcl dict of four fields.

.. list-table::
   :header-rows: 1

   * - Field
     - Meaning
   * - w_n
     - total nFET width of a device, um
   * - gamma
     - pFET to nFET width ratio
   * - fingers
     - nFET fingers a device
   * - spacing
     - multiple of Act.b and Gat.b for diffusion and gate spacing, at least 1

``adi::record::fit`` takes the nFET finger width as w_n/fingers and the least pFET finger count whose width lies in 0.30 to 0.38 um and fits the band budget beside the nFET. Finger widths are snapped to 10 nm. The kit's generator grows a finger by half its width on either side of its centre line, each half on the 5 nm grid, so a width of an odd number of 5 nm would be drawn 5 nm wider than the schematic says. A record that does not fit is refused with a message that names the field, the band and the width. Below 0.30 um the generator widens the diffusion contacts and pushes the head into Gat.d and Cnt.e against the inner leg. The finger counts and widths are stored as properties of the Magic cell (adi_n_fingers, adi_p_fingers, adi_h_n, adi_h_p).

Procedures
----------

Layout sources (layout/CELL.tcl) hold the cell's record and the calls below and nothing else. ``tcl/build.tcl`` runs one of them in a Magic batch session and writes build/gds, build/lef and build/mag.

.. list-table::
   :header-rows: 1

   * - Procedure
     - Draws
   * - ``adi::template name width record``
     - the outline (FIXED_BBOX, written as prBoundary), rails, tap legs under the rails with contacts on the 0.48 um grid, and NWell
   * - ``adi::ring kind half x0 x1``
     - the inner or outer leg and both side legs of a ptap or ntap ring
   * - ``adi::device name kind half x``
     - one FET through ``sg13g2::sg13_lv_nmos`` or ``sg13_lv_pmos`` (``magic::gencell``) with its diffusion's left edge at x, heads toward the inner legs, one GatPoly bar and one Metal1 bar over the heads, and source and drain pads grown to M1.d
   * - ``adi::column track index device ...``
     - Metal2 down one source or drain column of several devices, with a Via1 on each pad, widened evenly about the track it is pinned on
   * - ``adi::gate device track``
     - the head bar carried sideways to a Via1 on a Metal2 track
   * - ``adi::strap device index rail``
     - Metal1 from a source or drain pad to a rail
   * - ``adi::route layer at from to``
     - a straight Metal1 (horizontal) or Metal2 (vertical) wire
   * - ``adi::via x y``
     - a Via1 with the pads that V1.c1 and M2.c1 ask for
   * - ``adi::via2``, ``adi::stack``
     - a Via2, and a Via1 under a Via2 with the Metal2 between them carried far enough for Mn.d
   * - ``adi::pin``, ``adi::rails``, ``adi::ports``
     - labelled ports, the supply ports on the rails, and the port order of the schematic
   * - ``adi::assembly``, ``adi::place``, ``adi::promote``, ``adi::at``
     - a cell made of abutted library cells: its outline, an instance drawn from the part's own layout source, upright or turned upside down about the middle rail, a part's pin made a port, and where a part's pin lies
   * - ``adi::reach``, ``adi::line``
     - a Via2 on a part's Metal2 pin at a given height, the pin carried along its track where it falls short, and a Metal3 line joining such vias
   * - ``adi::use``
     - the sizing record of the next devices, refused where its finger widths or diffusion space differ from the cell's
   * - ``adi::strip``, ``adi::stack5``, ``adi::pads5``
     - a Metal2 piece of a net kept in a table for the lines to tap, a via stack from Metal2 to Metal5, and the Metal3 pads of one Metal5 line
   * - ``adi::switch::draw name record ?nets?``
     - a switch cell from its record, as described under Switch generator below
   * - ``adi::toggle::draw name record``
     - adi_tff_x1 or adi_tff_x2, with S1 to S4 drawn from the record given

The generator draws the heads of a multi-finger device 0.21 um apart on its 0.51 um contact pitch. The GatPoly bar spans all heads from 0.07 um off the diffusion, so the only GatPoly gap left between fingers is the 0.38 um between the gate stems. Signal pins are on Metal2 tracks at x = 0.48k in cell coordinates, the vertical Metal2 grid of the kit's own flow configuration (its tracks.info puts Metal2 at a pitch of 0.48 um with no offset, and cells sit on 0.48 um sites). The tracks on the two side edges, k = 0 and k = width/0.48, stay empty. The contact pitch of 0.51 um does not match the track pitch, so a column 0.03 um off its track is drawn 0.26 um wide, evenly about the track, and the pin's centre stays on it. Metal1 tracks are horizontal at y = 0.42k.

LEF abstracts are the views that the router reads, in a user's flow as in the block. ``lef write`` without ``-pinonly`` gives ports of whole nets, which tcl/build.tcl keeps in build/lef/whole, with the gate poly that Magic adds to an input port left out, as in the kit's cells. ``adi::lef::abstract`` (tcl/lef.tcl) then writes the view that ``make views`` commits to lef/. A signal pin keeps its longest upright Metal2 column, the leftmost and then the lowest of columns of one length, and the Metal2 that touches or overlaps it, directly or through other such pieces. A supply pin keeps its full-width Metal1 rails and the Metal1 joined to them in the same way. Every other shape, of any net, is an obstruction of its own rectangle. No obstruction therefore touches a port on its layer, where the router would take it for foreign metal and leave a notch, and all the metal of the cell stays under a PIN or an OBS. The procedure stops, naming the pin, at a signal pin with no Metal2 or no upright Metal2 rectangle and at a supply pin with no rail. tests/placement.test reads each committed LEF and checks that every Metal2 pin is centred on the grid, that no Metal2 pin reaches a side edge track, and that no obstruction touches a port on the same layer.

Switch generator
----------------

``adi::switch::draw`` (tcl/switch.tcl) draws the switch cells of the library, adi_esw_x1, adi_esw_x2, adi_esw_x4 and adi_tgsel_x2, and every point of the sizing loop. It takes a sizing record and the nets of each half, and draws the template, both halves, the gate pins and the rails. The layout source then gives the port order.

The true rail's transmission gate is in the lower half and the complement's in the upper half. Both devices of a half start at one x, so the source and drain columns of the nFET and the pFET share x as far as the shorter device reaches. Even columns carry the input and odd columns the output. Each column is a Metal2 strip from its pads to a Metal1 bus of its net, 0.77 um from the nFET fingers for the output and from the pFET fingers for the input, which keeps M1.b to the gate vias and leaves 0.42 um between the buses. A net with a single column has no bus.

.. list-table::
   :header-rows: 1

   * - Item
     - Where it lies
   * - first column
     - 0.03 um left of the first Metal2 track that leaves one diffusion space between the ptap ring and the devices
   * - input pin
     - the first column, drawn 0.26 um wide and centred on its track
   * - output pin
     - the second column, which lies on the next track
   * - nFET gate pin
     - the last track at least 0.45 um left of the first column
   * - pFET gate pin
     - the first track at least 0.45 um right of the last column
   * - rings
     - from 0.54 um inside the left edge to one diffusion space past the wider device
   * - width
     - the least whole number of sites that keeps 0.54 um from the rings to the right edge and a free track right of the pFET gate pin

The contact pitch of 0.51 um is 0.03 um longer than the track pitch, so only the first two columns can be pins. Where the first column would fall short of a track by more than 0.03 um it is moved right to the next track, and the cell grows instead of a pin leaving the grid. The pin columns are the leftmost of their nets and no shorter than the other columns, so ``adi::lef::abstract`` keeps them as the ports and the other columns as obstructions.

The nets of each half are its input, output, nFET gate and pFET gate, ``{lower {A Y C C_N} upper {A_N Y_N C C_N}}`` unless given. A gate net of both halves runs on its track through the cell. A gate net of one half stays in that half and reaches y = 0.50 um for an nFET gate or 3.40 um for a pFET gate, mirrored in the upper half, which makes it long enough for M2.d. adi_tgsel_x2 is drawn that way with ``{lower {PH Y CN CP_N} upper {PH_N Y_N CP CN_N}}``.

Cells as built
--------------

The figures below were measured by tests/placement.test and by ``signoff run signoff/adi.toml`` (lvs and pex) on the layouts that ``make cells`` builds. Wiring is the sum of the capacitors in the RC netlist of ``signoff extract``. The size, area, wiring and GatPoly space of adi_esw_x4 were measured on its record of gamma 1, built by ``make`` and extracted by ``signoff extract signoff/adi.toml adi_esw_x4`` at commit "Block pattern row pending while its bench on the final block runs past its time". Along a signal net the resistance of that netlist from the port to any device terminal was at most 76 Ohm (CK2_N of the first drawing of adi_tff_x1, eighteen abutted parts), small against the switches' kilohms. Single resistors reach 5.4 kOhm, each in parallel with a path of a few tens of Ohm. These two figures were taken before the flat flip-flops, adi_tgsel_x2, adi_and2s_x1 and adi_or2p_x1 were drawn and have not been measured again. The RC netlists of the pairs hold single resistors of up to 1.8 kOhm (adi_and2s_x1) and 6.9 kOhm (adi_or2p_x1), whose parallel paths have not been measured. On VDD and VSS the paths through the wells and the substrate to the device bodies reach hundreds of megaohms and carry no current but leakage.

.. list-table::
   :header-rows: 1

   * - Cell
     - Record
     - Fingers (n, p)
     - Size (um)
     - Area (um2)
     - Wiring (fF)
     - Least GatPoly space (um)
   * - adi_esw_x1
     - w_n 0.68, gamma 1, fingers 2, spacing 2
     - 2 of 0.34, 2 of 0.34
     - 3.84 by 7.56
     - 29.03
     - 6.77
     - 0.38
   * - adi_esw_x2
     - w_n 1.36, gamma 1.5, fingers 4, spacing 2
     - 4 of 0.34, 6 of 0.34
     - 6.24 by 7.56
     - 47.17
     - 14.14
     - 0.38
   * - adi_esw_x4
     - w_n 2.72, gamma 1, fingers 8, spacing 2
     - 8 of 0.34, 8 of 0.34
     - 7.20 by 7.56
     - 54.43
     - 20.45
     - 0.38
   * - adi_hsw0_x1
     - w_n 0.34, gamma 1, fingers 1, spacing 2
     - 1 of 0.34, 1 of 0.34
     - 3.84 by 7.56
     - 29.03
     - 1.58
     - none in reach
   * - adi_hsw1_x1
     - w_n 0.34, gamma 1, fingers 1, spacing 2
     - 1 of 0.34, 1 of 0.34
     - 3.84 by 7.56
     - 29.03
     - 1.58
     - none in reach
   * - adi_flatch_x1
     - w_n 0.30, gamma 1, fingers 1, spacing 2
     - 1 of 0.30, 1 of 0.30
     - 5.28 by 7.56
     - 39.92
     - 6.54
     - 0.94
   * - adi_sr6_x1
     - its parts' records
     - as its parts
     - 16.80 by 7.56
     - 127.01
     - 22.08
     - 0.38
   * - adi_tff_x1
     - S1 to S8 and the reset w_n 0.68, H1 to H8 w_n 0.34, all gamma 1, spacing 2
     - 2 of 0.34 and 1 of 0.34, as n
     - 41.28 by 7.56
     - 312.08
     - 105.83
     - 0.38
   * - adi_tff_x2
     - adi_tff_x1 with S1 to S4 at w_n 1.36, fingers 4
     - S1 to S4 4 of 0.34, the rest as adi_tff_x1
     - 45.12 by 7.56
     - 341.11
     - 127.06
     - 0.38
   * - adi_tgsel_x2
     - w_n 0.68, gamma 1, fingers 2, spacing 2
     - 2 of 0.34, 2 of 0.34
     - 3.84 by 7.56
     - 29.03
     - 6.08
     - 0.38
   * - adi_and2s_x1
     - its parts' records
     - as its parts
     - 7.68 by 7.56
     - 58.06
     - 13.89
     - 0.38
   * - adi_or2p_x1
     - its parts' records
     - as its parts
     - 7.68 by 7.56
     - 58.06
     - 14.45
     - 0.38

The rows of adi_tff_x1 and adi_tff_x2 were measured on the layouts of commit "Flip-flop columns within 0.05 um of a track widened", with the template probe of tests/placement.test for size and GatPoly space and ``tclsh tcl/wiring.tcl`` on the netlists of ``signoff extract signoff/adi.toml adi_tff_x1 adi_tff_x2`` for wiring.

Metal3 is used inside the small cells only where a net must cross columns that Metal1 and Metal2 cannot pass, in adi_flatch_x1 for the footer and header nodes, in adi_sr6_x1 for S and S_N, in adi_and2s_x1 for M and M_N and in adi_or2p_x1 for A, Y and their complements, and the LEF covers all of it as obstructions. The flip-flops carry all their nets on Metal3 and Metal5 lines (doc/cells.rst). A via stack to Metal5 has a Metal3 pad of 0.72 by 0.20 um and a Metal4 pad of 0.26 by 0.56 um, the least areas that M3.d and M4.d allow, and the Metal3 pads of one line that come closer than M3.b are drawn as one piece.

The rails measure 0.44 um at all three row lines in every cell. adi_esw_x1 puts the true rail's switch in the lower half and the complement's in the upper half. C and C_N run on Metal2 tracks beside the devices through both halves. adi_hsw0_x1 and adi_hsw1_x1 put their devices in the lower half. The nFET's drain stays in the lower half and the pFET's drain is carried on the same track into the empty upper half, where the complement lines of an assembly run. adi_flatch_x1 puts the cross-coupled pair in the lower half and the series footer and header in the upper half, with the footer and header nodes carried between them on Metal3 and a Metal2 riser. adi_tgsel_x2 is adi_esw_x1 with a pin of its own on each gate, CN and CP on track 2 and CN_N and CP_N on track 6. Both are drawn by the switch generator. adi_sr6_x1 abuts two adi_tgsel_x2, an adi_flatch_x1 and an adi_hsw0_x1, adi_and2s_x1 and adi_or2p_x1 abut two adi_esw_x1 each, and adi_tff_x1 and adi_tff_x2 are drawn flat from one procedure, ``adi::toggle::draw`` (doc/cells.rst).

Blocks
------

A block keeps every via stack of its supply grid 0.24 um or more from the outline of each library cell, 0.24 um being the widest Metal2 to Metal5 spacing that the kit's tech LEF asks of a stack's pads. A stack from a Metal1 rail to a TopMetal1 stripe puts pads on Metal2 to Metal5 over the rail. Every cell of the library joins its two halves with Metal2 across its middle rail, and adi_flatch_x1, adi_sr6_x1, adi_tff_x1 and adi_tff_x2 carry Metal2 or Metal3 within 0.32 um of the centre line of an outer rail, so a stack over a cell shorts a net to a supply or breaks the spacing rules. pdngen does not read cell metal and the detailed router reports no short between two fixed shapes, so only the block's LVS and DRC would find it. The block flow (doc/block.rst) takes such stacks out after detailed placement and runs the rails on to the core ring, where each rail keeps its stacks outside the core.
