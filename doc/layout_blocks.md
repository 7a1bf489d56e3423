# Channel block layouts (issue 6): bias, preamp, booster, filter, discriminator, channel top

## Commands

    export BT_LAYOUT_DIR=build/layout_channel          # never build/layout (dac8 lives there)
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/channel.tcl
        # builds bias, preamp, booster, filter, discriminator (one Magic process each) and channel
    tclsh verify/drc.tcl CELL        # drc CELL klayout N / drc CELL magic N   (CELL = any of the six)
    tclsh verify/lvs.tcl CELL        # lvs CELL match
    tclsh verify/guard_ring.tcl preamp m1
    tclsh verify/render.tcl channel  # build/plots/channel_layout.png (KLayout batch, kit sky130A.lyp)
    tclsh tests/test_layout_blocks.tcl   # all of the above plus four planted faults, about 55 s

A single block: `magic ... layout/<block>.tcl` with its own BT_LAYOUT_DIR.

## How the blocks are drawn (layout/lib.tcl)

- `bt::read_netlist` reads the xschem netlist of the cell (MOS, xhigh_po resistors, MIM cap, subcircuits);
  `bt::fingers` turns every MOS into nf parallel nf=1 kit devices (`magic::gencell sky130::sky130_fd_pr__
  {n,p}fet_01v8`, as dac8) and every resistor into a kit `sky130_fd_pr__res_xhigh_po_0p69` cell (met1
  terminals). Every shape comes from a generator; no kit macro is copied.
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
  second Magic process (the xhigh_po bug in the shared toolchain facts).
- preamp: XM1 (1500/0.15, nf 150) is 150 fingers of 10/0.15 in one row, same orientation, each finger with
  its own poly contact and met2 strap to the IN track (gate strapped every finger), in subcell
  `preamp_m1` (use id m1) inside a closed guard ring. Rf = XRF1 + XRF2 (res_xhigh_po_0p69, L=8) drawn.
- channel: the five block cells side by side, left to right xbias, xpre, xbst, xdisc (mirrored), xflt
  (mirrored), XCINJ drawn by the kit's cap_mim_m3_1 generator (W=L=5.1; both terminals on met4), block pins
  taken down by via3+via2 to one met3 channel (17 tracks) under the blocks; each cell pin on a met4
  connector from its net's leftmost block/capacitor pin down to the bottom edge (see "AP/AN" below).
- `bt::quiet` (lib.tcl, empty by default; dac8, bias and preamp leave it empty): a generator lists
  nets that get the tracks nearest the pins with two empty tracks after each, and the first connector
  columns with an empty column after each. Set in booster (OUTP OUTN), filter (AP AN), discriminator
  (INP INN), channel (IN pout vref AP AN).
- `bt::xschem_netlist` appends xschem/ to XSCHEM_LIBRARY_PATH (as sim/runner.tcl does) so the channel's
  own symbols resolve, and refuses a netlist with "IS MISSING"; the dac8 netlist is the same with it
  (tests/test_layout_dac8.tcl 8/8, measured at 011e9c7).

## Figures (tests/test_layout_blocks.tcl 19/19 in 53 s on 2 cores at e7e86dd; sizes of the AP/AN layout below, measured at 7ff3fa3; the rest at 011e9c7)

| cell | size (um) | area (um^2) | KLayout full deck | Magic drc(full) | LVS (netgen) | devices / nets | nf=1 instances |
|---|---|---|---|---|---|---|---|
| bias | 47.94 x 75.42 | 3 615 | 0 | 0 | match | 6 / 6 | 28 |
| booster | 82.30 x 27.43 | 2 257 | 0 | 0 | match | 6 / 7 | 50 (incl. 2 R) |
| discriminator | 75.91 x 70.13 | 5 323 | 0 | 0 | match | 26 / 17 | 118 |
| filter | 99.80 x 68.53 | 6 839 | 0 | 0 | match | 20 / 13 | 72 |
| preamp | 172.90 x 162.36 | 28 071 | 0 | 0 | match | 26 / 17 | 459 (incl. 2 R) |
| channel | 515.81 x 179.16 | 92 410 | 0 | 0 | match (5 blocks each compared as its own subcircuit, + XCINJ) | 6 / 17 | - |

LVS pass = "Circuits match uniquely", no property errors, empty badnets/badelements/properties (verify/lvs.tcl).
Guard ring: `guard_ring preamp m1 closed` (tap, li, met1). channel.gds holds 4 xhigh_po shapes (79/20,
51.4 um^2) and one capm (89/44, 26.01 um^2). Run times: channel build (all blocks) about 17 s, channel DRC
about 12 s, LVS about 1 s.

Planted faults (tests/test_layout_blocks.tcl): the generators have no fault switch; each fault is a diff of a
generator (tests/cases/plant_*.patch) applied to a copy of the design (tests/plant.tcl), in which only the
faulted block is built and checked: discriminator short (plant_discriminator_short.patch, XMI2N drain on o4)
-> LVS "Netlists do not match", non-empty badnets; discriminator size (plant_discriminator_size.patch,
XM1A_f0 W=6) -> property errors; booster spacing (plant_booster_spacing.patch, resistors 0.1 um apart) ->
klayout 3, magic 3; preamp ring (plant_guard_ring_top.patch, `bt::pring` without its top side) -> "tap top
side missing".

## AP/AN parasitics and the extracted ENC (layout of dc5abc6 against 8c995a6)

The extracted channel read ENC 1041-1045 e- at ff/85 C/1.89 V, Rf 25 k (limit 1000), put down to wiring
capacitance on AP/AN (doc/extraction.md, "Before the AP/AN layout work", item 3). Before = commit 8c995a6;
after = the layout of dc5abc6 (measured at 7ff3fa3). Capacitance: `tclsh verify/pex.tcl channel`,
build/pex/channel.c.spice, sum of every C line that touches the net inside each subckt (the netlist is the same
at every corner). ENC, peaking time, gain: `tclsh sim/run.tcl -bench enc_noise [-view extracted]` at the three
CI corners; "before, extracted" is a run at 8c995a6 (its build/results/enc_noise.extracted.tsv; a second
extraction of 8c995a6 gives the same C values). The schematic column was run with the after layout (the
schematic view does not depend on the layout).

### What changed in the generators

- lib.tcl: `bt::quiet` (above). A one-pin track gets the met3 minimum area (a cell pin right at its only
  block pin). An empty `bt::quiet` leaves the plans as they are without it (dac8 DRC/LVS clean,
  tests/test_layout_dac8.tcl 8/8, measured at 7ff3fa3).
- booster: MB1/MB2 fingers (and MPB1/MPB2) in the order A A B B, the second of each pair with source and
  drain swapped, so a drain's li strip faces its twin's drain and not the neighbour's VSS source; the load
  resistors next to the connectors; OUTP/OUTN quiet.
- filter: AP capacitors (C0P..C3P) in the bottom row, AN capacitors in the row above, switches and keepers
  on top: AP and AN are each one track in one channel, next to the pins. AP/AN quiet.
- discriminator: INP/INN quiet.
- channel: order bias, preamp, booster, discriminator (mirrored), filter (mirrored): the block pins sit at a
  block's right edge, so the discriminator's pins are beside the booster's and the filter's one
  discriminator width away. Every cell pin is a met4 connector at its net's leftmost block/capacitor pin,
  not at the right edge. IN, pout, vref, AP, AN quiet.

### Wiring capacitance (fF; AP / AN, block names: booster OUTP/OUTN, discriminator INP/INN)

| part | before | after |
|---|---|---|
| booster | 69.1 / 70.6 (OUTN-VSS 43.9, OUTP-VSS 37.4, OUTP-OUTN 14.6) | 42.3 / 38.0 (OUTP-VSS 29.3, OUTN-VSS 25.6, OUTP-OUTN 5.3) |
| filter | 85.4 / 82.3 (AN-c3n 27.8, AP-c3p 23.1, AP-VSS 18.3, AP-AN 13.9) | 39.4 / 41.3 (AN-c3n 15.1, AP-c3p 15.0, AN-VSS 12.6, AP-VSS 11.2) |
| discriminator | 13.7 / 13.6 | 7.5 / 7.5 |
| channel level | 15.7 / 20.0 (AN-IREF 17.9, AP-RF25 17.9, AN-S0 9.4, AP-S1 9.3, AP-VSS -15.7) | -5.8 / -6.6 (AP-AN 5.0, AP-VSS -14.4, AN-VSS -12.5) |
| **total** | **183.9 / 186.4** | **83.3 / 80.2** |
| channel level IN / CAL | 38.8 / 15.1 | -0.1 / 4.7 |

What is left is mostly inside the kit devices: one 10/0.15 nfet finger alone (Magic, C only) has 0.66 fF
drain-source li and 0.41 fF drain-substrate, so the booster's 20 fingers per side keep about 21 fF to VSS; a
6/3.6 filter capacitor finger has about 1 fF gate to its own well/source/drain and 0.55 fF gate to
substrate (15 fingers per side). Magic gives negative channel-level capacitance to VSS on AP/AN (-15.7 fF
before, -14.4 after); it is in the netlist the benches use.

### Figures (enc_noise, 3 CI corners; ENC e- code 4 / code 5; tp_meas ns; gain_noise mV/fC; leak 2 uA)

| corner | view | ENC Rf 50 k | ENC Rf 25 k | tp Rf 50 k | tp Rf 25 k | gain Rf 50 k | gain Rf 25 k | charge per step (fC) |
|---|---|---|---|---|---|---|---|---|
| tt/27/1.80 | schematic | 747 / 761 | 760 / 771 | 7.71 / 8.23 | 5.41 / 5.64 | 40.8 / 37.7 | 29.4 / 26.6 | 1.060 |
| tt/27/1.80 | extracted before | 928 / 943 | 945 / 957 | 9.06 / 9.47 | 6.54 / 6.73 | 29.9 / 28.2 | 20.9 / 19.4 | 1.351 |
| tt/27/1.80 | extracted after | 787 / 799 | 803 / 813 | 9.26 / 9.69 | 6.56 / 6.77 | 37.3 / 35.0 | 25.8 / 23.8 | 1.151 |
| ss/-40/1.71 | schematic | 667 / 679 | 665 / 672 | 7.89 / 8.43 | 5.64 / 5.90 | 44.3 / 41.3 | 33.0 / 30.2 | 1.060 |
| ss/-40/1.71 | extracted before | 831 / 845 | 833 / 842 | 9.15 / 9.58 | 6.66 / 6.88 | 32.2 / 30.5 | 23.2 / 21.8 | 1.351 |
| ss/-40/1.71 | extracted after | 709 / 719 | 708 / 716 | 9.36 / 9.81 | 6.70 / 6.93 | 40.0 / 37.8 | 28.6 / 26.7 | 1.151 |
| ff/85/1.89 | schematic | 804 / 809 | 849 / 851 | 7.17 / 7.57 | 5.28 / 5.47 | 42.1 / 38.9 | 29.9 / 27.1 | 1.060 |
| ff/85/1.89 | extracted before | 980 / 986 | **1041 / 1045** | 8.64 / 8.96 | 6.58 / 6.75 | 30.8 / 29.0 | 21.5 / 19.9 | 1.351 |
| ff/85/1.89 | extracted after | 836 / 841 | **885 / 887** | 8.82 / 9.15 | 6.60 / 6.76 | 38.4 / 36.1 | 26.4 / 24.4 | 1.151 |

"charge per step" is the bench's qinj, the integral of i(VCAL) for the nominal 1 fC step (ngspice.log of
each case).

peaking_codes (`-bench peaking_codes [-view extracted]`, peaking time ns for codes 0..7, then the peak
for 2 fC in mV). All three rows measured at 72693e1; "before" with the 8c995a6 netlist (build/pex/channel.c.spice
as 8c995a6 extracted it, touched so the runner takes it, in place of the current one).

| corner | view | peaking time, codes 0..7 (ns) | peak for 2 fC, codes 0..7 (mV) |
|---|---|---|---|
| tt/27/1.80 | schematic | 4.97 5.86 6.55 7.20 7.60 8.12 8.53 8.99 | 147 128 111 100 88 82 75 70 |
| tt/27/1.80 | extracted before | 6.91 7.54 8.07 8.56 8.92 9.33 9.69 10.05 | 121 110 99 91 82 77 72 68 |
| tt/27/1.80 | extracted after | 6.94 7.62 8.25 8.75 9.15 9.58 9.96 10.31 | 132 119 105 98 87 82 76 72 |
| ss/-40/1.71 | schematic | 5.21 6.19 6.95 7.66 8.09 8.66 9.11 9.61 | 148 130 113 102 90 84 77 73 |
| ss/-40/1.71 | extracted before | 7.17 7.88 8.47 9.03 9.43 9.90 10.30 10.72 | 123 112 101 94 85 80 74 71 |
| ss/-40/1.71 | extracted after | 7.17 7.94 8.64 9.19 9.63 10.11 10.54 10.94 | 133 121 108 100 90 84 78 74 |
| ff/85/1.89 | schematic | 5.06 5.84 6.43 6.96 7.30 7.72 8.05 8.40 | 151 132 114 103 91 84 77 72 |
| ff/85/1.89 | extracted before | 7.07 7.61 8.06 8.46 8.76 9.09 9.37 9.65 | 125 113 102 94 85 80 74 70 |
| ff/85/1.89 | extracted after | 7.10 7.69 8.23 8.64 8.98 9.32 9.63 9.90 | 135 122 109 101 90 84 78 74 |

The peaks rose 5-9 %; the peaking times did not fall (0 to +0.26 ns). The filter's switched-capacitor
nodes c1p/c1n/c2p/c2n carry more wiring with the new rows (c1p 50.0 -> 77.3 fF, c1n 43.6 -> 71.6, c2p
78.7 -> 88.0, c2n 66.0 -> 82.1; the off capacitors see them in series); removing them from the netlist
took 0.18 ns off code 4 (below). Switch rows beside their capacitor rows (tried: P switches, AP caps, AN
caps, N switches) did not lower them (c1p 74.8 fF).

charge_response (`-bench charge_response [-view extracted]`; gain mV/fC leak 0 / leak 2 uA, Rf 50 k and
25 k; amplitude mV and qinj fC of steps q1 / q2, leak 0, Rf 50 k). Before, extracted: a run at 8c995a6;
schematic: a run of 8c995a6 with the current-pulse charge that 04a9949 committed (qinj 1.500 / 2.000 fC); after:
measured at 9d04ccf.

| corner | view | gain Rf 50 k | gain Rf 25 k | amplitude q1 / q2 | qinj q1 / q2 |
|---|---|---|---|---|---|
| tt/27/1.80 | schematic | 53.1 / 53.6 | 39.3 / 40.3 | 77.3 / 104.2 | 1.500 / 2.000 |
| tt/27/1.80 | extracted before | 41.7 / 41.9 | 29.8 / 30.3 | 73.2 / 98.6 | 2.026 / 2.553 |
| tt/27/1.80 | extracted after | 52.3 / 52.6 | 36.9 / 37.5 | 78.3 / 105.5 | 1.726 / 2.176 |
| ss/-40/1.71 | schematic | 54.5 / 56.6 | 40.4 / 43.3 | 78.4 / 106.0 | 1.500 / 2.000 |
| ss/-40/1.71 | extracted before | 42.9 / 44.4 | 30.5 / 32.5 | 74.9 / 101.1 | 2.027 / 2.553 |
| ss/-40/1.71 | extracted after | 53.6 / 55.3 | 37.8 / 40.3 | 79.7 / 107.7 | 1.726 / 2.176 |
| ff/85/1.89 | schematic | 54.5 / 53.6 | 40.4 / 40.3 | 80.2 / 107.7 | 1.500 / 2.000 |
| ff/85/1.89 | extracted before | 42.8 / 42.1 | 30.6 / 30.5 | 75.9 / 101.9 | 2.029 / 2.554 |
| ff/85/1.89 | extracted after | 53.4 / 52.5 | 37.8 / 37.8 | 80.9 / 108.6 | 1.726 / 2.176 |

The amplitudes for the same CAL steps rose 6-7 % and are now within 2 % of the schematic's (above it); the gain
figures moved mostly through qinj (same cause as below).

### What moved the ENC: the charge the bench counts, not AP/AN

The bench takes the gain as output amplitude over qinj = integral of i(VCAL). Before, CAL ran on a met3
track the full width of the channel to its pin at the right edge, beside every other track: qinj was
1.351 fC per step against the schematic's 1.060, the extra going into CAL's wiring, and the gain (hence
ENC) was off by that ratio. With CAL's pin at the capacitor, qinj is 1.151 fC; of the extra 0.091 fC,
0.052 is CAL-IN 2.7 fF (the kit MIM's fringe, x 19.2 mV) and goes into IN, so about 1.11 fC reaches IN.
Output noise over output amplitude for the same step is the same before and after (ENC for 1 fC of qinj,
e-, Rf 50 k code 4 / Rf 25 k code 4): tt 687 / 700 before, 683 / 698 after; ff 726 / 771 before, 727 / 769
after; ss 615 / 617 before, 616 / 615 after; schematic tt 705 / 717, ff 759 / 801. Times 1.11 fC, the
extracted channel reads tt 763 / 777 and ff 806 / 856 e- before the AP/AN work, within about 2 % of the
schematic (747 / 760, 804 / 849). So:

- The layout change takes the bench's ff ENC below 1000 (1041-1045 -> 885-887 at Rf 25 k), but through the
  charge measurement: the channel's real signal-to-noise did not change. Referred to the charge that the
  step puts into IN, the extracted channel was within about 2 % of the schematic's ENC before the AP/AN work.
- Halving the AP/AN capacitance raised the amplitude 6 % (tt, Rf 50 k, code 4: 40.4 -> 43.0 mV for the
  same step) and the output noise as much (4.45 -> 4.70 mV): the ENC stays.
- AP/AN wiring does not set the peaking time. Netlist experiments at tt (enc_noise, extracted, one
  corner, the runner given an edited copy of channel.c.spice): before-netlist with every C on AP/AN
  removed: tp 9.11 ns (9.06 with them), ENC 910 (928). Intermediate layout (blocks as now, cell pins still
  at the right edge, CAL beside AP: 5.2 fF AP-CAL): 933 e-; the same with only the channel-level AP/AN C
  removed: 863; with only the booster's removed: 933; with only the filter's removed: 932; with the C on
  c1p/c1n/c2p/c2n (the switched-off capacitors' nodes) removed: tp 9.44 -> 9.26 ns.
- The extracted peaking time stays 1.5 ns above the schematic's (tt, Rf 50 k, code 4: 9.26 against 7.71).
  The same experiment on the after-netlist, one subckt's capacitors removed at a time: preamp 8.43 ns (Rf
  25 k: 5.91, against 6.56 with them and 5.41 in the schematic), filter 9.04, booster 9.04. The preamp's
  wiring is the largest part of the slower shaping (layout/preamp.tcl, not changed by the AP/AN work).

Since 04a9949 the enc_noise and charge_response benches take the charge as a current pulse out of IN, measured
from its own current (doc/extraction.md, "Figures now", (3)), so CAL wiring no longer moves their gain; with this
layout the CAL-step difference was small (qinj 1.151 against about 1.11 fC into IN). doc/extraction.md ("Before
the AP/AN layout work", item 3) says that AP/AN capacitance is not what raised the extracted ENC.

## Open points

- Not compacted: every finger is its own nf=1 device (no shared diffusion), rows are one-sided channel
  routed; the channel top is 92 400 um^2, dominated by the preamp and empty space beside short blocks.
- The extracted peaking time is 1.5 ns over the schematic's (tt, code 4); not from AP/AN (above).
- XM1: no dummy fingers at the row ends (the schematic has none; LVS would need them as devices), gate
  contacted at one end of each 10 um finger only.
- Supplies run on minimum-width met3 tracks and met4 connectors: no IR/EM check yet; no power grid.
- Density/fill: tile level, later (as dac8). The DAC instances are not in channel.sch, so not in this top.
