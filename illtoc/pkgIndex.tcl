package ifneeded illtoc::record 0.1 [list source [file join $dir record.tcl]]
package ifneeded illtoc::netlist 0.1 [list source [file join $dir netlist.tcl]]
