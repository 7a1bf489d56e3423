# dac8 layout (issue 6): generator, DRC, LVS, guard ring

## Commands

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dac8.tcl   # -> build/layout/dac8.{mag,gds,area}
    tclsh verify/drc.tcl dac8            # drc dac8 klayout N / drc dac8 magic N
    tclsh verify/lvs.tcl dac8            # lvs dac8 match | lvs dac8 FAIL: ...
    tclsh verify/guard_ring.tcl dac8 array
    tclsh tests/test_layout_dac8.tcl     # the above plus four planted faults

The generator has no fault switch: it always draws the real cell dac8. A planted fault is a unified diff of
the generator (tests/cases/plant_*.patch, starting with the deliberate-test-bug lines) applied to a copy of the
design (tests/plant.tcl); dac8 is built and checked inside that copy, whose `build/results` get its figures:

| fault | plant | caught by |
|---|---|---|
| spacing | plant_dac8_spacing.patch: row 17's IBIAS gate rail 0.1 um up | verify/drc.tcl: KLayout m1.2 and Magic met1.2 |
| ring_top | plant_guard_ring_top.patch: `bt::pring` leaves the top side out | verify/guard_ring.tcl dac8 array: top side named |
| open | plant_dac8_open.patch: no drain contact on MS14[0] | verify/lvs.tcl: device and net counts differ |
| size | plant_dac8_size.patch: MS0[0] drawn W=1.2 instead of 0.8 | verify/lvs.tcl: property errors |

## What is drawn

- The device list is read from the xschem netlist of xschem/dac8.sch (so the layout follows the schematic).
  Every device comes from `magic::gencell sky130::sky130_fd_pr__{n,p}fet_01v8` (nf=1, guard 0); a device
  with nf>1 is drawn as nf parallel nf=1 devices (netgen merges them: MCS W=16 nf=4 = 4 x W=4).
- Unit array (subcell `dac8_array`, use id `array`): every nfet with W/nf=0.8, L=20, gate IBIAS and source
  VSS: 255 DAC units, MREF[7:0] and the 8 fingers of MBN = 271 units, each its own instance. Inner grid
  8 columns x 34 rows (272 places, one inner spare), common centroid: places are taken in point-symmetric
  pairs about the array centre, assigned to the drain nets (15 segments, 4 binary bits, MREF, MBN) by
  weighted round robin over a bit-reversed pair order, so each net's centroid is the array centre
  (only the 1-unit LSB shares its pair with the spare dummy). One ring of dummy units around it:
  10 x 36 = 360 units, 89 dummies. Unit pitch 21.0 x 2.15 um.
- Dummies are MDUM[88:0] in xschem/dac8.sch (added for LVS; D=G=S=B=VSS, shorted in li in the layout).
  `tests/test_dac_linearity.tcl` passes with them (17/17, measured at caf9ed2).
- Each array row has a p+ tap strip (tap, li, met1, VSS) under it; the IBIAS gate rail (met1) over the gate
  contacts; drains go by a met1 stub to one met2 vertical per net and column, down to a routing channel.
- Guard ring: closed p+ tap ring (psd + licon + li + mcon + met1, 0.5 um wide) around the array, >= 1 um
  clear of the unit instances; tied to VSS.
- Periphery: two rows of nf=1 devices (row 1 bias/cascodes/switches, row 2 decoder and input buffers),
  each with a continuous tap strip (p+ for nfets, n+ in one nwell for pfets) above it; gates go up, sources
  and drains down into one-sided channels (met3 tracks, left-edge packed, met2 verticals). Nets in several
  channels, and every pin, are joined by met4 connectors on the right edge; pins IBIAS D0..D7 OUT DUMP VDD
  VSS are met4 rectangles on top-cell paint at the bottom edge, labelled and `port make`.

## Figures (the commands above on 2 cores; measured at caf9ed2, the cell size at b682f99, the test at e7e86dd)

| item | value |
|---|---|
| cell dac8 | 269.68 x 216.60 um = 58 413 um^2 (the channels take most of it; not yet compacted) |
| array incl. dummies | about 210 x 77 um (+ guard ring) |
| KLayout sky130A_mr.drc feol+beol+offgrid | 0 items |
| Magic drc(full) (flattened) | 0 |
| netgen | Circuits match uniquely, no property errors, empty badnets/badelements/properties; 214 devices / 115 nets after parallel merging |
| guard ring | closed on tap, li and met1 |
| run times | build 3 s (incl. GDS write in a 2nd Magic process), KLayout DRC 13 s, Magic DRC 2 s, LVS 1 s, guard ring 1.5 s |
| tests/test_layout_dac8.tcl | 8/8 passed in 38 s on 2 cores (each fault in its own copy) |

Planted faults: spacing -> klayout 33, magic 26; ring_top -> "tap top side missing"; open (MS14[0] drain
contact left out) -> device and net count mismatch; size (MS0[0] W=1.2) -> property errors.

## Notes and open points

- The buffer outputs are dq0..dq3 (a7a91db): SPICE is case-insensitive (ngspice and netgen), so outputs named
  d0..d3 beside the pins D0..D3 would short each buffer output to its input pin in every netlist. The generator
  warns if nets differ only in case.
- verify/drc.tcl counts a KLayout report only when it is a whole report database (`<report-database>` closed,
  the deck's rule `<categories>`, an `<items>` section), and Magic's count only when Magic read the cell (one
  `MAGICDRC N` line; Magic checks an empty new cell and prints 0 when it cannot read one). Anything else is no
  count, a failure (tests/cases/gates.tsv holds a case of each).
- Magic drc(full) is counted on a flattened copy: each kit device cell checked on its own has no tap (the
  taps are in the parent), so a hierarchical `drc listall count total` counts LU/nwell.4 errors in subcells
  that do not exist in the whole layout.
- A size error under 1 % of a merged segment (e.g. W=0.84 in a 16-unit segment) is inside netgen's property
  tolerance and passes LVS; the planted fault uses W=1.2.
- Not done: area compaction, a PNG render, density/fill (tile level).
