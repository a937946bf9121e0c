# Layout of cascode_quad

The layout is written by `nisot views` as Magic Tcl (layout/cascode_quad.tcl) from the design file, and `make layout` runs it in Magic to give build/layout/cascode_quad.gds. Magic's own sky130 generator draws every transistor (`sky130_fd_pr__nfet_g5v0d10v5`, no guard ring, gate contact on one side only). Our generator draws the wells, rings, dummies, wiring and labels, and the cell is flattened before the GDS is written.

The generator has two layers. nisot/drawing.py holds what every cell shares: the kit's layer names, the geometry of the kit's transistor cell, the widths and spacings of the wiring, the shapes built from them (tracks, columns, vias, tap rings, dummy ties) and the Tcl writer. Where a width or spacing comes from a rule of the Magic sky130A tech file, a comment beside it names the rule. nisot/nmos_layout.py is the generator of the NMOS mirror family, the quad and the plain mirror, with their placement table, floorplan and wiring. nisot/layout.py picks the generator by the design's polarity and refuses a polarity that has none, so a new polarity or cell family adds a generator module and leaves the others alone.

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
