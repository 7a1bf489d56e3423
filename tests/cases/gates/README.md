Synthetic tool output for the gate cases of tests/cases/gates.tsv (tests/gates.tcl), hand-written in the formats
the tools write: netgen's report (*.netgen.txt) and its -json file, Magic's DRC output, KLayout's .lyrdb report
(*.lyrdb.xml), verify/pex.tcl's lines. Each "past" file differs from its clean twin by one finding: one net more or
fewer, one property error, one bad net, one DRC item, a report cut off before its final verdict. The circuit is a
made-up two-device cell "tiny" (pins A, B, VSS).
