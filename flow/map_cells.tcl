set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $library/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set cells $library/spice/sky130_fd_sc_hd.spice

# TECHNOLOGY MAPPING
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge

# PIN ORDER OF THE KIT'S SUBCIRCUITS
# write_spice connects pins by position, so every cell gets a blackbox whose ports follow its .subckt line.
set source [open $cells]
set blackboxes [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] wake_sequencer_cells.[pid].v]
set sink [open $blackboxes w]
while {[gets $source line] >= 0} {
    if {[regexp {^\.subckt\s+(sky130_fd_sc_hd__\S+)\s+(.*)$} $line -> name pins]} {
        set pins [regexp -all -inline {\S+} $pins]
        puts $sink "(* blackbox *) module $name ([join $pins ,]);"
        foreach pin $pins { puts $sink "  inout $pin;" }
        puts $sink "endmodule"
    }
}
close $source
close $sink
yosys read_verilog -lib $blackboxes
file delete $blackboxes

# POWER PINS
yosys add -inout vdd 1 wake_sequencer
yosys add -inout vss 1 wake_sequencer
yosys cd wake_sequencer
set instances [yosys tee -q -s result.string select -list t:sky130_fd_sc_hd__*]
foreach instance [split [string trim $instances] "\n"] {
    set instance [string range $instance [string length wake_sequencer/] end]
    foreach {pin net} {VPWR vdd VPB vdd VGND vss VNB vss} {
        yosys connect -port $instance $pin $net
    }
}
yosys cd ..

# CHECK AND OUTPUT FOLDER
# hierarchy -check stops the run if a mapped cell has no subcircuit in the kit's SPICE.
yosys hierarchy -check -top wake_sequencer
file mkdir build
