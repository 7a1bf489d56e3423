Synthetic tool output for the gate cases of tests/cases/gates.tsv (tests/gates.tcl), hand-written in the formats
the tools write: netgen's report (*.netgen.txt) and its -json file, Magic's DRC output, KLayout's .lyrdb report
(*.lyrdb.xml), verify/pex.tcl's lines. Each "past" file differs from its clean twin by one finding: one net more or
fewer, one property error, one bad net, one DRC item, a report cut off before its final verdict. Some stand where a
tool's output should be and are not it: KLayout's error output in place of its report (klayout_not_report.txt), a
report database without rule categories, a clean report cut off inside its items, Magic's output after it could not
read the cell (it then checks an empty new cell and prints MAGICDRC 0). The circuit is a made-up two-device cell
"tiny" (pins A, B, VSS).
