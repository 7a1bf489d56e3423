# Channel block layouts (issue 6): bias, preamp, booster, filter, discriminator, channel top

## Commands

    export BT_LAYOUT_DIR=build/layout_channel          # never build/layout (dac8 lives there)
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/channel.tcl
        # builds bias, preamp, booster, filter, discriminator (one Magic process each) and channel
    tclsh verify/drc.tcl CELL        # drc CELL klayout N / drc CELL magic N   (CELL = any of the six)
    tclsh verify/lvs.tcl CELL        # lvs CELL match
    tclsh verify/guard_ring.tcl preamp m1
    tclsh verify/render.tcl channel  # build/plots/channel_layout.png (KLayout batch, kit sky130A.lyp)
    tclsh tests/test_layout_blocks.tcl   # all of the above plus four planted faults, about 80 s

A single block: `magic ... layout/<block>.tcl` with its own BT_LAYOUT_DIR.

## How the blocks are drawn (layout/lib.tcl additions, existing procs unchanged)

- `bt::read_netlist` reads the xschem netlist of the cell (MOS, xhigh_po resistors, MIM cap, subcircuits);
  `bt::fingers` turns every MOS into nf parallel nf=1 kit devices (`magic::gencell sky130::sky130_fd_pr__
  {n,p}fet_01v8`, as dac8) and every resistor into a kit `sky130_fd_pr__res_xhigh_po_0p69` cell (met1
  terminals). Nothing is drawn by hand; no kit macro is copied.
- `bt::plan_auto` groups fingers into segments by device type and body net: NMOS segments start with a p+
  tap (VSS), PMOS segments with an n+ tap in their own n-well tied to the body net (so the filter's
  accumulation capacitors get n-wells on c1p..c3n, XC0P/N and XCF theirs on VSS and IN as drawn in the
  schematics); resistors form a segment without tap (2 um pitch). Named pairs are interleaved A B A B
  (discriminator input pairs and loads, booster pair and loads, filter P/N capacitors, preamp Rf halves).
  `bt::pack_rows` wraps segments into rows of a maximum width.
- `bt::block_build` stacks the rows (`bt::brow` = `bt::row` plus resistors), routes each row's gates/taps
  into a channel above and its sources/drains into a channel below (met2 verticals, met3 tracks, existing
  `bt::channel_*`), joins nets across channels on met4 connectors at the right edge, and puts every port as
  a labelled met4 pin rectangle (`port make`) at the bottom edge. A row may form a subcell (`sub`) and get a
  closed p+ guard ring (`ring`, `bt::pring`: tap+li+met1, tied to the row's tap strip). GDS is written by a
  second Magic process (the xhigh_po bug in the facts file).
- preamp: XM1 (1500/0.15, nf 150) is 150 fingers of 10/0.15 in one row, same orientation, each finger with
  its own poly contact and met2 strap to the IN track (gate strapped every finger), in subcell
  `preamp_m1` (use id m1) inside a closed guard ring. Rf = XRF1 + XRF2 (res_xhigh_po_0p69, L=8) drawn.
- channel: the five block cells side by side (use ids xbias, xpre, xbst, xflt, xdisc), XCINJ drawn by the
  kit's cap_mim_m3_1 generator (W=L=5.1; both terminals on met4), block pins taken down by via3+via2 to one
  met3 channel (12 tracks) under the blocks; cell pins on met4 connectors at the right edge.
- `bt::xschem_netlist` now appends xschem/ to XSCHEM_LIBRARY_PATH (as sim/runner.tcl does) so the channel's
  own symbols resolve, and refuses a netlist with "IS MISSING"; the dac8 netlist is unchanged
  (tests/test_layout_dac8.tcl 8/8 after the change).

## Figures seen (this machine; tests/test_layout_blocks.tcl 19/19 in 62 to 80 s)

| cell | size (um) | area (um^2) | KLayout full deck | Magic drc(full) | LVS (netgen) | devices / nets | nf=1 instances |
|---|---|---|---|---|---|---|---|
| bias | 32.94 x 22.07 | 727 | 0 | 0 | match | 6 / 6 | 10 |
| booster | 80.90 x 21.83 | 1 766 | 0 | 0 | match | 6 / 7 | 50 (incl. 2 R) |
| discriminator | 74.51 x 67.33 | 5 016 | 0 | 0 | match | 26 / 17 | 118 |
| filter | 82.43 x 77.25 | 6 367 | 0 | 0 | match | 20 / 13 | 72 |
| preamp | 172.90 x 130.58 | 22 576 | 0 | 0 | match | 26 / 17 | 415 (incl. 2 R) |
| channel | 496.54 x 141.78 | 70 397 | 0 | 0 | match (5 blocks each compared as its own subcircuit, + XCINJ) | 6 / 17 | - |

LVS pass = "Circuits match uniquely", no property errors, empty badnets/badelements/properties (verify/lvs.tcl).
Guard ring: `guard_ring preamp m1 closed` (tap, li, met1). channel.gds holds 4 xhigh_po shapes (79/20,
51.4 um^2) and one capm (89/44, 26.01 um^2). Run times: channel build (all blocks) about 17 s, channel DRC
about 12 s, LVS about 1 s.

Planted faults (BT_FAULT, generator-drawn, tests/test_layout_blocks.tcl): discriminator short (XMI2N drain
on o4) -> LVS "Netlists do not match", non-empty badnets; discriminator size (XM1A_f0 W=6) -> property
errors; booster spacing (resistors 0.1 um apart) -> klayout 3, magic 3; preamp ring (top side left out)
-> "tap top side missing".

## Open points

- Not compacted: every finger is its own nf=1 device (no shared diffusion), rows are one-sided channel
  routed; the channel top is 70 400 um^2, dominated by the preamp and empty space beside short blocks.
- XM1: no dummy fingers at the row ends (the schematic has none; LVS would need them as devices), gate
  contacted at one end of each 10 um finger only.
- Supplies run on minimum-width met3 tracks and met4 connectors: no IR/EM check yet; no power grid.
- Density/fill: tile level, later (as dac8). The DAC instances are not in channel.sch, so not in this top.
