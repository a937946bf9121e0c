# Layouts of the mirrors

The layout of `cascode_quad` is written by `nisot views` as Magic Tcl (layout/cascode_quad.tcl) from the design file, and `make layout` runs it in Magic to give build/layout/cascode_quad.gds. Magic's own sky130 generator draws every transistor (`sky130_fd_pr__nfet_g5v0d10v5`, no guard ring, gate contact on one side only). Our generator draws the wells, rings, dummies, wiring and labels, and the cell is flattened before the GDS is written.

The generator has two layers. nisot/drawing.py holds what every cell shares: the kit's layer names, the geometry of the kit's transistor cell, the widths and spacings of the wiring, the shapes built from them (tracks, columns, vias, tap rings, dummy ties) and the Tcl writer. Where a width or spacing comes from a rule of the Magic sky130A tech file, a comment beside it names the rule. nisot/nmos_layout.py is the generator of the NMOS mirror family, the quad and the plain mirror, with their placement table, floorplan and wiring, and nisot/pmos_layout.py that of the PMOS mirror family (section "The PMOS mirrors"). nisot/layout.py picks the generator by the design's polarity and refuses a polarity that has none, so a new polarity or cell family adds a generator module and leaves the others alone.

## Placement

The four quad halves sit in equal slots of 11.4 um, set by a half (L = 10 um, one finger of 10 um) plus 0.82 um between diffusions. Every dummy, in the quad and in the cascode row, sits 0.82 um from the diffusion of the device it flanks, so it sees the same neighbourhood as a half inside the quad. The cascode row has its own pitch, set by its own devices: each p-well holds a dummy, its cascode and a dummy, and its tap ring lies 0.41 um outside their diffusion. The generator takes every size from the design file, so a new sizing needs no new layout rule. The placement table in nisot/nmos_layout.py holds the rows below, from the top of the cell down.

| row | slots | well |
|---|---|---|
| cascodes | D3, 3, D3, n-well stripe, D4, 4, D4 | an isolated p-well for each cascode, one deep n-well |
| quad, upper | D, 1, 2, D | substrate |
| quad, lower | D, 2', 1', D | substrate |

1 and 1' share one diagonal and 2 and 2' the other, with 1 and 2 in the upper row as in Table II of the paper. Each dummy has the L of its neighbour and one 10 um finger.

| dummy | gate, drain, source and body |
|---|---|
| D (quad) | `vss` |
| D3 | `bias`, the source and well of 3 |
| D4 | `mid`, the source and well of 4 |

The diffusion spacings read from build/layout/cascode_quad.gds with KLayout are 0.82 um between every pair of neighbours in both quad rows, and 0.82 um between each cascode and its two dummies. With the cascodes of 50/2 um (five fingers) from `nisot size`, the quad and its guard ring (47.0 um) still set the width of the cell.

With an even finger count the outer strip on the right of a cascode is a drain, as is the one on the left. The gate bar covers both, so the diode 3 joins its drain to its gate on both sides. A layout with four fingers (an earlier sizing chose 40/2 um cascodes) drawn before that rule failed DRC (metal 1 spacing of 0.05 um between the bar and the strip) and LVS (the last finger of 3 with a floating drain).

## Wells and rings

- One deep n-well holds both cascodes. The n-well ring over its edge is 1.6 um wide (0.45 um outside the deep n-well, 1.15 um inside) and carries a thick-oxide n-tap ring at `vdd` in li and metal 1. A 1 um n-well stripe separates the two p-wells.
- Each p-well has its own p+ tap ring. The ring has li on all four sides and metal 1 only on its lower side, which is the source rail (`bias` or `mid`). The gate track `iin` crosses the other sides in metal 1.
- Magic reads a p-well back from GDS only 0.13 um around each diffusion and tap, and closes gaps under 0.84 um, so a diffusion more than about 1.1 um from its neighbours and its tap ring would read back on a well island of its own. In each p-well the diffusions lie 0.82 um apart and 0.41 um (sides and bottom) or 0.71 um (top) from the tap ring, so the well reads back whole. The netlist extracted by `signoff run` puts the bodies of 3, D3 and their fingers on `bias` and those of 4 and D4 on `mid`. The earlier layout put each cascode-row dummy in a slot of the quad's width, 6.53 um from its cascode, and needed a p+ strip beside every device for this reason. With the dummies at 0.82 um the strips are no longer drawn.
- The guard ring is a closed thick-oxide p+ tap ring, 0.53 um wide, around the quad and its dummies at `vss`, with contacts, li and metal 1 on all four sides. Its inner edge is 0.41 um from the dummies' diffusion.

## Wiring

Metal 1 runs across the rows and metal 2 up the columns. The lower quad row is the upper row turned by 180 degrees about the centre of the quad, wiring included, so 1 and 1' (and 2 and 2') see the same wires.

- The sources of the quad run in metal 1 to a `vss` track on the centre line, which ends on the guard ring at both sides.
- The gate contacts of 1 and 2 are joined by a `bias` bar, and the drain of 1 runs up into it. The bars of the two rows meet through a metal 2 column on the centre line, which continues up and over to the tap rail of 3.
- The drains of 2 and 2' go up through metal 2 to a `mid` track beyond the bias bar. Metal 2 columns over the dummies join the two `mid` tracks and run up to the tap rail of 4.
- In the cascode row the drains of 3 run up into its gate bar, and an `iin` track joins the gate bars of 3 and 4. The drains of 4 go up in metal 2 to the `iout` pin.

| net | label | pin |
|---|---|---|
| `iin` | metal 2, on the column above the n-well stripe | yes |
| `iout` | metal 2, on the bar joining the drains of 4 | yes |
| `vdd` | metal 2, on a via pad over the n-tap ring | yes |
| `vss` | metal 2, on a via pad over the lower side of the guard ring | yes |
| `bias` | metal 1, on the upper bias bar and on the tap rail of 3 | no |
| `mid` | metal 1, on the upper mid track and on the tap rail of 4 | no |

Magic prints an error for an unknown layer and carries on, so the Tcl checks every layer name and every placed instance itself. Any error ends Magic with exit status 1, and the GDS is written under a temporary name and renamed only when complete.

## What Magic extracts for the wells

We read the extraction rules in the kit's Magic tech file and then the netlist that `signoff extract signoff/nisot.toml cascode_quad` writes.

- Each isolated p-well is a node of its own, because Magic treats the well plane over deep n-well as apart from the substrate. The p+ taps join it to `bias` or `mid`, so 3, 4 and their dummies come out with their bodies on their own sources, as in the schematic.
- No device is extracted for the p-well to deep n-well junction or for the deep n-well to substrate junction. The extraction rules of the tech file define no such diode.
- The deep n-well joins the n-well ring, so it is part of `vdd`, and no device terminal lies on `vdd`.
- The quad and its dummies have their bodies on `vss` through the guard ring.

The schematic therefore needs no change. `vdd` is a port with no device in both netlists, and LVS matches it. The two junctions exist on silicon, though. Their capacitance and their leakage into `bias` and `mid` at 125 °C are not in the extracted netlist, and nothing in the project models them yet.

## Results

The figures below come from `signoff run signoff/nisot.toml` on commit 003b38f (halves 10/10 um, cascodes 50/2 um), after `make views layout`. doc/datasheet.md holds the rows of the same run.

| check | result |
|---|---|
| Magic DRC, full rules | no error |
| KLayout DRC, the kit's deck | no error |
| LVS | 6 devices and 4 ports match, port order as configured; the extracted transistors include the 8 dummies, which LVS drops as shorted dummies, and the five fingers of each cascode |
| extraction, `parasitics = "rc"` | 233.7 fF and 957 resistors of wiring |
| rebuilt | the committed layout/cascode_quad.tcl equals a fresh build |
| `make ringcheck` | 8 substrate gates inside a closed p+ tap ring |
| `make wellcheck` | 1 deep n-well on the `vdd` pin |

The bounding box drawn by the generator is 46.66 um by 42.50 um (1983 um^2). Sign-off reports `cascode_quad.area_um2` = 2007.5 um^2 from Magic's box, which includes the implant and marker layers, so the stretch row of at most 2500 um^2 is met. The layout before the cascode row had its own pitch was 75.72 um wide and gave 3232.1 um^2.

The generator draws every design of the sizing's grid from the design file alone. Six designs besides the sized one were drawn and run through `signoff run signoff/nisot.toml --only drc,lvs`, `make ringcheck` and `make wellcheck`, each clean: halves 10/5 um with cascodes 10/1 um, 10/20 with 60/20, 40/1 with 50/10, 20/2 with 20/5, 30/10 with 30/1, and 10/10 with 60/2 (W of one half, then of one cascode).

When the cascode row got its own pitch (with the first cut's sizes), the dc rows after extraction came out as before to three digits, and the mismatch row moved from 1.45 % to 1.11 % (3 sigma at `tt` and -40 °C). The quad's devices and wiring did not change then, but the netlists that `signoff extract` writes for the two layouts list their transistors in another order, so each of the 40 fixed seeds falls on other devices. A 40-sample estimate of sigma carries about 11 % of standard error, and the two figures are two draws of it.

## Wiring resistance

With `parasitics = "rc"` Magic splits every net at the device terminals. A piece is named NET__labelKxtN at a device terminal and NET__labelKxnN inside the wiring, and the node NET itself is where Magic put the net's label. Extraction and LVS still pass, and the pieces per net are `bias` 39, `mid` 32, `vss` 30, `iin` 13, `iout` 5 and `vdd` 5. The reduced network holds some resistors of up to 2.7 MOhm beside paths of a few ohms, and the two-point figures below include them.

The table comes from `signoff extract signoff/nisot.toml cascode_quad` and `python3 -m nisot wiring build/extracted/cascode_quad.spice`, which gives the two-point resistance through the wiring resistors alone. It was made again on commit 1d1c007, whose quad wiring is the same as that of the sized design, and gave the same figures. Which extracted device is which half was read from the device positions in Magic's .res.ext file.

| device | place | source to the `vss` pin (ohm) | drain to the net's label node (ohm) |
|---|---|---|---|
| 1 | upper left | 20.67 | 10.69 (`bias`) |
| 1' | lower right | 20.67 | 32.78 (`bias`) |
| 2 | upper right | 20.48 | 21.08 (`mid`) |
| 2' | lower left | 20.48 | 32.24 (`mid`) |

A separate ngspice run of the `vss` resistors, with 1 A driven into the source of 1 and the pin grounded, gave 20.667 V, which matches the first row. The sources of 1 and 1' see the same resistance, and so do 2 and 2', as the turned wiring intends. At 10 uA a half, 20.6 ohm is 0.2 mV of source degeneration, and the 0.19 ohm between 1 and 2 is 2 uV. The drain figures differ between the rows only because each net's label node lies in the upper row. A drain resistance moves the drain voltage alone, by 0.2 mV at most. The gates of 1' and 2' sit on the lower bias bar, which is about 0.1 mV below the upper one because the current of 1' flows down the centre column. Both halves of each row share their bar, so the ratio of the mirror is not moved to first order. The offset does set the sign of paper cases 3 and 7 of the gradient study (doc/quad_axial.md), where an operating point of the extracted quad puts it at 73.8 uV.

## Faults

| fault | patch | caught by |
|---|---|---|
| `missing_guard_ring` | the guard ring is not drawn, and the `vss` pin moves onto the `vss` track | LVS: the quad's bodies land on an untied substrate net. Magic's latch-up rule LU.2 flags it too. |
| `open_guard_ring` | the east side of the guard ring is not drawn | `make ringcheck`. Kit DRC and LVS both pass this layout, because three sides still tie the substrate. |
| `halved_quad_width` | 1' drawn and netlisted at W = 5 um | the row `spec:systematic_error` on the extracted netlist. DRC, LVS (W = 5 um on both sides) and extraction pass. |
| `unpaired_source_strap` | the source of 1 reaches the `vss` track through a li strap instead of metal 1, and 1', 2 and 2' keep their metal 1 | the row `spec:systematic_error` on the extracted netlist. DRC, LVS and extraction pass, because the schematic is unchanged and li makes no device. |
| `floating_deep_nwell` | the via under the `vdd` pin keeps its pads but loses its cut | `make wellcheck`. DRC, LVS and every row pass, because no device terminal lies on `vdd` and Magic extracts no well junction. |

`nisot ringcheck` reads the GDS with KLayout, takes every gate (poly over diffusion) outside n-well and deep n-well, and fails unless each lies inside a hole of a p+ tap polygon, that is, inside a closed ring. A p+ tap over a deep n-well is the tap of an isolated p-well and does not count as a ring.

`nisot wellcheck` reads the GDS with KLayout's connectivity extraction. It joins the deep n-well, the n-well, the n-taps, the pfet diffusions, li, metal 1 to 3 and their contacts and vias, attaches the label texts to their metal, and fails unless every deep n-well and every n-tap over it lie on the net that carries the `vdd` text on metal 2. A deep n-well whose net carries no label fails too.

### The ring and well checks on the PMOS cells

No pfet body lies on the substrate, so the ring check takes each n-well as what the p+ ring must enclose. Every n-well that touches no deep n-well must lie wholly inside one hole of the substrate's p+ tap, that is, inside the closed ring or between two of its bars. The taps are taken as drawn and are not cut by the n-wells, so an n-well that reaches one grid step into the ring fails, as does an opening of one grid step in the ring or a cell with no ring. The check names each n-well left out by its centre. An opening that frees only a compartment with no n-well and no substrate transistor in it, such as one that holds only the resistor, passes. An n-well that touches a deep n-well belongs to that isolation and is held by the well check instead, which keeps the NMOS cells' results as they were. The ring check does not hold the ring to `vss`.

The well check holds every n-well that touches no deep n-well to the net of the sources of the pfets inside it, traced through its n-taps, li and metals. The source of a pfet is taken to be the end of its channel that lies fewer pfet channels away from the `vdd` pin. In the PMOS quad that puts the quad's well on `vdd`, the well of 3 on `bias` and the well of 4 on `mid`. We chose this rule over a table of wells for each cell because it follows the drawn wiring and needs no edit when a cell is added or changed. A well fails, named by its centre, when it floats, when it lies on another net (the drain of its cascode, the other cascode's source or `vdd`), when it joins two labelled nets, when its pfets have their sources on two nets, or when one of its pfets has no chain of pfet channels to `vdd`, so that its source is unknown. A well with no pfet must be on `vdd`. A dummy at `vdd` inside a cascode's well makes `vdd` that well's source net, so the forward-biased p+ region of the PMOS variant fails as well. The rule needs every pfet to hang from `vdd` through other pfets, which holds for both PMOS cells.

tests/test_ringcheck.py and tests/test_wellcheck.py draw small cells with KLayout for these rules (tests/smallcells.py). They are three n-wells in a p+ ring with two bars, a pfet stack from `vdd` through the quad's well to each cascode, and one labelled metal 2 track a net. They are not DRC clean and hold only the geometry and connectivity that the checks read.

### The source strap

The strap of `unpaired_source_strap` leaves the source strip of 1 at the edge of its diffusion, drops 0.76 um in li 0.17 um wide to the centre line, and runs 9.5 um to the left under the `vss` track to a single mcon. It crosses no diffusion and no poly. By hand it is 4.5 squares down, 0.56 square for the corner and 54.4 squares along to the mcon, so 59.4 squares at 12.8 ohm/sq (760 ohm) plus 9.3 ohm for the mcon, or about 770 ohm. `python3 -m nisot wiring` on the extracted netlist of the patched copy gives 824.5 ohm from the source of 1 to the `vss` pin, against 20.67 ohm for 1', so the strap adds 804 ohm. A first try with a 12.6 um run gave 1003 ohm by hand and 1037 ohm extracted. The 34 ohm between hand and extraction is the same at both lengths, so it sits at the ends of the strap and not along it.

With R in the source of 1 alone, the average source resistance of 1 and 1' is R/2 above that of 2 and 2', and Iout moves by (gm + gmb)/ID x Iu x R/2, with Iu = 10 uA. The body term belongs in the figure because the quad's bodies sit on `vss`, so a source raised by Iu x R also raises the threshold of 1. An ngspice operating point of one diode-connected half at 10 uA (tt models, a scratch deck that is not committed) gave the values below. With gm/ID alone the error at -40 °C would be 2.1 %, which the bench does not show.

| temperature | gm/ID (1/V) | gmb/ID (1/V) | expected error, R/2 = 402 ohm | dc bench, tt | dc bench, fs |
|---|---|---|---|---|---|
| -40 °C | 5.14 | 2.04 | 2.89 % | 2.82 % | 2.82 % |
| 27 °C | 4.16 | 1.66 | 2.34 % | 2.30 % | 2.29 % |
| 125 °C | 3.24 | 1.31 | 1.83 % | 1.81 % | 1.80 % |

The bench figures are `systematic_error_pct` at VDD = 5.5 V from `signoff sim signoff/nisot.toml dc --corner tt` and `--corner fs` on the extracted netlist, run in a copy of the project with the patch applied after `make views layout`. At 3.0 V they are lower by 0.003 % or less. The same copy passed `signoff run signoff/nisot.toml --only drc,lvs,pex` (no DRC violation, 6 devices and 4 ports match, 18 extracted transistors as before). The clean layout gives at most 0.022 % in the same tt run, so every point of the row fails the 1 % limit by a wide margin. The `faults` check of `signoff run signoff/nisot.toml` applies the same patch to its own copy.

## The plain mirror

`cascode_plain` is the basic cascode mirror of Figure 1(a) of the paper, drawn by the same generator from the same design file (`layout.draw(mirror, "plain")`) and written by `nisot views` as layout/cascode_plain.tcl beside the quad. Devices 1 and 2 are each drawn whole, as one generator device of two 10 um fingers (W = 20 um, L = 10 um), and the schematic has one instance of each (XM1 and XM2, nf = 2). The cascode row, its wells and its wiring are those of the quad.

| row | slots | well |
|---|---|---|
| cascodes | D3, 3, D3, n-well stripe, D4, 4, D4 | an isolated p-well for each cascode, one deep n-well |
| bottom | D, 1, F, 2, D | substrate, inside the guard ring |

F stands for the dummies that fill the gap between 1 and 2 when the square is wider than the two devices side by side. The sized design has one. Every dummy ties as in the quad: D to `vss`, D3 to `bias` and D4 to `mid`.

### The square

1, 2, 3 and 4 sit on the corners of a square, so that a linear field across the cell gives them the corner temperatures of Table I of the paper. The generator first draws the cell at its least spacings and reads three distances from it:

- 1 to 2 with the two devices 0.82 um apart: 21.69 um
- 3 to 4 with the cascode row at its own pitch: 33.09 um for the cascodes of 50/2 um
- the bottom row to the cascode row, with the n-well ring 0.3 um above the guard ring: 15.40 um

The largest sets the pitch of the square. With the sized design the cascode row sets it, so the n-well stripe between the p-wells keeps its 1 um, one dummy fills the gap between 1 and 2, and the cascode row is lifted by 17.69 um, which leaves a band of bare substrate 17.99 um high between the guard ring and the n-well ring. When the bottom row sets the pitch instead, the stripe is widened. The bias and mid jogs cross the band in metal 2. Each row keeps the neighbourhood of the quad, with a dummy or a device 0.82 um from every device.

When the cascode row or the rise sets the pitch, 1 and 2 move apart, and dummies of 1 finger with the L of 1 fill the gap, the outer two 0.82 um from 1 and 2 and the rest spread between them. The pitch is raised to the next value at which whole dummies fit. These dummies are turned by 180 degrees, so their gate contacts lie below the row and the bias bar can run over them. The generator checks the square in its own drawing and stops with an error if it is missed.

The channel centres below were read from build/layout/cascode_plain.gds with KLayout (poly over diffusion, weighted by area). The three distances are 33.09 um each, and the diffusion spacing is 0.82 um between every device and its neighbours in both rows.

| device | x (um) | y (um) |
|---|---|---|
| 1 | -16.545 | 5.845 |
| 2 | 16.545 | 5.845 |
| 3 | -16.545 | 38.935 |
| 4 | 16.545 | 38.935 |

The guard ring (78.64 um wide) sets the width of the cell, and the n-well ring of the cascode row is 57.21 um wide. The drawn bounding box is 79.01 um by 48.54 um, and sign-off reports `cascode_plain.area_um2` = 3835.1 um^2 from Magic's box. The plain cell has no area row.

### Wiring

The bottom row is wired like the upper row of the quad. The sources of 1 and 2 run down in metal 1 to a `vss` track under the row, which ends on the guard ring at both sides. The drains of 1 run up into the bias bar over the gates of both devices, and the drains of 2 go up in metal 2 to a `mid` track. A metal 2 column over the right dummy takes `mid` up to the tap rail of 4, and one from the bias bar on the centre line takes `bias` to the tap rail of 3. The labels and pins are those of the quad.

### Results

The figures come from `signoff run signoff/nisot.toml` on commit 003b38f, after `make views layout`. The distances and widths above were read from the GDS of the same build.

| check | result |
|---|---|
| Magic DRC, full rules | no error |
| KLayout DRC, the kit's deck | no error |
| LVS | 4 devices and 4 ports match, port order as configured; the extracted transistors are 2 fingers each of 1 and 2, 5 fingers each of 3 and 4, and 7 dummies |
| extraction, `parasitics = "rc"` | 248.4 fF and 806 resistors of wiring |
| rebuilt | the committed views of both cells equal a fresh build |
| `make ringcheck` | 7 substrate gates inside a closed p+ tap ring |
| `make wellcheck` | 1 deep n-well on the `vdd` pin |

When the plain cell was added with the cascodes of 40/2 um, the quad's committed views did not change. The same checks (`--only drc,lvs`, `make ringcheck` and `make wellcheck`) were clean on both cells in copies of the project with four other designs, which put 1, 4, 1 and 27 dummies between 1 and 2: halves 10/10 um with cascodes 60/2, 20/2 with 20/5, 10/5 with 10/1, and 40/1 with 50/10.

## The PMOS mirrors

`cascode_quad_pmos` and `cascode_plain_pmos` are drawn by nisot/pmos_layout.py from designs/cascode_quad_pmos.toml. `nisot views` writes layout/cascode_quad_pmos.tcl and layout/cascode_plain_pmos.tcl, and `make layout` builds their GDS beside the NMOS cells. Magic's generators draw the transistors (`sky130_fd_pr__pfet_g5v0d10v5`, no guard ring, gate contact on top) and the resistor (`sky130_fd_pr__res_high_po_0p35`, no guard ring). Our generator draws the wells, taps, ring, dummies, wiring and labels on the same drawing layer as the NMOS cells.

The kit's pfet cell has the nfet's finger pitch and strips, but its diffusion sits 0.18 um below the cell's origin (0.155 um for the nfet), and its gate metal runs from 0.205 um to 0.435 um above the diffusion (0.16 um to 0.39 um for the nfet). The drawing layer places a pfet by these offsets. tests/test_layout_pmos.py reads them back from a pfet and a resistor that Magic draws, together with the resistor's heads: the poly runs 2.08 um past each end of L, and each head holds its contacts and li over its last 2.16 um.

![cascode_quad_pmos](figures/layout_cascode_quad_pmos.png)

The picture was made by `python3 doc/layout_pmos_plots.py` from build/layout/cascode_quad_pmos.gds after `make views layout` on commit 3888914. The devices are named from the generator's placement, and the script stops if any of them lies on no channel of the GDS. doc/figures/layout_cascode_plain_pmos.png shows the plain mirror from the same run.

### Placement

The quad, its dummies and the cascode blocks keep the NMOS placement: halves of 10/10 um in equal slots of 11.4 um, every dummy 0.82 um from the diffusion beside it, and each cascode (30/1 um, three fingers) between two dummies of one finger. The resistor stands upright in a column of its own at the right of the wells, with a dummy of its own size 0.21 um from it on each side. The placement table in nisot/pmos_layout.py holds the rows below, from the top of the cell down.

| row | slots | well |
|---|---|---|
| cascodes | D3, 3, D3, p+ bar, D4, 4, D4 | an n-well for each cascode |
| quad, upper | D, 1, 2, D | one n-well for the quad |
| quad, lower | D, 2', 1', D | the same n-well |
| resistor column | DR, R1, DR | substrate, right of the wells |

1 and 1' share one diagonal and 2 and 2' the other, with 1 and 2 in the upper row.

| dummy | terminals and body |
|---|---|
| D (quad) | `vdd` |
| D3 | `bias`, the source and well of 3 |
| D4 | `mid`, the source and well of 4 |
| DR | both ends at `vss`, body on the substrate |

A p+ region at `vdd` inside a cascode's n-well near V(bias) would be forward biased, so the cascode dummies take their well's net. LVS drops every dummy as shorted, the resistor dummies too.

### Wells and their ties

- The quad and its dummies sit in one n-well. A thick-oxide n-tap ring at `vdd`, 0.41 um outside their diffusion, holds the well. The ring has metal 1 on all four sides. The `vdd` track between the rows ends on its east and west sides, and the `vdd` pin sits on a via over its lower side.
- 3 and 4 each sit in an n-well of their own, laid out as the p-well blocks of the NMOS cascodes. Each n-tap ring has metal 1 only on its lower side, which is the source rail (`bias` for 3, `mid` for 4). Its other sides are li, so the `iin` track runs over the north side.
- Every n-well reaches 0.535 um beyond its n-tap ring, and the three wells stand 2 um apart. No deep n-well is drawn.

Unlike the NMOS cell, every well is a device body here. Each pfet's body is its n-well, so LVS holds each well to its net. The netlist extracted by `signoff run` puts the bodies of 1, 1', 2, 2' and the quad dummies on `vdd`, those of 3 and D3 on `bias`, and those of 4 and D4 on `mid`, as in the schematic. A cascode well left untied would come out as a body net of its own and fail LVS.

### The ring

A thick-oxide p+ tap ring at `vss`, 0.53 um wide and 0.25 um from every n-well, runs round the cell. Three bars of the same tap join it: one between the quad's well and the cascode wells, one between the two cascode wells, and one between the wells and the resistor column. The p+ tap is therefore one polygon with four holes, which hold the quad's well, each cascode's well and the resistor column. The ring has metal 1 only on its lower side, under the `vss` pin. Its other sides and the bars are li over their contacts, so the `iin` track and the gate track cross them in metal 1.

No pfet has its body on the substrate. Only the bodies of the resistor and its dummies and the dummies' ends lie on `vss`, and no current of the mirror flows in the ring. For that reason LVS can't see a missing ring (section "Faults of the PMOS cells").

### Wiring

Metal 1 runs across the rows and metal 2 up the columns, as in the NMOS quad. The lower quad row is the upper row turned by 180 degrees about the centre of the quad, wiring included.

- The sources of the quad run in metal 1 to the `vdd` track on the centre line.
- The gates of 1 and 2 are joined by a gate bar. Above it lie a `bias` track and a `mid` track. The drains of 1 go up in metal 2 to the `bias` track, and those of 2 to the `mid` track.
- A metal 2 column on the centre line joins the gate bars of both rows and runs on up between the cascode wells to a metal 2 bar that joins the drains of 3.
- On each side, two metal 2 columns over the outer dummies join the rows' tracks, `bias` 1 um inside the dummy's centre and `mid` 1 um outside it, or nearer the centre where a short dummy leaves less room to the ring.
- `bias` and `mid` go up in metal 2 from the upper tracks to the rails of 3 and 4. When a cascode well lies past the end of its track, as with wide cascodes, the column jogs between the quad's ring and the band.
- In the cascode row the drains of 3 and 4 go up in metal 2, those of 4 to the bar under the `iout` pin. The `iin` track joins the gate bars of 3 and 4 and runs on to the resistor column, where it steps up to metal 2 and onto the upper head of R1.
- The input current leaves the drains of 3, runs down the centre column to the band between the quad and the cascodes, along a metal 1 track over the band's bar, and down the resistor column in metal 2 to the lower head of R1. No current flows in the centre column below the band, so both gate bars sit at the band's voltage.
- Each head of a resistor dummy is tied in li to the bar or the ring beside it.

| net | label | pin |
|---|---|---|
| `iin` | metal 2, on the step to the upper head of R1 | yes |
| `iout` | metal 2, on the bar joining the drains of 4 | yes |
| `vdd` | metal 2, on a via pad over the lower side of the n-tap ring | yes |
| `vss` | metal 2, on a via pad over the lower side of the p+ ring | yes |
| `gate` | metal 1, on the upper gate bar | no |
| `bias` | metal 1, on the upper `bias` track and on the rail of 3 | no |
| `mid` | metal 1, on the upper `mid` track and on the rail of 4 | no |

### Area

The generator's box, ring included, is 52.25 um by 45.935 um (2400.1 um^2). That is the area of the floorplan of doc/sizing_pmos.md (`[predicted] area_um2` = 2400.1038 in designs/cascode_quad_pmos.toml), because the floorplan takes its rules from the drawing layer and the PMOS generator. Sign-off reports `cascode_quad_pmos.area_um2` = 2436.6 um^2 (52.62 um by 46.30 um) from Magic's box, which includes the implant and marker layers. That is 1.5 % over the prediction, and the stretch row of at most 2500 um^2 is met. tests/test_layout_pmos.py holds the box of build/layout/cascode_quad_pmos.gds within 5 % of the prediction, and the generator's box and channel centres equal to the floorplan's for the sized design and four others.

The floorplan first put the resistor at the bottom of its column. The layout draws it with its top 0.48 um under the ring, where its upper end meets the `iin` track, so the floorplan now does the same. `make size` then gave the same design file, and in doc/sizing_pmos.md only the resistor's row of the floorplan table and the centroid `r` moved (from y = -0.735 um to 16.02 um). The sizing takes no temperature from `r`.

The channel centres read from the GDS with KLayout (poly over diffusion, weighted by area) are those of the floorplan: 1 and 2 at (-5.7, 5.845) and (5.7, 5.845) um, 2' and 1' at (-5.7, -5.845) and (5.7, -5.845) um, and 3 and 4 at (-6.955, 23.01) and (6.955, 23.01) um. The diffusion spacing is 0.82 um between every pair of neighbours in each row.

### The plain mirror

`cascode_plain_pmos` holds the same devices with 1 and 2 whole (20/10 um, two fingers each) in one row of the n-well at `vdd`, D, 1, F, 2, D, under the cascode row, with the resistor column at the right. The generator sets the square as for the NMOS plain mirror. With the sized design, 1 to 2 with the devices 0.82 um apart (21.69 um) sets the pitch, against 13.91 um for 3 to 4 with their wells 2 um apart and a rise of 17.165 um from the row to the cascodes. So no dummy fills the gap between 1 and 2, the cascode wells stand 9.78 um apart, and the cascode row is lifted by 4.525 um. The channel centres read from build/layout/cascode_plain_pmos.gds are (-10.845, 5.845), (10.845, 5.845), (-10.845, 27.535) and (10.845, 27.535) um for 1, 2, 3 and 4, a square of 21.69 um. The drawn box is 72.83 um by 37.78 um, and sign-off reports 2792.6 um^2 from Magic's box. The plain cell has no area row.

### Results

The figures below come from `signoff run signoff/nisot_pmos.toml` on commit 3888914, after `make views layout`.

| check | result |
|---|---|
| Magic DRC, full rules | no error in either cell |
| KLayout DRC, the kit's deck | no error in either cell |
| LVS | quad: 7 devices and 4 ports match, port order as configured; the 21 extracted devices are the four halves, three fingers each of 3 and 4, 8 pfet dummies, R1 and its two dummies. Plain: 5 devices and 4 ports match |
| extraction, `parasitics = "rc"` | quad 290.2 fF and 752 resistors of wiring; plain 241.7 fF and 737 |
| rebuilt | the committed layout/*_pmos.tcl equal a fresh build |
| `make ringcheck`, `make wellcheck` | not run on the PMOS cells: both checks take the NMOS structure (a gate on the substrate, a deep n-well) and stop with an error on a PMOS cell |

Every row of signoff/nisot_pmos.limits.toml but the gradient row is met on the extracted netlist of the quad at all of its points. The gradient row has no PMOS bench yet. The schematic figures are those of doc/model.md, from `signoff sim --schematic` on commit f6932ed.

| row | limit | worst after extraction | where | on the schematic |
|---|---|---|---|---|
| systematic_error | at most 1 % | 0.0266 % | `ff` 125 °C 5.5 V | 0.0224 % |
| rout | at least 5 MOhm | 58.7 MOhm | `ss` 125 °C 5.5 V | 60.0 MOhm |
| compliance | at most 1.5 V | 0.894 V | `ss` 125 °C 3.0 V | 0.893 V |
| input_headroom | at least 0.5 V | 0.609 V | `ss` 125 °C 3.0 V | 0.610 V |
| mismatch | -2 % to 2 % | 1.246 % | `tt` -40 °C 5.5 V, mean + 3 sigma of 40 samples | 1.090 % |

The mismatch figure moved by more than the others. The extracted netlist lists its devices in another order than the schematic, so each fixed seed falls on other devices, and a 40-sample estimate of sigma carries about 11 % of standard error. `signoff sim signoff/nisot_pmos.toml mc --corner tt --samples 200`, with and without `--schematic`, on commit 3888914, gave sigma = 0.375 % on the extracted netlist and 0.368 % on the schematic at -40 °C, and mean + 3 sigma of 1.160 % and 1.139 %. The layout adds no mismatch of its own that 200 samples resolve.

`signoff extract signoff/nisot_pmos.toml cascode_quad_pmos` and `python3 -m nisot wiring build/extracted/cascode_quad_pmos.spice --model sky130_fd_pr__pfet_g5v0d10v5` on commit 3888914 give the resistance from each half's source to the `vdd` pin through the wiring: 35.23 ohm for 1 and for 1', and 35.04 ohm for 2 and for 2'. A separate ngspice run of the `vdd` resistors, with 1 A driven into each of the two source nodes and the pin grounded, gave 35.227 V and 35.043 V. The turned lower row gives 1 and 1' (and 2 and 2') the same source resistance, as in the NMOS quad. The 0.19 ohm between 1 and 2 is 1.9 uV at 10 uA a half. With gm/ID = 1.93 /V for a half at `ff` 125 °C (the pfet table at 10 uA and VSD = 1 V), that is 0.0004 % of Iout, about a tenth of the 0.004 % that extraction adds to the systematic error there. The rest was not traced, since the row stays 37 times under its limit.

The generator draws other designs of the sizing's grid from the design file alone. Five besides the sized one were drawn and run through `signoff run signoff/nisot_pmos.toml --only drc,lvs,pex`, each with both cells clean: halves 20/5 um with the sized cascodes, 10/10 with cascodes 60/20, 40/1 with 10/2 and a resistor of 1 um, the sized fets with a resistor of 40 um (which lifts the ring), and 30/2 with 20/5 and a resistor of 10 um (W of one half, then of one cascode). The first run of these found three faults of the generator, since mended: a band off the 5 nm grid that left a via without its cut (LVS), the crossing columns too near the ring beside a dummy of L = 1 um (DRC), and `bias` and `mid` columns that missed their tracks when the centre of a cascode's well lay past the end of its track (LVS). tests/test_layout_pmos.py holds each of them for these designs.

### Faults of the PMOS cells

| fault | patch | caught by |
|---|---|---|
| `halved_quad_width` | tests/faults/pmos_halved_quad_width.patch: 1' drawn and netlisted at W = 5 um, its gate strip where a full 1' has it | the row `spec:systematic_error`, 33.4 % to 34.2 % at all 30 points. DRC, LVS (W = 5 um on both sides) and extraction pass. |
| `missing_guard_ring` | tests/faults/pmos_missing_guard_ring.patch: the p+ tap of the ring and its bars is not drawn, nor its contacts. The li and metal 1 over it stay, so the netlist is unchanged. | not yet in signoff/nisot_pmos.toml. DRC, LVS and extraction all pass this layout, so only a ring check that takes each n-well as what the ring must enclose can catch it. |

The first is a `[[fault]]` of signoff/nisot_pmos.toml. By hand, with 1' at half width, 1 and 1' together are 15 um wide against 20 um for 2 and 2', so Iout = 20/15 Iin, an error of 33.3 %, against 33.4 % to 34.2 % from the bench.

The copy with `missing_guard_ring` applied was built with `make views layout` and passed `signoff run signoff/nisot_pmos.toml --only drc,lvs,pex`. A KLayout reading of both GDS (p+ tap outside n-well, and the holes of its polygons) found every n-well of the clean cells inside a hole of one p+ tap polygon, and no p+ tap at all in the patched cells.
