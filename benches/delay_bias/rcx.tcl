# Resistance extraction for the rc check
crashbackups stop
drc off
if {[catch {
    set cell $::env(RCX_CELL)
    set mode $::env(RCX_MODE)

    # Read and flatten the block
    # Flattening keeps the labels of the subcells as instance.label, so that no two subcell nets share a name.
    gds read $::env(RCX_GDS)
    if {[cellname list exists $cell] eq 0} { error "the GDS holds no cell $cell" }
    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    expand

    # Extract devices and capacitance
    # Leave 'extract do resistance' off: with it, extract all ran extresist by itself on VDD, VSS and the ports
    # before the nets below were chosen, and the signal extraction took 7 min instead of 30 s.
    extract do local
    extract do aliases
    extract all
    ext2sim labels on
    ext2sim

    # Choose the nets
    # extresist takes one net name for each ignore or include, and one layer for each skip.
    extresist tolerance $::env(RCX_TOLERANCE)
    switch $mode {
        signal {
            foreach net $::env(RCX_SUPPLIES) { extresist ignore $net }
        }
        supply {
            foreach net $::env(RCX_SUPPLIES) { extresist include $net }
            foreach layer $::env(RCX_SKIP) { extresist skip $layer }
        }
        default { error "mode $mode is neither signal nor supply" }
    }
    extresist all

    # Write the flat netlist without and with the extresist networks
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice extresist off
    ext2spice -o $::env(RCX_LUMPED)
    ext2spice extresist on
    ext2spice -o $::env(RCX_OUT)
} problem]} { puts "rcx: error: $problem" } else { puts "rcx: extraction finished" }
quit -noprompt
