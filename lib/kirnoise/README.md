# kirnoise Tcl package

kirnoise runs inside Magic's Tcl interpreter. The kit's own generator draws every unit device, and kirnoise arranges the units in rows, adds dummies, rings, straps, vias and port labels, and writes the views. Lengths are in microns on the kit's 5 nm grid.

```
lappend auto_path [file join [pwd] lib]
package require kirnoise
kirnoise::kit sky130
```

A primitive checks all its arguments before it creates a cell. A value off the grid, under the kit's minimum, or not a number is refused with a message that names the parameter, and an error after cells were made deletes them again.

## Procedures

| Procedure | Arguments | Result |
|---|---|---|
| `kit` | NAME (only sky130 today) | selects the kit table, whose transistor roles are nmos, pmos, nmos_lvt and pmos_lvt; an unknown name lists the known kits |
| `mirror` | NAME -device nmos\|pmos -w -l -nf -ratio {1 8 14} -drains NETS -gate NET ?-source -groups -diode GROUP -dummies 1 -dummyfingers 1? | one interdigitated row, each group's centroid at the row centre, a dummy at each end, gates on one strap |
| `pair` | NAME -device -w -l -nf -units 2 -gates {A B} -drains {A B} -source NET ?-groups -dummies? | ABBA (ABBABAAB for four) with dummies, both sides with equal wire length and the same neighbouring tracks |
| `guardring` | NAME -tap ptap\|ntap -net NET (-cell CELL \| -box {x1 y1 x2 y2}) ?-clearance -rows? | a closed tap ring with contacts and first metal, its net labelled, the enclosed cell's rail ports tied to it, one well over all for ntap |
| `stack` | NAME -cells {BOTTOM ... TOP} ?-gap? | cells one above the other, centred |
| `mimarray` | NAME -w -l -units N -top NET -bottom NET ?-columns -strap -bar top\|bottom? | MIM units on a grid, the bottom plates of each row on one sheet, the top plates on a bar above or below; a short row lies next to the bar |
| `caparray` | NAME -w -l -groups {cs 8 cf 8} -top {cs cs_top cf vg} -bottom {cs cs_bot cf vout} -dummy NET ?-rows -sides {cs south cf north} -device mim -strap? | each group in whole columns, ordered about the centre so that every centroid lies on it, in a closed ring of dummy units with both plates on NET; each group leaves on its own side to a top bar one metal up and a bottom bar on the plate metal; the .spice view lists the dummies as capacitors on NET, as Magic extracts them |
| `resistor` | NAME -l -ends {TOP BOTTOM} ?-device res_high_po_0p35 -body? | one resistor of the kit's generator |
| `resistorchain` | NAME -l LENGTH\|{LENGTHS} -nets {N0 N1 ... Nk} ?-device res_xhigh_po_0p35 -body -groups? | k resistors side by side, joined in series on first metal from N0 to Nk |
| `tgate` | NAME -wn -ln -nfn -wp -lp -nfp -nets {CLK A B ?CLKB?} ?-supplies {VDD VSS} -nmos nmos_lvt -pmos pmos_lvt -inverter {wn 2 ln 0.15 nfn 1 wp 4 lp 0.15 nfp 1}\|none? | a transmission gate with its local inverter, the NMOS pair in a ptap ring on the west and the PMOS pair in an ntap ring over one nwell on the east; A is a third-metal strap along the west side, B one along the east side, CLK reaches the west edge on second metal; with -inverter none, CLKB is a port beside CLK |
| `place`, `strap`, `via`, `label` | cell x y, metal x1 y1 x2 y2, from to x y ?h\|v?, net metal x1 y1 x2 y2 ?-port? | drawing in the edit cell |
| `port`, `ring_side` | instance net, instance side | port rectangles and ring bands of a placed primitive |
| `port_rects`, `box` | instance net metal ?edge? ?cell?, cell | a net's port rectangles on one metal of a placed instance, a drawn cell's box, in microns |
| `snap`, `centre_x`, `centre_y`, `clear_of` | value, rect, rect, value positions distance | a length on the grid, a rectangle's centre on the grid, whether a value keeps a distance from every position |
| `write` | NAME ?-folder? | NAME.mag with the .mag of every cell below it, .gds, .spice and .desc, by default in build/primitives/KIT |
| `drc` | NAME ?-why? | Magic's DRC count under the kit's full rules |
| `coupling`, `coupling_read` | NAME ?-folder?, FILE | the cell flattened and extracted alone with every capacitor kept, as a dict of net pairs to fF |
| `netlist` | read FILE ?SUBCKT?, instance, param, model, nets, instances | the xschem netlist by instance name |

The SPICE subcircuit and the description file are written from the primitive's own description, not extracted. The description names each unit, its group, its row and its position in the row, with its centre in microns.

## Notes

- Rows need all gate contacts on one side, so a multi-finger unit shorter than the generator's one-sided limit (0.26 um on SKY130) is refused; use one-finger units there.
- A ratio where more than one group has an odd count is refused by name (design review R10).
- A pair's tracks run, top to bottom, rail, source, drain A, drain B, source. The rail track takes the coupling of the near gate track, and each drain has a source track and the other drain for neighbours, so both sides see the same stack. Where the tracks run below the diffusion, every column of a pair reaches the lowest track.
- A full-rule DRC run leaves the checked cells writing GDS without derived layers such as RPM, so `drc` checks a flattened copy and restores the DRC style.
- A row's well covers the generator's own unit wells as well as the diffusion, because those reach past the diffusion and would leave notches between units (nwell.2a, design review R23).
- A via from the fourth to the fifth metal painted over a MIM unit's contact in a parent cell passes DRC but leaves the top plate floating once the cell is flattened and extracted, so caparray puts it in the gap beside the dielectric.
- Writing the GDS of the same cell twice in one Magic session drops the RPM implant from high_po and xhigh_po units, which then extract as plain poly. Write each cell's GDS once per session.
- Tests: `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/tcl/all.tcl`.
