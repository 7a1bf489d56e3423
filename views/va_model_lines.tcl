# Prints the netlist lines that declare the channel model from views/channel.va's parameter defaults:
#   .param vamodel_<p>=<default> ...     (one per parameter, so a run can override any with -param)
#   .model chmod beamtrim_channel <p>={vamodel_<p>} ...
# Used by xschem/benches/tb_va_model.sch (tcleval at netlist time) and views/va_params.tcl (model twins of the
# channel benches), so no bench holds a copy of a model figure.
proc va_model_lines {va} {
    set fh [open $va r]; set text [read $fh]; close $fh
    set ps {}; set ms {}
    foreach {- name value} [regexp -all -inline -line {^\s*parameter\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)} $text] {
        lappend ps "+ vamodel_$name=$value"
        lappend ms "+ $name=\{vamodel_$name\}"
    }
    return ".param\n[join $ps \n]\n.model chmod beamtrim_channel\n[join $ms \n]"
}
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    puts [va_model_lines [file join [file dirname [file normalize [info script]]] channel.va]]
}
