# divider_core layout

`divider_core.tcl` draws the Gilbert-cell mixer, the feedback path and the kick device of `divider_core` in Magic, with the PDK's own device generators for every device. Device sizes are read from `cells/divider_core.sp`, `cells/mixer.sp` and `cells/feedback.sp` each time the script runs, so a resized device is drawn at its new size. The cell is 74.4 by 79.65 um.

    make layout    # build/layout/divider_core.mag (with its device cells) and divider_core.gds
    klayout -zz -r layout/picture.py -rd out=doc/divider_core_layout.png   # the picture in doc/, made from that GDS

The layout is signed off by `signoff run signoff/core.toml`: DRC in the PDK's KLayout deck and Magic's full rules, LVS by netgen, capacitance extraction and the `core_return` row on the extracted netlist at the four locked corners.

## Floor plan

The P half of every matched pair lies left of the vertical axis and the N half is its mirror image. The transistors are stacked on the axis, from the bottom: the mixer tail, the RF pair, the switching quad, the lag pair, the current sinks and the two followers. A column of resistors runs beside them on each side, and the MiM capacitors lie outside the resistors.

| Devices | Arrangement |
|---|---|
| xq1 to xq4 | one array of 18 fingers: a dummy, (q1 q4 q3 q2 q2 q3 q4 q1) twice, a dummy, so the four devices share one centroid and DIVP and DIVN have four drain columns each |
| xrp, xrn | one array: a dummy, (rp rn rn rp) four times, a dummy, with TAIL on the shared columns |
| xlagp, xlagn | two arrays side by side, (p n n p) and (n p p n), so that LAGP and LAGN have the same drain diffusion |
| xsp, xlagtail, xsn | one array on NB_FB, sources shared |
| xfp, xfn | each in its own p-well over deep n-well, the p-well tied to the follower's source, the n-well ring to VDDA |
| xccp, xpolep, xlagcinp, xlagcp | stacked from the bottom in the outer column, mirrored for the N side |
| xrdp, xrdn | in the free corner below the coupling capacitors, joined by the LOMID bus on metal 2 below the bottom buses |
| xlagcinp, xlagcinn | each bottom plate crosses the cell on metal 2, between the sinks' straps at 55 and 61 um, to the other side's DIV, which rises on metal 3 beside that side's DIV trunk (the lattice of the lag stage's input) |

A dummy's gate is tied in li to its outer column, which is also the shared source of its neighbour (SP), so gate, drain and source are one net and LVS drops it. Fingers with l below 0.26 um are drawn at a pitch of 0.54 um, so that each finger has a gate contact at both ends and one array can carry two gate nets, one strap above and one below.

Metal 1 carries gate straps, metal 2 the source and drain straps across each array, metal 3 the vertical nets and the VSSA (inner) and VDDA (outer) trunks, and metal 4 the capacitor plates and the FOLP/FOLN route down the outside of each side.

## Ports

| Port | Layer | Place |
|---|---|---|
| VDDA | metal 3 | top rail |
| VSSA | metal 3 | left VSSA trunk |
| RFP, RFN | metal 1 | RF pair gate straps, left and right |
| DIVP, DIVN | metal 2 | quad drain straps, left and right |
| NB_MIX, NB_FB | metal 1 | gate joins of the tail and of the sinks |
| KICK | metal 1 | kick gate, left of the quad |
| PRE, PREB, VLOCM | metal 2 | bottom buses, centre |

## Extracted capacitance

Wiring capacitance of `signoff extract signoff/core.toml divider_core`, at commit b6b06cb, summed over each net's capacitors (to the supplies and to other nets). The whole cell has 525 fF.

| Net | Total (fF) | To VSSA (fF) | To VDDA (fF) |
|---|---|---|---|
| DIVP, DIVN | 42.5, 42.5 | 12.0, 10.5 | 4.0, 4.2 |
| LOP, LON | 40.3, 40.8 | 12.2, 12.0 | 1.7, 1.6 |
| LAGP, LAGN | 21.8, 21.8 | 7.1, 6.9 | 4.3, 4.3 |
| GATEP, GATEN | 11.8, 12.4 | 4.5, 4.8 | 0.0, 0.0 |

DIV carries about 12 fF more than before the lattice, most of it in the two crossings. Magic counts the overlap of each MiM capacitor's top metal 4 with its own metal 3 plate as wiring, beside the capacitor's model. A lone generated cap_mim_m3_1 of 14 by 14 um extracts with 18.0 fF between its plates, 4.6% of the device, which accounts for the 18.3 fF between LOP and FOLP. The smaller capacitors were not extracted alone, so their shares of the DIV, LAG and GATE totals are not known.
