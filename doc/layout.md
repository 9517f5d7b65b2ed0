# Layout

The layout of every cell is drawn by a KLayout Python script from two inputs: the schematic netlist, which gives each device, its sizes and its nets, and a floorplan, which gives each device a place and each net a trunk. Every device is a PCell of the kit library SG13_dev (nmos, pmos, rppd, rhigh, rsil, cmim, inductor2), the substrate ties are ptap1 PCells and the well ties ntap1 PCells. The script draws nothing that the netlist does not hold, so a patched schematic changes the layout on the next build without a change to the script.

The schematic is read with `bucsize.spice`, the reader that the extraction and the probe list also use. It needs only the standard library, so it runs in KLayout's own Python. Inside the cell's `.subckt` every card must be an X instance of sg13_lv_nmos, sg13_lv_pmos, rppd, rhigh, rsil, cap_cmim or inductor with m=1. Any other card, and a `.subckt` that takes parameters, fails the build with the line number of the card.

## pa_stage

The cell is 623.25 um by 321 um. Lp and Ls stand side by side with their leads facing each other across a channel 42.7 um wide, Lp turned so that its leads face right and Ls so that its leads face left. Both are centred at y = 160.5 um, so the minus lead of Lp and the plus lead of Ls, which are the two d4 leads, lie on one line from y = 161.55 to 169.55 um, and the vdd lead of Lp and the ls lead of Ls lie 10.1 um below them.

The d4 trunk is a TopMetal1 plate 28 um wide that spans the channel from one lead to the other and abuts both. M4 stands upright under its left half, turned so that its drain bus runs up the channel, and the via stack of its drain rises straight into the trunk. Cp stands on the trunk with its bottom plate 1.1 um above it. Its top plate then lies at least 1.64 um above the trunk for any size of Cp, because the stub that bridges the gap is narrower than the plate and the notch beside the stub must be a TopMetal1 space wide (TM1.b). Cs stands under the right half of the trunk, and its top plate abuts the ls lead through a TopMetal1 bar 1.95 um long. M3 stands upright under M4, so the drain of M3 and the source of M4 meet on a short d3 trunk at their left side. Cg4 and Rg4 stand under Cs, and every port runs down the channel to the lower edge of the die.

| Net | Trunk | Width (um) | Length (um) | Terminals |
|---|---|---|---|---|
| d4 | TopMetal1 | 28 | 42.7 | M4 drain, Cp top plate, Lp minus, Ls plus |
| ls | TopMetal1 | 1.95 | 8 | Ls minus, Cs top plate |
| rf_out | TopMetal2 | 8 | 136.6 | Cs bottom plate, port |
| d3 | TopMetal1 | 4 | 29.6 | M3 drain, M4 source |
| g3 | TopMetal1 | 6 | 86 | M3 gate, port |
| g4 | Metal4 | 2 | 32.7 | M4 gate, Rg4 minus, Cg4 top plate |
| vdd | TopMetal2 | 6 | 159.5 | Lp plus, port |
| vcasc | Metal3 | 2 | 113.7 | Rg4 plus, port |
| vss | Metal2 | 12 | 204.7 | M3 source, tap rings of M3 and M4, Cg4 and Cp bottom plates, port |

The ls trunk runs 8 um along the leads and 1.95 um across the gap between Cs and the lead, which is the way its current flows. The vss trunk runs up the channel beside M3, turns under Cs and ends under Cp, so the ground return of Cp is about 200 um of Metal2.

Each spiral is anchored at its leads, so a new diameter moves only its far sides, and the die leaves about 3 um around each marker for that. Cp is anchored at its lower edge and Cs at the corner that meets the ls bar. The build, the trunk check and the kit's `run_drc.py` without density rules also pass with Cp at 13 and 17.5 um, Cg4 at 10 and 14 um and Rg4 5 and 10 um long.

The substrate terminals of M3, M4, Rg4, Lp and Ls reach vss through the substrate and the ptap1 rings. The generator refuses a netlist in which they are on more than one net.

## uwb_driver

The cell is 1535 um by 916 um (1.41 mm2). A spine 100 um high runs along the die between two rows of spirals. L3 and L6 stand below it with their leads up at y = 405 um, and L1 and L4 above it with their leads down at y = 505 um, so that L1 faces L3 and L4 faces L6 across the spine. The RF devices stand in the spine between the leads they join. The main stage is pa_stage's floorplan moved by (891.25, 501.77) um, so Lp and Ls keep their arrangement with the d4 plate between their leads, and the channel that led to the lower edge of pa_stage opens onto the spine. rf_in enters at the left edge and rf_out leaves at the right edge under Ls, both on the spine. The enables enter at the lower edge under the bias block, and both supplies enter at the lower edge right of it, beside the damped decoupling.

The die is 50 um wider and 56 um taller than the 1485 um by 860 um it had before the wake window. The die was set while L3 was 401.6 um and L4 407.9 um across, so the spine and everything above it stand 20 um higher, which left 3.4 um between L3 and the lower edge, and L4 set the height. Both are now 399.8 um across (GFil.i, below), which leaves about 5 um under L3 and about 8 um over L4 spare. L4 and L6 stand 21.6 um further right, so that L6 keeps its clearance to the larger L3, and everything right of them (the main stage, the bias block and the decoupling) moved 50 um right, so that the column of vdd4 plates still fits between L4 and Lp. L1 and the first stage moved 22 um left, so that Cf, at the right edge of the g1 plate, stays clear of the s2 plate.

M1 stands upright under the g1 lead of L1, with its upper gate pad stacked straight up into the g1 trunk and its drain bus under the d1 trunk, which runs down beside M1, along the spine under the g1 stack and down to the d1 lead of L3. The g1 trunk is a plate 15.5 um long under the lead, as wide as the devices under it need. Mw1c and Mw1d, the g1 side of the window stack, stand upright right of M1 with their drain buses under the plate, so that each joins g1 through its tab and via stack alone, and Cf stands at the right edge of the plate, joined to it by a stub 0.74 um long. Rg1 lies under the plate. Mw1a, Mw1b and Rm1 stand beside Mw1d under the s2 plate, and nw1 joins the four switches on Metal3. Rf lies under Cf on the fb trunk, and C2 stands under the d1 trunk. C1 stands left of the in1 lead, with its top plate on the rf_in trunk.

The s2 plate, on TopMetal2, runs from the s2 lead of L3 along the spine to the source of M2. C3 stands above the spine between L1 and L4, and its top plate joins the upper edge of the s2 plate through a TopMetal2 stub. C3 no longer fits under the plate, because TopMetal2 may not cover a solid area wider than 30 um (Slt.c) and may not be slit over a MIM (Slt.e1). M2 stands upright under L4 with its drain bus under the d2 plate, which spans the spine between the d2 leads of L4 and L6. L4 is mirrored (m90) and L6 is mirrored (m0), so that both d2 leads lie on the side towards M2. g2 runs from C2 along the spine under the s2 plate to the lower gate pad of M2. Right of the d2 plate the n6 trunk joins the n6 lead of L6 to C6 and to the top plate of Cc3. The g3 trunk runs from the bottom plate of Cc3 along the spine into the channel of the main stage, and Rg3 lies beside it. Mw3c and Mw3d, the g3 side of the window stack, stand upright on the g3 trunk right of Cc3 with their drain buses under it, so that g3 has no branch. Mw3a, Mw3b and Rm3 stand beside them above the trunk, and nw3 joins them on Metal3. Cdp stands in the channel above Cp, on a vdd trunk that rises past the d4 plate. Its stub meets that trunk about 50 um above the vdd lead of Lp, because the channel has no room nearer.

| Net | Trunk | Width (um) | Length (um) | Terminals |
|---|---|---|---|---|
| in1 | TopMetal1 | 12 | 22.5 | L1 plus, C1 bottom plate |
| g1 | TopMetal1 | 49.96 | 15.5 | L1 minus, M1 gate, Cf bottom plate, Rg1 minus, Mw1c and Mw1d drains |
| d1 | TopMetal1 | 5.6 | 123.4 | L3 plus, M1 drain, Rf plus, C2 top plate |
| s2 | TopMetal2 | 97.5 | 292.6 | L3 minus, M2 source, C3 top plate |
| d2 | TopMetal1 | 84.4 | 99 | L4 minus, L6 plus, M2 drain |
| n6 | TopMetal1 | 28 | 72.5 | L6 minus, C6 and Cc3 top plates |
| rf_in | TopMetal1 | 10 | 73 | port, C1 top plate |
| g2 | TopMetal1 | 2 | 324.8 | C2 bottom plate, Rg2 minus, M2 gate |
| g3 | TopMetal1 | 6 | 603.2 | Cc3 bottom plate, Rg3 minus, M3 gate, Mw3c and Mw3d drains |
| rf_out | TopMetal2 | 8 | 523.1 | Cs bottom plate, port |

The d4, ls, d3 and g4 trunks are those of pa_stage. vss enters at x = 1100 um and vdd at x = 1116 um. vdd rises on TopMetal2 to the spine in two paths that lie side by side, 24 um wide together, runs along the spine under Lp and climbs the channel on a single 12 um path to the vdd lead of Lp. That lead joins the trunk through a TopMetal1 stub as wide as the lead, so that the change to TopMetal2 is made in a stack of 12 by 8 um rather than in a narrow tab. A 12 um branch at y = 148 um feeds the bias block, and a second branch rises from it at x = 992 um beside the copy of the window. The well rings of the pmos in the window stacks and the inverters of en_win reach vdd on a Metal3 lane 2 um wide, which leaves the branch at x = 844 um and runs along the spine. vss runs on Metal2 from its pad to the lower side of the spine, along it under the s2 plate and up the channel as in pa_stage, and the vertical at x = 820 um joins the lanes of the bias block to the spine. Two more verticals rise from the spine, at x = 129 um beside M1 and at x = 302 um to C3.

The damped decoupling (XRdamp and the twelve plates of vdamp) stands in the free corner right of the supply pads and below the rf_out trunk, which is the free area nearest to the bond wire. XRdamp lies between the vdd trunk and the plates, turned so that its heads face both. Each head reaches its trunk through a Metal2 stub 30 um wide, because a stack from Metal1 to TopMetal2 inside the 3 um tab of a resistor head holds too few cuts to stand in series with a 1 ohm resistor. The plates stand in four columns 10 um apart and three rows 12 um apart. The vdamp trunk, on TopMetal2 24 um wide, runs from XRdamp over the middle row and up the gaps between the first and second and between the third and fourth columns, and each plate joins it at its side through a row of TopVia2 outside the MIM. vss runs on Metal2 in every gap between the rows and in the gaps between the columns, and each bottom plate joins it at its upper edge.

XRiso stands on the spine beside the vdd trunk, at (1131, 490) um, so that its vdd head is as near the pads as that of XRdamp. The vdd4 lead of L4 faces the interstage (n6, C6 and Cc3), which leaves no room for a 75 um plate beside it, so three of the six vdd4 plates stand in a row on the spine right of the g3 stack and three in a column in the channel between L4 and Lp, 11 to 13 um from both markers. vdd4 runs on TopMetal1 10 um wide from the lead of L4 along the upper side of the spine, over the row of plates to XRiso, and up the channel beside the column. The bottom plates of the column and of the first plate in the row join vss through a Metal2 vertical at x = 844 um, and the other two join the vss lane of the spine.

The trunk check fails on vdd4, which is a spiral net and not one of its grounds. The routing holds 864.4 pH against a bound of 184.8 pH (2 % of L4), and the 199 um run from the lead of L4 to the first plate alone holds 160.4 pH, so no placement of the six plates in the present spine meets the bound.

The extraction gives vdd, vss, vdamp and vdd4 no series resistance, because `pex/extract.py` adds it only to d3, d4, ls, rf_out and g3 by default. With `--trunks vdamp` it puts 121.4 mohm between the vdamp head of XRdamp and the TopMetal2 trunk and from 1.2 to 56.2 mohm between the trunk and each plate, and a nodal solution of those resistors gives 0.151 ohm from the head to the twelve plates when each plate takes an equal share of the current. With `--trunks vdd4` it puts 166.8 mohm between the lead of L4 and the trunk, and the nodal solution gives 1.32 ohm from the lead of L4 to the vdd4 head of XRiso and 0.54 ohm from the lead to the six plates in equal shares. The option cannot be run on vdd or vss, because their routing reaches the ntap1 and ptap1 rings of the bias block, which have no terminal in the extraction. These figures come from `pex/extract.py --trunks vdamp,vdd4` on the present layout.

The bias, keep-alive and enable devices stand in a block below the main stage, under none of the spirals. The pmos (Mbp, Mcp, Msw, Mrp and Mr2, turned m0 so that the sources on vdd face the vdd branch above them) stand over a row of nmos, and Mcl stands under Mcu, the device it is stacked with. Mk2 lies on its side (r90), because its source, on vbrf, would face up in the row. Mr1 and Mr2, the transmission gate of en_rf, stand one above the other. Mr1 is turned m0, so that its source faces the vref lane and its drain the lower vbrf lane, and the source of Mr2, which faces up, reaches vref through a short vertical beside it. Mk1 and Mka stand at the right end of the nmos row, and Rka lies along the upper side of the vdd branch with its vka head at that end. The bias lanes are Metal3 and their stubs Metal4, so that a stub can cross the other lanes, and the enables rise from the lower edge on Metal4. en_rf also has a Metal3 lane among the bias lanes. vcasc and vbrf leave the block on Metal3 and run along the spine to Rg2, Rg4, Rg1, Rg3, Rm1 and Rm3.

The window block stands above the bias block. The copies stand at its right: Mwb and Mww beside the vdd branch at x = 992 um, Rwin1 and Mwc1 (the copy of g1) above them, and Rwin3 and Mwc3 (the copy of g3) 26 um higher, drawn as the g1 copy moved up. The inverters of en_win (Mwp, Mwn, Myp and Myn) stand at its top under the spine, where the nmos sources reach the vss lane of the spine and the pmos sources reach the vdd lane. en_win enters at the lower edge on Metal4 at x = 831 um, like the other enables, and rises beside the bias block to the inverters, where its Metal3 lane begins.

vbrf, the vdd lane, vwin1, enw_b and the lane of en_win run along the lower side of the spine on Metal3, in that order from the bottom. Each leaves the spine downward further right than the lane below it (at x = 840, 844, 848, 851.5 and 854.5 um), so that no vertical crosses a lane, and the stacks reach all of them through Metal4 stubs. vwin3 rises on Metal4 at x = 910 um, right of the inverters and of the end of en_win's Metal4, and runs to the g3 stack on a Metal3 lane at y = 419.25 um, between the lane of en_win and vcasc, so that it crosses no other lane. vwin1, vwin3 and their stubs are 2 um wide, because they carry the window's settling current.

| Net | Trunk | Width (um) | Length (um) | Terminals |
|---|---|---|---|---|
| vwin1 | Metal3 | 2 | 1017 | Rwin1 minus, Mwc1 drain and gate, sources of Mw1a and Mw1b |
| vwin3 | Metal4, lanes Metal3 | 2 | 174.25, 152 and 165 | Rwin3 minus, Mwc3 drain and gate, sources of Mw3a and Mw3b |
| en_win | Metal4, lane Metal3 | 1 | 455, 730 | port, gates of Mwp, Mwn, Myp, Myn, Mw1a, Mw1c, Mw3a and Mw3c |
| enw_b | Metal3 | 1 | 736 | Mwp and Mwn drains, gates of Mw1b, Mw1d, Mw3b and Mw3d |
| vdd | lane Metal3 | 2 | 927 | well rings of Mw1b, Mw1d, Mw3b and Mw3d, sources and rings of Mwp and Myp |
| nw1 | Metal3 | 2 | 213.7 | Mw1c and Mw1d sources, Mw1a and Mw1b drains, Rm1 minus |
| nw3 | Metal3 | 2 | 182 | Mw3c and Mw3d sources, Mw3a and Mw3b drains, Rm3 minus |
| copy_b | Metal3 | 1 | 375.5 | Myp and Myn drains, Mww gate |
| nwb | Metal2 | 1 | 20 | Mwb drain, Mww source |
| vwsw | Metal2 | 1 | 62 | Mww drain, Rwin1 and Rwin3 plus |
| enr_b | Metal3 | 1 | 105 | Mrp and Mrn drains, Mr2 and Mk1 gates |
| vka | Metal3 | 1 | 111 | Rka minus, Mka drain and gate, Mk1 and Mk2 drains |
| en_rf | Metal4, lane Metal3 | 1 | 98, 60.1 | port, gates of Mrp, Mrn, Mr1 and Mk2 |

Spirals keep at least 39.5 um between their markers and 98 um between their metal, except Lp and Ls, which keep the 42.7 um channel of pa_stage. The inductor2 PCell draws its marker 30 um outside the metal on the three sides away from the leads, so spirals that stand side by side have 60 um more clearance of metal than of marker.

| Spirals | Arrangement | Clearance of markers (um) | Clearance of metal (um) |
|---|---|---|---|
| L3, L6 | side by side | 39.5 | 99.5 |
| L1, L3 | leads facing | 100 | 103.2 |
| L4, L6 | leads facing | 100 | 98 |
| L3, L4 | corner to corner | 100 | 284.4 |
| L1, L4 | side by side | 113.9 | 173.9 |
| L4, Lp | side by side | 100.3 | 160.3 |
| Lp, Ls | leads facing | 44.7 | 42.7 |

Every other pair stands more than 180 um apart. A clearance of a whole spiral width (258 to 408 um) does not fit the trunk bounds. The s2 lead of L3 and the d2 leads of L4 and L6 lie at the middles of their spirals, so the s2 plate grows with every micrometre between L3 and L6. With one width of L6 (289 um) between their markers, the plate alone would hold 319 pH against the bound of 180.0 pH, and with L4 and L6 one width of L6 apart, the d2 plate alone would hold 144 pH against 64.7 pH (`trunk_check.inductance` of a single bar of the plate's width and length).

## Devices

Each nmos is drawn at the netlist's w, l and ng. The generator adds a poly strap over the top ends of the fingers with a contact on every finger and a Metal1 bar over the contacts, which ends in a gate pad on both sides. The sources run down to a Metal1 bar below the channel. The drains are widened under a single column of Via1 and run up on Metal2 over the gate bar to a Metal2 bus. A ring of four ptap1 bars, 1 um wide, stands 4 um outside the straps, and it is the bulk terminal.

A finger under 0.39 um wide, too narrow for the column's margins, still takes one Via1, centred on its contact. Where the drain strip is short, its Metal1 is carried 0.05 um past the via at both ends (V1.c1) and out to an area of 0.09 um2 (M1.d). A device with a single drain strip gets a bus as wide as its riser, 0.26 um, because the strip alone is under the least width of Metal2 (M2.a).

A pmos is drawn in the same way, with a ring of ntap1 bars in place of the ptap1 bars and one NWell under the device and its ring, 0.24 um beyond the ring, where the ntap1 PCell ends its own wells. The ring is on the pmos bulk net, which the generator routes like any other terminal, so the bulk need not be vdd. The pmos PCell draws its first strip and gate twice, and each is counted once.

The cmim, rppd, rhigh and rsil PCells are placed as drawn. A connection to a capacitor plate that changes metal does so outside the MIM, 1.5 um beyond the plate, to keep TopMetal1 clear of the MIM (MIM.e) and of the other plate.

An inductor2 is connected at the part of each lead that lies outside its IND marker. The plus terminal is lead LA and the minus terminal is lead LB, which is the order in which the kit's LVS deck sorts them. No route and no other device may enter the bounding box of the marker, and no TopMetal1 or TopMetal2 of another net may touch the pin of a lead, because the kit's LVS deck joins the top metal that touches a pin to that lead.

## Routing

Each net with two or more connections, a port counting as one, is routed from its trunk. A net with one connection is left unrouted and is labelled on its terminal. A terminal gets a stub only when the netlist puts it on that net, and the stub leaves the terminal by the side that gives the shortest run: straight into a trunk segment that crosses its way out, or with one bend onto a segment that runs beside it. A straight stub on the trunk's metal stops at the near side of the trunk. Where the stub's metal differs from the terminal's, a tab of the terminal's metal carries a full via stack. Where it differs from the trunk's, a second stack is placed at the junction.

A terminal that its trunk already reaches gets no stub. On the terminal's own metal the trunk must touch the side the stub would leave by, and on another metal the trunk must cover the whole tab, which then carries its via stack straight up or down into the trunk. Two stubs that meet their trunk at one place from either side share one via stack.

A net may also have lanes, runs on other metals than its trunk, so that it can enter the die on one metal and run on another, or reach devices far from its trunk on a lower metal. The first point of a lane's first path must lie on the trunk, and a via stack as wide as the lane joins the two there. A terminal gets its stub to the trunk or to whichever lane gives the shorter stub, the trunk when both are equal.

A trunk wider than 30 um gets slits (Slt.c), drawn with the slit datatype 24 of its metal. They stand in rows along the current, spread evenly across the width at most 24 um apart, and each row holds slits 3 um wide and up to 20 um long, 5 um apart and 5 um from the ends of the trunk. Slits keep 1 um clear of every via stack (Slt.h3, Slt.h4), of every capacitor (Slt.e1 allows no slit over a MIM) and of the metal that the generator draws with a device, and 2 um clear of the net's label. A row stops at each of these and goes on beyond it, so no solid square of 30 um remains. The routing file lists the trunk without its slits, and the trunk check counts it whole.

Every schematic net is labelled in the top cell, on its trunk, with the text datatype 25 of the trunk's metal, which the kit's LVS deck reads as a net name. Ports also carry a pin shape on the first segment of their trunk's first path, which in both cells starts at the edge of the die.

Beside the GDS the build writes a routing file (`build/gds/CELL.routing.json`). It lists every metal rectangle that the generator draws in the top cell, in database units, with its net and its kind (trunk, stub, tab, via landing or device), the axis along which a trunk, stub or tab was drawn, and every via stack with its lowest and highest metal. The trunk check reads it.

The build fails, and leaves no layout or routing file behind, when two nets touch on one metal, when two via stacks overlap, because their cut arrays would not line up, when top metal touches the pin of a spiral lead on another net, when a route or a device enters a spiral's marker or leaves the die, when a trunk cannot be reached from any side of a terminal, or when a spiral's diameter is under the inductor2 minimum for its width, spacing and turns. The PCell draws such a spiral at its own minimum, off the 5 nm grid, without a warning.

## Floorplan

| Key | Meaning |
|---|---|
| die.size | width and height of the die in um, drawn as prBoundary |
| device.NAME.at | the anchor point of the device in um |
| device.NAME.anchor | the point of the device's extent that is placed at `at`: sw (default), s, se, w, c, e, nw, n, ne |
| device.NAME.orient | r0 (default), r90, r180, r270, m0, m45, m90, m135 |
| net.NAME.layer | the trunk's metal, Metal1 to TopMetal2 |
| net.NAME.width | the trunk's width in um, at least the metal's minimum width |
| net.NAME.path or paths | one run or a list of runs of horizontal and vertical segments |
| net.NAME.stub_layer, stub_width | metal and width of the stubs, by default those of the trunk |
| net.NAME.lanes | runs of the net on other metals, each a table with layer, width and path or paths |
| net.NAME.stub.DEVICE | the width or layer of one device's stub |

Every device of the netlist must be placed, every routed net must have a trunk, and a trunk for a net that the netlist does not hold is refused. Coordinates are on the 5 nm grid and widths on 10 nm.

## Trunk check

Routing in series with a spiral adds to its inductance, and the extraction may hold only kit devices, resistors and capacitors, so the trunks of the spiral nets are kept short instead. `layout/trunk_check.py` runs in the gds rule of the Makefile after the generator, and a failure removes the layout and its routing file. For every net with a spiral terminal, the supply feeds vdd, vdd4 and vss excepted, it sums the partial inductance of the net's routing and fails when the sum exceeds 2 % of the modified Wheeler inductance (`spiral.wheeler_inductance`) of the smallest spiral on the net. It prints one line for each of these nets with the sum and the bound.

Each trunk, stub and tab is a straight bar along the axis it was drawn along, its other side is the width, and its thickness is that of its metal (SG13G2 Process Specification, section 2.16). A via stack is an upright bar over its rectangle, from the middle of its lowest metal to the middle of its highest, and its landings are not counted again. The self term of each bar is `spiral.self_inductance`. Every pair of bars adds twice the magnitude of its mutual inductance (`spiral.mutual_inductance` between the centre lines, held to the square root of the product of the two self terms, and taken at that bound where two filaments overlap). Mutual terms are taken at their magnitude because a path through the routing uses only some of the pieces, and some of its mutual terms are negative. The sum over every piece of the net, the stubs to the shunt devices included, is therefore never less than the partial inductance of any one path through it. Bars at right angles couple not at all, so the sum stays close to the sum of the self terms.

The check reads the net of each shape from the routing file and holds that file to the GDS. Every metal rectangle of the top cell must be listed and every listed one drawn, every via stack must hold a cut of each of its via layers, and every label must lie on metal of its own net. A spiral is found in the GDS by its IND marker and its LA and LB texts. The routing that touches the pin under each text names the net of that lead, and the spirals' nets, plus and minus, must be those of the schematic. A missing or unreadable GDS, routing file or schematic, a routing file of another cell, a cell that the GDS does not hold, a lead without routing or with two nets on it, and a checked net without its label all fail the check.

The check does not cover the metal of the devices (the PCells and the drain buses, gate straps and plate copies that the generator adds), the leads inside the spirals' markers, which the Wheeler value includes, or the supply feeds vdd, vdd4 and vss, which stand on their own decoupling. vdd4, the isolated feed of L4, runs about 864 pH from L4's lead to its six plates (160 pH to the nearest), about 1.7 % of L4 before the first plate, and is listed as `miss:layout:vdd4_feed_inductance`. Nets without a spiral (rf_in, rf_out, fb, g2, g3, d3, g4 and the bias nets) and the resistance of any trunk, which the extraction reports, are not checked either.

| Net | Routing (pH) | Bound (pH) | Smallest spiral |
|---|---|---|---|
| d4 | 20.20 | 29.05 | Lp, 1.452 nH |
| ls | 3.30 | 40.98 | Ls, 2.049 nH |

Of the 20.20 pH on d4, the trunk is 15.21 pH, the tab and via stack of M4's drain are 2.16 pH, the stub of Cp is 0.63 pH and the mutual term between the tab and the trunk is 2.20 pH.

On uwb_driver the check prints the lines below, and s2 comes nearest to its bound, at 83 %. Its plate alone is 139.1 pH. Of the 18.73 pH on g1, the plate with its share of the mutual terms is 3.64 pH, and the connections of M1, Rg1, Cf, Mw1c and Mw1d (each a tab and a via stack, and Cf's a stub of 0.74 um) hold from 2.4 to 3.9 pH each.

| Net | Routing (pH) | Bound (pH) | Smallest spiral |
|---|---|---|---|
| d1 | 96.91 | 178.60 | L3, 8.930 nH |
| d2 | 34.97 | 64.66 | L6, 3.233 nH |
| d4 | 20.19 | 29.05 | Lp, 1.452 nH |
| g1 | 18.73 | 31.20 | L1, 1.560 nH |
| in1 | 12.15 | 31.20 | L1, 1.560 nH |
| ls | 3.30 | 40.98 | Ls, 2.049 nH |
| n6 | 40.58 | 64.66 | L6, 3.233 nH |
| s2 | 149.98 | 178.60 | L3, 8.930 nH |

## Spiral check

The kit's LVS deck compares the width, spacing and diameter of a spiral within 5 % and never its number of turns, so a spiral drawn with a turn more than its instance would pass LVS while `models/spiral.spice` simulates the planned one. `layout/spiral_check.py` runs in the gds rule of the Makefile after the trunk check. It measures every drawn spiral from its top metal and compares it with the parameters of its instance in the schematic, which are the parameters the model takes. The turns must be equal, and the width, spacing and inner diameter must lie less than one grid step (0.01 um) from the schematic's values. A whole step off fails.

A spiral is an instance whose cell holds an IND marker. The check turns it so that its lead pins point down and crosses it with a horizontal line level with the middle of its outer right flat, inside the bounding box of the marker. Each turn crosses that line once on either side of the axis, so the number of crossings on one side is the number of turns, and both sides must agree. Every crossing is a strip width, and the gap between the two innermost crossings is the inner diameter. The gap between neighbouring crossings, less 0.01 um, is the spacing, because inductor2 draws each turn's sides one grid step further out than w + s. A second line, level with the pins, measures the widths of both leads. A spiral of one turn has no gap between turns, and its spacing is the gap between its leads, which the PCell draws s apart. Where strips or gaps differ, the one furthest from the schematic's value is reported. The line across the winding takes the TopMetal2 of the whole top cell, so metal of another cell inside the marker counts as part of the spiral. Neither the cell name nor the parameter text that the PCell writes for LVS is read.

Spirals are matched to instances by placement. The routing file lists each TopMetal1 piece that the generator draws from a lead's pin to the marker under the name of its device, and a spiral belongs to the device whose pieces touch its pins. Such a piece must be drawn in the top cell. A spiral that no instance of the schematic claims, or that two claim, an instance without a spiral, a missing or unreadable GDS, routing file or schematic, and a spiral line without its w, s, d and nr_r all fail the check. A failure names the spiral and the quantity, with the drawn and the schematic's value (`L6 turns: drawn 3, netlist 2`).

With `python3 layout/spiral_check.py --gds build/gds/CELL.gds --cell CELL --netlist cells/CELL.spice` on the layouts in `build/gds`, both cells pass in about 1 s each on one core. Every spiral measures as its instance, with w = 8 um and s = 2.1 um throughout.

| Cell | Spiral | Turns | Inner diameter (um) |
|---|---|---|---|
| pa_stage | Lp | 2 | 161.79 |
| pa_stage | Ls | 2 | 218.3 |
| uwb_driver | L1 | 2 | 172.12 |
| uwb_driver | L3 | 4 | 263.17 |
| uwb_driver | L4 | 4 | 263.17 |
| uwb_driver | L6 | 3 | 172.87 |
| uwb_driver | Lp | 2 | 161.79 |
| uwb_driver | Ls | 2 | 218.3 |

## Checks of the layout

The figures above come from `make gds pex` against the schematic with Cp 14.54 um, Cg4 11.49 um and Rg4 7.47 um long. `signoff run signoff/uwb_driver.toml --only drc,lvs,pex` then passes the drc item of pa_stage, which runs the kit's KLayout deck without the density and antenna rules, its lvs item, for which the kit's KLayout deck extracts the cell because of its spirals, and its pex item. The kit's `run_drc.py` with its main and extra rule sets and `--no_density` also finds no violation. Run with density alone it fails on every metal, Activ and GatPoly, because the cell has no fill yet.

The uwb_driver figures come from `make gds pex` against the committed schematic, which cuts L3 and L4 to 263.17 um, and `signoff run signoff/uwb_driver.toml` then checks the layout that the configuration names. Both cells pass the drc, lvs and pex items, the kit's KLayout deck extracting both for their spirals. The drc item first failed uwb_driver on GFil.i alone, at L3 and L4: the rule allows no GatPoly:nofill shape larger than 400 um across, the inductor2 PCell draws its nofill 30 um beyond the whole spiral, and L3 (d = 264.96 um) and L4 (d = 271.18 um) measured 401.6 and 407.9 um. `bucsize.spiral.synthesize` now refuses a spiral whose blocker exceeds 400 um, which holds four turns of w = 8 um and s = 2.1 um to d = 263.3 um (8.935 nH), and L3 and L4 are drawn at 263.17 um (399.8 um across). `make gds pex` builds and checks uwb_driver in about 30 s and extracts it in about 55 s on one core.

The extraction cannot tell Cd4 from Cdp, which have the same size and nets, so it writes them as Xlayout1 and Xlayout2.

A layout is built with

    klayout -zz -r layout/generate.py -rd cell=pa_stage -rd netlist=cells/pa_stage.spice -rd floorplan=layout/pa_stage.toml -rd out=build/gds/pa_stage.gds

with KLAYOUT_PATH set to the kit's klayout folder and TMPDIR set to a folder of the build's own (`make gds` sets both, TMPDIR to `build/tmp/CELL`), and its trunks are checked with

    python3 layout/trunk_check.py --gds build/gds/pa_stage.gds --cell pa_stage --netlist cells/pa_stage.spice

A failed build or a failed trunk check removes the GDS, so a stale layout is never signed off.

## Spiral coupling

The own extraction holds no mutual inductance, because signoff accepts only kit devices, resistors and capacitors in it, so the spirals must stand far enough apart that their coupling can be left out. `layout/coupling_check.py` holds the coupling factor k = M / sqrt(L1 L2) of every two spirals of a cell to 0.02 in magnitude. It runs in the gds rule of the Makefile after the trunk check, and a failure removes the layout and its routing file as the trunk check does.

For each spiral the check takes the TopMetal2 winding and the TopMetal1 leads and underpasses that the PCell drew, moved and turned as the instance is placed, and follows their centre line from pin LB to pin LA as the Greenhouse comparison of the spiral model does (`spiral.centre_line`). L1 and L2 are the Greenhouse sums over the two centre lines (`spiral.greenhouse`), and M is the sum of `spiral.mutual_inductance` over every segment of one spiral with every segment of the other. Both centre lines run from the minus to the plus lead, so k has the sign that a K element between the spirals' series inductors needs, with the dots at the plus terminals. Two spirals side by side with the same sense of winding couple negatively.

Spirals are named by placement, as in the spiral check. A spiral belongs to the device whose generator metal, as the routing file lists it, touches the spiral's pins, and that metal must be drawn in the top cell. A missing or unreadable GDS, routing file or schematic, a schematic without spirals, a spiral that no device or two devices claim, a device placed twice or not at all, drawn metal that does not run as one strip of the schematic's width from LB to LA, and a sum whose integrals do not converge all fail the check. It does not cover the coupling of a spiral to routing or to other devices, or the capacitance between spirals.

The check prints one line for each pair, with k, M, the two Greenhouse sums and the verdict. `python3 layout/coupling_check.py --gds build/gds/uwb_driver.gds --cell uwb_driver --netlist cells/uwb_driver.spice` on the present layout passes and gives the figures below. The other eight pairs lie at 0.0015 or under in magnitude. pa_stage gives the same figure for Lp and Ls, since the main stage keeps its floorplan. The check takes about 7 s on uwb_driver and 1.2 s on pa_stage on one core.

| Spirals | k | M (pH) |
|---|---|---|
| L3, L6 | -0.0145 | -77.86 |
| Lp, Ls | -0.0086 | -14.74 |
| L4, Lp | +0.0074 | +26.46 |
| L1, L4 | +0.0067 | +24.72 |
| L1, L3 | +0.0056 | +20.72 |
| L4, L6 | -0.0047 | -24.94 |
| L3, L4 | -0.0042 | -37.49 |

The sensitivity run below was made on the layout of commit 612b995, before the wake window, and has not been repeated with these figures.

### Sensitivity run

`scripts/coupling_sensitivity.py` runs the sp bench on the extraction outside signoff, at each corner once without and once with a K element for every pair of spirals at the k of the check. Each run has its own folder and a .spiceinit that holds the kit's lines and one thread. The deck is assembled as signoff assembles its own: the corner's .lib lines for MOS, resistors, capacitors, HBT and diodes as the locked limits file names them, the bond-pad library, seed 1, the corner's temperature, vdd, rsh_tm1 and rsh_tm2, the spiral model and the extraction, then the bench, and the corner's parameters once more at the end because ngspice keeps the last .param of a name. With `--signoff` the uncoupled runs are held to signoff's runs of the same corner on the same extraction, and at tt and ss they print the same figures to the last digit.

ngspice's K element joins inductors by their flattened names (`l.xdut.xl3.lmain`), so it couples the Lmain inductors of two spiral instances. The rest of the model's series inductance sits in the skin branch, shunted by resistance, so the K value is raised until the mutual inductance is k times the geometric mean of the two Wheeler inductances, which the series branch sums to at low frequency. Lmain is read from ngspice at each corner. The script also shows that the elements act. With K elements at k = 0 on every pair, every figure at the first corner is the uncoupled one within 1 ppm (the extra elements reorder the solver's sums, which moves the tenth digit), and k = -0.3 on L3 and L6 alone lowers the least K at tt from 9.362 to 3.105. A misnamed inductor makes ngspice report a fatal error and still exit with 0, so the script fails any run whose log holds an error.

The tables below come from `python3 scripts/coupling_sensitivity.py --work DIR --signoff build/signoff/uwb_driver/spec/sp --corners tt ss ff`, with `--pair` for the single pairs, on commit 612b995 (the spiral loss taken from the filament table) after `make gds pex` and `signoff run`. The uncoupled runs print signoff's figures at every corner to the last digit. The whole run takes about 8 s on one core. ff is run beside the two corners of the sensitivity study because the least K of the driver stands there.

| Figure | tt without | tt with | ss without | ss with | ff without | ff with |
|---|---|---|---|---|---|---|
| S21 at 4.0 GHz (dB) | 16.759 | 17.062 | 13.353 | 13.624 | 19.820 | 20.161 |
| S21 least, 3.1 to 4.8 GHz (dB) | 16.744 | 17.049 | 13.350 | 13.623 | 19.785 | 20.124 |
| S11 greatest, 3.1 to 4.8 GHz (dB) | -12.782 | -12.816 | -11.096 | -11.201 | -13.237 | -13.082 |
| K least, 1 to 12 GHz | 9.362 | 6.684 | 21.045 | 15.217 | 3.777 | 2.585 |

The coupling raises S21 by 0.27 to 0.34 dB, moves S11 by at most 0.16 dB and lowers the least stability factor by about 30 %, to 2.585 at ff. Every figure stays inside its row of the specification. Of the rise in S21, L3 and L6 give about half, and most of the fall in K comes from L4 and Lp, which couple the second stage's load to the main stage's supply feed.

| Pair coupled alone | S21 at 4.0 GHz, tt (dB) | K least, tt | S21 at 4.0 GHz, ss (dB) | K least, ss |
|---|---|---|---|---|
| none | 16.759 | 9.362 | 13.353 | 21.045 |
| L3, L6 | 16.899 | 8.852 | 13.496 | 20.074 |
| L4, Lp | 16.850 | 7.301 | 13.421 | 16.325 |
| Lp, Ls | 16.772 | 9.353 | 13.365 | 21.034 |
| every pair | 17.062 | 6.684 | 13.624 | 15.217 |
