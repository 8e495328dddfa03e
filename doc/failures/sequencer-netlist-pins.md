# Sequencer netlist: cell pins out of order and no power pins

## What failed

The first netlist from `write_spice` connected every cell by guessed pin order and left the power pins out. yosys warned "no (blackbox) module for cell type ... Guessing order of ports" for every instance. The flip-flops came out as `X24 en armed 1 clk sky130_fd_sc_hd__dfrtp_1`, which the kit's subcircuit (`CLK D RESET_B VGND VNB VPB VPWR Q`) would read with the reset on the clock pin and the supplies on signal nets. The module was also written as the main circuit, with no `.subckt` line.

## Cause

`abc` and `dfflibmap` map to Liberty cells without loading any cell module into the design, so `write_spice` has no port list to follow. The kit's Verilog blackboxes do not help, because their port order (`Q CLK D RESET_B VPWR VGND VPB VNB`) is not the order of the SPICE subcircuits either. `write_spice` writes the module that carries the top attribute as the main circuit.

## Fix

flow/map_cells.tcl reads every `.subckt` line of the kit's sky130_fd_sc_hd SPICE, declares a blackbox with exactly those ports, and connects VPWR and VPB to vdd and VGND and VNB to vss on every instance. `hierarchy -check` then stops the run if a mapped cell has no subcircuit in the kit. flow/synth.ys clears the top attribute before `write_spice`, so the netlist is `.subckt wake_sequencer clk en release cmfb_on clk_on ready vdd vss`. The netlist was simulated with the kit's cells at tt, ss (-40 C, 1.62 V) and ff (85 C, 1.98 V) and gave the expected sequence at each.
