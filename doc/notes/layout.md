# Drawn PFD and charge pump

`pfd_cp` is the one drawn cell of the IP. It holds the PFD, the charge pump with its bleed and the pump's two enable inverters, and its schematic (cells/pfd_cp.sch, the pfd and cp schematics under one cell) is the LVS reference. `layout/pfd_cp.py` draws it from the kit's pcells and standard cells; `make layout` writes build/gds/pfd_cp.gds and `make layout-plot` redraws doc/plots/layout_pfd_cp.png. The GDS and the extracted netlist are build products and are not committed.

![layout](../plots/layout_pfd_cp.png)

## Floorplan

Rows run left to right and end together beside the trunks, from the bottom:

| row | contents |
|---|---|
| pass gates | the PFD's four always-on pass gates (NMOS 1/0.13 µm, PMOS 2/0.13 µm) in two pairs, each centred under the two inverters that it joins, with a substrate tie and a well tie of its own |
| pfd | the PFD's kit cells in one abutted row (the up path's inverters, the up flop, the reset NAND and delay, the down flop, the down path's inverters, the lead flop), and 3 µm apart the pump's two enable inverters on the pump's supply |
| bias n | the NMOS bias devices, the amplifier's NMOS pair and tail, the enable and bleed switches |
| down sinks | down source, replica sink and bleed sink, 8/2 µm fingers |
| down switches | NMOS switches and cascodes, replica first, then the output branch, the dump branch and the bleed cascode |
| up switches | PMOS switches and cascodes in the same order |
| up sources | up source and replica source, 20/2 µm fingers |
| bias p | the PMOS bias diodes, the amplifier's PMOS pair and tail, the off switch on vbp |

The NMOS rows of the pump sit in a p+ guard ring and the PMOS rows in an n+ guard ring inside one NWell. Two more tie bands cross each ring in the channels between its rows, p+ in the NMOS ring and n+ in the well, each joined to its ring at both ends, so that no part of an n+ diffusion lies more than 20 µm from a substrate tie (LU.b) and no part of a p+ diffusion in the well more than 20 µm from a well tie (LU.a). The four capacitors of the pump (vbn and vcn filters, the vcp filter to vdd and the 0.94 pF compensation between vbp and rep) stand in a column right of the trunks.

Each source and its replica are drawn from the same unit and interleaved on a common centroid, with a dummy finger at each end of the row. The up side has eight two-finger units in the order abbaabba, and the down side eleven single fingers in the order abbaacbbaba, where a is the output branch, b the replica and c the bleed. The bleed sink sits in the middle of the down row, beside a down unit, so it sees the same gradient as the source that it must track. Both switch rows put the replica, the dump branch and the output branch in the same order, the output branch nearest the trunks, and the output net runs on a 0.6 µm track in the channel between them.

## Wiring

Every transistor is one kit pcell whose gates are joined by a poly bar with a contact pad at its right end, and every source and drain strip carries Metal2. Between rows, a channel holds one Metal3 track for each net that meets there. A strip's Metal2 runs straight to its net's track in the channel above or below, and within a channel the tracks are ordered so that no stub from above passes a stub from below of another net. Nets that meet in more than one channel, and the ports, run on Metal4 trunks right of the rows; the capacitors reach the trunks on Metal5 (bottom plate) and TopMetal1 (top plate). The script checks Metal2 to Metal5 for any two nets closer than 0.21 µm, the two supplies of each polarity included, and stops when it finds one.

The trunks are ordered by kind: out beside the rows, then vss, the pump's analog nets, vdd, the enables, the PFD's vss, the PFD's nets and the PFD's vdd, so a supply trunk stands between the pump's nodes and every net that switches. Within a channel, switching nets keep to the edges and analog nets to the middle, and where the two would be neighbours a grounded track is placed between them. The PFD's signals and supplies use only the channel between its row and its pass gates, and ref, fdiv and lead leave at the bottom edge. Only the pump's enable inverters share a channel with the pump's bias row.

The PFD's rails are tied at the left end of its row to trunks of their own, and the pump's at the right end of the enable inverters and through the guard rings. The two supplies meet only at the top of the trunks, on Metal5, next to the vdd and vss labels.

Every port is labelled on Metal4 at the end of its trunk: ref, fdiv and lead at the bottom edge, the others at the top.

## Checks

`signoff run signoff/pfd_cp.toml` runs the kit's KLayout deck (zero errors), Magic's extraction and netgen's LVS (match), and the `mismatch` bench (benches/mismatch.sp, the same deck as the models configuration's, with the bias cell's schematic feeding ib) on the extracted cell at tt, slow and fast for the pump_mismatch_drawn row. The configuration's `pfd` bench (benches/pfd.sp) prints the crossing skew of each output pair, the delay from ref to up and the reset pulse; no row uses it, so `signoff run` leaves it out and it is run with `signoff sim signoff/pfd_cp.toml pfd --corner C`. The layout fault (tests/faults/layout_bleed_drain_on_down_node.patch) wires the bleed sink's drain to the down source's node instead of its own, and LVS refuses it. tests/test_layout_ties.py reads the drawn cell and fails when any part of an n+ diffusion outside the NWell lies more than 20 µm from a substrate tie, or any part of a p+ diffusion inside it more than 20 µm from a well tie. The kit's deck reports LU.b only for an NMOS diffusion that no part of comes within 20 µm of a substrate tie, so a long diffusion with one end near a tie passes it. tests/test_layout_coupling.py extracts the cell and fails when the PFD's switching nets (ref, fdiv, lead, up, upb, dn, dnb and the PFD's inner nets) couple more than 1 fF into any high-impedance node of the pump (out, ib, rep, vbp, vbn, vcn, vcp, the amplifier's inner nodes) or more than 3 fF into a source node that the switches steer.

## Results

From `make layout`, `signoff extract signoff/pfd_cp.toml pfd_cp`, `signoff run signoff/pfd_cp.toml` and `signoff sim signoff/pfd_cp.toml pfd` runs at each corner of the working tree that became the commit carrying these notes (extracted layout):

| figure | value |
|---|---|
| size | 126.1 × 154.1 µm, 19,429 µm² as signoff counts it |
| wiring capacitance, all nets | 1.035 pF |
| out | 56.3 fF |
| up, upb, dn, dnb | 36.3, 40.9, 35.7, 26.9 fF |
| ap, apr, an, anr | 57.2, 41.2, 33.0, 22.7 fF |
| rep, vbp | 71.2, 165.8 fF |
| largest coupling from the PFD's switching nets into a pump node | 2.79 fF into ap (from up and upb, whose gate stubs run beside it); 0.98 fF or less into every other node |

| corner | updn_pct | up skew (ps) | down skew (ps) | ref to up (ps) | reset pulse (ns) |
|---|---|---|---|---|---|
| tt | 0.197 | 36.2 | 9.1 | 335.9 | 0.589 |
| slow | 0.783 | 57.9 | 14.5 | 472.0 | 0.848 |
| fast | 0.424 | 26.9 | 7.8 | 235.5 | 0.421 |

The schematic of the same cell, without wire loads, gives 5.7 ps of up skew, 6.8 ps of down skew, 277.9 ps from ref to up and a 0.519 ns reset pulse at tt (`signoff sim signoff/pfd_cp.toml pfd --corner tt --schematic`). The complement path of the up pair carries two more wired nets than the true path (upt and upc, 7.1 and 6.1 fF, which cross the PFD's channel to and from the pass gates), and its upb output 4.6 fF more than up, which the pass gate's match to the flop's inner inverter did not include. While upb lags, both up switches are off for up to 36 ps at tt, and by estimate (100 µA for 36 ps into 57 fF) the source's drain ap rises by about 60 mV before the output switch takes the current. The reference spur, static offset and loop rows simulate the extracted cell and so include it.

The 20 mismatch samples of the pump_mismatch row, run at the slow corner on the extracted cell (`signoff sim signoff/achillea.toml mismatch --corner slow --samples 20`), give at most 2.20% (sample 20), against 5%.

The pump, model and loop rows of the models configuration simulate this extracted netlist; their figures are in the README.

## Failures met

- Cause: the NWell over the pass gates' PMOS was sized from every item of kind "p" in the row, which took in the substrate tie, so the well covered the pass gates' NMOS and LVS merged their nets with vdd. Fix: the well is drawn over each PMOS pass gate and its well tie alone.
- Cause: the standard-cell pin via was searched for in every pin shape of the cell and could land in a neighbouring pin. Fix: only the labelled pin's own Metal1 is searched, at its end nearest the stub's channel.
- Cause: where three stubs of one net met a track side by side, the bridge joined only the first neighbour and left a 0.1 µm notch (M2.b). Fix: the bridge spans every neighbour within 0.5 µm.
- Cause: the first order of the down sinks held six replica units and four down units, which LVS reported as 48 and 32 µm against 40 µm. Fix: the order abbaacbbaba, five of each with equal centroids.
- Cause: `klayout -zz` ends with status 0 when the script raises SystemExit with a message, so a routing clash gave no GDS and no error. Fix: the script prints the clashes and exits with status 1.
- Cause: in the first drawing the Metal4 trunks were sorted by name, so ref, fdiv and lead ran for 110 µm beside ib, rep, na and pa, and the PFD's outputs shared the bias row's channel. The extracted cell coupled 22 fF into rep and 30 fF into ib from switching nets, and a charge run outside the project showed the pump's gain 4.3% lower than with those couplings grounded (Design review, Review of the drawn PFD and pump, row X1). Fix: the trunk and track order and shields above; the coupling test fails on that first drawing (eight nodes over their limit, rep at 22.4 fF and ib at 29.8 fF).
- Cause: the first drawing placed the pass gates 45 µm from the inverters they join and the lead flop at the far end of the row, so the up pair crossed 60 ps apart at tt and dn carried 45 fF. Fix: each pass gate pair under its inverters, the lead flop beside the down path, and the output branch of each switch row nearest the trunks, which left the skews in the table above.
- Cause: the first drawing used 20 µm fingers for the up and replica sources while the schematic had 16 fingers of 10 µm, so the extracted up current at slow and 0.9 V read 0.65 µA below the schematic's. Fix: the schematic now has eight fingers (ng=8), as drawn.
- Cause: the two circuit faults (replica pair swapped, bleed at half width) still patched only cells/cp.sch, so in the fresh-clone CI run of commit c6173af the benches simulated an extracted cell without the slip. The bleed fault moved nothing, and the replica fault's extraction no longer matched its schematic, so the nets kept no schematic names and its run stopped on an .ic to a net that did not exist. Fix: each patch makes the same slip in the layout script as in the schematic, and the faults rebuild the layout (`make netlists layout`).
- Cause: when KLayout starts, the kit's pcell library writes, imports and deletes a file of fixed name in the temporary folder, so in the fresh-clone CI run of commit 1e19da0 two fault copies that built their layouts at the same moment raced, one lost the file, the pcell library was missing and the bleed fault's build failed. Fix: each KLayout run of the Makefile gets a temporary folder of its own (TMPDIR).
- Cause: the NMOS ring had its substrate ties only at its edges, so part of each of three down-sink fingers near the centre of the 51 µm row lay more than 20 µm from any tie (LU.b, 7 µm² of each finger). The kit's deck passed them, because another part of each diffusion came within 20 µm. Fix: p+ tie bands across the two channels inside the NMOS ring, as the well already had, and tests/test_layout_ties.py, which measures every part of each diffusion and fails on the drawing without the bands.
