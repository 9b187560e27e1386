# paths are relative to the repository root
gds read build/gds/tree_pump.gds
load tree_pump
select top cell

# ports in the netlist's order, with direction and use
set ports {
    VPH  {inout power}
    VO   {output power}
    VDRV {inout power}
    CLK  {input signal}
    VSS  {inout ground}
}

# every label on a pin layer reads in as a port, the benches' probes too
for {set index [port last]} {$index > 0} {incr index -1} {
    set name [port $index name]
    if {$name ne "" && ![dict exists $ports $name]} {
        port $name remove
    }
}

set index 1
dict for {name kind} $ports {
    if {[port $name index] eq ""} {
        puts stderr "build/gds/tree_pump.gds has no port $name"
        exit 1
    }
    port $name index $index
    port $name class [lindex $kind 0]
    port $name use [lindex $kind 1]
    incr index
}

property LEFclass BLOCK
file mkdir build/lef
lef write build/lef/tree_pump.lef
quit -noprompt
